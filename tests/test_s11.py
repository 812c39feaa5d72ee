import numpy as np
import pytest

from measure import s11
from test_common import CASES, figures, write


def write_sweep(path, rising, emf=1.0):
    frequency = np.geomspace(0.3e9, 3e9, 97)

    # |S11| linear in dB over log frequency, -20 dB at one band edge and -10 dB at the other
    position = np.log(frequency / 0.4e9) / np.log(2.5 / 0.4)
    level = -20 + 10 * (position if rising else 1 - position)
    reflection = 10 ** (level / 20) * np.exp(-1j * frequency / 1e9)
    port = emf * (1 + reflection) / 2
    write(path, ["frequency", "v(port)", "v(port)"], frequency, port.real, port.imag)


def run(folder, capsys, *options):
    code = s11.main(["--dir", str(folder), *options])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


@pytest.mark.parametrize("rising", [True, False], ids=["worst at 2.5 GHz", "worst at 0.4 GHz"])
def test_worst_at_either_edge(tmp_path, capsys, rising):
    write_sweep(tmp_path / "s11.txt", rising)
    code, result, _ = run(tmp_path, capsys)
    assert code == 0
    assert result == {"s11_max_db": pytest.approx(-10.0, abs=0.05)}


def test_narrower_band_and_emf(tmp_path, capsys):
    write_sweep(tmp_path / "s11.txt", True, emf=2.0)
    code, result, _ = run(tmp_path, capsys, "--high", "1e9", "--emf", "2")
    assert code == 0
    assert result["s11_max_db"] == pytest.approx(-20 + 10 * np.log(2.5) / np.log(6.25), abs=0.05)


def test_missing(tmp_path, capsys):
    code, result, error = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "no such file" in error


def test_band_not_covered(capsys):
    code, result, error = run(CASES / "s11_narrow", capsys)
    assert code != 0 and not result
    assert "does not cover" in error


def test_garbled(capsys):
    code, result, error = run(CASES / "s11_garbled", capsys)
    assert code != 0 and not result
    assert "fields" in error


def test_real_vector(tmp_path, capsys):
    (tmp_path / "s11.txt").write_text(" frequency  v(port)\n 3e8  0.5\n 3e9  0.5\n")
    code, result, error = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "not a complex vector" in error
