import math

import numpy as np
import pytest
from scipy.optimize import brentq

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
    code = loop.main(["--file", str(path), "--name", "pm_dm_deg", "--gain-name", "gm_dm_db", *options])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured


def pole_gain_margin(gain, corners):
    # where the poles' phases add to 180 degrees, found apart from the sampled sweep
    turn = lambda f: sum(math.atan(f / corner) for corner in corners) - math.pi  # noqa: E731
    f = brentq(turn, min(corners), 100 * max(corners))
    return 20 * math.log10(math.prod(math.hypot(1, f / corner) for corner in corners) / gain)


@pytest.mark.parametrize(
    "gain, corners, margin",
    [(1e2, (1e4, 1e6, 1e6), 22.230), (1e4, (1e3, 1e5, 1e5), -65.188)],
    ids=["three poles, stable", "three poles, unstable"],
)
def test_known_margins(tmp_path, capsys, gain, corners, margin):
    frequency = np.geomspace(1e2, 1e10, 161)
    write_loop(tmp_path / "loop.txt", poles(frequency, gain, *corners), frequency)
    code, result, _ = run("loop.txt", capsys, "--dir", str(tmp_path))
    assert code == 0
    assert result["pm_dm_deg"] == pytest.approx(margin, abs=0.3)
    assert result["gm_dm_db"] == pytest.approx(pole_gain_margin(gain, corners), abs=0.1)


def test_no_phase_crossing(tmp_path, capsys):
    frequency = np.geomspace(1e2, 1e10, 161)
    write_loop(tmp_path / "loop.txt", poles(frequency, 1e3, 1e4, 1e7), frequency)
    code, result, captured = run(tmp_path / "loop.txt", capsys)
    assert code == 0
    assert result == {"pm_dm_deg": pytest.approx(51.900, abs=0.3)}
    assert "gm_dm_db has no value" in captured.out
    assert "up to 1e+10 Hz" in captured.out


# |T| falls through 1 at 10^4.769 Hz, rises again at 10^5.5 Hz and falls again at 10^6.231 Hz,
# where the margins are 73.846, 60 and 50.769 degrees in the first case and 32.308, 65 and 104.6 in the second
@pytest.mark.parametrize(
    "phases, margin",
    [([0, -60, -120, -120, -160, -200], 50.769), ([0, -140, -150, -80, -60, -90], 32.308)],
    ids=["later crossing worse", "first crossing worse"],
)
def test_worst_crossing(tmp_path, capsys, phases, margin):
    frequency, loop_gain = shaped([40, 20, -6, 6, -20, -40], phases)
    write_loop(tmp_path / "loop.txt", loop_gain, frequency)
    code, result, _ = run(tmp_path / "loop.txt", capsys)
    assert code == 0
    assert result["pm_dm_deg"] == pytest.approx(margin, abs=0.01)


# the phase passes -180 degrees three times, at 10^5.6, 10^6.5 and 10^7.5 Hz in the first case
# (5.2, 15 and 30 dB) and at 10^5.75, 10^6.5 and 10^7.125 Hz in the second (14.5, 12.5 and 9.375 dB)
@pytest.mark.parametrize(
    "levels, phases, phase_margin, gain_margin",
    [
        ([40, 20, 2, -10, -20, -40], [0, -90, -150, -200, -160, -200], 21.667, 5.2),
        ([40, 20, 2, -20, -5, -40], [0, -90, -150, -190, -170, -250], 26.364, 9.375),
    ],
    ids=["first phase crossing worse", "last phase crossing worse"],
)
def test_worst_phase_crossing(tmp_path, capsys, levels, phases, phase_margin, gain_margin):
    frequency, loop_gain = shaped(levels, phases)
    write_loop(tmp_path / "loop.txt", loop_gain, frequency)
    code, result, _ = run(tmp_path / "loop.txt", capsys)
    assert code == 0
    assert result["pm_dm_deg"] == pytest.approx(phase_margin, abs=0.01)
    assert result["gm_dm_db"] == pytest.approx(gain_margin, abs=0.01)


@pytest.mark.parametrize(
    "gain, reason",
    [(0.1, "not above 1"), (-1e3, "not positive")],
    ids=["no gain", "inverted"],
)
def test_bad_loop(tmp_path, capsys, gain, reason):
    frequency = np.geomspace(1e2, 1e10, 161)
    write_loop(tmp_path / "loop.txt", poles(frequency, gain, 1e4, 1e7), frequency)
    code, result, captured = run(tmp_path / "loop.txt", capsys)
    assert code != 0 and not result
    assert reason in captured.err


def test_sweep_ends_above_one(tmp_path, capsys):
    frequency, loop_gain = shaped([40, 20, -6, 6, 10, 10], [0, -60, -120, -120, -160, -200])
    write_loop(tmp_path / "loop.txt", loop_gain, frequency)
    code, result, captured = run(tmp_path / "loop.txt", capsys)
    assert code != 0 and not result
    assert "beyond the sweep" in captured.err


def test_no_gain_name(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit:
        loop.main(["--file", str(tmp_path / "loop.txt"), "--name", "pm_dm_deg"])
    assert exit.value.code != 0
    assert "--gain-name" in capsys.readouterr().err


def test_missing(tmp_path, capsys):
    code, result, captured = run(tmp_path / "loop.txt", capsys)
    assert code != 0 and not result
    assert "no such file" in captured.err


def test_sweep_stays_above_one(capsys):
    code, result, captured = run(CASES / "loop_short" / "loop.txt", capsys)
    assert code != 0 and not result
    assert "stays above 1" in captured.err


def test_garbled(capsys):
    code, result, captured = run(CASES / "loop_garbled" / "loop.txt", capsys)
    assert code != 0 and not result
    assert "fields" in captured.err


def test_clipped_loop(tmp_path, capsys):
    # three poles at half gain: |T| never reaches 1, the phase crosses -180 degrees where |T| is far below
    corners = (1e4, 1e6, 1e6)
    frequency = np.geomspace(1e2, 1e10, 161)
    write_loop(tmp_path / "loop.txt", poles(frequency, 0.5, *corners), frequency)
    code, result, captured = run(tmp_path / "loop.txt", capsys, "--peak-name", "peak_db")
    assert code == 0, captured.err
    assert "pm_dm_deg" not in result
    assert result["peak_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert result["gm_dm_db"] == pytest.approx(pole_gain_margin(0.5, corners), abs=0.1)
    assert "never reaches 1" in captured.out + captured.err


def test_clipped_loop_needs_the_option(tmp_path, capsys):
    frequency = np.geomspace(1e2, 1e10, 161)
    write_loop(tmp_path / "loop.txt", poles(frequency, 0.5, 1e4, 1e6, 1e6), frequency)
    code, result, captured = run(tmp_path / "loop.txt", capsys)
    assert code != 0 and not result
    assert "not above 1" in captured.err


def test_clipped_loop_inverted(tmp_path, capsys):
    frequency = np.geomspace(1e2, 1e10, 161)
    write_loop(tmp_path / "loop.txt", poles(frequency, -0.5, 1e4, 1e6, 1e6), frequency)
    code, result, captured = run(tmp_path / "loop.txt", capsys, "--peak-name", "peak_db")
    assert code != 0 and not result
    assert "not positive" in captured.err


def test_peak_of_a_regulating_loop(tmp_path, capsys):
    frequency = np.geomspace(1e2, 1e10, 161)
    write_loop(tmp_path / "loop.txt", poles(frequency, 1e2, 1e4, 1e6, 1e6), frequency)
    code, result, _ = run(tmp_path / "loop.txt", capsys, "--peak-name", "peak_db")
    assert code == 0
    assert result["pm_dm_deg"] == pytest.approx(22.230, abs=0.3)
    assert result["peak_db"] == pytest.approx(40, abs=0.01)
