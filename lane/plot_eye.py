"""Eye diagram at vin from a lane run folder (its waves.txt and eye.json)."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the lane run folder")
    parser.add_argument("png", type=Path)
    args = parser.parse_args(argv)

    window = json.loads((args.run / "eye.json").read_text())
    table = measure.read_wrdata(args.run / "waves.txt", ["v(vin)", "v(vref)"])
    time, level = table["time"], (table["v(vin)"] - table["v(vref)"]) * 1e3
    ui = window["ui"]

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    grid = np.linspace(0, 2 * ui, 201)
    for bit in range(window["bits"] - 1):
        start = window["start"] + bit * ui - ui / 2
        axes.plot(grid * 1e12, np.interp(start + grid, time, level), color="tab:blue",
                  linewidth=0.5, alpha=0.4)
    axes.axhline(0, color="black", linewidth=0.8)
    axes.set_xlabel("time within two UI (ps)")
    axes.set_ylabel("vin - vref (mV)")
    axes.set_title(f"{window['label']}: {window['bits']} bits drawn, eye of all windows "
                   f"{window['height_mv']:.0f} mV, {window['width_ui']:.2f} UI")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
