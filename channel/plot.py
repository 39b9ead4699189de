import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from channel import ladder  # noqa: E402

FIGURE = Path(__file__).resolve().parents[1] / "doc" / "channel_loss.png"


def main():
    parser = argparse.ArgumentParser(description="Plot the channel's loss and crosstalk.")
    parser.add_argument("--output", type=Path, default=FIGURE)
    args = parser.parse_args()

    freq = np.linspace(0, 5e9, 501)
    s = ladder.coupled_network(freq).s
    through = 20 * np.log10(np.abs(s[:, 4, 1]))
    near = 20 * np.log10(np.abs(s[:, 1, 0]) + 1e-12)
    far = 20 * np.log10(np.abs(s[:, 4, 0]) + 1e-12)
    marker = ladder.victim_loss_db(1e9)[0]

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(freq / 1e9, through, label="victim S21")
    axes.plot(freq / 1e9, near, label="NEXT from one neighbour")
    axes.plot(freq / 1e9, far, label="FEXT from one neighbour")
    axes.plot([1.0], [-marker], "o", color="black")
    axes.annotate(f"{marker:.1f} dB at 1 GHz", (1.0, -marker), xytext=(12, 8),
                  textcoords="offset points")
    axes.set_xlim(0, 5)
    axes.set_ylim(-60, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title("40 mm channel model, 50 ohm ports, pads excluded")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
