"""Live-stepped runs of rx_pi and rx_clkbuf with the slicers and the deserialiser as load."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim import deck, measure, run as runner  # noqa: E402
from sim import pi_steps as steps  # noqa: E402

STEP = 10e-12
# The logic updates the code once a word clock. The bench updates it every 1.2 periods to keep the
# runs short. No period of the register clock then holds two updates, and the update instant
# sweeps across the register clock by 0.2 periods a step.
UPDATE_PERIOD = 1.2e-9
# An edge leaves rx_clkbuf about 0.4 ns after the current crossing it comes from (0.23 ns from
# the mixing node at tt), and an update lands midway between crossings, so an edge half a
# period after an update is the first that the new code governs whole.
EDGE_LAG = 0.5e-9
# rx_pi's reset holds code 0 and the clock runs from about 1 ns. Reset is released at 2.6 ns, and
# the ranks take the first code two register clocks later. At code 0 the phase is within 2 ps of
# its final value by about 8.6 ns at ss.
FIRST_UPDATE = 11e-9
TAIL = 3e-9
LATE_BIT = 300e-12
CODE_SOURCE_OHM = 1000
CODE_EDGE = deck.DATA_EDGE
# At ff the forwarded clocks take the fastest edges of any bench.
FAST_EDGE = 30e-12


def schedule(start, direction, count=64):
    """Codes sent, one step an update in one direction, through the wrap."""
    return [(start + direction * index) % 64 for index in range(count + 1)]


def code_sources(codes, vdd, update_period):
    """Gray-coded bits behind their source resistance; at each step the changing bit is late."""
    values = [deck.gray(code) for code in codes]
    lines = []
    for bit in range(6):
        level = (values[0] >> bit) & 1
        points = [(0.0, level)]
        for index in range(1, len(values)):
            changed = (values[index] ^ values[index - 1])
            if bin(changed).count("1") != 1:
                raise ValueError(f"codes {codes[index - 1]} and {codes[index]} are not one step apart")
            if (changed >> bit) & 1:
                moment = FIRST_UPDATE + (index - 1) * update_period + LATE_BIT
                points += [(moment, level), (moment + CODE_EDGE, 1 - level)]
                level = 1 - level
        text = " ".join(f"{t:.5e} {vdd * value:.4f}" for t, value in points)
        lines += [f"vcode{bit} code{bit}_src 0 pwl({text})",
                  f"rcode{bit} code{bit}_src code{bit} {CODE_SOURCE_OHM}"]
    return lines


def stop_time(codes, update_period):
    return FIRST_UPDATE + (len(codes) - 1) * update_period + TAIL


def build(env, codes, update_period):
    vdd = float(env["SIGNOFF_VDD"])
    edge = FAST_EDGE if env["SIGNOFF_CORNER"] == "ff" else deck.FORWARDED_EDGE
    text, _ = deck.build_pi(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, codes[0],
                            stop_time(codes, update_period), STEP, edge)
    lines = [line for line in text.splitlines() if not line.startswith("rcode")]
    anchor = lines.index(next(line for line in lines if line.startswith("xrx_pi ")))
    lines[anchor:anchor] = code_sources(codes, vdd, update_period)
    saves = ["v(ck_i)", "v(clk_even)", "v(clk_odd)", "i(vdd_rx_pi)"]
    saves += [f"v(xrx_pi.{name})" for name in steps.LINES]
    lines = [f"save {' '.join(saves)}" if line.startswith("save ") else
             f"wrdata waves.txt {' '.join(saves)}" if line.startswith("wrdata ") else line
             for line in lines]
    return "\n".join(lines) + "\n", saves


def run(env, codes, folder, update_period=UPDATE_PERIOD):
    """One live-stepped run: the waveforms and the register updates found in them."""
    vdd = float(env["SIGNOFF_VDD"])
    text, saves = build(env, codes, update_period)
    result = runner.ngspice(text, Path(folder), vdd)
    table = runner.complete(measure.read_wrdata(result.waves, saves), stop_time(codes, update_period))
    lines = {name: table[f"v(xrx_pi.{name})"] for name in steps.LINES}
    # The second rank is read from the first code change on. By then reset has been released for
    # over 8 ns and both ranks hold the first code.
    found = steps.updates(table["time"], lines, vdd, FIRST_UPDATE + LATE_BIT)
    steps.check_sequence(found, codes)
    return table, found, result


def edges(table, name, vdd):
    return measure.crossings(table["time"], table[name], vdd / 2, rising=True)


def delay_table(env, folder):
    """Delay from the ck_i crossing to the rising clk_even and clk_odd at every code, in seconds."""
    vdd = float(env["SIGNOFF_VDD"])
    codes = schedule(63, 1)
    table, found, _ = run(env, codes, folder)
    reference = edges(table, "v(ck_i)", vdd)
    even = steps.delays(steps.governed_edges(edges(table, "v(clk_even)", vdd), found, EDGE_LAG),
                        reference, deck.CLOCK_PERIOD)
    odd = steps.delays(steps.governed_edges(edges(table, "v(clk_odd)", vdd), found, EDGE_LAG),
                       reference, deck.CLOCK_PERIOD, floor=even[0])
    if sorted(even) != list(range(64)):
        raise steps.StepError(f"the run covered codes {sorted(even)}, not all 64")
    return {code: {"even": even[code], "odd": odd[code]} for code in range(64)}
