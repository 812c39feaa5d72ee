import math

import numpy as np
import pytest

from measure import iip3
from test_common import CASES, LO, figures, grid, write

LOW_TONE = 2.44e9
HIGH_TONE = 2.45e9


def write_two_tone(path, im3_low_dbc, im3_high_dbc):
    time = grid(151e-9, 5e-12)
    rf = 0.01 * np.cos(2 * math.pi * LOW_TONE * time) + 0.008 * np.cos(2 * math.pi * HIGH_TONE * time + 1.0)
    rf += 3e-3 * np.cos(2 * math.pi * LO * time)

    # if tones at 40, 50, 30 and 60 MHz, differential amplitudes
    tones = {40e6: 0.03, 50e6: 0.027, 30e6: 0.03 * 10 ** (im3_low_dbc / 20), 60e6: 0.027 * 10 ** (im3_high_dbc / 20)}
    half = sum(0.5 * a * np.cos(2 * math.pi * f * time + f / 1e7) for f, a in tones.items())
    leak = 0.02 * np.cos(2 * math.pi * LO * time)
    write(path, ["time", "v(rf)", "v(if_p)", "v(if_n)"], time, rf, 0.9 + half + leak, 0.9 - half + leak)


def run(folder, capsys):
    code = iip3.main(["--dir", str(folder)])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


# pin is -30 dBm at 2.440 GHz and -31.938 dBm at 2.450 GHz
@pytest.mark.parametrize(
    "im3_low_dbc, im3_high_dbc, low, high, worst",
    [(-50, -40, -5.0, -11.938, -11.938), (-40, -50, -10.0, -6.938, -10.0)],
    ids=["upper worse", "lower worse"],
)
def test_known_intercepts(tmp_path, capsys, im3_low_dbc, im3_high_dbc, low, high, worst):
    write_two_tone(tmp_path / "iip3.txt", im3_low_dbc, im3_high_dbc)
    code, result, _ = run(tmp_path, capsys)
    assert code == 0
    assert result["iip3_low_dbm"] == pytest.approx(low, abs=0.02)
    assert result["iip3_up_dbm"] == pytest.approx(high, abs=0.02)
    assert result["iip3_dbm"] == pytest.approx(worst, abs=0.02)


def test_missing(tmp_path, capsys):
    code, result, error = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "no such file" in error


def test_truncated(capsys):
    code, result, error = run(CASES / "iip3_truncated", capsys)
    assert code != 0 and not result
    assert "not covered" in error


def test_garbled(capsys):
    code, result, error = run(CASES / "iip3_garbled", capsys)
    assert code != 0 and not result
    assert "not a finite number" in error
