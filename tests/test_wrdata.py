import pytest

from spicedata.wrdata import WrdataError, read_wrdata


def write(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return path


def test_known_columns_by_name(tmp_path):
    path = write(tmp_path, " time v(B) v(a)\n 0 0.2 0.1\n 1e-9 0.4 0.3\n")
    table = read_wrdata(path, ["v(a)", "v(b)"])
    assert table["time"] == pytest.approx([0, 1e-9])
    assert table["scale"] == pytest.approx([0, 1e-9])
    assert table["v(a)"] == pytest.approx([0.1, 0.3])
    assert table["v(b)"] == pytest.approx([0.2, 0.4])


def test_complex_vector(tmp_path):
    path = write(tmp_path, " frequency v(f2) v(f2)\n 1e9 0.2 -0.1\n")
    assert read_wrdata(path, ["v(f2)"])["v(f2)"][0] == pytest.approx(0.2 - 0.1j)


def test_exact_header(tmp_path):
    path = write(tmp_path, " v-sweep v(b) v(a)\n 0 0.2 0.1\n")
    assert read_wrdata(path, ["v(b)", "v(a)"], exact=True)["v(a)"][0] == pytest.approx(0.1)
    with pytest.raises(WrdataError):
        read_wrdata(path, ["v(a)", "v(b)"], exact=True)


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 0.5\n 1e-9 abc\n",
    " time v(a)\n 0 0.5\n 1e-9 inf\n",
    " time v(a)\n 0 0.5\n 1e-9\n",
    " time v(a)\n 1e-9 0.5\n 0 0.6\n",
    " time v(b)\n 0 0.5\n",
    " time v(a) v(a) v(a)\n 0 1 2 3\n",
])
def test_garbled_or_missing(tmp_path, text):
    with pytest.raises(WrdataError):
        read_wrdata(write(tmp_path, text), ["v(a)"])


def test_absent_file(tmp_path):
    with pytest.raises(WrdataError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])
