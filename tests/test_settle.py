import math

import numpy as np
import pytest

from measure import settle
from test_common import CASES, figures, grid, write


def ringing(time):
    return 0.1 * np.exp(-time / 1e-6) * np.cos(2 * math.pi * 2e6 * time)


def run(folder, capsys, *options):
    code = settle.main(["--dir", str(folder), "--file", "start.txt", "--name", "start_us", *options])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


@pytest.mark.parametrize("final", [1.2, -1.2], ids=["rising", "falling"])
def test_rise(tmp_path, capsys, final):
    time = grid(40e-6, 20e-9)
    value = final * (1 - np.exp(-np.maximum(time - 1e-6, 0) / 2e-6))
    write(tmp_path / "start.txt", ["time", "i(vbias)"], time, value)
    code, result, _ = run(tmp_path, capsys, "--rise", "i(vbias)", "--floor", "0.6")
    assert code == 0
    assert result == {"start_us": pytest.approx(1 + 2 * math.log(20), abs=0.005)}


def test_rise_below_floor(tmp_path, capsys):
    time = grid(40e-6, 20e-9)
    write(tmp_path / "start.txt", ["time", "v(bias)"], time, 1.2 * (1 - np.exp(-time / 2e-6)))
    code, result, error = run(tmp_path, capsys, "--rise", "v(bias)", "--floor", "1.3")
    assert code != 0 and not result
    assert "below the floor" in error


def test_rise_cut_short(tmp_path, capsys):
    time = grid(5e-6, 20e-9)
    write(tmp_path / "start.txt", ["time", "v(bias)"], time, 1.2 * (1 - np.exp(-time / 2e-6)))
    code, result, error = run(tmp_path, capsys, "--rise", "v(bias)", "--floor", "0.1")
    assert code != 0 and not result
    assert "not settled" in error


@pytest.mark.parametrize("reference", ["0.9", "v(ref)"])
def test_band_on_common_mode(tmp_path, capsys, reference):
    time = grid(20e-6, 10e-9)
    common = 0.9 + ringing(time)
    differential = 0.3 * np.sin(2 * math.pi * 1e6 * time)
    columns = [time, common + differential, common - differential, np.full_like(time, 0.9)]
    write(tmp_path / "start.txt", ["time", "v(if_p)", "v(if_n)", "v(ref)"], *columns)
    options = ["--band", "v(if_p)+v(if_n)", "--scale", "0.5", "--ref", reference, "--tol", "0.01", "--floor", "0.5"]
    code, result, _ = run(tmp_path, capsys, *options)
    assert code == 0

    # last excursion found by dense sampling
    dense = np.linspace(0, 20e-6, 2_000_001)
    expected = dense[np.flatnonzero(np.abs(ringing(dense)) > 0.01)[-1]]
    assert result["start_us"] == pytest.approx(1e6 * expected, abs=0.002)


# the floor applies to the scaled vector, 0.9 V here against 1.8 V unscaled
def test_band_below_floor(tmp_path, capsys):
    time = grid(20e-6, 10e-9)
    common = 0.9 + ringing(time)
    write(tmp_path / "start.txt", ["time", "v(if_p)", "v(if_n)"], time, common, common)
    options = ["--band", "v(if_p)+v(if_n)", "--scale", "0.5", "--ref", "0.9", "--tol", "0.01", "--floor", "1.0"]
    code, result, error = run(tmp_path, capsys, *options)
    assert code != 0 and not result
    assert "below the floor" in error


def test_dead_bias(capsys):
    code, result, error = run(CASES / "settle_dead", capsys, "--rise", "i_core", "--floor", "0.01")
    assert code != 0 and not result
    assert "below the floor" in error


def test_dead_amplifier(capsys):
    options = ["--band", "vcm_if", "--ref", "vcm_ref", "--tol", "0.02", "--floor", "0.5"]
    code, result, error = run(CASES / "settle_dead", capsys, *options)
    assert code != 0 and not result
    assert "below the floor" in error


def test_no_floor(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit:
        run(tmp_path, capsys, "--band", "vcm_if", "--ref", "vcm_ref", "--tol", "0.02")
    assert exit.value.code != 0
    assert "--floor" in capsys.readouterr().err


def test_missing(tmp_path, capsys):
    code, result, error = run(tmp_path, capsys, "--rise", "v(bias)", "--floor", "0.01")
    assert code != 0 and not result
    assert "no such file" in error


def test_still_outside_at_end(capsys):
    options = ["--band", "v(if_p)+v(if_n)", "--scale", "0.5", "--ref", "0.9", "--tol", "0.001", "--floor", "0.5"]
    code, result, error = run(CASES / "settle_truncated", capsys, *options)
    assert code != 0 and not result
    assert "still outside" in error


def test_garbled(capsys):
    options = ["--band", "v(if_p)", "--ref", "0.9", "--tol", "0.01", "--floor", "0.5"]
    code, result, error = run(CASES / "settle_garbled", capsys, *options)
    assert code != 0 and not result
    assert "not a number" in error
