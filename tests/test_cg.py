import math
import shutil

import pytest

from measure import cg
from test_common import CASES, figures, write_gain


def run(folder, capsys, *options):
    code = cg.main(["--dir", str(folder), *options])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


def test_known_gain(tmp_path, capsys):
    write_gain(tmp_path / "cg.txt", 0.01, 2.44e9, 0.0251189, 40e6)
    code, result, _ = run(tmp_path, capsys)
    assert code == 0
    assert result == {"cg_db": pytest.approx(8.0, abs=0.01)}


def test_parked_and_loss(tmp_path, capsys):
    write_gain(tmp_path / "cg.txt", 0.01, 2.44e9, 0.03, 40e6)
    write_gain(tmp_path / "parked.txt", 0.01, 40e6, 0.045, 40e6)
    code, result, _ = run(tmp_path, capsys, "--parked", "parked.txt")
    assert code == 0
    assert result["cg_db"] == pytest.approx(9.542, abs=0.01)
    assert result["parked_db"] == pytest.approx(13.064, abs=0.01)
    assert result["rf_loss_db"] == pytest.approx(13.064 - 3.922 - 9.542, abs=0.01)


def test_options(tmp_path, capsys):
    write_gain(tmp_path / "cg.txt", 0.02, 2.45e9, 0.01, 50e6, stop=81e-9)
    options = ["--rf-frequency", "2.45e9", "--if-frequency", "50e6", "--start", "20e-9", "--stop", "80e-9"]
    code, result, _ = run(tmp_path, capsys, *options)
    assert code == 0
    assert result["cg_db"] == pytest.approx(-6.021, abs=0.01)


def test_window_not_whole_cycles(tmp_path, capsys):
    write_gain(tmp_path / "cg.txt", 0.01, 2.44e9, 0.03, 40e6)
    code, result, error = run(tmp_path, capsys, "--stop", "99e-9")
    assert code != 0 and not result
    assert "whole number" in error


def test_missing(tmp_path, capsys):
    code, result, error = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "no such file" in error


def test_truncated(capsys):
    code, result, error = run(CASES / "cg_truncated", capsys)
    assert code != 0 and not result
    assert "not covered" in error


def test_garbled(capsys):
    code, result, error = run(CASES / "cg_garbled", capsys)
    assert code != 0 and not result
    assert "fields" in error


def test_bad_parked_prints_nothing(tmp_path, capsys):
    write_gain(tmp_path / "cg.txt", 0.01, 2.44e9, 0.03, 40e6)
    shutil.copy(CASES / "cg_truncated" / "cg.txt", tmp_path / "parked.txt")
    code, result, error = run(tmp_path, capsys, "--parked", "parked.txt")
    assert code != 0 and not result
    assert "parked.txt" in error


def test_missing_parked(tmp_path, capsys):
    write_gain(tmp_path / "cg.txt", 0.01, 2.44e9, 0.03, 40e6)
    code, result, error = run(tmp_path, capsys, "--parked", "parked.txt")
    assert code != 0 and not result
    assert "parked.txt: no such file" in error
