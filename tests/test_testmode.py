import math

import numpy as np
import pytest

from measure import testmode
from test_common import CASES, SEQUENCE_CODES, SEQUENCE_STARTS, figures, grid, sequencer_controls, write, write_gain

AMPLITUDES = {"a_p": 0.020, "a_n": -0.018, "b_p": -0.019, "b_n": 0.021}

# the sample deck's stepped controls, idle and then a_p, a_n, b_p, b_n from 0.2 us
SAMPLE_FIRST_STEP = 0.2e-6
SAMPLE_STARTS = np.array([0.0, 0.2, 6.6, 13.0, 19.4]) * 1e-6
SAMPLE_CODES = [(0, 0, 0, 0), *SEQUENCE_CODES[2:6]]


def stepped_controls(time, starts, codes, high=1.8):
    step = np.searchsorted(starts, time, "right") - 1
    return [high * np.array([code[pin] for code in codes])[step] for pin in range(4)]


def write_samples(path, amplitudes, codes=SAMPLE_CODES, stop=25.8e-6):
    time = grid(stop, 10e-9)
    phase = 2 * math.pi * 1e6 * time - 1.1
    rf = 0.01 * np.sin(phase)
    state = np.clip(np.searchsorted(SAMPLE_STARTS, time, "right") - 2, 0, 3)
    signed = np.array(list(amplitudes.values()))[state]
    sense = 0.9 + signed * np.sin(phase) + 0.003 * np.cos(phase)
    names = ["time", "v(rf)", "v(sense)", "v(test_en)", "v(park_sel)", "v(mux1)", "v(mux0)"]
    write(path, names, time, rf, sense, *stepped_controls(time, SAMPLE_STARTS, codes))


def write_tester(path, amplitudes, sense_sign=1, change=0.0, codes=SEQUENCE_CODES):
    time = grid(39e-6, 10e-9)
    phase = 2 * math.pi * 1e6 * time + 0.4
    rf = 0.01 * np.sin(phase)

    # each park state with an offset and a quadrature part that must drop out, moved by change against the controls
    state = np.clip(np.searchsorted(SEQUENCE_STARTS, time - change, "right") - 3, 0, 3)
    signed = np.array(list(amplitudes.values()))[state]
    offset = np.array([0.90, 0.95, 0.85, 0.92])[state]
    quadrature = np.array([0.004, -0.003, 0.002, 0.005])[state]
    clock = 2e-3 * np.sin(2 * math.pi * 10e6 * time)
    sense = offset + sense_sign * signed * np.sin(phase) + quadrature * np.cos(phase) + clock
    names = ["time", "v(rf)", "v(sense)", "v(test_en)", "v(park_sel)", "v(mux1)", "v(mux0)"]
    write(path, names, time, rf, sense, *sequencer_controls(time, codes=codes))


def run(folder, capsys, *options):
    code = testmode.main(["--dir", str(folder), *options])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


def test_known_prediction(tmp_path, capsys):
    write_tester(tmp_path / "tm.txt", AMPLITUDES)
    write_gain(tmp_path / "cg.txt", 0.01, 2.44e9, 0.0224, 40e6)
    code, result, _ = run(tmp_path, capsys)
    assert code == 0

    # k (2/pi) (38 mV + 40 mV) / 20 mV = 2.4828 k, and cg is 20 log10(2.24) = 7.0050 dB
    scale_db = 20 * math.log10(testmode.SCALE)
    for state, amplitude in AMPLITUDES.items():
        assert result[f"{state}_mv"] == pytest.approx(1e3 * amplitude, abs=0.01)
    assert result["cg_db"] == pytest.approx(7.0050, abs=0.01)
    assert result["pred_db"] == pytest.approx(7.8990 + scale_db, abs=0.01)
    assert result["pred_err_db"] == pytest.approx(0.8940 + scale_db, abs=0.01)


def test_sample_timing(tmp_path, capsys):
    write_samples(tmp_path / "tm.txt", AMPLITUDES)
    write_gain(tmp_path / "cg.txt", 0.01, 2.44e9, 0.0224, 40e6)
    code, result, _ = run(tmp_path, capsys, "--first-step", str(SAMPLE_FIRST_STEP))
    assert code == 0

    scale_db = 20 * math.log10(testmode.SCALE)
    for state, amplitude in AMPLITUDES.items():
        assert result[f"{state}_mv"] == pytest.approx(1e3 * amplitude, abs=0.01)
    assert result["pred_err_db"] == pytest.approx(0.8940 + scale_db, abs=0.01)


def test_sample_gain_window(tmp_path, capsys):
    # the sample deck's 55 ns record holds the window from 30 to 55 ns, not the default one
    write_samples(tmp_path / "tm.txt", AMPLITUDES)
    write_gain(tmp_path / "cg.txt", 0.01, 2.44e9, 0.0448, 40e6, stop=56e-9)
    code, result, _ = run(
        tmp_path, capsys, "--first-step", str(SAMPLE_FIRST_STEP), "--cg-start", "30e-9", "--cg-stop", "55e-9"
    )
    assert code == 0
    assert result["cg_db"] == pytest.approx(13.0256, abs=0.01)

    code, result, error = run(tmp_path, capsys, "--first-step", str(SAMPLE_FIRST_STEP))
    assert code != 0 and not result
    assert "cg.txt" in error


@pytest.mark.parametrize(
    "first_step, expected",
    [
        (testmode.FIRST_STEP, (15.25, 19.25, 21.65, 25.65, 28.05, 32.05, 34.45, 38.45)),
        (SAMPLE_FIRST_STEP, (2.4, 6.4, 8.8, 12.8, 15.2, 19.2, 21.6, 25.6)),
    ],
    ids=["sequence", "samples"],
)
def test_windows_follow_first_step(first_step, expected):
    times = [t for window in testmode.windows(first_step) for t in window]
    assert times == pytest.approx([1e-6 * t for t in expected], abs=1e-12)


def test_sample_record_at_sequence_timing_fails(tmp_path, capsys):
    write_samples(tmp_path / "tm.txt", AMPLITUDES)
    write_gain(tmp_path / "cg.txt", 0.01, 2.44e9, 0.0224, 40e6)
    code, result, error = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "v(park_sel) is not low throughout the a_p window" in error


def test_sequence_record_at_sample_timing_fails(tmp_path, capsys):
    write_tester(tmp_path / "tm.txt", AMPLITUDES)
    write_gain(tmp_path / "cg.txt", 0.01, 2.44e9, 0.0224, 40e6)
    code, result, error = run(tmp_path, capsys, "--first-step", str(SAMPLE_FIRST_STEP))
    assert code != 0 and not result
    assert "v(test_en) is not high throughout the a_p window" in error


def test_sample_steps_swapped_fail(tmp_path, capsys):
    codes = [SAMPLE_CODES[0], SAMPLE_CODES[2], SAMPLE_CODES[1], *SAMPLE_CODES[3:]]
    write_samples(tmp_path / "tm.txt", AMPLITUDES, codes=codes)
    write_gain(tmp_path / "cg.txt", 0.01, 2.44e9, 0.0224, 40e6)
    code, result, error = run(tmp_path, capsys, "--first-step", str(SAMPLE_FIRST_STEP))
    assert code != 0 and not result
    assert "v(mux1) is not low throughout the a_p window" in error


def test_sample_truncated(capsys):
    code, result, error = run(CASES / "testmode_samples_truncated", capsys, "--first-step", str(SAMPLE_FIRST_STEP))
    assert code != 0 and not result
    assert "not covered" in error


def test_scale_is_fixed():
    assert testmode.SCALE == pytest.approx(0.898, abs=1e-9)


@pytest.mark.xfail(
    strict=False,
    reason="a state change on a window edge leaks in through the one step that straddles it (b_p off by 0.02 mV)",
)
def test_state_change_on_window_edge(tmp_path, capsys):
    write_tester(tmp_path / "tm.txt", AMPLITUDES, change=-0.2e-6)
    write_gain(tmp_path / "cg.txt", 0.01, 2.44e9, 0.0224, 40e6)
    code, result, _ = run(tmp_path, capsys)
    assert code == 0
    for state, amplitude in AMPLITUDES.items():
        assert result[f"{state}_mv"] == pytest.approx(1e3 * amplitude, abs=0.01)


@pytest.mark.parametrize(
    "amplitudes, sense_sign",
    [({**AMPLITUDES, "b_p": 0.021, "b_n": -0.019}, 1), (AMPLITUDES, -1)],
    ids=["park state b swapped", "sense inverted"],
)
def test_wrong_sign_fails(tmp_path, capsys, amplitudes, sense_sign):
    write_tester(tmp_path / "tm.txt", amplitudes, sense_sign)
    write_gain(tmp_path / "cg.txt", 0.01, 2.44e9, 0.0224, 40e6)
    code, result, error = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "not positive" in error


def test_skipped_park_state_b_fails(tmp_path, capsys):
    codes = [code if index < 4 else (0, 0, 0, 0) for index, code in enumerate(SEQUENCE_CODES)]
    write_tester(tmp_path / "tm.txt", AMPLITUDES, codes=codes)
    write_gain(tmp_path / "cg.txt", 0.01, 2.44e9, 0.0224, 40e6)
    code, result, error = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "v(test_en) is not high throughout the b_p window" in error


def test_missing_gain(tmp_path, capsys):
    write_tester(tmp_path / "tm.txt", AMPLITUDES)
    code, result, error = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "cg.txt: no such file" in error


def test_truncated(capsys):
    code, result, error = run(CASES / "testmode_truncated", capsys)
    assert code != 0 and not result
    assert "not covered" in error


def test_garbled(capsys):
    code, result, error = run(CASES / "testmode_garbled", capsys)
    assert code != 0 and not result
    assert "does not increase" in error
