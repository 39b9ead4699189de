import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import slicer_post  # noqa: E402


class NetlistError(Exception):
    pass


def subckt(text, name):
    """Ports and instance lines of one .subckt block."""
    match = re.search(rf"^\.subckt {name} ([^\n]*)\n(.*?)^\.ends {name}\b", text, re.M | re.S)
    if not match:
        raise NetlistError(f"no .subckt {name}")
    ports = [word for word in match.group(1).split() if "=" not in word]
    lines = [line for line in match.group(2).splitlines() if line.startswith("x")]
    return ports, lines


def units(line):
    match = re.search(r"\b(?:units|m)=(\d+)", line)
    return int(match.group(1)) if match else 1


def dac_weights(text):
    """The threshold DAC's units on each thr bit, from bit 5 down."""
    _, lines = subckt(text, "rx_ref")
    weights = {}
    for line in lines:
        pins = line.split()
        if pins[-2 if "units=" in line else -1] == "rx_ref_dacbit":
            weights[pins[1]] = units(line)
    if sorted(weights) != [f"thr{bit}" for bit in range(6)]:
        raise NetlistError(f"DAC bits {sorted(weights)}")
    return [weights[f"thr{bit}"] for bit in range(5, -1, -1)]


def printed(deck):
    return set(re.findall(r'^\s*echo "(\w+) = ', deck, re.M))


def cell(name):
    return (ROOT / "circuits" / f"{name}.spice").read_text()


# PORTS

def test_rx_ref_and_rx_slicer_keep_their_ports():
    assert subckt(cell("rx_ref"), "rx_ref")[0] == \
        ["thr5", "thr4", "thr3", "thr2", "thr1", "thr0", "vref", "vthr", "line_dc", "vdd", "vss"]
    assert subckt(cell("rx_slicer"), "rx_slicer")[0] == \
        ["inp", "inn", "clk", "trim4", "trim3", "trim2", "trim1", "trim0", "q", "qb", "vdd", "vss"]


def test_missing_subckt_fails():
    with pytest.raises(NetlistError):
        subckt(".subckt other a b\nx1 a b r\n.ends other\n", "rx_ref")


# THRESHOLD DAC

def test_dac_is_binary_and_its_return_copies_all_units():
    text = cell("rx_ref")
    weights = dac_weights(text)
    assert weights == [32, 16, 8, 4, 2, 1]
    _, lines = subckt(text, "rx_ref")
    ret = [line for line in lines if line.startswith("xret_n ")]
    assert len(ret) == 1 and units(ret[0]) == sum(weights)


def test_swapped_dac_bits_are_caught():
    text = cell("rx_ref").replace("xbit5 thr5", "xbit5 thrX").replace("xbit4 thr4", "xbit4 thr5") \
                         .replace("xbit5 thrX", "xbit5 thr4")
    assert dac_weights(text) == [16, 32, 8, 4, 2, 1]


def test_dac_with_a_bit_missing_fails():
    text = re.sub(r"^xbit2 .*\n", "", cell("rx_ref"), flags=re.M)
    with pytest.raises(NetlistError):
        dac_weights(text)


# REPLICA LINE

def test_replica_stage_matches_the_equaliser_stage():
    def devices(text, name):
        _, lines = subckt(text, name)
        found = {}
        for line in lines:
            pins = line.split()
            kinds = [word for word in pins if word.startswith("sky130_fd_pr__")]
            if not kinds:
                continue
            kind = kinds[0]
            size = tuple(word for word in pins if re.match(r"(w|l|m|mult)=", word))
            found.setdefault(kind, []).append(size)
        return found

    fir = devices(cell("rx_fir_stage"), "rx_fir_stage")
    ref = devices(cell("rx_ref_stage"), "rx_ref_stage")
    assert ref["sky130_fd_pr__nfet_01v8_lvt"] == fir["sky130_fd_pr__nfet_01v8_lvt"]
    assert sorted(ref["sky130_fd_pr__res_high_po"]) == sorted(fir["sky130_fd_pr__res_high_po"])


# SLICER BENCH

def test_slicer_bench_prints_every_figure_that_the_configuration_reads():
    config = tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "slicer")
    names = printed((ROOT / bench["deck"]).read_text())
    assert bench["post"].split()[:2] == ["python3", "benches/slicer_post.py"]
    names |= set(slicer_post.FIGURES)
    assert set(bench["as_printed"]) | {"offset_trimmed_mv"} <= names


def test_slicer_bench_takes_vin_from_the_equaliser():
    deck = (ROOT / "benches" / "slicer.sp").read_text()
    elements = [line.split() for line in deck.splitlines() if re.match(r"[a-z]", line)]
    on_vin = [pins[0] for pins in elements if "vin" in pins[1:3] or
              (pins[0].startswith("x") and "vin" in pins[1:-1])]
    assert sorted(on_vin) == ["rstiff_vin", "xde", "xdo", "xee", "xeo", "xrx_fir"]
    assert "rstiff_vin stiff_vin vin 1e12" in deck


def test_printed_reads_only_figure_lines():
    assert printed('echo "a_mv = $x"\necho "slicer: b = 1"\n  echo "c = 2"\n* echo "d = 3"\n') == {"a_mv", "c"}
