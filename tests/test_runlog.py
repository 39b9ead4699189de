import pytest

from spicedata import runlog

HEAD = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
"""
TAIL = """

No. of Data Rows : 10428
Transient analysis time = 1818.78
"""
ROWS = ["vdd_rx_fir                                 1.8",
        "vaggr                                      1.8",
        "xrx_fir.xls_pad.rb                    0.929921",
        "xrx_fir.copy                           1.10212",
        "clk1g                                        0",
        "vdd_rx_fir#branch                 -0.00456013"]


def log_of(rows):
    return HEAD + "\n".join(rows) + TAIL


# OPERATING POINT

def test_operating_point_known_answer():
    point = runlog.operating_point(log_of(ROWS))
    assert point["xrx_fir.copy"] == pytest.approx(1.10212)
    assert point["vdd_rx_fir#branch"] == pytest.approx(-0.00456013)
    assert len(point) == len(ROWS)
    runlog.check(log_of(ROWS), 1.8)


@pytest.mark.parametrize("value, fails", [("5.98e+06", True), ("2.11", True), ("-0.31", True),
                                          ("2.09", False), ("-0.29", False)])
def test_node_off_the_rails_fails(value, fails):
    rows = ROWS[:3] + [f"xrx_fir.copy                           {value}"] + ROWS[4:]
    if fails:
        with pytest.raises(runlog.RunLogError, match="xrx_fir.copy"):
            runlog.check(log_of(rows), 1.8)
    else:
        runlog.check(log_of(rows), 1.8)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_node_listed_first_in_either_order(order):
    rows = ["xa.n1 2.5", "xb.n2 -4.0"][::order] + ROWS
    outside = runlog.off_rails(runlog.operating_point(log_of(rows)), 1.8)
    assert outside == [("xb.n2", -4.0), ("xa.n1", 2.5)]


def test_neighbour_supply_is_checked():
    rows = ROWS[:1] + ["vaggr                                      2.05"] + ROWS[2:]
    with pytest.raises(runlog.RunLogError, match="vaggr"):
        runlog.check(log_of(rows), 1.71)


def test_branch_current_is_not_a_node():
    runlog.check(log_of(ROWS + ["vbench#branch 12.5"]), 1.8)


@pytest.mark.parametrize("rows", [
    ROWS[:2] + ["xrx_fir.copy"] + ROWS[2:],
    ROWS[:2] + ["xrx_fir.copy 1.1 V"] + ROWS[2:],
    ROWS[:2] + ["xrx_fir.copy 1.1O"] + ROWS[2:],
    ROWS[:2] + ["xrx_fir.copy nan"] + ROWS[2:],
    ["vdd_rx_fir#branch -0.00456013"],
    [],
])
def test_unparsed_operating_point_fails(rows):
    with pytest.raises(runlog.RunLogError):
        runlog.check(log_of(rows), 1.8)


def test_missing_or_repeated_operating_point_fails():
    with pytest.raises(runlog.RunLogError):
        runlog.check(TAIL, 1.8)
    with pytest.raises(runlog.RunLogError):
        runlog.check(log_of(ROWS) + log_of(ROWS), 1.8)


# FAILURE SIGNS

@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 3.426e-08, timestep = 1.25e-22",
    "tran simulation(s) aborted",
    "Error: incomplete or empty netlist",
    "Error on line 12 :",
    "Undefined parameter [wn]",
    "Error: 1.8x is not a valid number",
    "Unable to open input file lane.sp",
    "plot: no such command available in batch mode",
])
def test_failure_sign_fails(line):
    log = log_of(ROWS) + line + "\n"
    assert runlog.failures(log)
    with pytest.raises(runlog.RunLogError):
        runlog.check(log, 1.8)


def test_clean_log_has_no_failure():
    assert runlog.failures(log_of(ROWS)) == []


# NEWTON STATISTICS

REPORT = """Total iterations = 58530
Transient iterations = 58520
Circuit Equations = 969
Transient timepoints = 4724
Accepted timepoints = 4266
Rejected timepoints = 458
Total analysis time (seconds) = 23.3424
Transient analysis time = 23.3356
Transient iterations for the last time point = 0
"""


def test_statistics_known_answer():
    statistics = runlog.newton_statistics(log_of(ROWS).replace(TAIL, "\n") + REPORT)
    assert statistics["iterations"] == 58520
    assert statistics["points"] == 4724
    assert statistics["rejected"] == 458
    assert statistics["cpu_s"] == pytest.approx(23.3356)
    assert statistics["iterations_per_point"] == pytest.approx(12.388, abs=1e-3)


def test_statistics_do_not_read_the_total_or_the_last_point():
    swapped = REPORT.replace("Transient iterations = 58520", "Transient iterations = 8660")
    assert runlog.newton_statistics(swapped)["iterations_per_point"] == pytest.approx(1.833,
                                                                                   abs=1e-3)


@pytest.mark.parametrize("old, new", [
    ("Transient iterations = 58520\n", ""),
    ("Rejected timepoints = 458", "Rejected timepoints = "),
    ("Accepted timepoints = 4266", "Accepted timepoints = 42.66e2x"),
    ("Rejected timepoints = 458", "Rejected timepoints = 459"),
    ("Transient timepoints = 4724", "Transient timepoints = 0"),
    ("Transient iterations = 58520", "Transient iterations = 4000"),
    ("Transient analysis time = 23.3356", "Transient analysis time = n/a"),
])
def test_garbled_statistics_fail(old, new):
    with pytest.raises(runlog.RunLogError):
        runlog.newton_statistics(REPORT.replace(old, new))


def test_two_reports_fail():
    with pytest.raises(runlog.RunLogError, match="not one"):
        runlog.newton_statistics(REPORT + REPORT)
