import pytest

from tools import ci_cost

MEMINFO = """MemTotal:       24000000 kB
MemFree:         1000000 kB
MemAvailable:   18000000 kB
Buffers:           10000 kB
"""


def test_memory_in_use_is_total_less_available():
    assert ci_cost.memory_in_use(MEMINFO) == 6000000 * 1024


def test_memory_without_available_fails():
    with pytest.raises(ci_cost.CostError):
        ci_cost.memory_in_use(MEMINFO.replace("MemAvailable", "MemAvail"))
    with pytest.raises(ci_cost.CostError):
        ci_cost.memory_in_use("")


def test_children_cpu_adds_user_and_system():
    text = "0m1.500s 0m0.250s\n12m2.000s 1m3.500s\n"
    assert ci_cost.children_cpu(text) == pytest.approx(722.0 + 63.5)


def test_shell_line_is_not_taken_for_the_children():
    text = "100m0.000s 0m0.000s\n0m2.000s 0m1.000s\n"
    assert ci_cost.children_cpu(text) == pytest.approx(3.0)


@pytest.mark.parametrize("text", ["", "0m1.5s 0m0.2s\n", "0m1.5s 0m0.2s\n1.5 0.2\n",
                                  "0m1.5s 0m0.2s\n0m1.5s\n"])
def test_garbled_times_fail(text):
    with pytest.raises(ci_cost.CostError):
        ci_cost.children_cpu(text)


def test_report_prints_cost(tmp_path, capsys):
    (tmp_path / "times").write_text("0m0.100s 0m0.000s\n10m0.000s 0m30.000s\n")
    (tmp_path / "peak").write_text(f"{9 * 2**30}\n")
    assert ci_cost.main(["report", str(tmp_path / "times"), str(tmp_path / "peak")]) == 0
    out = capsys.readouterr().out
    assert "ci_cpu_s = 630" in out
    assert "ci_peak_memory_gb = 9.00" in out


def test_report_without_peak_fails(tmp_path):
    (tmp_path / "times").write_text("0m0.100s 0m0.000s\n10m0.000s 0m30.000s\n")
    assert ci_cost.main(["report", str(tmp_path / "times"), str(tmp_path / "absent")]) == 1


# CPU BY BENCH

def bench_run(spec, bench, run, command_log=None, logs=()):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    if command_log is not None:
        (folder / "command.log").write_text(command_log)
    for index, text in enumerate(logs):
        (folder / f"run{index}.log").write_text(text)
    return folder


def test_command_total_is_its_last_cpu_line(tmp_path):
    folder = bench_run(tmp_path, "lane", "tt", "cpu_s = 12\ncase a: cpu_s=5\ncpu_s = 1184\n")
    assert ci_cost.run_cpu(folder) == 1184


def test_deck_total_adds_its_ngspice_reports(tmp_path):
    folder = bench_run(tmp_path, "slicer", "tt_sample_1", None,
                       ["Total CPU time (seconds) = 40.5\n", "Total CPU time (seconds) = 20.25\n"])
    assert ci_cost.run_cpu(folder) == pytest.approx(60.75)


def test_logic_bench_total_is_read(tmp_path):
    folder = bench_run(tmp_path, "logic", "tt", "case a: passed cpu_s=63\nbench_cpu_s = 387\n")
    assert ci_cost.run_cpu(folder) == 387


def test_run_without_a_figure_is_none(tmp_path):
    folder = bench_run(tmp_path, "logic", "tt", "case a: passed cpu_s=63\n")
    assert ci_cost.run_cpu(folder) is None


def test_bench_lines_add_runs_and_name_the_unreported(tmp_path):
    bench_run(tmp_path, "pi", "tt", "cpu_s = 900\n")
    bench_run(tmp_path, "pi", "ss", "cpu_s = 300\n")
    bench_run(tmp_path, "logic", "tt", "no total\n")
    lines = ci_cost.bench_lines(ci_cost.bench_cpu(tmp_path), flow=1660)
    assert lines[0].split()[:2] == ["logic", "-"] and "not reported by 1 of 1 runs" in lines[0]
    assert lines[1].split()[:2] == ["pi", "1200"] and "ss 300, tt 900" in lines[1]
    assert lines[2].split() == ["flow", "run", "1660"]


def test_missing_or_empty_spec_folder_fails(tmp_path):
    with pytest.raises(ci_cost.CostError):
        ci_cost.bench_cpu(tmp_path / "absent")
    with pytest.raises(ci_cost.CostError):
        ci_cost.bench_cpu(tmp_path)


def test_flow_log_without_its_cost_line_fails():
    assert ci_cost.flow_cpu("flow: wall time 15:22.43, CPU 1660 s\n") == 1660
    with pytest.raises(ci_cost.CostError):
        ci_cost.flow_cpu("flow: wall time 15:22.43\n")
