import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import fir  # noqa: E402
import fir_cell  # noqa: E402

VDD = 1.8
TIME = np.arange(0.0, 4e-9 + 1e-13, 5e-12)


def bell(top, height, width=150e-12):
    return height * np.exp(-0.5 * ((TIME - top) / width) ** 2)


def search(law):
    """Codes run, in order, when the shift at each code follows law."""
    delays, order = {}, []
    for _ in range(17):
        codes = fir_cell.next_codes(delays)
        if not codes:
            return delays, order
        order += codes
        delays.update({code: law(code) for code in codes})
    raise AssertionError("the search did not end")


# TRIM SEARCH

@pytest.mark.parametrize("law", [lambda code: 355.5 + 21.9 * code,    # tt-like, nearest 7
                                 lambda code: 451.8 + 26.2 * code,    # ss-like, nearest 2
                                 lambda code: 284.5 + 18.1 * code,    # ff-like, nearest 12
                                 lambda code: 300 + 0.8 * code ** 2 + 12 * code])
def test_search_finds_the_nearest_code_and_its_neighbours(law):
    delays, order = search(law)
    every = {code: law(code) for code in range(16)}
    best = min(range(16), key=lambda code: abs(every[code] - 500))
    assert fir_cell.nearest(delays) == best
    assert {best - 1, best + 1} <= set(delays)
    assert order[:2] == [7, 8]
    assert len(order) <= 6


def test_search_at_the_ends_of_the_range():
    delays, _ = search(lambda code: 520 + 10 * code)
    assert fir_cell.nearest(delays) == 0 and 1 in delays and -1 not in delays
    delays, _ = search(lambda code: 300 + 10 * code)
    assert fir_cell.nearest(delays) == 15 and 14 in delays and 16 not in delays


def test_search_steps_from_the_middle():
    assert fir_cell.next_codes({}) == [7, 8]
    assert fir_cell.next_codes({7: 503.3}) == [8]
    assert fir_cell.next_codes({7: 503.3, 8: 525.2}) == [6]
    assert fir_cell.next_codes({6: 481.4, 7: 503.3, 8: 525.2}) == []
    assert fir_cell.next_codes({7: 635.8, 8: 662.2}) == [1, 2, 3]


def test_a_shift_that_does_not_rise_fails():
    with pytest.raises(fir_cell.BenchError, match="does not rise"):
        fir_cell.next_codes({7: 525.2, 8: 503.3})
    with pytest.raises(fir_cell.BenchError, match="does not rise"):
        fir_cell.next_codes({6: 481.4, 7: 503.3, 8: 503.3})


def test_nearest_in_both_orders():
    assert fir_cell.nearest({3: 480.0, 4: 505.0}) == 4
    assert fir_cell.nearest({4: 505.0, 3: 480.0}) == 4
    assert fir_cell.nearest({3: 495.0, 4: 520.0}) == 3
    assert fir_cell.nearest({4: 520.0, 3: 495.0}) == 3
    assert fir_cell.nearest({3: 250.0, 4: 1000.0}) == 3


def test_a_tie_goes_to_the_lower_code_in_both_orders():
    assert fir_cell.nearest({3: 490.0, 4: 510.0}) == 3
    assert fir_cell.nearest({4: 510.0, 3: 490.0}) == 3


def test_nearest_fails_on_a_missing_or_garbled_shift():
    with pytest.raises(fir_cell.BenchError):
        fir_cell.nearest({})
    with pytest.raises(fir_cell.BenchError):
        fir_cell.nearest({7: float("nan"), 8: 520.0})
    with pytest.raises(fir_cell.BenchError):
        fir_cell.nearest({16: 500.0})


# SLICER LOAD

def decisions(flip_at=None, balanced=None):
    waves = {"time": TIME}
    for name, _, _ in fir_cell.SLICERS:
        q = np.zeros_like(TIME)
        if flip_at is not None and name == "do":
            q[TIME > flip_at] = VDD
        if balanced == name:
            q[:] = 0.83
        waves[f"v(q_{name})"] = q
        waves[f"v(qb_{name})"] = VDD - q if balanced != name else q
    return waves


def test_held_decisions_pass_either_way():
    fir_cell.check_decisions(decisions(), VDD)
    waves = decisions()
    waves["v(q_ee)"], waves["v(qb_ee)"] = waves["v(qb_ee)"], waves["v(q_ee)"]
    fir_cell.check_decisions(waves, VDD)


def test_a_slicer_that_flips_or_sits_balanced_fails():
    with pytest.raises(fir_cell.BenchError, match="slicer do"):
        fir_cell.check_decisions(decisions(flip_at=2e-9), VDD)
    with pytest.raises(fir_cell.BenchError, match="slicer de"):
        fir_cell.check_decisions(decisions(balanced="de"), VDD)
    waves = decisions()
    del waves["v(qb_eo)"]
    with pytest.raises(fir_cell.BenchError, match="not saved"):
        fir_cell.check_decisions(waves, VDD)


# DECK

ENV = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice",
       "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}


def test_deck_reads_rx_fir_from_signoff_and_its_neighbours_from_circuits():
    text = fir_cell.pulse_deck(ENV, [("main", 8, 0), fir.back_run(7)])
    includes = re.findall(r"^\.include (\S+)$", text, flags=re.M)
    assert includes[:2] == ["/run/header.spice", "/run/cells.spice"]
    assert sorted(Path(path).name for path in includes[2:]) == [
        "channel_40mm.spice", "pad_esd.spice", "rx_ref.spice", "rx_slicer.spice",
        "rx_term.spice", "tx_sst.spice"]
    assert all(Path(path).exists() for path in includes[2:])
    assert "xfir pad dly3 dly2 dly1 dly0 wt3 wt2 wt1 wt0 line_dc vin vdd_fir 0 rx_fir" in text
    assert "xtx din " in text and "xterm pad vdd_pad 0 rx_term" in text
    assert "cload" not in text and "cref" not in text


def test_deck_loads_vin_with_four_slicers_one_pair_evaluating():
    text = fir_cell.pulse_deck(ENV, [("main", 8, 0)])
    slicers = re.findall(r"^xsl_(\w+) (\w+) (\w+) (\w+) .* rx_slicer$", text, flags=re.M)
    assert sorted(slicers) == [("de", "vref", "vin", "clk_even"), ("do", "vref", "vin", "clk_odd"),
                               ("ee", "vthr", "vin", "clk_even"), ("eo", "vthr", "vin", "clk_odd")]
    assert "vclk_even clk_even_src 0 {vdd}" in text and "vclk_odd clk_odd_src 0 0" in text
    start = next(line for line in text.splitlines() if line.startswith(".ic "))
    assert "v(xsl_de.outp)=1.8000 v(xsl_de.outn)=0" in start
    assert "xsl_do.outp" not in start and "v(q_do)=0 v(qb_do)=1.8000" in start


def test_deck_checks_every_run_from_its_own_operating_point():
    text = fir_cell.pulse_deck(ENV, [("main", 8, 0), fir.back_run(6), fir.back_run(7)])
    lines = text.splitlines()
    transients = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(transients) == 3
    for index, name in zip(transients, ("main", "back_06", "back_07")):
        block = lines[index - 15:index]
        assert block[block.index("reset") + 9] == "op"
        assert f"write op_{name}.raw" in block
        assert lines[index + 1].startswith(f"wrdata {name}.txt v(vin) v(pad) v(q_de) v(qb_de)")
    assert "alter vdly2 dc = 1.8000" in lines[transients[1] - 15:transients[1]]


# WHOLE BENCH ON MADE-UP RUNS

RAW = """Title: op
Plotname: Operating Point
Flags: real
No. Variables: 2
No. Points: 1
Variables:
\t0\tv(vin)\tvoltage
\t1\tv(line_dc)\tvoltage
Values:
 0\t1.21
\t1.20
"""


def law(code):
    return 355.5 + 21.9 * code


def fake_ngspice(calls, skip=(), garble=(), flip=()):
    def run(text, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        calls.append(name)
        for run_name in re.findall(r"^wrdata (\w+)\.txt", text, flags=re.M):
            (folder / f"op_{run_name}.raw").write_text(RAW)
            if run_name in skip:
                continue
            main = 1.2 - bell(1.6e-9, 0.134)
            vin = main if run_name == "main" else (
                main + bell(1.6e-9 + law(int(run_name[5:])) * 1e-12, 0.06))
            columns = {"time": TIME, "v(vin)": vin, "v(pad)": 0.59 + bell(2.2e-9, 0.5)}
            columns.update(decisions(flip_at=2e-9 if run_name in flip else None))
            table = np.column_stack([columns[key] for key in columns])
            with open(folder / f"{run_name}.txt", "w") as handle:
                handle.write(" ".join(columns) + "\n")
                np.savetxt(handle, table)
            if run_name in garble:
                (folder / f"{run_name}.txt").write_text("time v(vin)\n0 nan\n1e-9 x\n")
        return "", 10.0
    return run


@pytest.fixture
def bench(tmp_path, monkeypatch):
    for name, value in {**ENV, "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    return monkeypatch


def test_bench_prints_the_trimmed_shift(bench, capsys):
    calls = []
    bench.setattr(fir, "ngspice", fake_ngspice(calls))
    fir_cell.main()
    out = capsys.readouterr().out
    assert calls == ["round1", "round2"]
    assert "delay_trim_code = 7\n" in out
    assert float(re.search(r"delay_trimmed_ps = (\S+)", out)[1]) == pytest.approx(law(7), abs=0.3)
    assert "delay_codes_run = 3\n" in out and "cpu_s = 20\n" in out
    assert "dly  6: pulse-peak shift  486.9 ps" in out
    assert "far-pad pulse: 500.0 mV, peak 1200.0 ps after the launch" in out


def test_bench_fails_on_a_missing_or_garbled_run(bench):
    bench.setattr(fir, "ngspice", fake_ngspice([], skip=("back_06",)))
    with pytest.raises(OSError):
        fir_cell.main()
    bench.setattr(fir, "ngspice", fake_ngspice([], garble=("back_08",)))
    with pytest.raises((ValueError, fir.BenchError)):
        fir_cell.main()


def test_bench_fails_when_a_slicer_flips(bench):
    bench.setattr(fir, "ngspice", fake_ngspice([], flip=("back_07",)))
    with pytest.raises(fir_cell.BenchError, match="slicer do"):
        fir_cell.main()


def test_bench_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(fir.BenchError, match="not run by signoff"):
        fir_cell.main()
