"""Bathtub plot of the model's predicted error rate against sampling phase."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim.prbs import prbs7  # noqa: E402
from model import eye  # noqa: E402
from model.lane_model import Codes, Params  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--codes", help="dly,wt; the tallest model eye when left out")
    args = parser.parse_args(argv)

    params = Params.load(args.params)
    bits = prbs7(127)
    if args.codes:
        dly, wt = (int(field) for field in args.codes.split(","))
        chosen = "given"
    else:
        dly, wt = eye.best_codes(params, bits)
        chosen = "tallest model eye"
    codes = Codes(dly=dly, wt=wt)
    shape = eye.eye(params, codes, bits)
    phases, rate = eye.bathtub(params, codes, bits)
    margin = eye.horizontal_margin(phases, rate)

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    centre = shape["centre_phase"]
    axes.semilogy((phases - centre) / params.ui, rate, color="tab:blue")
    axes.axhline(eye.TARGET_BER, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(1e-18, 1)
    axes.set_xlim(-0.75, 0.75)
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("estimated bit error rate")
    axes.set_title(f"vin at {params.corner}, model, dly {dly} wt {wt} ({chosen})\n"
                   f"3 ps rms jitter, 2 mV rms noise: {margin:.3f} UI at 1e-12", fontsize=10)
    axes.grid(True, which="major", linewidth=0.4)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    print(f"dly {dly} wt {wt}: eye {shape['height'] * 1e3:.1f} mV, "
          f"{shape['width'] / params.ui:.3f} UI, hmargin_1e12_ui {margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
