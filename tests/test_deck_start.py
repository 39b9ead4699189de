import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sim import deck


def lane_deck(corner, aggressors=True):
    lane = deck.Lane(corner=corner, vdd=1.8, header="h.spice", netlist="n.spice",
                     channel="c.spice", words=4, codes=deck.Codes(), aggressors=aggressors)
    text, _, _ = deck.build(lane, [1, 0] * 64, 20e-9, 10e-12)
    return text


def pairs_of(code):
    return [(code >> pair) & 1 for pair in range(5)], [(code >> (pair + 5)) & 1 for pair in range(5)]


# SEG CODE

@pytest.mark.parametrize("corner, segments", [("ss", 10), ("tt", 8), ("ff", 6)])
def test_seg_code_switches_pairs(corner, segments):
    up, down = pairs_of(deck.SEG_CODE[corner])
    assert up == down
    assert bin(deck.SEG_CODE[corner]).count("1") == segments


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_victim_and_neighbours_take_the_corner_code(corner):
    text = lane_deck(corner)
    code = deck.SEG_CODE[corner]
    victim = [line for line in text.splitlines() if line.startswith("xtx_sst ")]
    assert victim == [f"xtx_sst dout {deck.bus('seg', 10)} idle pad_tx vdd_tx_sst 0 tx_sst"]
    for bit in range(10):
        level = "vbench" if (code >> bit) & 1 else "0"
        assert f"rseg{bit} seg{bit} {level} 1k" in text
    neighbours = [line.split() for line in text.splitlines() if re.match(r"xagg\d_sst ", line)]
    assert len(neighbours) == 2
    for pins in neighbours:
        seg = pins[2:12]
        assert [level == "vaggr" for level in seg] == [bool((code >> bit) & 1)
                                                       for bit in range(9, -1, -1)]


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        lane_deck("nokit")


# START STATES

def ic_nodes(line):
    return dict(re.findall(r"v\(([^)]+)\)=(\S+)", line))


def test_every_tx_ser_flop_starts_with_master_opposite_output():
    nodes = ic_nodes(deck.TX_SER_START)
    assert nodes["xtx_ser.div0"] == nodes["xtx_ser.div1"] == nodes["xtx_ser.div2"] == "0"
    for flop, q in deck.TX_SER_FLOPS.items():
        assert nodes[f"xtx_ser.{q}"] == "0"
        assert nodes[f"xtx_ser.x{flop}.m"] == "{vdd}"
    assert len(deck.TX_SER_FLOPS) == 14


def test_every_rx_deser_flop_and_output_starts():
    nodes = ic_nodes(deck.RX_DESER_START)
    assert len(deck.RX_DESER_FLOPS) == 20
    for flop in deck.RX_DESER_FLOPS:
        assert nodes[f"xrx_deser.{flop}"] == "0"
        assert nodes[f"xrx_deser.x{flop}.m"] == "{vdd}"
    for bit in range(8):
        assert nodes[f"dq{bit}"] == nodes[f"eqo{bit}"] == "0"
    # latches hold the inverse of their output on x
    for latch in ("div0s", "div1m", "div1s", "div2m", "div2s"):
        assert nodes[f"xrx_deser.x{latch}.x"] == "{vdd}"


def test_lane_deck_carries_both_start_lines():
    text = lane_deck("tt")
    assert deck.TX_SER_START in text.splitlines()
    assert deck.RX_DESER_START in text.splitlines()


# FORWARDED CLOCKS

def source_levels(lines, name, vdd, moment):
    """Level of one forwarded clock's source pair up to the end of its first edge."""
    pulse = next(line for line in lines if line.startswith(f"v{name} "))
    idle = next(line for line in lines if line.startswith(f"v{name}_idle "))
    low, high, delay, edge = pulse.split("pulse(")[1].split()[:4]
    low, high = (vdd if value == "{vdd}" else float(value) for value in (low, high))
    delay, edge = float(delay), float(edge)
    level = low if moment < delay else high if moment >= delay + edge else \
        low + (high - low) * (moment - delay) / edge
    points = idle.split("pwl(")[1].rstrip(")").split()
    times = [float(value) for value in points[0::2]]
    named = {"{vdd/2}": vdd / 2, "{-vdd/2}": -vdd / 2}
    values = [named[value] if value in named else float(value) for value in points[1::2]]
    return level + float(np.interp(moment, times, values))


def test_forwarded_clocks_idle_balanced_then_swing_rail_to_rail():
    vdd = 1.8
    lines = deck.forwarded_clocks()
    start = deck.CLOCK_START + deck.FORWARD_SKEW
    for name in ("ck_i", "ck_ib", "ck_q", "ck_qb"):
        assert source_levels(lines, name, vdd, 0.0) == pytest.approx(vdd / 2)
    assert source_levels(lines, "ck_i", vdd, start + 0.3e-9) == pytest.approx(vdd)
    assert source_levels(lines, "ck_ib", vdd, start + 0.3e-9) == pytest.approx(0.0)
    assert source_levels(lines, "ck_q", vdd, start + 0.2e-9) == pytest.approx(vdd / 2)
    assert any(line.startswith("rck_qb ck_qb_src ck_qb 100") for line in lines)


# RX_PI RESET

RX_PI_PORTS = ["ck_i", "ck_q", "ck_ib", "ck_qb", "code5", "code4", "code3", "code2", "code1",
               "code0", "rst", "clk", "clkb", "vdd", "vss"]


def pi_deck():
    text, _ = deck.build_pi("h.spice", "n.spice", 1.8, 42, 12e-9, 10e-12)
    return text


def rx_pi_pins(text):
    line = next(line for line in text.splitlines() if line.startswith("xrx_pi "))
    return dict(zip(RX_PI_PORTS, line.split()[1:-1]))


def test_rx_pi_subcircuit_takes_rst_after_the_code():
    cell = (Path(__file__).resolve().parent.parent / "circuits" / "rx_pi.spice").read_text()
    ports = next(line for line in cell.splitlines() if line.startswith(".subckt rx_pi ")).split()[2:]
    assert ports == RX_PI_PORTS


@pytest.mark.parametrize("build", [lambda: lane_deck("tt"), pi_deck])
def test_rx_pi_has_reset_and_no_start_state(build):
    text = build()
    pins = rx_pi_pins(text)
    assert pins["rst"] == "rst"
    assert [pins[f"code{bit}"] for bit in range(6)] == [f"code{bit}" for bit in range(6)]
    assert pins["clk"] == "clk" and pins["clkb"] == "clkb"
    assert not any("xrx_pi." in line for line in text.splitlines() if line.startswith(".ic"))
    assert "rrst rst_src rst 1000" in text.splitlines()
    assert not hasattr(deck, "rx_pi_start")


def reset_level(line, moment):
    points = line.split("pwl(")[1].rstrip(")").split()
    times = [float(value) for value in points[0::2]]
    values = [1.0 if value == "{vdd}" else float(value) for value in points[1::2]]
    return float(np.interp(moment, times, values))


def test_reset_is_released_after_the_forwarded_clocks_start():
    line = next(line for line in deck.reset() if line.startswith("vrst "))
    first_edge = deck.CLOCK_START + deck.FORWARD_SKEW
    assert deck.RESET_RELEASE == pytest.approx(first_edge + 2e-9)
    assert reset_level(line, 0.0) == 1.0
    assert reset_level(line, first_edge + 1.9e-9) == 1.0
    assert reset_level(line, deck.RESET_RELEASE + deck.DATA_EDGE / 2) == pytest.approx(0.5)
    assert reset_level(line, deck.RESET_RELEASE + deck.DATA_EDGE) == 0.0


def test_reset_release_follows_its_argument():
    early, late = (next(line for line in deck.reset(moment) if line.startswith("vrst "))
                   for moment in (3e-9, 5e-9))
    assert reset_level(early, 4e-9) == 0.0 and reset_level(late, 4e-9) == 1.0


# POWER-UP DECK MEASUREMENT
# The measurement block of benches/pi_power_up.sp runs in ngspice on sources with known edges.

POWER_UP_DECK = Path(__file__).resolve().parent.parent / "benches" / "pi_power_up.sp"


def measurement_block():
    lines = POWER_UP_DECK.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.strip().startswith("let vmid"))
    end = next(index for index, line in enumerate(lines) if line.strip() == "destroy all")
    return [line.strip() for line in lines[start:end]]


def run_measurement(tmp_path, clock_edges, steering, stop=24e-9):
    """clock_edges: pwl points of clk_even; steering: level of each second-rank line, 1 for high."""
    points = " ".join(f"{moment:.5e} {level:.3f}" for moment, level in clock_edges)
    lines = ["power-up measurement on known sources",
             "vsup vdd_rx 0 1.8",
             "vrst rst 0 pwl(0 1.8 2.1n 1.8 2.18n 0)",
             "vck ck_i 0 pulse(0 1.8 0.1n 20p 20p 480p 1n)",
             f"vclk clk_even 0 pwl({points})",
             "rclk clk_even 0 1k"]
    for name, level in steering.items():
        lines += [f"v{name} xrx_pi.{name} 0 {1.8 * level}", f"r{name} xrx_pi.{name} 0 1k"]
    lines += [".control", "set code = 42", "set start = early", "let tclock = 0.1n",
              f"tran 5p {stop:.3e}"] + measurement_block() + [".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE))
    return {name.removesuffix("_code42_early"): float(value) for name, value in figures.items()
            if value and name.endswith("_code42_early")}, done.stdout


def square_wave(first_rise, stop, high=0.3e-9, edge=20e-12):
    """Rising edges at first_rise + k ns crossing mid-rail 10 ps after they start."""
    points, moment = [(0.0, 0.0)], first_rise
    while moment + high + edge < stop:
        points += [(moment, 0.0), (moment + edge, 1.8), (moment + high, 1.8),
                   (moment + high + edge, 0.0)]
        moment += 1e-9
    return points


@pytest.mark.parametrize("code", [0, 13, 42, 63])
def test_power_up_figures_known_clock_and_code(tmp_path, code):
    figures, log = run_measurement(tmp_path, square_wave(3.0e-9, 24e-9), deck.rx_pi_steering(code))
    # reset falls through mid-rail at 2.14 ns, clk_even rises through it at 3.01 ns
    assert figures["clk_from_release_ns"] == pytest.approx(0.87, abs=0.005), log
    assert figures["clk_from_clocks_ns"] == pytest.approx(2.91, abs=0.005)
    assert figures["clk_edges_last_10ns"] == 10
    # ck_i crosses at 0.11 ns, so each clk_even edge lags it by 900 ps
    assert figures["clk_phase_ps"] == pytest.approx(900, abs=2)
    assert figures["steering_code"] == code
    assert figures["steering_legal"] == 1


def test_power_up_counts_a_clock_that_stops(tmp_path):
    # the last edges rise at 14.01 to 17.01 ns, inside the last 10 ns of the run
    stopped = [point for point in square_wave(3.0e-9, 24e-9) if point[0] < 17.5e-9]
    figures, _ = run_measurement(tmp_path, stopped, deck.rx_pi_steering(42))
    assert figures["clk_edges_last_10ns"] == 4


def test_power_up_flags_an_illegal_steering_state(tmp_path):
    levels = deck.rx_pi_steering(42)
    levels["sb0b"] = 0
    figures, _ = run_measurement(tmp_path, square_wave(3.0e-9, 24e-9), levels)
    assert figures["steering_legal"] == 0
    levels = deck.rx_pi_steering(42)
    levels["toa3"] = levels["tob3"]
    figures, _ = run_measurement(tmp_path, square_wave(3.0e-9, 24e-9), levels)
    assert figures["steering_legal"] == 0


def test_power_up_without_a_clock_after_release_prints_no_start_figure(tmp_path):
    before_release = square_wave(0.5e-9, 2.0e-9)
    figures, log = run_measurement(tmp_path, before_release, deck.rx_pi_steering(0))
    assert "clk_from_release_ns" not in figures
    assert "failed" in log
