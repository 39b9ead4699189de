import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_trace(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no trace rows")
    columns = {name: [] for name in ("word_clock", "code", "thr_adapted", "margin")}
    for row in rows:
        for name in columns:
            columns[name].append(int(row[name]))
    return columns


def main():
    parser = argparse.ArgumentParser(description="Plot a training trace from logic/train.py.")
    parser.add_argument("trace")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    try:
        trace = read_trace(args.trace)
    except (OSError, KeyError, ValueError) as error:
        print(f"cannot read trace: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 6))
    clocks = [value / 1000 for value in trace["word_clock"]]
    for axis, name, label in zip(axes, ("code", "thr_adapted", "margin"),
                                 ("interpolator code", "adapted thr (codes)",
                                  "sweep margin (thr codes)")):
        axis.plot(clocks, trace[name], linewidth=0.8, drawstyle="steps-post")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[-1].set_xlabel("word clocks after receiver reset (thousands)")
    if args.title:
        axes[0].set_title(args.title)
    figure.tight_layout()
    figure.savefig(args.output, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
