"""Model parameters at one corner from fresh block runs."""

import argparse
import fcntl
import hashlib
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sim import deck as lane_deck, pi_live, pi_steps, run as runner  # noqa: E402
from model import cells, spice  # noqa: E402
from model.lane_model import (CLOCK_PERIOD, DLY_CODES, PI_CODES, SLICERS, THR_CODES,  # noqa: E402
                              TRIM_CODES, UI, WT_CODES, Params)
from spicedata import wrdata  # noqa: E402

CHANNEL = ROOT / "channel" / "channel_40mm.spice"
STEP = 10e-12                   # largest transient step, as the lane's runs
# Every run takes the KLU solver. On 16 ff codes the AC runs cost 17% less than
# with the default solver, with gains equal within 1e-5. The trip and pulse
# runs gave the default solver's trip points and pulses within 0.001 mV at
# every corner. The trip runs took 22% to 44% less CPU and the pulse
# runs about the same, because their ss and ff operating points took 25 CPU s
# more under KLU.
OPTIONS = lane_deck.OPTIONS

# Every operating point of the AC runs took dynamic gmin stepping. With source stepping one ff
# piece of 128 codes took 78 CPU s against 125, and every AC figure moved by less than 3e-5 of the
# largest (the two run side by side, scratch, on the ff deck of commit 597d770).
AC_OPTIONS = OPTIONS + lane_deck.SOURCE_STEPPING

NOMINAL_DLY, NOMINAL_WT = 8, 8
CODE_SOURCE_OHM = 1000
SLICER_LOAD = "20f"             # the four slicers' inputs while they are absent

# Pulse grid of the parameters and of the FFT that carries the far-pad pulse to vin
PULSE_STEP = 10e-12
PULSE_BEFORE = 300e-12          # kept ahead of the far-pad pulse's arrival
PULSE_SPAN = 6e-9
FFT_STEP = 5e-12
FFT_POINTS = 4096
AC_TOP = 20e9

# The deserialiser's even chain is five flops on falling clk_even edges before
# the word register, so a sample reaches dq about five clock periods later.
DESER_PERIODS = 5

WORKERS = int(os.environ.get("MODEL_WORKERS", "2"))


class CharacteriseError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError(f"not run by signoff: {', '.join(missing)} unset")
    env = {name: os.environ[name] for name in names}
    env["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "1")
    return env


# DECK PARTS

def title(env, name):
    return [f"* backtap-link model characterisation: {name} at {env['SIGNOFF_CORNER']}",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {CHANNEL}", ""]


def code_sources(name, value, width, vdd):
    """Code bits as logic outputs behind 1 kohm, each source alterable as v<name><bit>."""
    lines = []
    for bit in range(width):
        level = vdd if (value >> bit) & 1 else 0.0
        lines += [f"v{name}{bit} {name}{bit}_src 0 dc {level:.4f}",
                  f"r{name}{bit} {name}{bit}_src {name}{bit} {CODE_SOURCE_OHM}"]
    return lines


def alter_code(name, old, new, width, vdd):
    return [f"alter v{name}{bit} dc = {vdd if (new >> bit) & 1 else 0.0:.4f}"
            for bit in range(width) if ((old ^ new) >> bit) & 1]


def supplies(names):
    return [f"vdd_{name} vdd_{name} 0 {{vdd}}" for name in names]


def idle_driver(vdd, corner):
    """tx_sst held idle by its own idle input straight at the receive pad, with rx_term.

    The channel is left out: its DC resistance is a small part of the driver's,
    and its 2,600 nodes would triple the cost of every operating point.
    """
    return (code_sources("seg", lane_deck.SEG_CODE[corner], cells.SEG_BITS, vdd)
            + code_sources("idle", 1, 1, vdd) + code_sources("din", 0, 1, vdd)
            + [cells.tx_sst("tx_sst", "din0", cells.bus("seg", cells.SEG_BITS), "idle0", "pad_rx",
                            "vdd_tx_sst"),
               cells.pad_esd("pad_rx", "pad_rx", "vdd_pad_rx"),
               cells.rx_term("rx_term", "pad_rx", "vdd_rx_term")])


def receive_path(dly, wt, thr, vdd):
    return (code_sources("dly", dly, 4, vdd) + code_sources("wt", wt, 4, vdd)
            + code_sources("thr", thr, 6, vdd)
            + [cells.rx_fir("rx_fir", "pad_rx", cells.bus("dly", 4), cells.bus("wt", 4), "vin",
                            "vdd_rx_fir"),
               cells.rx_ref("rx_ref", cells.bus("thr", 6), "vref", "vthr", "vdd_rx_ref")])


def control(lines, options=OPTIONS):
    return [options, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=7", *lines, ".endc", ".end"]


RECEIVE_SUPPLIES = ["tx_sst", "pad_rx", "rx_term", "rx_fir", "rx_ref"]


# FIR RESPONSE AND THRESHOLD LADDER

def ac_frequencies():
    spacing = 1 / (FFT_POINTS * FFT_STEP)
    count = int(AC_TOP / spacing)
    return spacing, count


def fir_ac_deck(env, codes):
    """Pad-to-vin response at every listed (dly, wt) with the pad idle, one process."""
    vdd = float(env["SIGNOFF_VDD"])
    first = codes[0]
    lines = title(env, "FIR response")
    lines += supplies(RECEIVE_SUPPLIES) + ["vbench vbench 0 {vdd}", ""]
    lines += idle_driver(vdd, env["SIGNOFF_CORNER"])
    lines += receive_path(first[0], first[1], 0, vdd) + fir_nodesets(env)
    lines += ["iprobe 0 pad_rx dc 0 ac 1",
              f"cvin_load vin 0 {SLICER_LOAD}", f"cvref_load vref 0 {SLICER_LOAD}",
              f"cvthr_load vthr 0 {SLICER_LOAD}", ""]
    spacing, count = ac_frequencies()
    steps = []
    previous = first
    for dly, wt in codes:
        steps += alter_code("dly", previous[0], dly, 4, vdd)
        steps += alter_code("wt", previous[1], wt, 4, vdd)
        previous = (dly, wt)
        steps += spice.op_write(f"op_fir_{dly:02d}_{wt:02d}")
        # every analysis keeps all node vectors, so 128 codes reached 3.2 GB in one
        # process; each code's plots are dropped once written
        steps += [f"ac lin {count} {spacing:.6e} {count * spacing:.6e}",
                  f"wrdata ac_{dly:02d}_{wt:02d}.txt v(vin) v(pad_rx)", "destroy all"]
    return "\n".join(lines + control(steps, AC_OPTIONS)) + "\n"


def thr_deck(env):
    """vref and vthr at every thr code, rx_ref alone on its own supply."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = title(env, "threshold ladder")
    lines += supplies(["rx_ref"]) + code_sources("thr", 0, 6, vdd)
    lines += [cells.rx_ref("rx_ref", cells.bus("thr", 6), "vref", "vthr", "vdd_rx_ref"),
              f"cvref_load vref 0 {SLICER_LOAD}", f"cvthr_load vthr 0 {SLICER_LOAD}", ""]
    steps = []
    for thr in range(THR_CODES):
        steps += alter_code("thr", thr - 1 if thr else 0, thr, 6, vdd)
        steps += spice.op_write(f"op_thr_{thr:02d}")
    return "\n".join(lines + control(steps)) + "\n"


def run_fir_ac(env, folder, codes):
    vdd = float(env["SIGNOFF_VDD"])
    spice.run(fir_ac_deck(env, codes), folder, vdd, expect_points=len(codes), name=folder.name)
    return read_fir_ac(folder, codes)


def read_fir_ac(folder, codes):
    spacing, count = ac_frequencies()
    response, levels = {}, {}
    for dly, wt in codes:
        table = wrdata.read_wrdata(folder / f"ac_{dly:02d}_{wt:02d}.txt", ["v(vin)", "v(pad_rx)"])
        if len(table["scale"]) != count or not np.allclose(table["scale"],
                                                           spacing * np.arange(1, count + 1)):
            raise CharacteriseError(f"AC grid of dly {dly} wt {wt} is not the FFT grid")
        gain = table["v(vin)"] / table["v(pad_rx)"]
        if not np.all(np.isfinite(gain)):
            raise CharacteriseError(f"FIR response of dly {dly} wt {wt} is not finite")
        response[dly, wt] = gain
        point = spice.read_raw_ascii(folder / f"op_fir_{dly:02d}_{wt:02d}.raw")
        levels[dly, wt] = {"vin": point["vin"], "vref": point["vref"], "pad": point["pad_rx"],
                           "pad_ohm": table["v(pad_rx)"][0]}
    return response, levels


def run_thr(env, folder):
    vdd = float(env["SIGNOFF_VDD"])
    spice.run(thr_deck(env), folder, vdd, expect_points=THR_CODES, name=folder.name)
    return read_thr(folder)


def read_thr(folder):
    levels = []
    for thr in range(THR_CODES):
        point = spice.read_raw_ascii(folder / f"op_thr_{thr:02d}.raw")
        levels.append(point["vref"] - point["vthr"])
    return np.array(levels)


# FAR-PAD PULSE

PULSE_WORDS = 4
PULSE_BIT = 8                   # the one sent is d[0] of word 1
PULSE_STOP = 17e-9


def pulse_deck(env):
    """One bit through tx_ser, tx_sst, pads and channel into rx_term and rx_fir's input.

    The driver is held idle through the operating point and the first two
    nanoseconds, as in the lane's runs: released at the start, the tx_ser
    state set by .ic reached the channel and stopped a run at 48 ps with a
    time step too small. The line then settles at the zeros' level for four
    nanoseconds before the one is sent.
    """
    vdd = float(env["SIGNOFF_VDD"])
    bits = np.zeros(PULSE_WORDS * 8, dtype=int)
    bits[PULSE_BIT] = 1
    words = bits.reshape(-1, 8)
    lines = title(env, "far-pad pulse")
    lines += supplies(["tx_ser", "pad_tx"] + RECEIVE_SUPPLIES) + ["vbench vbench 0 {vdd}", ""]
    lines += lane_deck.clock("clk1g", "clk1g", lane_deck.CLOCK_START)
    lines += lane_deck.clock("clk1gb", "clk1gb", lane_deck.CLOCK_START, inverted=True)
    launch = launch_reference()
    for bit in range(8):
        lines += lane_deck.pwl_bits(f"d{bit}", f"d{bit}", words[:, bit], launch,
                                    lane_deck.WORD_PERIOD, lane_deck.DATA_EDGE, vdd,
                                    lane_deck.DATA_SOURCE_OHM)
    lines += [f"cl250 clk250 0 {lane_deck.LOGIC_LOAD_F}", f"cl125 clk125 0 {lane_deck.LOGIC_LOAD_F}"]
    lines += code_sources("seg", lane_deck.SEG_CODE[env["SIGNOFF_CORNER"]], cells.SEG_BITS, vdd)
    lines += [f"vidle0 idle0_src 0 pwl(0 {vdd:.4f} {lane_deck.IDLE_END:.4e} {vdd:.4f} "
              f"{lane_deck.IDLE_END + lane_deck.DATA_EDGE:.4e} 0)",
              f"ridle0 idle0_src idle0 {CODE_SOURCE_OHM}"]
    lines += [cells.tx_ser("tx_ser", cells.bus("d", 8), "dout", "vdd_tx_ser"),
              cells.tx_sst("tx_sst", "dout", cells.bus("seg", cells.SEG_BITS), "idle0", "pad_tx",
                           "vdd_tx_sst"),
              cells.pad_esd("pad_tx", "pad_tx", "vdd_pad_tx")]
    lines += cells.channel("pad_tx", "pad_rx")
    lines += [cells.pad_esd("pad_rx", "pad_rx", "vdd_pad_rx"),
              cells.rx_term("rx_term", "pad_rx", "vdd_rx_term")]
    lines += receive_path(NOMINAL_DLY, NOMINAL_WT, 0, vdd) + fir_nodesets(env)
    lines += [f"cvin_load vin 0 {SLICER_LOAD}", f"cvref_load vref 0 {SLICER_LOAD}",
              f"cvthr_load vthr 0 {SLICER_LOAD}", lane_deck.TX_SER_START, ""]
    saves = ["v(pad_rx)", "v(pad_tx)", "v(vin)", "v(vref)", "v(dout)", "v(clk1g)"]
    steps = spice.op_write("op_pulse")
    steps += [f"save {' '.join(saves)}", f"tran {STEP:.3e} {PULSE_STOP:.4e}",
              f"wrdata pulse.txt {' '.join(saves)}"]
    return "\n".join(lines + control(steps)) + "\n", saves


def launch_reference():
    """Launch of word 0 at the data inputs, the lane deck's reference time."""
    return lane_deck.CLOCK_START + lane_deck.TX_SER_FIRST_RISE + lane_deck.LAUNCH_AFTER_RISE


def run_pulse(env, folder):
    vdd = float(env["SIGNOFF_VDD"])
    text, saves = pulse_deck(env)
    spice.run(text, folder, vdd, expect_points=1, name=folder.name)
    return read_pulse(folder, saves)


def read_pulse(folder, saves):
    table = spice.complete(wrdata.read_wrdata(folder / "pulse.txt", saves), PULSE_STOP)
    return far_pad_pulse(table)


def far_pad_pulse(table):
    """The pad's step from its settled zeros' level, from just before the pulse's arrival.

    Times are after the nominal launch of the bit sent, the lane deck's
    reference time plus its index in UI, so the start includes tx_ser's
    latency. The zeros' level is read from 1.5 to 3.5 ns after that launch,
    while tx_ser still holds the one inside. The pulse must rise out of a
    settled line and decay again within the run.
    """
    time = table["time"]
    pad = table["v(pad_rx)"]
    launch = launch_reference() + PULSE_BIT * UI
    before = (time > launch + 1.5e-9) & (time < launch + 3.5e-9)
    if before.sum() < 5:
        raise CharacteriseError("the pulse run holds too few points before the pulse")
    zero = float(np.median(pad[before]))
    ripple = float(np.ptp(pad[before]))
    step = pad - zero
    peak = float(np.max(np.abs(step[time > launch])))
    if peak < 0.05:
        raise CharacteriseError(f"the far pad moves by {peak * 1e3:.1f} mV only")
    if ripple > 0.01 * peak:
        raise CharacteriseError(f"the far pad is not settled before the pulse "
                                f"({ripple * 1e3:.1f} mV of {peak * 1e3:.0f} mV)")
    after = time > launch + 3.5e-9
    if not np.any(np.abs(step[after]) > 0.05 * peak):
        raise CharacteriseError("the pulse arrives before the zeros' level is read")
    arrival = time[after][np.argmax(np.abs(step[after]) > 0.05 * peak)]
    grid = arrival - PULSE_BEFORE + FFT_STEP * np.arange(FFT_POINTS)
    kept = grid <= time[-1]
    values = np.interp(grid[kept], time, step)
    tail = np.abs(values[-int(1e-9 / FFT_STEP):]).max()
    if tail > 0.02 * peak:
        raise CharacteriseError(f"the far-pad pulse has not decayed by the end of the run "
                                f"({tail * 1e3:.1f} mV of {peak * 1e3:.0f} mV)")
    padded = np.zeros(FFT_POINTS)
    padded[:len(values)] = values
    vin = table["v(vin)"]
    vin_zero = float(np.median(vin[before]))
    return {"start": float(arrival - PULSE_BEFORE - launch), "values": padded, "zero": zero,
            "vin": vin_zero - np.interp(grid, time, vin, right=vin[-1]), "vin_zero": vin_zero,
            "vref": float(np.median(table["v(vref)"][before])), "launch": launch}


def fir_nodesets(env):
    """Start rx_fir's DC copy near the line's common mode.

    Its res_xhigh_po resistor has a false operating point at megavolts, which
    the rail check then rejects; the node exists only while rx_fir keeps the
    low-pass copy.
    """
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text(errors="replace")
    if "xcopy_r line5 copy" in netlist:
        return [".nodeset v(xrx_fir.copy)=1.1"]
    return []


# PULSE AT VIN

def vin_pulse(far_pad, response):
    """The far-pad pulse through one FIR response, on the FFT grid (linear convolution).

    response holds the gain at every FFT frequency from the first up to
    AC_TOP; above it the far-pad spectrum is taken as zero. The DC bin takes
    the first frequency's magnitude with the sign of its real part, because the
    DC copy's corner lies far below the 49 MHz spacing and PRBS7's lines.
    vin is inverted, so the result is the step of vref - vin.
    """
    spectrum = np.fft.rfft(far_pad)
    gain = np.zeros(len(spectrum), dtype=complex)
    gain[0] = np.abs(response[0]) * np.sign(response[0].real)
    top = min(len(response) + 1, len(spectrum))
    gain[1:top] = response[:top - 1]
    return -np.fft.irfft(spectrum * gain, n=len(far_pad))


# SLICER TRIP POINTS

# The pad ramps vref - vin up through both ends of every slicer's trim range,
# with trim 3 below the idle level and trim 28 above it, then down through
# the middle at trim 16. The law is read three codes in from either end: at
# codes 0 and 31 the trip lies up to 112 mV from idle at ff, and the ramp's
# source would leave the rails at fast and hot at low supply. The ends follow
# from the line through 16 and the near-end code. Four millivolts a clock
# period resolve the middle trip point to within 2 mV; the up ramp runs at 6 mV
# a period to keep its length while it spans 270 mV. The ramp starts from the idle
# level, which holds through the operating point, so rx_fir's DC copy starts
# where the lane's does.
TRIP_WT = 0                     # the largest DC gain from pad to vin
TRIP_RATE = 4e-3 / 1e-9         # volts of vref - vin a second, down ramp
TRIP_RATE_ENDS = 6e-3 / 1e-9    # the same, up ramp through the near-end codes
TRIP_CODES = (3, 28)            # trims read in the up ramp, below and above idle
# Ramp ends in vref - vin from the idle level. The slicers' kick makes the
# law steeper below trim 16 than above (96 and 90 mV from 16 to the end codes
# at tt), so the up ramp reaches further down than up. Trim 28 takes over at
# zero.
TRIP_UP = (-0.14, 0.13)
TRIP_DOWN = (0.03, -0.07)
TRIP_SETTLE = 3e-9
TRIM_SETTLE = 2e-9
# The lane's 10 ps largest step: at 50 ps the run cost 77 CPU s against 173,
# but the trip points moved by up to 8 mV, more than two trim steps.
TRIP_STEP = STEP
SWEEP_OHM = 10
CLOCK_FIRST = 1e-9              # first rising clk_even; clk_odd rises half a period later
SLICER_CLOCK_EDGE = 50e-12


def trip_plan():
    up = (TRIP_UP[1] - TRIP_UP[0]) / TRIP_RATE_ENDS
    down = (TRIP_DOWN[0] - TRIP_DOWN[1]) / TRIP_RATE
    up_start = TRIP_SETTLE
    down_start = up_start + up + TRIP_SETTLE
    return {"up_start": up_start, "up": up, "switch": up_start - TRIP_UP[0] / TRIP_RATE_ENDS,
            "down_start": down_start, "down": down, "stop": down_start + down + 1e-9}


def trim_schedule(plan):
    """(time, code) steps of every slicer's trim: 3, then 28 mid-way up, then 16."""
    return [(0.0, TRIP_CODES[0]), (plan["switch"], TRIP_CODES[1]),
            (plan["down_start"] - TRIP_SETTLE / 2, 16)]


def trip_deck(env, volts_per_level, idle_level):
    """rx_fir, rx_ref and the four slicers, pad held idle, a bench source ramping the pad.

    volts_per_level converts vref - vin to the bench source's excursion from
    mid-rail; it reaches the pad through SWEEP_OHM against the idle driver and
    rx_term.
    """
    vdd = float(env["SIGNOFF_VDD"])
    plan = trip_plan()
    lines = title(env, "slicer trip points")
    lines += supplies(RECEIVE_SUPPLIES + ["slicers"]) + ["vbench vbench 0 {vdd}", ""]
    lines += idle_driver(vdd, env["SIGNOFF_CORNER"])
    lines += receive_path(NOMINAL_DLY, TRIP_WT, 0, vdd) + fir_nodesets(env)

    # RAMPS
    def source(level):
        value = vdd / 2 + (level - idle_level) * volts_per_level
        if not 0.0 <= value <= vdd:
            raise CharacteriseError(f"the trip ramp needs {value:.2f} V at its source, "
                                    "outside the rails")
        return value

    points = [(0.0, source(0.0)), (TRIP_SETTLE / 3, source(0.0)),
              (2 * TRIP_SETTLE / 3, source(TRIP_UP[0])),
              (plan["up_start"], source(TRIP_UP[0])),
              (plan["up_start"] + plan["up"], source(TRIP_UP[1])),
              (plan["down_start"] - TRIP_SETTLE / 2, source(TRIP_DOWN[0])),
              (plan["down_start"], source(TRIP_DOWN[0])),
              (plan["down_start"] + plan["down"], source(TRIP_DOWN[1]))]
    lines += ["vsweep sweep_src 0 pwl(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in points) + ")",
              f"rsweep sweep_src pad_rx {SWEEP_OHM}"]

    # TRIM CODES
    schedule = trim_schedule(plan)
    for slicer in SLICERS:
        for bit in range(5):
            pwl = [(0.0, vdd if (schedule[0][1] >> bit) & 1 else 0.0)]
            for (_, old), (change, new) in zip(schedule, schedule[1:]):
                pwl += [(change, vdd if (old >> bit) & 1 else 0.0),
                        (change + 100e-12, vdd if (new >> bit) & 1 else 0.0)]
            lines += [f"vt{slicer}{bit} t{slicer}{bit}_src 0 pwl("
                      + " ".join(f"{t:.5e} {v:.4f}" for t, v in pwl) + ")",
                      f"rt{slicer}{bit} t{slicer}{bit}_src t{slicer}{bit} {CODE_SOURCE_OHM}"]

    # SLICER CLOCKS AND SLICERS
    for name, delay in (("clk_even", CLOCK_FIRST), ("clk_odd", CLOCK_FIRST + UI)):
        width = CLOCK_PERIOD / 2 - SLICER_CLOCK_EDGE
        lines += [f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay:.4e} {SLICER_CLOCK_EDGE:.3e} "
                  f"{SLICER_CLOCK_EDGE:.3e} {width:.4e} {CLOCK_PERIOD:.4e})",
                  f"r{name} {name}_src {name} 50"]
    for slicer in SLICERS:
        inp = "vref" if slicer[0] == "d" else "vthr"
        clock = "clk_even" if slicer[1] == "e" else "clk_odd"
        lines.append(cells.rx_slicer(f"sl_{slicer}", inp, "vin", clock, cells.bus(f"t{slicer}", 5),
                                     f"q_{slicer}", f"qb_{slicer}", "vdd_slicers"))
        lines += deser_input_load(f"q_{slicer}") + deser_input_load(f"qb_{slicer}")

    saves = ["v(vin)", "v(vref)", "v(vthr)", "v(pad_rx)", "v(clk_even)", "v(clk_odd)"]
    saves += [f"v(q_{slicer})" for slicer in SLICERS]
    steps = spice.op_write("op_trip")
    steps += [f"save {' '.join(saves)}", f"tran {TRIP_STEP:.3e} {plan['stop']:.4e}",
              f"wrdata trip.txt {' '.join(saves)}"]
    return "\n".join(lines + control(steps)) + "\n", saves, plan["stop"]


def deser_input_load(node):
    """A minimum kit inverter and wire, the deserialiser's input as the slicer sees it."""
    return [f"x{node}_lp {node}_load {node} vbench vbench sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 "
            "ad=0.38 as=0.38 pd=3.18 ps=3.18",
            f"x{node}_ln {node}_load {node} 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 "
            "ad=0.19 as=0.19 pd=1.88 ps=1.88",
            f"c{node}_wire {node} 0 5f"]


def sample_decisions(table, clock, q, vdd):
    """vref - vin at each rising clock edge, and the slicer's output just before the next."""
    time = table["time"]
    rising = crossings(time, table[clock], vdd / 2)
    rising = rising[rising + 0.95 * CLOCK_PERIOD < time[-1]]
    level = np.interp(rising, time, table["v(vref)"] - table["v(vin)"])
    decided = np.interp(rising + 0.95 * CLOCK_PERIOD, time, table[q]) > vdd / 2
    return rising, level, decided


def crossings(time, values, level):
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def trip_point(level, decided):
    """Level where the decisions turn from 0 to 1; one clean turn is required.

    The candidate thresholds are the midpoints between sorted levels, and the
    one with fewest disagreeing decisions wins.
    """
    order = np.argsort(level)
    level, decided = level[order], decided[order]
    if len(level) < 8:
        raise CharacteriseError("too few slicer decisions in a ramp")
    # disagreements if the trip lies between index i - 1 and i: ones below, zeros above
    ones_below = np.concatenate([[0], np.cumsum(decided)])
    zeros_above = np.concatenate([np.cumsum((~decided)[::-1])[::-1], [0]])
    wrong = ones_below + zeros_above
    split = int(np.argmin(wrong))
    if split < 3 or split > len(level) - 3:
        raise CharacteriseError("the trip point lies outside the ramp")
    if wrong[split] > 2:
        raise CharacteriseError(f"the slicer turns {wrong[split]} times out of order in a ramp")
    return float((level[split - 1] + level[split]) / 2)


def run_trips(env, folder, volts_per_level, idle_level):
    vdd = float(env["SIGNOFF_VDD"])
    text, saves, stop = trip_deck(env, volts_per_level, idle_level)
    spice.run(text, folder, vdd, expect_points=1, name=folder.name)
    return read_trips(folder, saves, stop, vdd)


def read_trips(folder, saves, stop, vdd):
    table = spice.complete(wrdata.read_wrdata(folder / "trip.txt", saves), stop)
    plan = trip_plan()
    windows = {TRIP_CODES[0]: (plan["up_start"], plan["switch"]),
               TRIP_CODES[1]: (plan["switch"] + TRIM_SETTLE, plan["up_start"] + plan["up"]),
               16: (plan["down_start"], plan["down_start"] + plan["down"])}
    trips = {slicer: {} for slicer in SLICERS}
    for slicer in SLICERS:
        clock = "v(clk_even)" if slicer[1] == "e" else "v(clk_odd)"
        edges, level, decided = sample_decisions(table, clock, f"v(q_{slicer})", vdd)
        for trim, (start, end) in windows.items():
            inside = (edges > start) & (edges < end)
            try:
                trips[slicer][trim] = trip_point(level[inside], decided[inside])
            except CharacteriseError as error:
                raise CharacteriseError(f"slicer {slicer} at trim {trim}: {error}") from None
    return trips


def trim_laws(trips):
    """Offsets at trim 16 and the law through the measured codes, linear between them."""
    offsets, laws = {}, {}
    codes = np.arange(TRIM_CODES)
    for slicer in SLICERS:
        measured = sorted(trips[slicer])
        values = np.array([trips[slicer][code] for code in measured])
        law = np.interp(codes, measured, values)
        # outside the measured codes, continue the end segments
        if measured[0] > 0:
            slope = (values[1] - values[0]) / (measured[1] - measured[0])
            law[:measured[0]] = values[0] + slope * (codes[:measured[0]] - measured[0])
        if measured[-1] < TRIM_CODES - 1:
            slope = (values[-1] - values[-2]) / (measured[-1] - measured[-2])
            tail = codes > measured[-1]
            law[tail] = values[-1] + slope * (codes[tail] - measured[-1])
        offsets[slicer] = float(trips[slicer][16]) if 16 in trips[slicer] else float(law[16])
        laws[slicer] = law - offsets[slicer]
    return offsets, laws


# INTERPOLATOR DELAYS

def unwrap_delays(delays):
    """Continuous delays over the codes, code 0's even delay within one period."""
    delays = np.array(delays, dtype=float)
    even = np.unwrap(delays[:, 0] * 2 * np.pi / CLOCK_PERIOD) * CLOCK_PERIOD / (2 * np.pi)
    shift = even - delays[:, 0]
    delays[:, 0] = even
    delays[:, 1] = delays[:, 1] + shift
    delays -= np.floor(delays[0, 0] / CLOCK_PERIOD) * CLOCK_PERIOD
    steps = np.diff(delays[:, 0])
    if np.any(np.abs(steps) > CLOCK_PERIOD / 8):
        raise CharacteriseError(f"an interpolator step of {np.abs(steps).max() * 1e12:.0f} ps")
    return delays


def interpolator_delays(env, folder):
    """Delays from the pi block's live sweep, stepped as the pi bench's sweep down is.

    The settling sweep that gives the pi bench its settled steps costs about 1,500 CPU s at tt, and
    the characterisation runs twice at every corner, so the model keeps the live sweep's edges.
    """
    try:
        table, result = pi_live.live_delay_table(env, folder)
    except (pi_steps.StepError, runner.SimError) as error:
        raise CharacteriseError(f"interpolator delays: {error}") from None
    print(f"interpolator: live sweep, {result.cpu_s:.0f} CPU s", flush=True)
    delays = np.array([[table[code]["even"], table[code]["odd"]] for code in range(PI_CODES)])
    return unwrap_delays(delays), "sim/pi_live.py live_delay_table"


# ASSEMBLY

ALL_CODES = [(dly, wt) for dly in range(DLY_CODES) for wt in range(WT_CODES)]
AC_PIECES = 2
CROSS_CHECK_LIMIT = 0.2         # transient against AC-built pulse at vin, share of its peak


def characterise(env, work, log=print):
    """Every block run at the corner, two at a time, then the parameters built from them."""
    work = Path(work)
    pieces = [ALL_CODES[index::AC_PIECES] for index in range(AC_PIECES)]
    # the trip ramp is scaled by the DC gain at (NOMINAL_DLY, TRIP_WT), so that
    # code leads the first piece
    pieces[0] = [(NOMINAL_DLY, TRIP_WT)] + [code for code in pieces[0]
                                            if code != (NOMINAL_DLY, TRIP_WT)]
    pieces[1:] = [[code for code in piece if code != (NOMINAL_DLY, TRIP_WT)] for piece in pieces[1:]]
    # The interpolator sweep is the longest run and needs nothing from the others, so it goes first
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        delays = pool.submit(interpolator_delays, env, work / "pi")
        first = pool.submit(run_fir_ac, env, work / "fir_ac0", pieces[0])
        pulse = pool.submit(run_pulse, env, work / "pulse")
        rest = [pool.submit(run_fir_ac, env, work / f"fir_ac{index}", piece)
                for index, piece in enumerate(pieces[1:], start=1)]
        response, levels = first.result()
        scale, idle_level = trip_scale(response, levels)
        trips = pool.submit(run_trips, env, work / "trip", scale, idle_level)
        ladder = pool.submit(run_thr, env, work / "thr")
        for future in rest:
            more_response, more_levels = future.result()
            response.update(more_response)
            levels.update(more_levels)
        far = pulse.result()
        log(f"pulse: far pad {np.max(far['values']) * 1e3:.1f} mV peak, "
            f"{far['start'] * 1e12:.0f} ps from launch to the kept start")
        trip_table = trips.result()
        delay_table, delay_source = delays.result()
        thr_levels = ladder.result()
    return build_params(env, far, response, levels, trip_table, delay_table, delay_source,
                        thr_levels, log)


# SHARED PARAMETERS
# The lane and model benches characterise the same cells at the same corner. The first to arrive
# runs the block runs under a lock and leaves the parameters in build/, named by a digest of all
# that the runs read; the other waits on the lock and loads them. A bench that finds no file
# after the lock (its owner failed) characterises on its own.
SHARED_FOLDER = ROOT / "build" / "characterised"
SHARED_SOURCES = ("model", "sim", "spicedata", "channel")
BENCH_LINE = "* The cells of bench "


def run_digest(env):
    """Digest of the corner, the model header, the cells and every source the runs read."""
    digest = hashlib.sha256()
    # the header holds the supply, temperature and seed
    digest.update(f"{env['SIGNOFF_CORNER']}\n".encode())
    try:
        digest.update(Path(env["SIGNOFF_HEADER"]).read_bytes())
        cells_text = Path(env["SIGNOFF_NETLIST"]).read_text(errors="replace")
    except OSError as error:
        raise CharacteriseError(f"cannot read the run's netlists: {error}") from None
    # the netlist's first line names the bench that asked for it
    digest.update("\n".join(line for line in cells_text.splitlines()
                            if not line.startswith(BENCH_LINE)).encode())
    for folder in SHARED_SOURCES:
        for path in sorted((ROOT / folder).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                digest.update(str(path.relative_to(ROOT)).encode())
                digest.update(path.read_bytes())
    return digest.hexdigest()[:20]


def shared_characterise(env, work, log=print, folder=None):
    """The corner's parameters, from another bench's run of the same inputs or from our own."""
    folder = Path(folder) if folder else SHARED_FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    key = f"{env['SIGNOFF_CORNER']}_{run_digest(env)}"
    path = folder / f"{key}.json"
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            params = Params.load(path)
            log(f"characterisation: shared, parameters read from {path}, "
                f"made by another bench from the same inputs")
            return params
        params = characterise(env, work, log)
        scratch = path.with_suffix(".part")
        params.save(scratch)
        scratch.replace(path)
        return params


def trip_scale(response, levels):
    """Bench-source volts a volt of vref - vin at the trip deck's codes, and the idle level."""
    gain = response[NOMINAL_DLY, TRIP_WT]
    dc = float(np.abs(gain[0]) * np.sign(gain[0].real))
    if dc >= -0.02:
        raise CharacteriseError(f"the FIR's DC gain is {dc:.3f} at wt {TRIP_WT}; it must invert")
    # the pad's own impedance from the 1 A probe, against the sweep resistor
    pad_ohm = float(np.abs(levels[NOMINAL_DLY, TRIP_WT]["pad_ohm"]))
    pad_share = pad_ohm / (pad_ohm + SWEEP_OHM)
    point = levels[NOMINAL_DLY, TRIP_WT]
    return 1 / (-dc * pad_share), point["vref"] - point["vin"]


def build_params(env, far, response, levels, trips, delays, delay_source, thr_levels, log=print):
    corner = env["SIGNOFF_CORNER"]
    missing = [code for code in ALL_CODES if code not in response]
    if missing:
        raise CharacteriseError(f"no FIR response at {len(missing)} codes, first {missing[0]}")

    # PULSES AT VIN
    decimate = int(round(PULSE_STEP / FFT_STEP))
    count = int(round(PULSE_SPAN / PULSE_STEP))
    pad_area = float(np.sum(far["values"]) * FFT_STEP / UI)
    pulses = np.empty((DLY_CODES, WT_CODES, count))
    base = np.empty((DLY_CODES, WT_CODES))
    idle = np.empty((DLY_CODES, WT_CODES))
    for dly, wt in ALL_CODES:
        fine = vin_pulse(far["values"], response[dly, wt])
        pulses[dly, wt] = fine[::decimate][:count]
        point = levels[dly, wt]
        idle[dly, wt] = point["vref"] - point["vin"]
        share = (point["pad"] - far["zero"]) / pad_area
        # the zeros' level from the kept samples, so the model's levels agree with it
        base[dly, wt] = idle[dly, wt] - share * np.sum(pulses[dly, wt]) * PULSE_STEP / UI

    # TRANSIENT CROSS-CHECK
    built = vin_pulse(far["values"], response[NOMINAL_DLY, NOMINAL_WT])
    measured = far["vin"][:len(built)]
    span = slice(0, int(PULSE_SPAN / FFT_STEP))
    peak = np.max(np.abs(measured[span]))
    mismatch = float(np.max(np.abs(built[span] - measured[span])) / peak)
    log(f"pulse at vin, dly {NOMINAL_DLY} wt {NOMINAL_WT}: transient peak {peak * 1e3:.1f} mV, "
        f"AC-built peak {np.max(np.abs(built[span])) * 1e3:.1f} mV, largest difference "
        f"{mismatch * 100:.1f}% of the peak")
    if mismatch > CROSS_CHECK_LIMIT:
        raise CharacteriseError(f"the AC-built pulse at vin differs from the transient's by "
                                f"{mismatch * 100:.0f}% of its peak")

    # SLICERS
    offsets, laws = trim_laws(trips)
    ladder = np.asarray(thr_levels) - thr_levels[0]

    # SAMPLING INSTANTS
    peak_time = far["start"] + FFT_STEP * int(np.argmax(built[span]))
    crossing = lane_deck.CLOCK_START + lane_deck.FORWARD_SKEW + lane_deck.FORWARDED_EDGE / 2
    middle = float(np.median(delays[:, 0]))
    latency = int(np.ceil((peak_time + DESER_PERIODS * CLOCK_PERIOD) / UI))
    offset = np.mod(crossing - launch_reference() - (latency % 2) * UI, CLOCK_PERIOD)
    offset += CLOCK_PERIOD * np.round((peak_time - middle - offset) / CLOCK_PERIOD)

    params = Params(corner=corner, pulse_start=far["start"], pulse_step=PULSE_STEP, pulses=pulses,
                    base=base, idle=idle, delays=delays, clock_offset=float(offset),
                    latency=latency, offsets=offsets, trim_law=laws, thr_levels=ladder,
                    generator=f"generated by model/characterise.py at {corner} from fresh block "
                              "runs; regenerate with make model-case",
                    sources={"corner": corner, "vdd": float(env["SIGNOFF_VDD"]),
                             "interpolator": delay_source,
                             "pulse_cross_check_pct": round(mismatch * 100, 2),
                             "trips_mv": {slicer: {str(trim): round(value * 1e3, 3)
                                                   for trim, value in sorted(table.items())}
                                          for slicer, table in trips.items()},
                             "latency": "pulse peak plus five clk_even periods of the "
                                        "deserialiser's even chain, rounded up to a bit",
                             "cpu_s": {name: round(value, 1)
                                       for name, value in spice.LEDGER.runs.items()}})
    return params


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="parameter file to write, params.json in the run folder "
                                      "when left out")
    args = parser.parse_args(argv)
    env = environment()
    work = Path(env["SIGNOFF_DIR"])
    params = characterise(env, work)
    out = Path(args.out) if args.out else work / "params.json"
    params.save(out)
    print(f"model parameters written to {out}")
    print(f"cpu_s = {spice.LEDGER.total():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacteriseError, spice.SpiceError, wrdata.WrdataError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        sys.exit(1)
