import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import reports  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def work_folder(tmp_path, slack_text=None, finish_text=None, drc=True, log=True):
    folder = tmp_path / "reports" / reports.RUN
    folder.mkdir(parents=True)
    logs = tmp_path / "logs" / reports.RUN
    logs.mkdir(parents=True)
    if log:
        shutil.copy(CASES / "route_tail.log", logs / "5_2_route.log")
    shutil.copy(CASES / "finish.rpt", folder / "6_finish.rpt")
    shutil.copy(CASES / "corner_slack.rpt", folder / "6_corner_slack.rpt")
    if drc:
        (folder / "5_route_drc.rpt").write_text("")
    if slack_text is not None:
        (folder / "6_corner_slack.rpt").write_text(slack_text)
    if finish_text is not None:
        (folder / "6_finish.rpt").write_text(finish_text)
    return tmp_path


def slack_text(slow_setup, fast_setup, slow_hold=0.31, fast_hold=0.1234, cold_setup=1.5,
               cold_hold=0.5):
    figures = {"slow": (slow_setup, slow_hold), "cold": (cold_setup, cold_hold),
               "fast": (fast_setup, fast_hold)}
    text = "parasitics extracted\n"
    for corner, (setup, hold) in figures.items():
        text += (f"{corner} library {reports.LIBRARIES[corner]}\n"
                 f"{corner} setup {setup}\n{corner} hold {hold}\n")
    return text


# ROUTE VIOLATIONS

def test_violations_counted():
    assert reports.route_violations(CASES / "route_drc_two.rpt") == 2


def test_empty_drc_report_is_clean(tmp_path):
    (tmp_path / "drc.rpt").write_text("\n")
    assert reports.route_violations(tmp_path / "drc.rpt") == 0


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="no such report"):
        reports.route_violations(tmp_path / "drc.rpt")


def test_garbled_drc_line_fails(tmp_path):
    text = (CASES / "route_drc_two.rpt").read_text() + "  violatoin tpye: Short\n"
    (tmp_path / "drc.rpt").write_text(text)
    with pytest.raises(reports.ReportError, match="unexpected line"):
        reports.route_violations(tmp_path / "drc.rpt")


def test_router_log_gives_its_last_count():
    assert reports.router_violations(CASES / "route_tail.log") == 0


def test_router_log_without_a_count_fails(tmp_path):
    (tmp_path / "route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(reports.ReportError, match="no violation count"):
        reports.router_violations(tmp_path / "route.log")


def test_report_and_log_must_agree(tmp_path):
    work = work_folder(tmp_path)
    shutil.copy(CASES / "route_drc_two.rpt", work / "reports" / reports.RUN / "5_route_drc.rpt")
    with pytest.raises(reports.ReportError, match="log counts 0"):
        reports.figures(work)
    log = work / "logs" / reports.RUN / "5_2_route.log"
    log.write_text(log.read_text() + "[INFO DRT-0199]   Number of violations = 2.\n")
    assert reports.figures(work)["route_violations"] == 2


def test_missing_router_log_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="5_2_route.log"):
        reports.figures(work_folder(tmp_path, log=False))


# SLACK

def test_corner_slack_known_answer():
    slack = reports.corner_slack(CASES / "corner_slack.rpt")
    assert slack == {("slow", "setup"): 0.4321, ("slow", "hold"): 0.31,
                     ("cold", "setup"): 0.2468, ("cold", "hold"): 0.4567,
                     ("fast", "setup"): 1.8765, ("fast", "hold"): 0.1234}


@pytest.mark.parametrize("bad", ["slow setup 0.12x", "slow setup", "slow setup nan",
                                 "slow setup 1e+21", "typical setup 0.5"])
def test_garbled_slack_line_fails(tmp_path, bad):
    text = (CASES / "corner_slack.rpt").read_text().replace("slow setup 0.4321", bad)
    (tmp_path / "slack.rpt").write_text(text)
    with pytest.raises(reports.ReportError):
        reports.corner_slack(tmp_path / "slack.rpt")


def test_estimated_parasitics_fail(tmp_path):
    text = (CASES / "corner_slack.rpt").read_text().replace("extracted", "estimated")
    (tmp_path / "slack.rpt").write_text(text)
    with pytest.raises(reports.ReportError, match="extracted"):
        reports.corner_slack(tmp_path / "slack.rpt")


def test_missing_figure_fails(tmp_path):
    text = (CASES / "corner_slack.rpt").read_text().replace("fast hold 0.1234\n", "")
    (tmp_path / "slack.rpt").write_text(text)
    with pytest.raises(reports.ReportError, match="fast hold"):
        reports.corner_slack(tmp_path / "slack.rpt")


@pytest.mark.parametrize("corner", ["slow", "cold", "fast"])
def test_missing_corner_fails_the_bench(tmp_path, capsys, corner):
    lines = (CASES / "corner_slack.rpt").read_text().splitlines(keepends=True)
    text = "".join(line for line in lines if not line.startswith(corner + " "))
    work = work_folder(tmp_path, slack_text=text)
    assert reports.main(["reports.py", str(work)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"no figure for {corner} library, {corner} setup, {corner} hold" in captured.err


def test_corner_of_another_library_fails(tmp_path):
    text = (CASES / "corner_slack.rpt").read_text().replace("ss_n40C_1v60", "ss_100C_1v60", 1)
    (tmp_path / "slack.rpt").write_text(text)
    with pytest.raises(reports.ReportError, match="cold corner timed with"):
        reports.corner_slack(tmp_path / "slack.rpt")


def test_repeated_corner_fails(tmp_path):
    text = (CASES / "corner_slack.rpt").read_text() + "slow setup 0.5\n"
    (tmp_path / "slack.rpt").write_text(text)
    with pytest.raises(reports.ReportError, match="twice"):
        reports.corner_slack(tmp_path / "slack.rpt")


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="no such report"):
        reports.corner_slack(tmp_path / "slack.rpt")


# WORST OF THE CORNERS

@pytest.mark.parametrize("slow, fast", [(0.25, 1.2), (1.2, 0.25)])
def test_worse_corner_matches_summary(tmp_path, slow, fast):
    figures = reports.figures(work_folder(tmp_path, slack_text(slow, fast)))
    assert figures["setup_slack_slow_ns"] == slow
    assert figures["setup_slack_fast_ns"] == fast


@pytest.mark.parametrize("slow, fast", [(0.25, 1.2), (1.2, 0.25)])
def test_better_corner_as_summary_fails(tmp_path, slow, fast):
    finish = (CASES / "finish.rpt").read_text().replace("0.25", "1.20")
    with pytest.raises(reports.ReportError, match="corners give 0.25"):
        reports.figures(work_folder(tmp_path, slack_text(slow, fast), finish))


@pytest.mark.parametrize("hot, cold", [(0.6, 0.25), (0.25, 0.6)])
def test_slow_rows_take_the_worse_slow_library(tmp_path, hot, cold):
    text = slack_text(hot, 1.2, slow_hold=0.05, cold_setup=cold, cold_hold=0.4)
    figures = reports.figures(work_folder(tmp_path, text, (CASES / "finish.rpt").read_text()))
    assert figures["setup_slack_slow_ns"] == 0.25
    assert figures["hold_slack_slow_ns"] == 0.05
    assert figures["setup_slack_ss_100c_1v60_ns"] == hot
    assert figures["setup_slack_ss_n40c_1v60_ns"] == cold
    assert figures["hold_slack_ss_n40c_1v60_ns"] == 0.4


def test_cold_library_as_summary_worst(tmp_path):
    finish = (CASES / "finish.rpt").read_text().replace("0.25", "0.43")
    with pytest.raises(reports.ReportError, match="corners give 0.2468"):
        reports.figures(work_folder(tmp_path, finish_text=finish))


@pytest.mark.parametrize("slow, fast", [(0.2, 0.05), (0.05, 0.2)])
def test_hold_summary_takes_the_worse(slow, fast):
    slack = {("slow", "hold"): slow, ("cold", "hold"): 0.3, ("fast", "hold"): fast,
             ("slow", "setup"): 1.0, ("cold", "setup"): 1.0, ("fast", "setup"): 1.0}
    reports.check_summary(slack, {"max": 1.0, "min": 0.05}, "finish.rpt")
    with pytest.raises(reports.ReportError):
        reports.check_summary(slack, {"max": 1.0, "min": 0.2}, "finish.rpt")


def test_summary_without_worst_slack_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="no worst slack"):
        reports.figures(work_folder(tmp_path, finish_text="finish report_tns\ntns max 0.00\n"))


# COMMAND

def test_main_prints_every_figure(tmp_path, capsys):
    assert reports.main(["reports.py", str(work_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["route_violations = 0", "setup_slack_slow_ns = 0.2468",
                     "hold_slack_slow_ns = 0.31", "setup_slack_fast_ns = 1.8765",
                     "hold_slack_fast_ns = 0.1234", "setup_slack_ss_100c_1v60_ns = 0.4321",
                     "hold_slack_ss_100c_1v60_ns = 0.31", "setup_slack_ss_n40c_1v60_ns = 0.2468",
                     "hold_slack_ss_n40c_1v60_ns = 0.4567", "setup_slack_ff_n40c_1v95_ns = 1.8765",
                     "hold_slack_ff_n40c_1v95_ns = 0.1234"]


def test_main_prints_no_figure_on_a_missing_report(tmp_path, capsys):
    assert reports.main(["reports.py", str(work_folder(tmp_path, drc=False))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "5_route_drc.rpt" in captured.err


# SOURCES

def source_tree(root):
    for name in reports.SOURCES:
        path = root / name.replace("*", "lane_logic")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"{name}\n")
    return root


def test_digest_follows_every_source(tmp_path):
    root = source_tree(tmp_path / "root")
    first = reports.source_digest(root)
    assert first == reports.source_digest(root)
    (root / "rtl" / "rx_core.sv").write_text("module rx_core; endmodule\n")
    second = reports.source_digest(root)
    assert second != first
    (root / "flow" / "constraint.sdc").write_text("set_load 0.02 [all_outputs]\n")
    assert reports.source_digest(root) not in (first, second)


def test_digest_of_a_tree_without_rtl_fails(tmp_path):
    root = source_tree(tmp_path / "root")
    (root / "rtl" / "lane_logic.sv").unlink()
    with pytest.raises(reports.ReportError, match=r"no rtl/\*\.sv"):
        reports.source_digest(root)


def test_stamp_of_the_same_sources_passes(tmp_path):
    root = source_tree(tmp_path / "root")
    work = work_folder(tmp_path / "work")
    (work / reports.STAMP).write_text(reports.source_digest(root) + "\n")
    assert reports.main(["reports.py", str(work), "--sources", str(root)]) == 0


def test_stamp_of_other_sources_fails(tmp_path, capsys):
    root = source_tree(tmp_path / "root")
    work = work_folder(tmp_path / "work")
    (work / reports.STAMP).write_text(reports.source_digest(root) + "\n")
    (root / "flow" / "config.mk").write_text("export CORE_UTILIZATION = 45\n")
    assert reports.main(["reports.py", str(work), "--sources", str(root)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "other sources" in captured.err


def test_missing_stamp_fails(tmp_path):
    root = source_tree(tmp_path / "root")
    with pytest.raises(reports.ReportError, match="no flow run finished"):
        reports.check_sources(work_folder(tmp_path / "work"), root)


def test_garbled_stamp_fails(tmp_path):
    root = source_tree(tmp_path / "root")
    work = work_folder(tmp_path / "work")
    (work / reports.STAMP).write_text(reports.source_digest(root)[:-1] + "g\n")
    with pytest.raises(reports.ReportError, match="not a digest"):
        reports.check_sources(work, root)


def test_digest_command_prints_the_digest(tmp_path, capsys):
    root = source_tree(tmp_path / "root")
    assert reports.main(["reports.py", "--digest", str(root)]) == 0
    assert capsys.readouterr().out.strip() == reports.source_digest(root)
