"""Model bench: characterises the blocks at its corner, builds the model and trains the logic on it."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim import run  # noqa: E402
from sim.prbs import prbs7  # noqa: E402
from model import characterise, eye, spice, training  # noqa: E402
from model.lane_model import ParamsError  # noqa: E402
from spicedata import wrdata  # noqa: E402


class BenchError(RuntimeError):
    pass


def main():
    env = characterise.environment()
    training.require_training()           # before spending the characterisation's CPU time
    work = Path(env["SIGNOFF_DIR"])
    params = characterise.shared_characterise(env, work)
    params_path = work / "params.json"
    params.save(params_path)
    print(f"model: parameters in {params_path}", flush=True)

    done, clocks, codes, returncode = training.train(params_path, work)

    bits = prbs7(127)
    shape = eye.eye(params, codes, bits)
    phases, rate = eye.bathtub(params, codes, bits)
    margin = eye.horizontal_margin(phases, rate)
    print(f"model eye at dly {codes.dly} wt {codes.wt}: {shape['height'] * 1e3:.1f} mV high "
          f"({shape['opening'] * 1e3:.1f} mV opening, {shape['offset'] * 1e3:+.1f} mV off vref), "
          f"{shape['width'] / params.ui:.3f} UI wide; code {codes.code} samples "
          f"{shape['sampling_from_best'] * 1e12:+.0f} ps from the best phase")
    print("model trip points (mV): " + ", ".join(f"{name} {value * 1e3:+.1f}"
                                                 for name, value in shape["trips"].items()))
    print(f"model: the horizontal margin is an estimate from the model's bathtub with "
          f"{eye.JITTER_RMS * 1e12:.0f} ps rms random jitter and {eye.NOISE_RMS * 1e3:.0f} mV rms "
          f"noise over a PRBS7 period")
    print(f"train_done = {done}")
    print(f"train_word_clocks = {clocks}")
    print(f"hmargin_1e12_ui = {margin:.4f}")
    print(f"cpu_s = {spice.LEDGER.total() + sum(run.CPU_SPENT):.0f}")
    if returncode != 0:
        raise BenchError(f"the training run exited with {returncode}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, training.TrainingError, run.SimError, characterise.CharacteriseError, spice.SpiceError, wrdata.WrdataError,
            ParamsError, eye.EyeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
