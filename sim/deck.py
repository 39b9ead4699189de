"""ngspice decks of the lane and of its block benches."""

from dataclasses import dataclass, field

import numpy as np

from sim.prbs import prbs7, to_words

UI = 500e-12
CLOCK_PERIOD = 1e-9
WORD_PERIOD = 4e-9

# Bench edges and impedances
CLOCK_EDGE = 50e-12
FORWARDED_EDGE = 60e-12
DATA_EDGE = 80e-12
CLOCK_SOURCE_OHM = 50
DATA_SOURCE_OHM = 1000
FORWARD_SKEW = 137e-12          # receive die's clock lags the transmit die's by a fixed skew
LAUNCH_AFTER_RISE = 300e-12     # the logic's clock-to-q plus tree, after clk250 rises
# The neighbours' bits change this long after a clk1g edge, so that all three
# pads switch together as on a bus clocked by one clk1g. With their buffers, the
# neighbours' pads cross mid-swing 185 to 190 ps after a clk1g edge and the
# victim's at 168 ps (tt scratch window); at 100 ps they crossed at 85 ps.
AGGRESSOR_AFTER_EDGE = 200e-12
CLOCK_START = 0.5e-9
IDLE_END = 2e-9
# rx_pi's reset is released this long after the forwarded clocks' first edge.
RESET_AFTER_CLOCKS = 2e-9
RESET_RELEASE = CLOCK_START + FORWARD_SKEW + RESET_AFTER_CLOCKS

# Trapezoidal integration with a small gmin and a high-value shunt on every
# node runs the driven neighbours through (Gear stopped at 1.1 ns). The KLU
# solver once stopped whole-lane runs with a time step too small in the pads'
# junction diodes. With the ESD diode devices it ran 20 ns windows and the
# interpolator's live sweep through at every corner, with the Sparse solver's
# time points and clock edges within 0.05 ps. It cut the transient's factor and
# solve time to a quarter and the ff gmin stepping by 60%.
OPTIONS = ".options method=trap reltol=1e-3 gmin=1e-11 rshunt=1e10 klu"

# With the neighbours driven, ss windows crawled and then stopped with a time
# step too small at a source's branch current. A 10 aF capacitor on every node
# ran the same windows through at the usual cost, and moved clock edges by at
# most 0.9 ps and vin by 2.8 mV at tt. The search's data-path runs keep quiet
# neighbours and go without it: their ss wt 6 run, whose operating point is
# false, stopped under it instead of printing a closed eye.
DRIVEN_OPTIONS = " cshunt=1e-17"

# Operating points by source stepping, for the whole-lane windows and the
# characterisation's AC runs. Gmin stepping around the .ic start states below took
# 219 s of an ff window's operating point against 27 s, and the two agree within
# 0.1 mV on every node but the error slicers' output latches, which with the slicer
# clocks low rest at either state or at mid-rail, as the data slicers' latches
# already do under gmin stepping.
SOURCE_STEPPING = " gminsteps=0"

# The neighbours' pads are loaded by a kit MiM capacitor of about the 200 fF of
# pad_esd. With pad_esd's diodes on the neighbours, Newton needed 27 iterations
# a time point and ngspice stopped at 34.26 ns at tt with a time step too small,
# at the same point with three sets of options; without them the same deck ran.
NEIGHBOUR_PAD = "sky130_fd_pr__cap_mim_m3_1 w=10 l=10"

# Wire and logic loads
LOGIC_LOAD_F = 10e-15

# Every flip-flop and latch of tx_ser and rx_deser starts from a known state, so
# the first words of a run do not depend on the solver. The tx_ser dividers start
# low, so clk250 first rises after the second clk1g edge and first falls,
# capturing word 0, after the fourth. The bench can then time d[7:0] without a
# reset pin. The values match the clock levels at t = 0 (clk1g, clk_even and
# clk_odd low): a flip-flop's master node m holds the inverse of its output.
TX_SER_FLOPS = ({f"cap{bit}": f"cq{bit}" for bit in range(8)}
                | {flop: f"{flop}q" for flop in ("ra0", "ra1", "rb0", "rb1", "fa", "fb")})
TX_SER_START = " ".join(
    [".ic v(xtx_ser.div0)=0 v(xtx_ser.div1)=0 v(xtx_ser.div2)=0",
     "v(xtx_ser.xdiv0.m)=0 v(xtx_ser.xdiv1.m)={vdd} v(xtx_ser.xdiv2.m)={vdd}",
     "v(xtx_ser.la1qb)=0 v(xtx_ser.lb1qb)=0 v(xtx_ser.lfbqb)=0"]
    + [f"v(xtx_ser.{q})=0 v(xtx_ser.x{flop}.m)={{vdd}}" for flop, q in TX_SER_FLOPS.items()])
TX_SER_FIRST_RISE = 1.45e-9
RX_DESER_FLOPS = (["dor", "eor"] + [f"de{stage}" for stage in range(5)]
                  + [f"do{stage}" for stage in range(4)] + [f"ee{stage}" for stage in range(5)]
                  + [f"eo{stage}" for stage in range(4)])
RX_DESER_START = " ".join(
    [".ic v(xrx_deser.div0m)={vdd} v(xrx_deser.xdiv0m.x)=0 v(xrx_deser.div0)=0",
     "v(xrx_deser.xdiv0s.x)={vdd} v(xrx_deser.div1m)=0 v(xrx_deser.xdiv1m.x)={vdd}",
     "v(xrx_deser.div1)=0 v(xrx_deser.xdiv1s.x)={vdd} v(xrx_deser.div2m)=0",
     "v(xrx_deser.xdiv2m.x)={vdd} v(xrx_deser.div2)=0 v(xrx_deser.xdiv2s.x)={vdd}"]
    + [f"v(xrx_deser.{flop})=0 v(xrx_deser.x{flop}.m)={{vdd}}" for flop in RX_DESER_FLOPS]
    + [f"v(dq{bit})=0 v(eqo{bit})=0 v(xrx_deser.xdq{bit}.m)={{vdd}} v(xrx_deser.xeq{bit}.m)={{vdd}}"
       for bit in range(8)])

# Seg code of the victim's and the neighbours' drivers by corner, from the
# tx_sst_rout deck at that corner. Segments n and n + 5 are switched together,
# one up and one down in idle, so idle stays balanced at every code.
SEG_BITS = 10
SEG_CODE = {"tt": 0x1EF, "ss": 0x3FF, "ff": 0x0E7}


@dataclass
class Codes:
    dly: int = 8
    wt: int = 8
    thr: int = 20
    trim: tuple = (16, 16, 16, 16)
    code: int = 0
    seg: int = 255

    def describe(self):
        return (f"dly={self.dly} wt={self.wt} thr={self.thr} code={self.code} "
                f"trim={','.join(str(t) for t in self.trim)} seg={self.seg:#04x}")


@dataclass
class Lane:
    corner: str
    vdd: float
    header: str
    netlist: str
    channel: str
    words: int
    codes: Codes
    receiver_clocking: bool = True
    # True: both neighbour lines are driven by their own tx_sst on their own
    # supply, with PRBS7 streams of other seeds, and end in rx_term at the far
    # pads. False: both are terminated in 50 ohm at each end. The lane bench
    # chooses (lane.NEIGHBOURS_DRIVEN).
    aggressors: bool = False
    aggressor_seeds: tuple = (0x55, 0x2B)
    data_seed: int = 0x7F
    saves: list = field(default_factory=list)


def bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width - 1, -1, -1))


def static_code(name, value, width, vdd_node):
    """Code bits as logic outputs: a kit-free bench driver behind 1 kohm."""
    lines = []
    for bit in range(width):
        level = vdd_node if (value >> bit) & 1 else "0"
        lines.append(f"r{name}{bit} {name}{bit} {level} 1k")
    return lines


def pwl_bits(name, node, bits, start, period, edge, vdd, source_ohm):
    """A bit stream as a PWL source with real edges behind its source resistance."""
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            t = start + index * period
            points.append((t, bits[index - 1]))
            points.append((t + edge, bits[index]))
    text = " ".join(f"{t:.5e} {vdd * level:.4f}" for t, level in points)
    return [f"v{name} {name}_src 0 pwl({text})", f"r{name} {name}_src {node} {source_ohm}"]


def clock(name, node, delay, edge=CLOCK_EDGE, ohm=CLOCK_SOURCE_OHM, inverted=False, idle=False):
    """A clock that rises at delay, or falls there when inverted, and runs from t = 0.

    An idle clock sits at mid-supply until delay, from a second source in series that steps
    back to zero over the first edge.
    """
    width = CLOCK_PERIOD / 2 - edge
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    pulse = (f"pulse({low} {high} {delay:.4e} {edge:.3e} {edge:.3e} {width:.4e} "
             f"{CLOCK_PERIOD:.4e})")
    if not idle:
        return [f"v{name} {name}_src 0 {pulse}", f"r{name} {name}_src {node} {ohm}"]
    half = "{-vdd/2}" if inverted else "{vdd/2}"
    return [f"v{name} {name}_pulse 0 {pulse}",
            f"v{name}_idle {name}_src {name}_pulse pwl(0 {half} {delay:.4e} {half} "
            f"{delay + edge:.4e} 0)",
            f"r{name} {name}_src {node} {ohm}"]


def forwarded_clocks(edge=FORWARDED_EDGE):
    """ck_i, ck_q and their inverses through 100 ohm, idling balanced until the first edge.

    Each clock sits at mid-supply until it starts, so rx_pi's operating point holds its mixing
    node balanced and its coupling capacitors start at the charge they hold while the clock
    runs. From a static clock they start with the full mixing swing across them and the duty
    cycle then settles for tens of ns at ss.
    """
    skew = CLOCK_START + FORWARD_SKEW
    lines = []
    for name, delay, inverted in (("ck_i", skew, False), ("ck_q", skew + CLOCK_PERIOD / 4, False),
                                  ("ck_ib", skew, True), ("ck_qb", skew + CLOCK_PERIOD / 4, True)):
        lines += clock(name, name, delay, edge, 100, inverted, idle=True)
    return lines


def gray(code):
    """The interpolator code as the logic sends it: binary to reflected Gray."""
    if not 0 <= code < 64:
        raise ValueError(f"interpolator code {code} is outside 0 to 63")
    return code ^ (code >> 1)


def rx_pi_steering(code):
    """Levels of rx_pi's second-rank steering lines at a code, 1 for high."""
    octant, position = code >> 3, code & 7
    odd = octant & 1
    weight = 7 - position if odd else position
    quadrant = octant >> 1
    leg_a = (quadrant + odd) % 4
    lines = {}
    for unit in range(1, 8):
        lines[f"tob{unit}"] = int(weight >= unit)
    lines["tob8"] = odd
    for unit in range(1, 9):
        lines[f"toa{unit}"] = 1 - lines[f"tob{unit}"]
    for index in range(4):
        lines[f"sa{index}b"] = int(index != leg_a)
        lines[f"sb{index}b"] = int(index != quadrant)
    return lines


def reset(release=RESET_RELEASE):
    """rx_core's reset to rx_pi, high from t = 0 and released at a fixed time after the clocks start."""
    return [f"vrst rst_src 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + DATA_EDGE:.4e} 0)",
            f"rrst rst_src rst {DATA_SOURCE_OHM}"]


def neighbour_buffer(data, din):
    """A kit inverter between a neighbour's data source and its tx_sst.

    Driven straight through its 1 kohm source, the neighbour's tx_sst input
    stopped an ss lane at 44.55 ns with a time step too small; the victim's
    tx_sst is driven by a gate too, by tx_ser's final mux.
    """
    name = din.removesuffix("_din")
    return [f"x{name}_bp {din} {data} vaggr vaggr sky130_fd_pr__pfet_01v8 w=4 l=0.15 "
            "ad=1.16 as=1.16 pd=8.58 ps=8.58",
            f"x{name}_bn {din} {data} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 "
            "ad=0.58 as=0.58 pd=4.58 ps=4.58"]


def supplies(names):
    return [f"vdd_{name} vdd_{name} 0 {{vdd}}" for name in names]


def build(lane, prbs, stop, step):
    data = np.asarray(prbs[:lane.words * 8])
    words = to_words(data)
    lines = [f"* backtap-link lane at {lane.corner}",
             f".include {lane.header}",
             f".include {lane.netlist}",
             f".include {lane.channel}",
             ""]

    # SUPPLIES
    blocks = ["tx_ser", "tx_sst", "pad_tx", "pad_rx", "rx_term", "rx_fir", "rx_ref"]
    if lane.receiver_clocking:
        blocks += ["slicers", "rx_pi", "rx_clkbuf", "rx_deser"]
    lines += supplies(blocks)
    lines += ["vbench vbench 0 {vdd}", "vaggr vaggr 0 {vdd}", ""]

    # TRANSMIT CLOCK AND DATA
    lines += clock("clk1g", "clk1g", CLOCK_START)
    lines += clock("clk1gb", "clk1gb", CLOCK_START, inverted=True)
    first_launch = CLOCK_START + TX_SER_FIRST_RISE + LAUNCH_AFTER_RISE
    for bit in range(8):
        lines += pwl_bits(f"d{bit}", f"d{bit}", words[:, bit], first_launch,
                          WORD_PERIOD, DATA_EDGE, lane.vdd, DATA_SOURCE_OHM)
    lines += [f"cl250 clk250 0 {LOGIC_LOAD_F}", f"cl125 clk125 0 {LOGIC_LOAD_F}"]
    lines += static_code("seg", SEG_CODE[lane.corner], SEG_BITS, "vbench")
    # Reset holds the driver idle through the operating point, so the
    # equaliser's DC copy starts at the line's mean and not at one rail.
    lines += [f"vidle idle_src 0 pwl(0 {{vdd}} {IDLE_END:.4e} {{vdd}} {IDLE_END + DATA_EDGE:.4e} 0)",
              "ridle idle_src idle 1k", ""]
    lines += [f"xtx_ser {bus('d', 8)} clk1g clk1gb dout clk250 clk125 vdd_tx_ser 0 tx_ser",
              f"xtx_sst dout {bus('seg', SEG_BITS)} idle pad_tx vdd_tx_sst 0 tx_sst",
              "xpad_tx pad_tx vdd_pad_tx 0 pad_esd", ""]

    # AGGRESSORS ON THEIR OWN SUPPLY
    for index, seed in enumerate(lane.aggressor_seeds if lane.aggressors else (), start=1):
        stream = prbs7(len(data) + 64, seed)
        lines += pwl_bits(f"agg{index}", f"agg{index}_data", stream,
                          CLOCK_START + 4e-9 + AGGRESSOR_AFTER_EDGE, UI, DATA_EDGE,
                          lane.vdd, DATA_SOURCE_OHM)
        lines += neighbour_buffer(f"agg{index}_data", f"agg{index}_din")
        seg = " ".join("vaggr" if (SEG_CODE[lane.corner] >> bit) & 1 else "0"
                       for bit in range(SEG_BITS - 1, -1, -1))
        lines += [f"xagg{index}_sst agg{index}_din {seg} 0 agg{index}_near "
                  f"vaggr 0 tx_sst",
                  f"xagg{index}_pad_near agg{index}_near 0 {NEIGHBOUR_PAD}",
                  f"xagg{index}_pad_far agg{index}_far 0 {NEIGHBOUR_PAD}",
                  f"xagg{index}_term agg{index}_far vaggr 0 rx_term"]
    if not lane.aggressors:
        lines += ["ragg1_near agg1_near 0 50", "ragg2_near agg2_near 0 50",
                  "ragg1_far agg1_far 0 50", "ragg2_far agg2_far 0 50"]
    lines += ["xchannel agg1_near pad_tx agg2_near agg1_far pad_rx agg2_far 0 channel_40mm", ""]

    # RECEIVE DATA PATH
    lines += static_code("dly", lane.codes.dly, 4, "vbench")
    lines += static_code("wt", lane.codes.wt, 4, "vbench")
    lines += static_code("thr", lane.codes.thr, 6, "vbench")
    lines += ["xpad_rx pad_rx vdd_pad_rx 0 pad_esd",
              "xrx_term pad_rx vdd_rx_term 0 rx_term",
              f"xrx_fir pad_rx {bus('dly', 4)} {bus('wt', 4)} line_dc vin vdd_rx_fir 0 rx_fir",
              f"xrx_ref {bus('thr', 6)} vref vthr line_dc vdd_rx_ref 0 rx_ref", ""]

    if lane.receiver_clocking:
        lines += receiver_clocking(lane)
    else:
        # stand-in for the four slicers' input load while the clock path is absent
        lines += ["cvin_load vin 0 20f", "cvref_load vref 0 20f", "cvthr_load vthr 0 20f", ""]

    # RUN
    saves = ["v(vin)", "v(vref)", "v(vthr)", "v(clk250)", "v(clk1g)", "v(pad_rx)", "v(pad_tx)"]
    saves += [f"v(d{bit})" for bit in range(8)]
    if lane.aggressors:
        saves += ["v(agg1_near)", "v(agg2_near)"]
    currents = [f"i(vdd_{name})" for name in blocks]
    if lane.receiver_clocking:
        saves += ["v(ck_i)", "v(clk_even)", "v(clk_odd)", "v(rclk250)"]
        saves += [f"v(dq{bit})" for bit in range(8)] + [f"v(eqo{bit})" for bit in range(8)]
    lines += [OPTIONS + SOURCE_STEPPING + (DRIVEN_OPTIONS if lane.aggressors else ""),
              TX_SER_START, RX_DESER_START if lane.receiver_clocking else "",
              ".control",
              "set num_threads=1",
              f"save {' '.join(saves + currents)}",
              f"tran {step:.3e} {stop:.4e}",
              "rusage trantime",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              f"wrdata waves.txt {' '.join(saves + currents)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", saves, currents


def receiver_clocking(lane, edge=FORWARDED_EDGE):
    lines = forwarded_clocks(edge)
    lines += static_code("code", gray(lane.codes.code), 6, "vbench")
    lines += reset()
    for name, trim in zip(("tde", "tee", "tdo", "teo"), lane.codes.trim):
        lines += static_code(name, trim, 5, "vbench")
    lines += [f"xrx_pi ck_i ck_q ck_ib ck_qb {bus('code', 6)} rst clk clkb vdd_rx_pi 0 rx_pi",
              "xrx_clkbuf clk clkb clk_even clk_odd vdd_rx_clkbuf 0 rx_clkbuf",
              f"xsl_de vref vin clk_even {bus('tde', 5)} d_even d_evenb vdd_slicers 0 rx_slicer",
              f"xsl_ee vthr vin clk_even {bus('tee', 5)} e_even e_evenb vdd_slicers 0 rx_slicer",
              f"xsl_do vref vin clk_odd {bus('tdo', 5)} d_odd d_oddb vdd_slicers 0 rx_slicer",
              f"xsl_eo vthr vin clk_odd {bus('teo', 5)} e_odd e_oddb vdd_slicers 0 rx_slicer",
              f"xrx_deser d_even e_even d_odd e_odd clk_even clk_odd {bus('dq', 8)} "
              f"{bus('eqo', 8)} rclk250 rclk125 vdd_rx_deser 0 rx_deser"]
    for bit in range(8):
        lines += [f"cdq{bit} dq{bit} 0 {LOGIC_LOAD_F}", f"ceq{bit} eqo{bit} 0 {LOGIC_LOAD_F}"]
    lines += [f"cr250 rclk250 0 {LOGIC_LOAD_F}", f"cr125 rclk125 0 {LOGIC_LOAD_F}", ""]
    return lines


def build_pi(corner_header, netlist, vdd, code, stop, step, edge=FORWARDED_EDGE):
    """rx_pi and rx_clkbuf at one code, loaded by the four slicers and the deserialiser."""
    lane = Lane(corner="", vdd=vdd, header=corner_header, netlist=netlist, channel="",
                words=0, codes=Codes(code=code))
    lines = [f"* backtap-link interpolator at code {code}",
             f".include {corner_header}",
             f".include {netlist}",
             ""]
    lines += supplies(["slicers", "rx_pi", "rx_clkbuf", "rx_deser", "rx_ref"])
    lines += ["vbench vbench 0 {vdd}"]
    lines += static_code("thr", 20, 6, "vbench")
    lines += [f"xrx_ref {bus('thr', 6)} vref vthr line_dc vdd_rx_ref 0 rx_ref",
              "rvin vin vthr 10k", ""]
    lines += receiver_clocking(lane, edge)
    saves = ["v(ck_i)", "v(clk_even)", "v(clk_odd)"]
    lines += [OPTIONS,
              ".control",
              "set num_threads=1",
              f"save {' '.join(saves)}",
              f"tran {step:.3e} {stop:.4e}",
              "rusage trantime",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              f"wrdata waves.txt {' '.join(saves)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", saves
