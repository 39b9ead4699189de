"""Live-stepped runs of rx_pi and rx_clkbuf with the slicers and the deserialiser as load."""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim import deck, measure, run as runner  # noqa: E402
from sim import pi_steps as steps  # noqa: E402

STEP = 10e-12
# The logic updates the code once a word clock. The live sweeps update it every 1.2 periods to keep
# the runs short. No period of the register clock then holds two updates, and the update instant
# sweeps across the register clock by 0.2 periods a step.
UPDATE_PERIOD = 1.2e-9
# The settling sweep holds each code six periods or seven. Its edges settle with a decay of 1.1 to
# 1.3 ns after the first one or two, and at ss still move 0.4 to 0.7 ps a period four periods
# after the update (8 ns holds at tt, ss and ff, going up). The extra 0.3 periods keep every hold
# at six where the late bit lands close to a register clock edge.
HOLD = 6.3e-9
# The first rank takes the next code one period before the update, and that capture moves the
# edge after it by up to 1.1 ps at ss and 0.3 ps at tt and ff, so the settling of a code is read
# only up to this long before the next update.
CAPTURE_BLANK = 1.0e-9
# The second rank takes a code 1.3 to 2 ns after its late bit at tt.
REGISTER_LATENCY = 2e-9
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
CLOCKS = ("clk_even", "clk_odd")


def schedule(start, direction, count=64):
    """Codes sent, one step an update in one direction, through the wrap."""
    return [(start + direction * index) % 64 for index in range(count + 1)]


def hold_schedule(start, direction, count=64):
    """Codes of a settling sweep, and how long each is held once sent."""
    codes = schedule(start, direction, count)
    return codes, [HOLD] * (len(codes) - 1)


def piece_schedules(start, direction, pieces):
    """A settling sweep through every code and the wrap, cut into runs of equal length.

    Each run starts from reset at the code where the one before ends, so every code is settled once.
    """
    if pieces < 1 or 64 % pieces:
        raise ValueError(f"64 code steps do not split into {pieces} runs")
    length = 64 // pieces
    return [hold_schedule((start + direction * length * index) % 64, direction, length)
            for index in range(pieces)]


def send_times(holds):
    """When each code after the first is sent: the first at FIRST_UPDATE, then after each hold."""
    return [FIRST_UPDATE + float(np.sum(holds[:index])) for index in range(len(holds))]


def code_sources(codes, vdd, moments):
    """Gray-coded bits behind their source resistance; at each step the changing bit is late.

    moments[i] is when codes[i + 1] is sent.
    """
    if len(moments) != len(codes) - 1:
        raise ValueError(f"{len(moments)} send times for {len(codes) - 1} code steps")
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
                moment = moments[index - 1] + LATE_BIT
                points += [(moment, level), (moment + CODE_EDGE, 1 - level)]
                level = 1 - level
        text = " ".join(f"{t:.5e} {vdd * value:.4f}" for t, value in points)
        lines += [f"vcode{bit} code{bit}_src 0 pwl({text})",
                  f"rcode{bit} code{bit}_src code{bit} {CODE_SOURCE_OHM}"]
    return lines


def plan(codes, holds):
    """Send times and stop time of a run; holds is one period for every step or a list."""
    if np.isscalar(holds):
        moments = [FIRST_UPDATE + index * holds for index in range(len(codes) - 1)]
        return moments, moments[-1] + holds + TAIL
    if len(holds) != len(codes) - 1:
        raise ValueError(f"{len(holds)} holds for {len(codes) - 1} code steps")
    moments = send_times(holds)
    return moments, moments[-1] + LATE_BIT + REGISTER_LATENCY + holds[-1]


def build(env, codes, holds):
    vdd = float(env["SIGNOFF_VDD"])
    edge = FAST_EDGE if env["SIGNOFF_CORNER"] == "ff" else deck.FORWARDED_EDGE
    moments, stop = plan(codes, holds)
    text, _ = deck.build_pi(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, codes[0], stop,
                            STEP, edge)
    lines = [line for line in text.splitlines() if not line.startswith("rcode")]
    anchor = lines.index(next(line for line in lines if line.startswith("xrx_pi ")))
    lines[anchor:anchor] = code_sources(codes, vdd, moments)
    saves = ["v(ck_i)", "v(clk_even)", "v(clk_odd)", "i(vdd_rx_pi)"]
    saves += [f"v(xrx_pi.{name})" for name in steps.LINES]
    lines = [f"save {' '.join(saves)}" if line.startswith("save ") else
             f"wrdata waves.txt {' '.join(saves)}" if line.startswith("wrdata ") else line
             for line in lines]
    # KLU gave the same edges as the default solver to 1e-6 ps in a tt sweep, for 18% less CPU.
    lines = [line + " klu" if line.startswith(".options ") else line for line in lines]
    return "\n".join(lines) + "\n", saves, stop


def run(env, codes, folder, holds=UPDATE_PERIOD):
    """One live-stepped run: the waveforms and the register updates found in them."""
    vdd = float(env["SIGNOFF_VDD"])
    text, saves, stop = build(env, codes, holds)
    result = runner.ngspice(text, Path(folder), vdd)
    table = runner.complete(measure.read_wrdata(result.waves, saves), stop)
    lines = {name: table[f"v(xrx_pi.{name})"] for name in steps.LINES}
    # The second rank is read from the first code change on. By then reset has been released for
    # over 8 ns and both ranks hold the first code.
    found = steps.updates(table["time"], lines, vdd, FIRST_UPDATE + LATE_BIT)
    steps.check_sequence(found, codes)
    return table, found, result


def edges(table, name, vdd):
    return measure.crossings(table["time"], table[name], vdd / 2, rising=True)


@dataclass
class Piece:
    table: dict
    found: list
    result: object
    codes: list


@dataclass
class Settling:
    pieces: list
    decay: float
    settled: dict               # clock to {code: (settled delay, edges fitted, misfit)}


# The settling sweep runs as two runs side by side, to halve its wall time; each holds about 1.1 GB.
PIECES = 2


def settle(env, folder, direction=1, pieces=PIECES):
    """A settling sweep through every code and the wrap, with each code's settled edge.

    The decay time is shared by both clocks and every run, because the edges follow the same
    coupling capacitors.
    """
    vdd = float(env["SIGNOFF_VDD"])
    plans = piece_schedules(63 if direction == 1 else 0, direction, pieces)
    with ThreadPoolExecutor(max_workers=pieces) as pool:
        futures = [pool.submit(run, env, codes, Path(folder) / f"piece{index}", holds)
                   for index, (codes, holds) in enumerate(plans)]
        runs = [future.result() for future in futures]

    sequences = {clock: [] for clock in CLOCKS}
    for table, found, _ in runs:
        reference = edges(table, "v(ck_i)", vdd)
        for clock in CLOCKS:
            moments = edges(table, f"v({clock})", vdd)
            moments = moments[moments > found[1][0] - deck.CLOCK_PERIOD]
            sequences[clock] += steps.settling_sequences(moments, found, reference,
                                                         deck.CLOCK_PERIOD, EDGE_LAG,
                                                         CAPTURE_BLANK)
    clean = [(times[times >= steps.SETTLE_SKIP], places[times >= steps.SETTLE_SKIP])
             for clock in CLOCKS for _, times, places in sequences[clock]]
    decay = steps.decay_time(clean, deck.CLOCK_PERIOD)
    settled = {}
    for clock in CLOCKS:
        try:
            settled[clock] = steps.settled_phases(sequences[clock], decay, deck.CLOCK_PERIOD)
        except steps.StepError as error:
            raise steps.StepError(f"{clock}: {error}") from None
    return Settling([Piece(table, found, result, codes)
                     for (table, found, result), (codes, _) in zip(runs, plans)], decay, settled)


def live_delay_table(env, folder):
    """Delay to rising clk_even and clk_odd at every code from the live sweep, in s.

    Each code's delay is its last edge before the next update, 1.2 periods after its own, so it
    carries what is left of the settling from the step before.
    """
    vdd = float(env["SIGNOFF_VDD"])
    codes = schedule(63, 1)
    table, found, result = run(env, codes, folder)
    reference = edges(table, "v(ck_i)", vdd)
    even = steps.delays(steps.governed_edges(edges(table, "v(clk_even)", vdd), found, EDGE_LAG),
                        reference, deck.CLOCK_PERIOD)
    odd = steps.delays(steps.governed_edges(edges(table, "v(clk_odd)", vdd), found, EDGE_LAG),
                       reference, deck.CLOCK_PERIOD, floor=even[0])
    if sorted(even) != list(range(64)):
        raise steps.StepError(f"the run covered codes {sorted(even)}, not all 64")
    return {code: {"even": even[code], "odd": odd[code]} for code in range(64)}, result
