#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from spicedata import runlog  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Newton iterations a time point from ngspice logs with a 'rusage all' report")
    parser.add_argument("logs", nargs="+", type=Path)
    parser.add_argument("--stop-ns", type=float,
                        help="simulated time of each run, to print CPU seconds a simulated ns")
    args = parser.parse_args(argv)

    failed = False
    for path in args.logs:
        try:
            statistics = runlog.newton_statistics(path.read_text(errors="replace"))
        except (OSError, runlog.RunLogError) as error:
            print(f"{path}: {error}", file=sys.stderr)
            failed = True
            continue
        line = (f"{path}: {statistics['iterations_per_point']:.2f} iterations a point, "
                f"{statistics['points']} points, {statistics['rejected']} rejected, "
                f"{statistics['cpu_s']:.1f} CPU s")
        if args.stop_ns:
            line += f", {statistics['cpu_s'] / args.stop_ns:.2f} CPU s a simulated ns"
        print(line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
