import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import tx_ser_capture as capture  # noqa: E402

VDD = 1.8
STEP = 2e-12
EDGE_LATE = 0.05e-9
DELAY = 0.3e-9
CLOCK_AHEAD = 0.1e-9


def flop_waves(setup, hold, push_out=0.0, step=STEP, falling=True):
    """A flip-flop that takes the data from setup ahead of the falling edge, three times slower
    for a change within (-setup, hold) and 1.5 times slower for one within push_out ahead of
    that window. Edges are found on the time grid, so a limit may read one step short."""
    words = capture.plan()
    stop = (capture.fall_ns(len(words) - 1) + 2.0) * 1e-9
    time = np.arange(0.0, stop, step)
    edges = np.array([capture.fall_ns(word) * 1e-9 + EDGE_LATE for word in range(len(words))])
    phase = np.mod(time - edges[0], 4e-9)
    high = phase >= 2e-9 if falling else phase < 2e-9
    ahead = np.mod(time + CLOCK_AHEAD - edges[0], 4e-9) >= 2e-9 if falling else high
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(clk250)": VDD * high,
             "v(xtx_ser.k250b)": VDD * ~ahead}
    for bit in range(capture.BITS):
        events = capture.events(bit, words)
        waves[f"v(d{bit})"] = VDD * np.interp(time, [ns * 1e-9 for ns, _ in events],
                                              [level for _, level in events])
        moves = [(before, after) for before, after in zip(events, events[1:])
                 if before[1] != after[1]]
        changes = np.array([(before[0] + after[0]) / 2 * 1e-9 for before, after in moves])
        levels = np.array([0] + [after[1] for _, after in moves])
        q, output = 0, np.full_like(time, VDD)
        for edge in edges:
            value = int(levels[np.searchsorted(changes, edge - setup, side="right")])
            near = changes[(changes > edge - setup - push_out) & (changes < edge + hold)]
            late = DELAY
            if len(near) and near[0] > edge - setup:
                late = 3.0 * DELAY
            elif len(near):
                late = 1.5 * DELAY
            if value != q:
                output[time >= edge + late] = VDD * (1 - value)
                q = value
        waves[f"v(xtx_ser.c{bit})"] = output
    return waves


def limits(waves):
    found, settled = capture.points(waves)
    return capture.limit(found, "setup"), capture.limit(found, "hold"), settled


@pytest.mark.parametrize("setup, hold", [(0.08e-9, 0.03e-9), (0.03e-9, 0.12e-9)])
def test_known_setup_and_hold(setup, hold):
    found_setup, found_hold, settled = limits(flop_waves(setup, hold))
    assert setup - STEP <= found_setup <= setup + 12.5e-12
    assert hold - STEP <= found_hold <= hold + 12.5e-12
    assert all(abs(delay - DELAY - CLOCK_AHEAD) < 5e-12 for delay in settled.values())


def test_negative_hold():
    _, found_hold, _ = limits(flop_waves(0.15e-9, -0.05e-9))
    assert -0.05e-9 - STEP <= found_hold <= -0.05e-9 + 12.5e-12


def test_slow_output_fails_the_point():
    found_setup, _, _ = limits(flop_waves(0.08e-9, 0.03e-9, push_out=0.04e-9))
    assert 0.12e-9 - STEP <= found_setup <= 0.12e-9 + 12.5e-12


def test_rising_clock_fails():
    with pytest.raises(capture.CaptureError):
        capture.points(flop_waves(0.08e-9, 0.03e-9, falling=False))


def test_cut_run_fails():
    waves = flop_waves(0.08e-9, 0.03e-9)
    keep = waves["time"] < 60e-9
    with pytest.raises(capture.CaptureError):
        capture.points({name: wave[keep] for name, wave in waves.items()})


def test_sweep_that_never_fails_is_rejected():
    found = [("setup", -0.2e-9, True, False), ("setup", -0.1e-9, True, False)]
    with pytest.raises(capture.CaptureError, match="did not reach"):
        capture.limit(found, "setup")


def test_post_reads_the_deck_output(tmp_path, capsys):
    waves = flop_waves(0.08e-9, 0.03e-9, step=5e-12)
    names = capture.COLUMNS
    table = np.column_stack([waves["time"]] + [waves[name] for name in names])
    np.savetxt(tmp_path / capture.WAVES, table, header=" ".join(["time"] + names),
               comments="", fmt="%.6e")
    assert capture.main(["tx_ser_capture.py", "post", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 75.0 <= float(figures["setup_ps"]) <= 90.5
    assert 25.0 <= float(figures["hold_ps"]) <= 40.5


def test_post_without_waves_fails(tmp_path, capsys):
    assert capture.main(["tx_ser_capture.py", "post", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_committed_deck_is_the_generated_one():
    assert (ROOT / "flow" / "tx_ser_capture.sp").read_text() == capture.deck()
