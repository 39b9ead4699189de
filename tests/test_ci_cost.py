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
