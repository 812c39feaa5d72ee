import math

import numpy as np
import pytest

from measure import nf
from test_common import CASES, LO, figures, grid, write

BOLTZMANN = 1.380649e-23
SOURCE = 4 * BOLTZMANN * 50


def excess(frequency):
    # 5.25 at 40 MHz, so a noise factor of 6.25 (7.9588 dB) against 290 K
    return 4.2 * (1 + 1e7 / frequency)


def write_noise(path, kelvin=300.15, scale=1.0):
    frequency = np.geomspace(1e6, 1e9, 61)
    inoise = scale * np.sqrt(SOURCE * (kelvin + 290 * excess(frequency)))
    write(path, ["frequency", "onoise_spectrum", "inoise_spectrum"], frequency, 3 * inoise, inoise)


def write_emf_gain(path, emf_amplitude, pin_ratio, rf_frequency, if_amplitude, if_frequency, stop=101e-9):
    time = grid(stop, 5e-12)
    lo = 2 * math.pi * LO * time
    emf = emf_amplitude * np.cos(2 * math.pi * rf_frequency * time + 0.7)
    rf = pin_ratio * emf_amplitude * np.cos(2 * math.pi * rf_frequency * time + 0.2) + 2e-3 * np.cos(lo)
    half = 0.5 * if_amplitude * np.cos(2 * math.pi * if_frequency * time - 1.1)
    leak = 0.02 * np.cos(lo) + 0.01 * np.cos(2 * lo + 0.3)
    names = ["time", "v(rf_src)", "v(rf)", "v(if_p)", "v(if_n)"]
    write(path, names, time, emf, rf, 0.9 + half + leak, 0.9 - half + leak)


def write_bench(folder, parked_ratio=0.45, conversion_ratio=0.43):
    # gains from the emf: 2 parked, 1.5 converted
    write_noise(folder / "noise.txt")
    write_emf_gain(folder / "cg.txt", 0.02, conversion_ratio, 2.44e9, 0.03, 40e6)
    write_emf_gain(folder / "parked.txt", 0.02, parked_ratio, 40e6, 0.04, 40e6)


def run(folder, capsys, *options):
    code = nf.main(["--dir", str(folder), *options])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured


# referred to the pin, the gain ratio would move by 20 log10(0.43 / 0.45) = -0.395 dB, or its opposite
@pytest.mark.parametrize("parked_ratio, conversion_ratio", [(0.45, 0.43), (0.43, 0.45)])
def test_known_figures(tmp_path, capsys, monkeypatch, parked_ratio, conversion_ratio):
    write_bench(tmp_path, parked_ratio, conversion_ratio)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    code, result, captured = run(tmp_path, capsys)
    assert code == 0

    # parked gain 2 over conversion gain 1.5 adds 2.4988 dB, the two sidebands take 3.0103 dB
    assert result["nf_parked_db"] == pytest.approx(7.9588, abs=0.02)
    assert result["nf_dsb_db"] == pytest.approx(7.9588 + 2.4988 - 3.0103, abs=0.02)
    assert nf.NOTE in captured.out.splitlines()
    assert "=" not in nf.NOTE


# the record holds the source resistor at 27 C, so at 125 C 98 K of it is taken off against 290 K
@pytest.mark.parametrize("temperature, factor", [("125", 6.25 - 98 / 290), ("-40", 6.25 + 67 / 290)])
def test_temperature_option(tmp_path, capsys, monkeypatch, temperature, factor):
    write_bench(tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    code, result, _ = run(tmp_path, capsys, "--temp-c", temperature)
    assert code == 0
    assert result["nf_parked_db"] == pytest.approx(10 * math.log10(factor), abs=0.02)


def test_noise_factor_below_one(tmp_path, capsys):
    write_bench(tmp_path)
    frequency = np.geomspace(1e6, 1e9, 61)
    inoise = 0.9 * np.full_like(frequency, math.sqrt(SOURCE * 300.15))
    write(tmp_path / "noise.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"], frequency, 3 * inoise, inoise)
    code, result, captured = run(tmp_path, capsys, "--temp-c", "27")
    assert code != 0 and not result
    assert "below the source resistor" in captured.err


def test_no_emf(tmp_path, capsys):
    write_bench(tmp_path)
    text = (tmp_path / "parked.txt").read_text().splitlines()
    rows = [" ".join(line.split()[:1] + line.split()[2:]) for line in text]
    (tmp_path / "parked.txt").write_text("\n".join(rows) + "\n")
    code, result, captured = run(tmp_path, capsys, "--temp-c", "27")
    assert code != 0 and not result
    assert "no vector v(rf_src)" in captured.err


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


def test_missing_parked(tmp_path, capsys):
    write_bench(tmp_path)
    (tmp_path / "parked.txt").unlink()
    code, result, captured = run(tmp_path, capsys, "--temp-c", "27")
    assert code != 0 and not result
    assert "parked.txt: no such file" in captured.err


def test_frequency_not_covered(capsys):
    code, result, captured = run(CASES / "nf_narrow", capsys, "--temp-c", "27")
    assert code != 0 and not result
    assert "does not hold" in captured.err


def test_garbled(capsys):
    code, result, captured = run(CASES / "nf_garbled", capsys, "--temp-c", "27")
    assert code != 0 and not result
    assert "not a finite number" in captured.err
