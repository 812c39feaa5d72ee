import math
import shutil

import numpy as np
import pytest

from measure import limits
from measure.common import MeasureError
from test_common import CASES, ROOT, figures

LIMITS = ROOT / "signoff" / "rapmix.limits.toml"

# per-sample gain offsets, mean 0, sample sigma sqrt(2.06 / 9)
SPREAD = np.array([0.3, -0.3, 0.5, -0.5, 0.1, -0.1, 0.8, -0.8, 0.2, -0.2])
EVEN = np.arange(10) % 2 == 0


def budget():
    # sums per sample: tt 0.3, ss 0.2 + 1.0, ff -0.1 + 0 (ff_cold above the test condition)
    # the error at the worst corners is 0.9 and must not be used
    return {
        "tt": (10 + SPREAD, np.full(10, 0.3)),
        "ss_test": (11 + SPREAD, np.full(10, 0.2)),
        "ss_hot": (10 + SPREAD + 0.5 * EVEN, np.full(10, 0.9)),
        "ss_cold": (10 + SPREAD + 0.5 * ~EVEN, np.full(10, 0.9)),
        "ff_test": (12 + SPREAD, np.full(10, -0.1)),
        "ff_cold": (12.5 + SPREAD, np.full(10, 0.9)),
    }


COPIES = {"tt": 20.0, "ss_test": 13.0, "ff_test": 29.0}


def write_testmode(root, corner, gains, errors):
    for number, (gain, error) in enumerate(zip(gains, errors), 1):
        folder = root / "spec" / "testmode_samples" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("idd_park_ma = 3.28569\nidd_park_ma = 3.28556\ndone_v = 1.8\n")
        (folder / "post.log").write_text(
            f"a_p_mv = 38.2568\ncg_db = {gain:.12g}\npred_db = {gain + error:.12g}\npred_err_db = {error:.12g}\n"
        )


def write_copy(root, corner, copies):
    for number, copy in enumerate(copies, 1):
        folder = root / "spec" / "bias_copy" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(
            f"i_copy              =  {copy * 1e-6:e} from=  1.500000e-06 to=  2.000000e-06\n"
            f"ib_copy_ua = {copy:.12g}\nib_copy_pin_v = 1.01873\n"
        )


def write_runs(root, corners=None, copies=None):
    for corner, (gains, errors) in (corners or budget()).items():
        write_testmode(root / "testmode", corner, gains, errors)
    for corner, copy in (copies or {corner: np.full(10, value) for corner, value in COPIES.items()}).items():
        write_copy(root / "bias_copy", corner, copy)


def run(root, capsys, gain=True):
    out = root / "limits.md"
    testmode = ["--testmode", str(root / "testmode")] if gain else []
    code = limits.main(
        testmode + ["--bias-copy", str(root / "bias_copy"), "--limits", str(LIMITS), "--out", str(out)]
    )
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err, out


def sample(root, bench, corner, number):
    run = "testmode_samples" if bench == "testmode" else bench
    return root / bench / "spec" / run / f"{corner}_sample_{number}"


def test_tolerance_factor_table():
    # tabulated one-sided factors for n = 10 and 99% coverage, at 95% and at 90% confidence
    assert limits.tolerance_factor(10, 0.99, 0.95) == pytest.approx(3.981, abs=5e-4)
    assert limits.tolerance_factor(10, 0.99, 0.90) == pytest.approx(3.532, abs=5e-4)


def test_tolerance_factor_three_sigma():
    assert limits.COVERAGE == pytest.approx(0.99865, abs=1e-5)
    assert limits.tolerance_factor(10) == pytest.approx(4.498, abs=1e-3)


def test_tolerance_factor_covers():
    # mean + k s of ten normal draws lies above the three-sigma point in 90% of the sets
    draws = np.random.default_rng(5).standard_normal((40000, 10))
    upper = draws.mean(axis=1) + limits.tolerance_factor(10) * draws.std(axis=1, ddof=1)
    assert (upper >= 3).mean() == pytest.approx(0.90, abs=0.006)


def test_tolerance_factor_needs_two():
    with pytest.raises(MeasureError, match="no sigma"):
        limits.tolerance_factor(1)


def test_known_guard_band(tmp_path, capsys):
    write_runs(tmp_path)
    code, result, error, out = run(tmp_path, capsys)
    assert code == 0, error

    # constant sums have sigma zero, so each band is the sum itself
    assert result["samples"] == 10
    assert result["band_tt_db"] == pytest.approx(0.3, abs=1e-5)
    assert result["band_ss_db"] == pytest.approx(1.2, abs=1e-5)
    assert result["band_ff_db"] == pytest.approx(-0.1, abs=1e-5)
    assert result["sum_sigma_ss_db"] == pytest.approx(0, abs=1e-5)
    assert result["guard_band_db"] == pytest.approx(1.3, abs=1e-5)
    assert result["gain_limit_db"] == pytest.approx(8.3, abs=1e-5)

    table = out.read_text()
    assert "| ss | 1 | ss_cold | 11.300 | 10.300 | 1.000 | 0.200 | 1.200 |" in table
    assert "| ss | 2 | ss_hot | 10.700 | 9.700 | 1.000 | 0.200 | 1.200 |" in table
    assert "| ff | 1 | ff_test | 12.300 | 12.300 | 0.000 | -0.100 | -0.100 |" in table
    assert "| tt | 10 | tt | 9.800 | 9.800 | 0.000 | 0.300 | 0.300 |" in table
    rows = [line for line in table.splitlines() if line.count("|") == 9]
    assert len(rows) == 2 + 30
    assert "| ss_test | 13.000 | 0.000 | 13.000 | 13.000 |" in table


def test_known_sigma(tmp_path, capsys):
    corners = budget()
    corners["ss_test"] = (11 + SPREAD, 0.2 + SPREAD)
    write_runs(tmp_path, corners)
    code, result, error, _ = run(tmp_path, capsys)
    assert code == 0, error

    sigma = math.sqrt(2.06 / 9)
    factor = limits.tolerance_factor(10)
    assert result["sum_mean_ss_db"] == pytest.approx(1.2, abs=1e-5)
    assert result["sum_sigma_ss_db"] == pytest.approx(sigma, abs=1e-5)
    assert result["band_ss_db"] == pytest.approx(1.2 + factor * sigma, abs=1e-5)
    assert result["guard_band_db"] == pytest.approx(1.2 + factor * sigma + limits.RATIO_ERROR_DB, abs=1e-5)


@pytest.mark.parametrize("ff_fall, guard", [(0.5, 1.3), (1.5, 1.5)], ids=["ss worst", "ff worst"])
def test_worst_process_either_order(tmp_path, capsys, ff_fall, guard):
    corners = budget()
    corners["ff_cold"] = (12 - ff_fall + SPREAD, np.full(10, 0.9))
    write_runs(tmp_path, corners)
    code, result, error, _ = run(tmp_path, capsys)
    assert code == 0, error
    assert result["band_ff_db"] == pytest.approx(ff_fall - 0.1, abs=1e-5)
    assert result["guard_band_db"] == pytest.approx(guard, abs=1e-5)


@pytest.mark.parametrize("tt_error, guard", [(1.5, 1.6), (-1.5, 1.3)], ids=["above", "below"])
def test_error_sign(tmp_path, capsys, tt_error, guard):
    corners = budget()
    corners["tt"] = (10 + SPREAD, np.full(10, tt_error))
    write_runs(tmp_path, corners)
    code, result, error, _ = run(tmp_path, capsys)
    assert code == 0, error
    assert result["band_tt_db"] == pytest.approx(tt_error, abs=1e-5)
    assert result["guard_band_db"] == pytest.approx(guard, abs=1e-5)


def test_known_copy_window(tmp_path, capsys):
    write_runs(tmp_path)
    code, result, error, _ = run(tmp_path, capsys)
    assert code == 0, error
    assert result["copy_low_ua"] == pytest.approx(13 * 0.99 - 0.1, abs=1e-4)
    assert result["copy_high_ua"] == pytest.approx(29 * 1.01 + 0.1, abs=1e-4)


@pytest.mark.parametrize("low, high", [("ss_test", "ff_test"), ("ff_test", "ss_test")])
def test_copy_window_either_order(tmp_path, capsys, low, high):
    copies = {corner: np.full(10, 20.0) for corner in limits.COPY_CORNERS}
    copies[low] = 15 + SPREAD
    copies[high] = 25 + 2 * SPREAD
    write_runs(tmp_path, copies=copies)
    code, result, error, _ = run(tmp_path, capsys)
    assert code == 0, error

    spread = limits.tolerance_factor(10) * math.sqrt(2.06 / 9)
    assert result[f"copy_sigma_{high}_ua"] == pytest.approx(2 * math.sqrt(2.06 / 9), abs=1e-4)
    assert result["copy_low_ua"] == pytest.approx((15 - spread) * 0.99 - 0.1, abs=1e-4)
    assert result["copy_high_ua"] == pytest.approx((25 + 2 * spread) * 1.01 + 0.1, abs=1e-4)


def test_copy_only(tmp_path, capsys):
    write_runs(tmp_path)
    shutil.rmtree(tmp_path / "testmode")
    code, result, error, out = run(tmp_path, capsys, gain=False)
    assert code == 0, error
    assert "gain_limit_db" not in result and "guard_band_db" not in result
    assert result["copy_low_ua"] == pytest.approx(13 * 0.99 - 0.1, abs=1e-4)
    assert result["copy_high_ua"] == pytest.approx(29 * 1.01 + 0.1, abs=1e-4)
    assert "| ff_test | 29.000 | 0.000 | 29.000 | 29.000 |" in out.read_text()


def test_copy_at_the_specification_corners_refused(tmp_path, capsys):
    # a copy run at the specification's corners is not the test condition
    copies = {corner: np.full(10, 20.0) for corner in ("tt", "ss_hot", "ss_cold", "ff_cold")}
    write_runs(tmp_path, copies=copies)
    code, result, error, _ = run(tmp_path, capsys, gain=False)
    assert code != 0 and not result
    assert "no mismatch samples at ss_test" in error


def test_missing_corner(tmp_path, capsys):
    write_runs(tmp_path)
    for number in range(1, 11):
        shutil.rmtree(sample(tmp_path, "testmode", "ss_hot", number))
    code, result, error, out = run(tmp_path, capsys)
    assert code != 0 and not result and not out.exists()
    assert "no mismatch samples at ss_hot" in error


def test_missing_copy_corner(tmp_path, capsys):
    write_runs(tmp_path)
    shutil.rmtree(tmp_path / "bias_copy" / "spec" / "bias_copy")
    code, result, error, _ = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "no mismatch samples at tt" in error


def test_nine_samples(tmp_path, capsys):
    corners = {corner: (gains[:9], errors[:9]) for corner, (gains, errors) in budget().items()}
    copies = {corner: np.full(9, value) for corner, value in COPIES.items()}
    write_runs(tmp_path, corners, copies)
    code, result, error, _ = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "9 samples" in error and "at least 10" in error


def test_unequal_sample_counts(tmp_path, capsys):
    write_runs(tmp_path)
    shutil.rmtree(sample(tmp_path, "testmode", "ff_cold", 4))
    code, result, error, _ = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "different sample counts" in error


def test_unpaired_sample(tmp_path, capsys):
    write_runs(tmp_path)
    sample(tmp_path, "testmode", "ss_cold", 7).rename(sample(tmp_path, "testmode", "ss_cold", 11))
    code, result, error, _ = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "sample 11 has no cg_db at ss_test, so the samples do not pair" in error


def test_unnumbered_sample(tmp_path, capsys):
    write_runs(tmp_path)
    sample(tmp_path, "testmode", "tt", 3).rename(tmp_path / "testmode" / "spec" / "testmode_samples" / "tt_sample_3x")
    code, result, error, _ = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "'3x' is not a whole number" in error


def test_truncated(tmp_path, capsys):
    write_runs(tmp_path)
    shutil.copy(CASES / "limits_truncated" / "post.log", sample(tmp_path, "testmode", "ss_test", 5) / "post.log")
    code, result, error, _ = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "ss_test_sample_5: no pred_err_db" in error


def test_garbled(tmp_path, capsys):
    write_runs(tmp_path)
    shutil.copy(CASES / "limits_garbled" / "post.log", sample(tmp_path, "testmode", "ff_cold", 2) / "post.log")
    code, result, error, _ = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "cg_db = '13.37 54' is not a number" in error


def test_garbled_copy(tmp_path, capsys):
    write_runs(tmp_path)
    shutil.copy(CASES / "limits_garbled_copy" / "run.log", sample(tmp_path, "bias_copy", "ss_test", 8) / "run.log")
    code, result, error, _ = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "ib_copy_ua = '20.5927e' is not a number" in error


def test_not_finite(tmp_path, capsys):
    write_runs(tmp_path)
    path = sample(tmp_path, "testmode", "tt", 6) / "post.log"
    path.write_text(path.read_text().replace("pred_err_db = 0.3", "pred_err_db = nan"))
    code, result, error, _ = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "'nan' is not a finite number" in error


def test_conflicting_figure(tmp_path, capsys):
    write_runs(tmp_path)
    path = sample(tmp_path, "testmode", "ff_test", 1) / "run.log"
    path.write_text(path.read_text() + "cg_db = 3.1\n")
    code, result, error, _ = run(tmp_path, capsys)
    assert code != 0 and not result
    assert "cg_db printed with 2 different values" in error


def test_no_gain_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "s11"\nfigure = "s11.s11_max_db"\nmax = -9\n')
    with pytest.raises(MeasureError, match="no row cg"):
        limits.spec_gain(path)


def test_spec_gain():
    assert limits.spec_gain(LIMITS) == 7
