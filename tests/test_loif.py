import math

import numpy as np
import pytest

from measure import loif
from test_common import figures, grid, write

LO = 2.4e9


def write_loif(path, lo_amplitude, leak_amplitude, stop=61e-9, step=5e-12):
    time = grid(stop, step)
    phase = 2 * math.pi * LO * time
    half_lo = 0.5 * lo_amplitude * np.cos(phase)
    half_leak = 0.5 * leak_amplitude * np.cos(phase + 0.8)
    common = 0.05 * np.cos(phase)
    beat = 0.01 * np.cos(2 * math.pi * 40e6 * time)
    write(
        path,
        ["time", "v(lo_p)", "v(lo_n)", "v(if_p)", "v(if_n)"],
        time,
        1.5 + half_lo,
        1.5 - half_lo,
        1.2 + half_leak + common + beat,
        1.2 - half_leak + common - beat,
    )


def run(folder, capsys, *options):
    code = loif.main(["--dir", str(folder), *options])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


def test_known_rejection(tmp_path, capsys):
    write_loif(tmp_path / "loif.txt", 0.6, 0.006)
    code, result, _ = run(tmp_path, capsys)
    assert code == 0
    assert result == {"lo_if_db": pytest.approx(40.0, abs=0.02)}


def test_common_mode_leak_is_not_counted(tmp_path, capsys):
    write_loif(tmp_path / "loif.txt", 0.6, 0.0006)
    code, result, _ = run(tmp_path, capsys)
    assert code == 0
    assert result["lo_if_db"] == pytest.approx(60.0, abs=0.05)


# 0.07 V clears the 0.0632 V floor and 0.05 V does not, so half or twice the differential amplitude fails one of them
def test_weak_lo_passes(tmp_path, capsys):
    write_loif(tmp_path / "loif.txt", 0.07, 0.0007)
    code, result, _ = run(tmp_path, capsys)
    assert code == 0
    assert result == {"lo_if_db": pytest.approx(40.0, abs=0.02)}


@pytest.mark.parametrize("amplitude", [0.0, 0.05], ids=["no lo", "weak lo"])
def test_lo_below_floor_fails(tmp_path, capsys, amplitude):
    write_loif(tmp_path / "loif.txt", amplitude, 0.006)
    code, result, error = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "below the floor of 0.0632 V" in error


def test_missing(tmp_path, capsys):
    code, result, error = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "no such file" in error


def test_truncated(tmp_path, capsys):
    write_loif(tmp_path / "loif.txt", 0.6, 0.006, stop=45e-9)
    code, result, error = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "not covered" in error


def test_garbled(tmp_path, capsys):
    write_loif(tmp_path / "loif.txt", 0.6, 0.006)
    text = (tmp_path / "loif.txt").read_text().splitlines()
    text[300] = text[300].replace("e-", "e_", 1)
    (tmp_path / "loif.txt").write_text("\n".join(text) + "\n")
    code, result, error = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "not a number" in error
