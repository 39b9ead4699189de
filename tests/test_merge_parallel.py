import pytest

from layout import merge_parallel as merge

CASE = "tests/cases/extracted_parallel.spice"


def instances(text):
    return {line.split()[0]: merge.parse_instance(line) for line in text.splitlines()
            if line.startswith("X")}


def test_parallel_fingers_merge_with_their_junctions():
    text, before, after = merge.merge(open(CASE).read())
    assert (before, after) == (6, 4)
    found = instances(text)
    _, nets, model, params = found["X0"]
    assert nets == ["out", "a", "src", "vss"]
    assert (params["m"], params["mult"]) == ("2", "2")
    # X1 has drain and source swapped, so its as joins X0's ad
    assert float(params["ad"]) == pytest.approx((0.8 + 0.4) / 2)
    assert float(params["as"]) == pytest.approx((1.2 + 0.2) / 2)
    assert float(params["pd"]) == pytest.approx((4.0 + 2.0) / 2)
    assert float(params["ps"]) == pytest.approx((6.0 + 1.0) / 2)


def test_other_gates_and_sizes_stay_apart():
    found = instances(merge.merge(open(CASE).read())[0])
    assert "m" not in found["X2"][3]
    assert "m" not in found["X5"][3]
    assert found["X3"][3] == {"l": "34.5", "m": "2", "mult": "2"}
    assert "X1" not in found and "X4" not in found


def test_order_of_the_fingers_does_not_matter():
    lines = open(CASE).read().splitlines()
    swapped = lines[:2] + [lines[3], lines[2]] + lines[4:]
    found = instances(merge.merge("\n".join(swapped))[0])
    _, nets, _, params = found["X1"]
    assert nets == ["src", "a", "out", "vss"]
    assert float(params["ad"]) == pytest.approx((0.2 + 1.2) / 2)
    assert params["m"] == "2"


def test_capacitors_are_kept():
    text = merge.merge(open(CASE).read())[0]
    assert "C0 out vss 12.5f" in text


@pytest.mark.parametrize("bad", [
    "X9 out a src vss sky130_fd_pr__nfet_01v8 w=1 l= ",
    "X9 out a src sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "X9 out a src vss sky130_fd_pr__nfet_01v8 w=1 m=2 l=0.15",
    "X9 out a src vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=wide",
])
def test_garbled_lines_fail(bad):
    text = open(CASE).read().replace("C0 out vss 12.5f", bad + "\n" + bad.replace("X9", "X8"))
    with pytest.raises(merge.MergeError):
        merge.merge(text)


def test_no_subcircuit_fails():
    with pytest.raises(merge.MergeError):
        merge.merge("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")


def test_missing_file_fails(tmp_path):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
