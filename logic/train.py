import argparse
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import harness  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Train lane_logic around the lane model.")
    parser.add_argument("--params", required=True, help="model parameter file, or synthetic:CORNER")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--trace", help="CSV of code, thr and margin against word clocks")
    args = parser.parse_args()

    if not args.params.startswith("synthetic:") and not Path(args.params).is_file():
        print(f"no parameter file {args.params}", file=sys.stderr)
        return 2
    case = {"name": "train", "params": str(Path(args.params).resolve())
            if not args.params.startswith("synthetic:") else args.params, "seed": args.seed}
    if args.trace:
        case["trace"] = str(Path(args.trace).resolve())

    started = time.time()
    with tempfile.TemporaryDirectory(prefix="train_") as work:
        try:
            result = harness.run(case, work)
        except Exception as error:  # a failed build or simulation fails the run
            print(f"simulation failed: {error}", file=sys.stderr)
            return 1

    codes = result["codes"]
    trim = ",".join(str(value) for value in codes["trim"])
    print(f"train_done = {int(result['pass'])}")
    print(f"train_word_clocks = {result['train_word_clocks']}")
    print(f"codes: dly={codes['dly']} wt={codes['wt']} thr={codes['thr']} code={codes['code']} "
          f"trim={trim} seg={codes['seg']}")
    print(f"status: {result['state']} cause={result['cause']} margin={result['best_margin']} "
          f"checker_bits={result['checker_bits']} checker_errors={result['checker_errors']} "
          f"wall_s={time.time() - started:.0f}")
    return 0 if result["done"] else 1


if __name__ == "__main__":
    sys.exit(main())
