import numpy as np
import pytest

from measure import loop
from test_common import CASES, figures, write


def write_loop(path, loop_gain, frequency):
    write(path, ["frequency", "v(t)", "v(t)"], frequency, loop_gain.real, loop_gain.imag)


def poles(frequency, gain, *corners):
    return gain / np.prod([1 + 1j * frequency / corner for corner in corners], axis=0)


def shaped(levels_db, phases_deg):
    # piecewise linear in log frequency through anchors at 1e2, 1e4 ... 1e8 Hz
    frequency = np.geomspace(1e2, 1e8, 61)
    decade = np.log10(frequency)
    anchors = [2, 4, 5, 6, 7, 8]
    magnitude = 10 ** (np.interp(decade, anchors, levels_db) / 20)
    return frequency, magnitude * np.exp(1j * np.radians(np.interp(decade, anchors, phases_deg)))


def run(path, capsys, *options):
    code = loop.main(["--file", str(path), "--name", "pm_dm_deg", *options])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


@pytest.mark.parametrize(
    "corners, margin",
    [((1e4, 1e7), 51.900), ((1e3, 1e5, 1e5), -65.188)],
    ids=["two poles", "three poles, unstable"],
)
def test_known_margin(tmp_path, capsys, corners, margin):
    frequency = np.geomspace(1e2, 1e10, 161)
    gain = 1e3 if len(corners) == 2 else 1e4
    write_loop(tmp_path / "loop.txt", poles(frequency, gain, *corners), frequency)
    code, result, _ = run("loop.txt", capsys, "--dir", str(tmp_path))
    assert code == 0
    assert result == {"pm_dm_deg": pytest.approx(margin, abs=0.3)}


# |T| falls through 1 at 10^4.769 Hz, rises again at 10^5.5 Hz and falls again at 10^6.231 Hz
@pytest.mark.parametrize(
    "phases, margin",
    [([0, -60, -120, -120, -160, -200], 73.846), ([0, -140, -150, -80, -60, -90], 32.308)],
    ids=["first crossing better", "first crossing worse"],
)
def test_first_crossing(tmp_path, capsys, phases, margin):
    frequency, loop_gain = shaped([40, 20, -6, 6, -20, -40], phases)
    write_loop(tmp_path / "loop.txt", loop_gain, frequency)
    code, result, _ = run(tmp_path / "loop.txt", capsys)
    assert code == 0
    assert result["pm_dm_deg"] == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize(
    "gain, reason",
    [(0.1, "not above 1"), (-1e3, "not positive")],
    ids=["no gain", "inverted"],
)
def test_bad_loop(tmp_path, capsys, gain, reason):
    frequency = np.geomspace(1e2, 1e10, 161)
    write_loop(tmp_path / "loop.txt", poles(frequency, gain, 1e4, 1e7), frequency)
    code, result, error = run(tmp_path / "loop.txt", capsys)
    assert code != 0 and not result
    assert reason in error


def test_missing(tmp_path, capsys):
    code, result, error = run(tmp_path / "loop.txt", capsys)
    assert code != 0 and not result
    assert "no such file" in error


def test_sweep_ends_above_one(capsys):
    code, result, error = run(CASES / "loop_short" / "loop.txt", capsys)
    assert code != 0 and not result
    assert "stays above 1" in error


def test_garbled(capsys):
    code, result, error = run(CASES / "loop_garbled" / "loop.txt", capsys)
    assert code != 0 and not result
    assert "fields" in error
