import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import tick_check  # noqa: E402

CASES = ROOT / "tests" / "cases" / "tick_check"
SMALL_SDC = CASES / "tick.sdc"


def run(capsys, *arguments):
    code = tick_check.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out + captured.err


def small(capsys, module, sdc=SMALL_SDC, *extra):
    return run(capsys, "--top", module, "--sdc", sdc, *extra, CASES / f"{module}.sv")


# REAL DESIGN

def test_sdc_list_is_read():
    names = tick_check.tick_registers(ROOT / "flow" / "constraint.sdc")
    assert len(names) == 69
    assert names[0] == "state" and names[-1] == "word_valid"
    assert "cal_count" in names and "best_map" in names and "loop_level" in names
    assert tick_check.tick_copies(ROOT / "flow" / "constraint.sdc") == ["step_tick", "map_tick"]


def test_rx_core_loads_listed_registers_only_at_the_tick(capsys):
    code, output = run(capsys)
    assert code == 0, output
    assert "69 registers, 784 flip-flop bits hold with tick and its 8 copies low" in output


def test_name_added_to_real_list_fails(capsys, tmp_path):
    text = (ROOT / "flow" / "constraint.sdc").read_text()
    last = "    clean_words word word_valid\n"
    assert last in text
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text(text.replace(last, last.rstrip("\n") + " word_phase lock_count\n"))
    code, output = run(capsys, "--sdc", sdc)
    assert code == 1
    assert "word_phase: no flip-flop drives it" in output
    assert "lock_count: no such register" in output


# PLANTED CASES

def test_small_module_passes(capsys):
    code, output = small(capsys, "on_tick")
    assert code == 0, output
    assert "2 registers, 16 flip-flop bits hold" in output


def test_register_loading_off_the_tick_is_named(capsys):
    code, output = small(capsys, "off_tick")
    assert code == 1
    assert "history: loads with tick low" in output
    assert "$driver$history[1]" in output
    assert "sum:" not in output


def test_unknown_register_fails(capsys):
    code, output = small(capsys, "on_tick", CASES / "unknown_register.sdc")
    assert code == 1
    assert "carry: no such register" in output


def test_combinational_name_fails(capsys):
    code, output = small(capsys, "on_tick", CASES / "combinational.sdc")
    assert code == 1
    assert "next_sum: no flip-flop drives it" in output


def test_garbled_list_fails(capsys):
    code, output = small(capsys, "on_tick", CASES / "garbled.sdc")
    assert code == 1
    assert "tick_registers" in output


def test_latch_in_list_fails(capsys):
    code, output = small(capsys, "latch_tick")
    assert code == 1
    assert "sum: held by" in output and "not a flip-flop" in output


def test_tick_that_does_not_toggle_fails(capsys):
    code, output = small(capsys, "on_tick", SMALL_SDC, "--tick", "armed")
    assert code == 1
    assert "armed does not toggle" in output


def test_clock_of_another_name_fails(capsys):
    code, output = small(capsys, "on_tick", SMALL_SDC, "--clock", "rst_n")
    assert code == 1
    assert "not clocked by the rising rst_n" in output


# COPIES OF THE TICK

COPIES_SDC = CASES / "copies.sdc"


def copy_variant(capsys, tmp_path, old, new, sdc=COPIES_SDC):
    text = (CASES / "copy_tick.sv").read_text()
    assert old in text
    source = tmp_path / "copy_tick.sv"
    source.write_text(text.replace(old, new))
    return run(capsys, "--top", "copy_tick", "--sdc", sdc, source)


def test_registers_loading_on_copies_pass(capsys):
    code, output = small(capsys, "copy_tick", COPIES_SDC)
    assert code == 0, output
    assert "2 registers, 12 flip-flop bits hold with tick and its 2 copies low" in output


def test_copies_left_out_of_the_sdc_fail(capsys):
    code, output = small(capsys, "copy_tick", SMALL_SDC)
    assert code == 1
    assert "sum: loads with tick low" in output and "history: loads with tick low" in output


def test_copy_leaving_reset_high_fails(capsys, tmp_path):
    code, output = copy_variant(capsys, tmp_path, "copy      <= 2'b00;", "copy      <= 2'b10;")
    assert code == 1
    assert "a copy of tick that does not reset with it" in output


def test_copy_that_does_not_toggle_fails(capsys, tmp_path):
    code, output = copy_variant(capsys, tmp_path, "copy      <= ~copy;", "copy      <= {~copy[1], copy[0]};")
    assert code == 1
    assert "tick or a copy does not toggle at every edge" in output


def test_copy_of_the_tick_on_the_other_edge_passes(capsys, tmp_path):
    # A copy loaded from the tick rather than from itself is as good
    code, output = copy_variant(capsys, tmp_path, "copy      <= ~copy;", "copy      <= {2{~half}};")
    assert code == 0, output


def test_missing_copy_fails(capsys, tmp_path):
    sdc = tmp_path / "copies.sdc"
    sdc.write_text(COPIES_SDC.read_text().replace("    copy\n", "    copy spare\n"))
    code, output = run(capsys, "--top", "copy_tick", "--sdc", sdc, CASES / "copy_tick.sv")
    assert code == 1
    assert "spare: no flip-flop copy of tick" in output


def test_copy_listed_as_a_register_fails(tmp_path):
    sdc = tmp_path / "copies.sdc"
    sdc.write_text(COPIES_SDC.read_text().replace("    sum history\n", "    sum history copy\n"))
    with pytest.raises(tick_check.CheckError, match="both a tick copy and a tick register"):
        tick_check.tick_copies(sdc)


# SDC LIST

@pytest.mark.parametrize("body, message", [
    ("set tick_registers {\n    sum history[1]\n}\n", "not a register name"),
    ("set tick_registers {\n    sum sum\n}\n", "more than once"),
    ("set tick_registers {\n}\n", "empty"),
    ("set tick_registers {\n    sum\n", "no closing brace"),
    ("set tick_registers {sum}\nset tick_registers {history}\n", "found 2"),
    ("set tick_cells [get_cells sum]\n", "found 0"),
])
def test_bad_list_fails(tmp_path, body, message):
    sdc = tmp_path / "bad.sdc"
    sdc.write_text(body)
    with pytest.raises(tick_check.CheckError, match=message):
        tick_check.tick_registers(sdc)


def test_sdc_without_copies_has_none():
    assert tick_check.tick_copies(SMALL_SDC) == []


def test_continued_line_is_read(tmp_path):
    sdc = tmp_path / "continued.sdc"
    sdc.write_text("set tick_registers {\n    sum \\\n    history\n}\n")
    assert tick_check.tick_registers(sdc) == ["sum", "history"]


# MISSING INPUTS

def test_missing_sdc_fails(capsys, tmp_path):
    code, output = run(capsys, "--sdc", tmp_path / "none.sdc")
    assert code == 1
    assert "no such SDC" in output


def test_missing_source_fails(capsys, tmp_path):
    code, output = small(capsys, "on_tick", SMALL_SDC, tmp_path / "none.sv")
    assert code == 1
    assert "no such source" in output


def test_source_that_does_not_parse_fails(capsys, tmp_path):
    broken = tmp_path / "on_tick.sv"
    broken.write_text((CASES / "on_tick.sv").read_text().replace("assign tick = half;", "assign tick = half"))
    code, output = run(capsys, "--top", "on_tick", "--sdc", SMALL_SDC, broken)
    assert code == 1
    assert "yosys failed" in output


def test_missing_yosys_fails(capsys, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    code, output = small(capsys, "on_tick")
    assert code == 1
    assert "yosys is missing" in output


# SYNTHESISED NETLIST

GATES_SDC = CASES / "gates.sdc"
GATES = CASES / "on_tick_gates.v"


def gates(capsys, netlist=GATES, *extra):
    return run(capsys, "--gates", netlist, "--top", "on_tick_gates", "--sdc", GATES_SDC,
               "--clock", "clk", *extra)


def variant(tmp_path, old, new):
    """The gate-level case with one line changed."""
    text = GATES.read_text()
    assert old in text
    netlist = tmp_path / "variant.v"
    netlist.write_text(text.replace(old, new))
    return netlist


def test_gate_netlist_loading_on_the_tick_passes(capsys):
    # sum[1] is a cell with Q and Q_N, which the Liberty reader makes two flip-flops
    code, output = gates(capsys)
    assert code == 0, output
    assert "1 registers, 2 flip-flop bits hold with tick low" in output


def test_gate_netlist_loading_off_the_tick_is_named(capsys, tmp_path):
    netlist = variant(tmp_path, ".A1(in1), .S(tick)", ".A1(in1), .S(in0)")
    code, output = gates(capsys, netlist)
    assert code == 1
    assert "sum: loads with tick low" in output
    assert "sum[1]" in output and "sum[0] bit" not in output


def test_gate_netlist_register_of_another_name_fails(capsys, tmp_path):
    sdc = tmp_path / "history.sdc"
    sdc.write_text("set tick_registers {\n    sum history total\n}\n")
    code, output = run(capsys, "--gates", GATES, "--top", "on_tick_gates", "--sdc", sdc,
                       "--clock", "clk")
    assert code == 1
    assert "history: loads with tick low" in output
    assert "total: no such register" in output


def test_gate_netlist_with_an_unknown_cell_fails(capsys, tmp_path):
    netlist = variant(tmp_path, "sky130_fd_sc_hd__inv_1 u_tick", "sky130_fd_sc_hd__nocell_1 u_tick")
    code, output = gates(capsys, netlist)
    assert code == 1
    assert "yosys failed" in output


def test_gate_netlist_missing_inputs_fail(capsys, tmp_path):
    code, output = gates(capsys, tmp_path / "none.v")
    assert code == 1 and "none.v: no such file" in output
    code, output = gates(capsys, GATES, "--liberty", tmp_path / "none.lib")
    assert code == 1 and "none.lib: no such file" in output
