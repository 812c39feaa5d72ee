import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import cg
from measure.common import MeasureError, load, tone

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LO = 2.4e9


def write(path, names, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.8e", delimiter="  ", header="  ".join(names), comments=" ")


def grid(stop, step, seed=1):
    steps = step * np.random.default_rng(seed).uniform(0.4, 1.0, int(stop / (0.4 * step)) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[: np.searchsorted(time, stop) + 1]


def locked_grid(stop, step=5e-12):
    # steps that shrink and grow with the lo phase, as ngspice's step control can
    time = [0.0]
    while time[-1] < stop:
        time.append(time[-1] + step * (0.55 + 0.45 * math.cos(2 * math.pi * LO * time[-1])))
    return np.array(time)


def write_gain(path, rf_amplitude, rf_frequency, if_amplitude, if_frequency, stop=101e-9):
    time = grid(stop, 5e-12)
    lo = 2 * math.pi * LO * time
    rf = rf_amplitude * np.cos(2 * math.pi * rf_frequency * time + 0.7) + 2e-3 * np.cos(lo)
    half = 0.5 * if_amplitude * np.cos(2 * math.pi * if_frequency * time - 1.1)
    leak = 0.02 * np.cos(lo) + 0.01 * np.cos(2 * lo + 0.3)
    write(path, ["time", "v(rf)", "v(if_p)", "v(if_n)"], time, rf, 0.9 + half + leak, 0.9 - half + leak)


# rapmix_seq's step starts after reset (us) and its test_en, park_sel, mux1, mux0 in each step
SEQUENCE_STARTS = np.array([0.0, 6.65, 13.05, 19.45, 25.85, 32.25, 38.65]) * 1e-6
SEQUENCE_CODES = [(0, 0, 0, 0), (0, 0, 1, 1), (1, 0, 0, 1), (1, 0, 1, 0), (1, 1, 0, 1), (1, 1, 1, 0), (0, 0, 0, 0)]


def sequencer_controls(time, high=1.8, codes=SEQUENCE_CODES):
    step = np.searchsorted(SEQUENCE_STARTS, time, "right") - 1
    return [high * np.array([code[pin] for code in codes])[step] for pin in range(4)]


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines() if "=" in line)}


def test_tone_on_uneven_grid():
    time = locked_grid(101e-9)
    values = 0.01 * np.cos(2 * math.pi * 2.44e9 * time + 0.3) + 0.2 * np.cos(2 * math.pi * LO * time)
    phasor = tone(time, values, 2.44e9, 50e-9, 100e-9)
    assert abs(phasor) == pytest.approx(0.01, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.3, abs=1e-3)


def test_tone_phase_of_sine():
    time = grid(1.1e-6, 2e-9)
    phasor = tone(time, 0.5 * np.sin(2 * math.pi * 10e6 * time), [10e6, 20e6], 0.1e-6, 1.1e-6)
    assert phasor[0] == pytest.approx(-0.5j, abs=1e-5)
    assert abs(phasor[1]) < 1e-5


def test_tone_needs_whole_cycles():
    time = grid(101e-9, 5e-12)
    with pytest.raises(MeasureError, match="whole number"):
        tone(time, np.cos(2 * math.pi * 2.44e9 * time), 2.44e9, 50e-9, 99e-9)


def test_tone_needs_covered_window():
    time = grid(90e-9, 5e-12)
    with pytest.raises(MeasureError, match="not covered"):
        tone(time, np.cos(2 * math.pi * 40e6 * time), 40e6, 50e-9, 100e-9)


HEADER = " time  v(rf)\n"
BAD_FILES = {
    "empty": ("", "empty"),
    "header only": (HEADER, "without data"),
    "no header": (" 0.0  1.0\n 1e-9  1.0\n", "no header"),
    "wrong axis": (" frequency  v(rf)\n 1.0  1.0\n", "expected time"),
    "short row": (HEADER + " 0.0  1.0\n 1e-9\n 2e-9  1.0\n", "line 3 has 1 fields"),
    "long row": (HEADER + " 0.0  1.0\n 1e-9  1.0  2.0\n", "line 3 has 3 fields"),
    "not a number": (HEADER + " 0.0  1.0\n 1e-9  1.0x\n", "'1.0x' is not a number"),
    "hash": (HEADER + " 0.0  1.0\n 1e-9  #1.0\n", "is not a number"),
    "nan": (HEADER + " 0.0  1.0\n 1e-9  -nan\n", "not a finite number"),
    "backwards": (HEADER + " 0.0  1.0\n 2e-9  1.0\n 1e-9  1.0\n", "does not increase"),
    "repeated": (HEADER + " 0.0  1.0\n 1e-9  1.0\n 1e-9  1.0\n", "does not increase"),
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_load_rejects(tmp_path, case):
    text, reason = BAD_FILES[case]
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        load(path, "time")


def test_load_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        load(tmp_path / "cg.txt", "time")


def test_load_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency  v(port)  v(port)  v(x)\n 1e8  0.5  -0.25  1.0\n 2e8  0.4  0.125  2.0\n")
    table = load(path, "frequency")
    assert table.vectors() == ["v(port)", "v(x)"]
    assert table.complex("v(port)") == pytest.approx([0.5 - 0.25j, 0.4 + 0.125j])
    with pytest.raises(MeasureError, match="complex"):
        table.real("v(port)")
    with pytest.raises(MeasureError, match="not a complex"):
        table.complex("v(x)")
    with pytest.raises(MeasureError, match="no vector"):
        table.real("v(y)")


def test_no_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cg.main([]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_folder_from_environment(tmp_path, monkeypatch, capsys):
    write_gain(tmp_path / "cg.txt", 0.01, 2.44e9, 0.02, 40e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cg.main([]) == 0
    assert figures(capsys.readouterr().out)["cg_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_command_line(tmp_path):
    write_gain(tmp_path / "cg.txt", 0.01, 2.44e9, 0.02, 40e6)
    good = subprocess.run(
        [sys.executable, "-m", "measure.cg", "--dir", str(tmp_path)], cwd=ROOT, capture_output=True, text=True
    )
    assert good.returncode == 0, good.stderr
    assert good.stdout.startswith("cg_db = 6.02")

    bad = subprocess.run(
        [sys.executable, "-m", "measure.cg", "--dir", str(CASES / "cg_truncated")], cwd=ROOT, capture_output=True, text=True
    )
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "not covered" in bad.stderr
