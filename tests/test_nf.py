import math

import numpy as np
import pytest

from measure import nf
from test_common import CASES, figures, write, write_gain

BOLTZMANN = 1.380649e-23


def write_bench(folder):
    # noise factor 5 * (1 + 10 MHz / f) at 27 C, so 6.25 (7.9588 dB) at 40 MHz
    frequency = np.geomspace(1e6, 1e9, 61)
    inoise = np.sqrt(4 * BOLTZMANN * 300.15 * 50 * 5 * (1 + 1e7 / frequency))
    write(folder / "noise.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"], frequency, 3 * inoise, inoise)
    write_gain(folder / "cg.txt", 0.01, 2.44e9, 0.03, 40e6)
    write_gain(folder / "parked.txt", 0.01, 40e6, 0.04, 40e6)


def run(folder, capsys, *options):
    code = nf.main(["--dir", str(folder), *options])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured


def test_known_figures(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    code, result, captured = run(tmp_path, capsys)
    assert code == 0

    # parked gain 4 over conversion gain 3 adds 2.4988 dB, the two sidebands take 3.0103 dB
    assert result["nf_parked_db"] == pytest.approx(7.9588, abs=0.02)
    assert result["nf_dsb_db"] == pytest.approx(7.9588 + 2.4988 - 3.0103, abs=0.02)
    assert nf.NOTE in captured.out.splitlines()
    assert "=" not in nf.NOTE


def test_temperature_option(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    code, result, _ = run(tmp_path, capsys, "--temp-c", "125")
    assert code == 0
    assert result["nf_parked_db"] == pytest.approx(7.9588 - 10 * math.log10(398.15 / 300.15), abs=0.02)


def test_no_temperature(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    code, result, captured = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "SIGNOFF_TEMP" in captured.err
    assert captured.out == ""


def test_missing(tmp_path, capsys):
    code, result, captured = run(tmp_path, capsys, "--temp-c", "27")
    assert code != 0 and not result
    assert "no such file" in captured.err
    assert captured.out == ""


def test_frequency_not_covered(capsys):
    code, result, captured = run(CASES / "nf_narrow", capsys, "--temp-c", "27")
    assert code != 0 and not result
    assert "does not hold" in captured.err


def test_garbled(capsys):
    code, result, captured = run(CASES / "nf_garbled", capsys, "--temp-c", "27")
    assert code != 0 and not result
    assert "not a finite number" in captured.err
