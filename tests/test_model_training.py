import pytest

from model import training

TRAINED = """train_done = 1
train_word_clocks = 181234
codes: dly=9 wt=6 thr=17 code=41 trim=15,18,16,14 seg=0x0ff
train_cpu_s = 812.0
"""


def test_missing_training_run_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(training, "TRAIN", tmp_path / "logic" / "train.py")
    monkeypatch.setattr(training, "ROOT", tmp_path)
    with pytest.raises(training.TrainingError, match="missing"):
        training.train(tmp_path / "params.json", tmp_path)


def test_training_figures_and_codes_are_read(monkeypatch, tmp_path):
    script = tmp_path / "logic" / "train.py"
    script.parent.mkdir()
    script.write_text(f"print({TRAINED!r}, end='')\n")
    monkeypatch.setattr(training, "TRAIN", script)
    monkeypatch.setattr(training, "ROOT", tmp_path)
    done, clocks, codes, returncode = training.train(tmp_path / "params.json", tmp_path)
    assert (done, clocks, returncode) == (1, 181234, 0)
    assert (codes.dly, codes.wt, codes.thr, codes.code) == (9, 6, 17, 41)
    assert codes.trim == (15, 18, 16, 14) and codes.seg == 0xFF


def test_garbled_training_output_fails(monkeypatch, tmp_path):
    script = tmp_path / "logic" / "train.py"
    script.parent.mkdir()
    monkeypatch.setattr(training, "TRAIN", script)
    monkeypatch.setattr(training, "ROOT", tmp_path)
    for text in (TRAINED.replace("train_done = 1", "train_done = yes"),
                 TRAINED.replace("train_word_clocks = 181234\n", ""),
                 TRAINED + "train_done = 1\n",
                 TRAINED.replace("codes:", "chosen:")):
        script.write_text(f"import sys\nprint({text!r}, end='')\nsys.exit(1)\n")
        with pytest.raises(training.TrainingError):
            training.train(tmp_path / "params.json", tmp_path)


def test_codes_line_of_the_training_run_is_read(monkeypatch, tmp_path):
    # logic/train.py prints seg in decimal
    script = tmp_path / "logic" / "train.py"
    script.parent.mkdir()
    text = TRAINED.replace("seg=0x0ff", "seg=495")
    script.write_text(f"print({text!r}, end='')\n")
    monkeypatch.setattr(training, "TRAIN", script)
    monkeypatch.setattr(training, "ROOT", tmp_path)
    _, _, codes, _ = training.train(tmp_path / "params.json", tmp_path)
    assert codes.seg == 0x1EF and codes.code == 41
