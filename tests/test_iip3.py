import math
import shutil

import numpy as np
import pytest

from measure import iip3
from test_common import CASES, LO, figures, grid, write

LOW_TONE = 2.44e9
HIGH_TONE = 2.45e9
BACKOFF = 10 ** (-3 / 20)


def write_record(path, rf_amplitudes, if_amplitudes):
    time = grid(151e-9, 5e-12)
    low, high = rf_amplitudes
    rf = low * np.cos(2 * math.pi * LOW_TONE * time) + high * np.cos(2 * math.pi * HIGH_TONE * time + 1.0)
    rf += 3e-3 * np.cos(2 * math.pi * LO * time)

    # if tones at 40, 50, 30 and 60 MHz, differential amplitudes
    half = sum(0.5 * a * np.cos(2 * math.pi * f * time + f / 1e7) for f, a in if_amplitudes.items())
    leak = 0.02 * np.cos(2 * math.pi * LO * time)
    write(path, ["time", "v(rf)", "v(if_p)", "v(if_n)"], time, rf, 0.9 + half + leak, 0.9 - half + leak)


def write_tones(folder, im3_low_dbc, im3_high_dbc, slopes=(3, 3, 1, 1), step=BACKOFF, rf=(0.01, 0.008)):
    # slopes are im3 low, im3 up, fundamental low, fundamental up
    fund_low, fund_high = 0.03, 0.027
    im3_low, im3_high = fund_low * 10 ** (im3_low_dbc / 20), fund_high * 10 ** (im3_high_dbc / 20)
    write_record(folder / "iip3.txt", rf, {40e6: fund_low, 50e6: fund_high, 30e6: im3_low, 60e6: im3_high})
    scaled = {
        40e6: fund_low * step ** slopes[2],
        50e6: fund_high * step ** slopes[3],
        30e6: im3_low * step ** slopes[0],
        60e6: im3_high * step ** slopes[1],
    }
    write_record(folder / "iip3_backoff.txt", (step * rf[0], step * rf[1]), scaled)


def write_cubic(path, low, high, gain, cubic):
    # y = a1 x + a3 x^3 of the two if tones, as a mixer with a cubic input stage gives
    time = grid(151e-9, 5e-12)
    rf = low * np.cos(2 * math.pi * LOW_TONE * time) + high * np.cos(2 * math.pi * HIGH_TONE * time + 1.0)
    x = low * np.cos(2 * math.pi * 40e6 * time + 0.3) + high * np.cos(2 * math.pi * 50e6 * time + 1.3)
    half = 0.5 * (gain * x + cubic * x**3)
    leak = 0.02 * np.cos(2 * math.pi * LO * time)
    write(path, ["time", "v(rf)", "v(if_p)", "v(if_n)"], time, rf, 0.9 + half + leak, 0.9 - half + leak)


def cubic_intercepts(low, high, gain, cubic):
    power_low = 10 * math.log10(low**2 / 100 / 1e-3)
    power_high = 10 * math.log10(high**2 / 100 / 1e-3)
    fund_low = abs(gain * low + cubic * (0.75 * low**3 + 1.5 * low * high**2))
    fund_high = abs(gain * high + cubic * (0.75 * high**3 + 1.5 * high * low**2))
    im3_low = abs(0.75 * cubic * low**2 * high)
    im3_high = abs(0.75 * cubic * high**2 * low)
    return power_low + 10 * math.log10(fund_low / im3_low), power_high + 10 * math.log10(fund_high / im3_high)


def run(folder, capsys):
    code = iip3.main(["--dir", str(folder)])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured


# the 2.44 GHz tone 1.94 dB above the other puts the worse intercept on the side of the weaker tone
@pytest.mark.parametrize("low, high", [(0.01, 0.008), (0.008, 0.01)], ids=["upper worse", "lower worse"])
def test_cubic(tmp_path, capsys, low, high):
    gain, cubic = 3.0, -120.0
    write_cubic(tmp_path / "iip3.txt", low, high, gain, cubic)
    write_cubic(tmp_path / "iip3_backoff.txt", BACKOFF * low, BACKOFF * high, gain, cubic)
    code, result, captured = run(tmp_path, capsys)
    assert code == 0, captured.err

    expected_low, expected_high = cubic_intercepts(low, high, gain, cubic)
    assert result["iip3_low_dbm"] == pytest.approx(expected_low, abs=0.02)
    assert result["iip3_up_dbm"] == pytest.approx(expected_high, abs=0.02)
    assert result["iip3_dbm"] == pytest.approx(min(expected_low, expected_high), abs=0.02)
    backoff = min(cubic_intercepts(BACKOFF * low, BACKOFF * high, gain, cubic))
    assert result["iip3_backoff_dbm"] == pytest.approx(backoff, abs=0.02)
    assert result["im3_slope_low"] == pytest.approx(3, abs=0.01)
    assert result["im3_slope_up"] == pytest.approx(3, abs=0.01)
    assert result["fund_slope_low"] == pytest.approx(1, abs=0.02)
    assert result["fund_slope_up"] == pytest.approx(1, abs=0.02)
    assert iip3.NOTE in captured.out.splitlines()
    assert "=" not in iip3.NOTE


# pin is -30 dBm at 2.440 GHz and -31.938 dBm at 2.450 GHz
@pytest.mark.parametrize(
    "im3_low_dbc, im3_high_dbc, low, high, worst",
    [(-50, -40, -5.0, -11.938, -11.938), (-40, -50, -10.0, -6.938, -10.0)],
    ids=["upper worse", "lower worse"],
)
def test_known_intercepts(tmp_path, capsys, im3_low_dbc, im3_high_dbc, low, high, worst):
    write_tones(tmp_path, im3_low_dbc, im3_high_dbc)
    code, result, _ = run(tmp_path, capsys)
    assert code == 0
    assert result["iip3_low_dbm"] == pytest.approx(low, abs=0.02)
    assert result["iip3_up_dbm"] == pytest.approx(high, abs=0.02)
    assert result["iip3_dbm"] == pytest.approx(worst, abs=0.02)
    assert iip3.measure(tmp_path)["iip3_dbm"] == pytest.approx(worst, abs=0.02)


def test_slopes_at_the_bounds(tmp_path, capsys):
    write_tones(tmp_path, -50, -40, slopes=(2.6, 3.4, 0.95, 1.05))
    code, result, _ = run(tmp_path, capsys)
    assert code == 0
    assert result["im3_slope_low"] == pytest.approx(2.6, abs=0.01)
    assert result["im3_slope_up"] == pytest.approx(3.4, abs=0.01)
    assert result["fund_slope_low"] == pytest.approx(0.95, abs=0.01)
    assert result["fund_slope_up"] == pytest.approx(1.05, abs=0.01)


@pytest.mark.parametrize(
    "slopes, reason",
    [
        ((2.4, 3, 1, 1), "im3 slope 2.4 on the low side"),
        ((3, 2.4, 1, 1), "im3 slope 2.4 on the up side"),
        ((3.6, 3, 1, 1), "im3 slope 3.6 on the low side"),
        ((3, 3.6, 1, 1), "im3 slope 3.6 on the up side"),
        ((3, 3, 1.15, 1), "fundamental slope 1.15 on the low side"),
        ((3, 3, 1, 0.85), "fundamental slope 0.85 on the up side"),
    ],
)
def test_slopes_refused(tmp_path, capsys, slopes, reason):
    write_tones(tmp_path, -50, -40, slopes=slopes)
    code, result, captured = run(tmp_path, capsys)
    assert code != 0 and not result
    assert reason in captured.err
    assert captured.out == ""


@pytest.mark.parametrize("step", [1.0, 1 / BACKOFF], ids=["same level", "files swapped"])
def test_backoff_step_refused(tmp_path, capsys, step):
    write_tones(tmp_path, -50, -40, step=step)
    code, result, captured = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "not 2 to 4 dB" in captured.err


def test_missing(tmp_path, capsys):
    code, result, captured = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "no such file" in captured.err


def test_missing_backoff(tmp_path, capsys):
    write_tones(tmp_path, -50, -40)
    (tmp_path / "iip3_backoff.txt").unlink()
    code, result, captured = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "iip3_backoff.txt: no such file" in captured.err


def test_truncated(capsys):
    code, result, captured = run(CASES / "iip3_truncated", capsys)
    assert code != 0 and not result
    assert "not covered" in captured.err


def test_truncated_backoff(tmp_path, capsys):
    write_tones(tmp_path, -50, -40)
    shutil.copy(CASES / "iip3_truncated" / "iip3.txt", tmp_path / "iip3_backoff.txt")
    code, result, captured = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "iip3_backoff.txt" in captured.err and "not covered" in captured.err


def test_garbled(capsys):
    code, result, captured = run(CASES / "iip3_garbled", capsys)
    assert code != 0 and not result
    assert "not a finite number" in captured.err
