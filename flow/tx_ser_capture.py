"""Setup and hold of tx_ser's d[7:0] against the falling clk250, for the flow's port constraints."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from spicedata.wrdata import read_wrdata  # noqa: E402

BITS = 8
# clk250 first falls a gate chain after the 4th clk1g rising edge at 3.5 ns, then every 4 ns.
# The sweeps reach 0.6 ns either side of a fall 0.1 to 0.7 ns after that edge.
FIRST_FALL_NS = 3.9
PERIOD_NS = 4.0
EDGE_NS = 0.04
PREP_NS = -2.0
NOMINAL_NS = 1.5
STEP_NS = 0.01
SETUP_OFFSETS = (-0.6, 0.6)
HOLD_OFFSETS = (-0.6, 0.6)
SETTLED_NS = 1.5
PUSH_OUT = 1.1
WAVES = "capture.txt"


# The capture flip-flops are clocked by k250b, an inverter ahead of the clk250 pin
COLUMNS = (["v(vdd)", "v(clk250)", "v(xtx_ser.k250b)"] + [f"v(d{bit})" for bit in range(BITS)]
           + [f"v(xtx_ser.c{bit})" for bit in range(BITS)])


class CaptureError(ValueError):
    pass


def fall_ns(word):
    return FIRST_FALL_NS + PERIOD_NS * word


def offsets(low, high):
    return [round(low + STEP_NS * index, 4) for index in range(round((high - low) / STEP_NS) + 1)]


def sweep_words(kind, points):
    """Words of eight points, each flop's points moving toward the flip-flop's limit."""
    nominal = -NOMINAL_NS if kind == "setup" else NOMINAL_NS
    words = [points[start:start + BITS] for start in range(0, len(points), BITS)]
    words[-1] = words[-1] + [None] * (BITS - len(words[-1]))
    return [[(kind, nominal, False) if offset is None else (kind, offset, True)
             for offset in word] for word in words]


def plan():
    """(kind, offset from the nominal fall in ns, judged) for each flop of each word.

    Word 0 captures the start state. Words 1 and 2 give each flop's settled clock-to-output,
    falling and rising. A nominal word parts the setup sweep from the hold sweep, so that a
    failed setup point leaves no flop in the wrong state for the first hold point.
    """
    words = [[("start", 0.0, False)] * BITS,
             [("setup", -NOMINAL_NS, False)] * BITS,
             [("hold", NOMINAL_NS, False)] * BITS]
    words += sweep_words("setup", offsets(*SETUP_OFFSETS))
    words.append([("setup", -NOMINAL_NS, False)] * BITS)
    words += sweep_words("hold", offsets(*HOLD_OFFSETS)[::-1])
    return words


def intended(word):
    """q after the word's falling edge: alternate, so every capture moves the output."""
    return word % 2


# DECK

def events(bit, words):
    """d stands at the captured value's complement for a setup point and at the value for a
    hold point from 2 ns before the edge, then changes at the point's offset. (ns, level) pairs."""
    level = 0
    points = [(0.0, 0)]
    for word, flops in enumerate(words):
        kind, offset, _ = flops[bit]
        if kind == "start":
            continue
        before = 1 - intended(word) if kind == "setup" else intended(word)
        if before != level:
            start = fall_ns(word) + PREP_NS
            points += [(start, level), (start + EDGE_NS, before)]
            level = before
        start = fall_ns(word) + offset - EDGE_NS / 2
        points += [(start, level), (start + EDGE_NS, 1 - level)]
        level = 1 - level
    return points


def pwl(bit, words):
    pairs = [f"{time:.4f}n {'{vdd}' if value else '0'}" for time, value in events(bit, words)]
    lines = [" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    text = "\n+ ".join(lines)
    return f"vd{bit} ds{bit} 0 PWL(\n+ {text})\nrd{bit} ds{bit} d{bit} 1k\n"


START_STATE = """\
.ic v(xtx_ser.div0)=0 v(xtx_ser.div1)=0 v(xtx_ser.div2)=0 v(xtx_ser.xdiv0.m)=0
.ic v(xtx_ser.xdiv1.m)={vdd} v(xtx_ser.xdiv2.m)={vdd} v(xtx_ser.la1qb)=0 v(xtx_ser.lb1qb)=0
.ic v(xtx_ser.lfbqb)=0 v(xtx_ser.cq0)=0 v(xtx_ser.xcap0.m)={vdd} v(xtx_ser.cq1)=0
.ic v(xtx_ser.xcap1.m)={vdd} v(xtx_ser.cq2)=0 v(xtx_ser.xcap2.m)={vdd} v(xtx_ser.cq3)=0
.ic v(xtx_ser.xcap3.m)={vdd} v(xtx_ser.cq4)=0 v(xtx_ser.xcap4.m)={vdd} v(xtx_ser.cq5)=0
.ic v(xtx_ser.xcap5.m)={vdd} v(xtx_ser.cq6)=0 v(xtx_ser.xcap6.m)={vdd} v(xtx_ser.cq7)=0
.ic v(xtx_ser.xcap7.m)={vdd} v(xtx_ser.ra0q)=0 v(xtx_ser.xra0.m)={vdd} v(xtx_ser.ra1q)=0
.ic v(xtx_ser.xra1.m)={vdd} v(xtx_ser.rb0q)=0 v(xtx_ser.xrb0.m)={vdd} v(xtx_ser.rb1q)=0
.ic v(xtx_ser.xrb1.m)={vdd} v(xtx_ser.faq)=0 v(xtx_ser.xfa.m)={vdd} v(xtx_ser.fbq)=0
.ic v(xtx_ser.xfb.m)={vdd}
"""


def deck():
    words = plan()
    stop = fall_ns(len(words) - 1) + PERIOD_NS / 2
    columns = " ".join(COLUMNS)
    return (
        "tx_ser capture timing of d[7:0] against the falling clk250\n"
        ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
        ".include ../circuits/tx_ser.spice\n\n"
        "* SUPPLIES\nvdd vdd 0 {vdd}\n\n"
        "* CLOCKS, 1 GHZ BEHIND 50 OHM\n"
        "vclk clks 0 PULSE(0 {vdd} 0.5n 50p 50p 450p 1n)\nrclk clks clk1g 50\n"
        "vclkb clkbs 0 PULSE({vdd} 0 0.5n 50p 50p 450p 1n)\nrclkb clkbs clk1gb 50\n\n"
        "* WORDS\n* Generated by flow/tx_ser_capture.py.\n"
        + "".join(pwl(bit, words) for bit in range(BITS)) +
        "\nxtx_ser d7 d6 d5 d4 d3 d2 d1 d0 clk1g clk1gb dout clk250 clk125 vdd 0 tx_ser\n\n"
        "* LOADS\ncl250 clk250 0 20f\ncl125 clk125 0 20f\ncdin dout 0 15f\n\n"
        "* START STATE OF EVERY FLIP-FLOP AND LATCH\n" + START_STATE +
        "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
        f"tran 5p {stop:.2f}n\nrusage trantime\nwrdata {WAVES} {columns}\n.endc\n.end\n")


# MEASUREMENT

def crossings(time, wave, level, falling=None):
    """Interpolated times where wave crosses level; falling True or False picks a direction."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if falling is not None:
        index = index[above[index] == falling]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def nearest(times, target, window):
    near = times[np.abs(times - target) <= window]
    if len(near) != 1:
        raise CaptureError(f"{len(near)} crossings within {window * 1e9:.2f} ns of "
                           f"{target * 1e9:.3f} ns where one was expected")
    return near[0]


def points(waves, words=None):
    """Every judged point: kind, the data change from the clk250 pin's fall (s), pass, untimed.

    A point passes when the flop takes the intended value with its output no more than 10%
    later, counted from its own clock edge, than the settled words. A point after a failed one
    of the same flop may leave the output where it was, and is then judged by value alone.
    """
    words = plan() if words is None else words
    time = waves["time"]
    level = float(np.median(waves["v(vdd)"])) / 2
    falls = crossings(time, waves["v(clk250)"], level, falling=True)
    clocks = crossings(time, waves["v(xtx_ser.k250b)"], level, falling=False)
    if len(falls) < len(words) or falls[0] > (fall_ns(0) + 1.0) * 1e-9:
        raise CaptureError(f"clk250 fell {len(falls)} times where {len(words)} words were planned")
    settled = {}
    found = []
    for word, flops in enumerate(words):
        edge = nearest(falls, fall_ns(word) * 1e-9, 1e-9)
        clock = nearest(clocks[clocks <= edge], edge - 0.25e-9, 0.25e-9)
        for bit, (kind, offset, judged) in enumerate(flops):
            if kind == "start":
                continue
            output = waves[f"v(xtx_ser.c{bit})"]
            change = nearest(crossings(time, waves[f"v(d{bit})"], level),
                             (fall_ns(word) + offset) * 1e-9, 0.3e-9)
            moves = crossings(time, output, level)
            moves = moves[(moves > clock) & (moves < clock + SETTLED_NS * 1e-9)]
            right = (np.interp(clock + SETTLED_NS * 1e-9, time, output) > level) != intended(word)
            delay = moves[0] - clock if len(moves) else None
            rising = intended(word) == 0
            if not judged:
                if word in (1, 2):
                    if not right or delay is None:
                        raise CaptureError(f"flop {bit} missed its settled word {word}")
                    settled[bit, rising] = delay
                continue
            good = right and (delay is None or delay <= PUSH_OUT * settled[bit, rising])
            found.append((kind, change - edge, good, delay is None))
    return found, settled


def limit(found, kind):
    """Smallest lead (setup) or lag (hold) beyond which every point passed, in seconds."""
    sign = -1.0 if kind == "setup" else 1.0
    rows = sorted((sign * change, good) for which, change, good, _ in found if which == kind)
    if not rows:
        raise CaptureError(f"no {kind} point")
    failed = [margin for margin, good in rows if not good]
    if not failed:
        raise CaptureError(f"every {kind} point passed, so the sweep did not reach the limit")
    beyond = [margin for margin, good in rows if good and margin > max(failed)]
    if not beyond:
        raise CaptureError(f"no {kind} point passed beyond the last failure")
    return beyond[0]


def figures(folder):
    waves = read_wrdata(Path(folder) / WAVES, COLUMNS, exact=True)
    waves["time"] = waves["scale"]
    found, settled = points(waves)
    return {"setup_ps": limit(found, "setup") * 1e12, "hold_ps": limit(found, "hold") * 1e12,
            "clock_to_c_ps": max(settled.values()) * 1e12,
            "untimed_points": sum(1 for *_, untimed in found if untimed)}


def main(argv):
    if argv[1:] == ["deck"]:
        sys.stdout.write(deck())
        return 0
    if len(argv) == 3 and argv[1] == "post":
        try:
            found = figures(argv[2])
        except (CaptureError, ValueError) as error:
            print(f"tx_ser_capture: {error}", file=sys.stderr)
            return 1
        for name, value in found.items():
            print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
        return 0
    print("usage: tx_ser_capture.py deck | post FOLDER", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
