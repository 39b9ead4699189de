import re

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
