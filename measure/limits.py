import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy import stats

from measure.common import MeasureError

# one-sided three-sigma coverage at 90% confidence
COVERAGE = stats.norm.cdf(3)
CONFIDENCE = 0.90
MINIMUM_SAMPLES = 10

# tester accuracy
RATIO_ERROR_DB = 0.1
AMMETER_READING = 0.01
AMMETER_OFFSET_UA = 0.1

# test condition and the specification's corners at each process
# the test condition is kept among the worst candidates, because a part must also hold 7 dB where it is tested
PROCESSES = {
    "tt": ("tt", ()),
    "ss": ("ss_test", ("ss_hot", "ss_cold")),
    "ff": ("ff_test", ("ff_cold",)),
}
# the tester sees a part only at the test condition, so the copy window comes from there
COPY_CORNERS = ("tt", "ss_test", "ff_test")

# the mismatch samples run the testmode bench's sample deck
GAIN_BENCH = "testmode_samples"
GAIN = "cg_db"
ERROR = "pred_err_db"
COPY = "ib_copy_ua"
LOGS = ("run.log", "post.log")

GAIN_COLUMNS = (
    "Process",
    "Sample",
    "Worst condition",
    "CG at test (dB)",
    "CG at worst (dB)",
    "Fall (dB)",
    "Error (dB)",
    "Sum (dB)",
)
COPY_COLUMNS = ("Corner", "Copy mean (µA)", "Copy sigma (µA)", "Low (µA)", "High (µA)")


def tolerance_factor(count, coverage=COVERAGE, confidence=CONFIDENCE):
    if count < 2:
        raise MeasureError(f"{count} samples give no sigma")
    return stats.nct.ppf(confidence, count - 1, stats.norm.ppf(coverage) * math.sqrt(count)) / math.sqrt(count)


def spec_gain(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    for row in rows:
        if row.get("name") == "cg" and isinstance(row.get("min"), (int, float)):
            return float(row["min"])
    raise MeasureError(f"{path}: no row cg with a min")


def read_figure(folder, name):
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$")
    found = []
    for log in LOGS:
        path = folder / log
        if not path.is_file():
            continue
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            match = pattern.match(line)
            if not match:
                continue
            text = match.group(1).strip()
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}: line {number}: {name} = {text!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: line {number}: {name} = {text!r} is not a finite number")
            found.append(value)
    if not found:
        raise MeasureError(f"{folder}: no {name} in {' or '.join(LOGS)}")
    if len(set(found)) > 1:
        raise MeasureError(f"{folder}: {name} printed with {len(found)} different values")
    return found[0]


def samples(root, bench, corner, name):
    folder = Path(root) / "spec" / bench
    values = {}
    for run in sorted(folder.glob(f"{corner}_sample_*")):
        suffix = run.name[len(corner) + len("_sample_") :]
        if not suffix.isdigit():
            raise MeasureError(f"{run}: the sample number {suffix!r} is not a whole number")
        values[int(suffix)] = read_figure(run, name)
    if not values:
        raise MeasureError(f"{folder}: no mismatch samples at {corner}")
    return values


def paired(columns):
    numbers = set().union(*(column.keys() for column in columns.values()))
    for where, column in columns.items():
        missing = numbers - set(column)
        if missing:
            raise MeasureError(f"sample {min(missing)} has no {where}, so the samples do not pair")
    if len(numbers) < MINIMUM_SAMPLES:
        raise MeasureError(f"{len(numbers)} samples for {', '.join(columns)}, at least {MINIMUM_SAMPLES} are needed")
    return sorted(numbers)


def gain_budget(gain, error, factor):
    rows = []
    bands = {}
    for process, (test, worst) in PROCESSES.items():
        conditions = (test, *worst)
        columns = {f"{GAIN} at {corner}": gain.get(corner, {}) for corner in conditions}
        columns[f"{ERROR} at {test}"] = error.get(test, {})
        for where, column in columns.items():
            if not column:
                raise MeasureError(f"no {where}")
        numbers = paired(columns)

        sums = []
        for number in numbers:
            at_test = gain[test][number]
            condition = min(conditions, key=lambda corner: gain[corner][number])
            fall = at_test - gain[condition][number]
            err = error[test][number]
            sums.append(err + fall)
            rows.append((process, number, condition, at_test, gain[condition][number], fall, err, err + fall))

        values = np.array(sums)
        mean, sigma = values.mean(), values.std(ddof=1)
        bands[process] = (mean, sigma, mean + factor * sigma)
    return rows, bands


def copy_window(copy, factor):
    corners = {}
    for corner in COPY_CORNERS:
        column = copy.get(corner, {})
        if not column:
            raise MeasureError(f"no {COPY} at {corner}")
        values = np.array([column[number] for number in paired({f"{COPY} at {corner}": column})])
        mean, sigma = values.mean(), values.std(ddof=1)
        corners[corner] = (mean, sigma, mean - factor * sigma, mean + factor * sigma)
    low = min(row[2] for row in corners.values())
    high = max(row[3] for row in corners.values())

    # a good part at an edge may read off by the ammeter's error
    low -= AMMETER_READING * abs(low) + AMMETER_OFFSET_UA
    high += AMMETER_READING * abs(high) + AMMETER_OFFSET_UA
    return corners, low, high


def sample_count(*tables):
    counts = {len(column) for table in tables for column in table.values()}
    if len(counts) != 1:
        raise MeasureError(f"the runs hold different sample counts ({', '.join(map(str, sorted(counts)))})")
    return counts.pop()


def limits(testmode, bias_copy, limits_file):
    copy = {corner: samples(bias_copy, "bias_copy", corner, COPY) for corner in COPY_CORNERS}
    if testmode is None:
        gain, error = {}, {}
        count = sample_count(copy)
    else:
        minimum = spec_gain(limits_file)
        gain_corners = sorted({corner for test, worst in PROCESSES.values() for corner in (test, *worst)})
        gain = {corner: samples(testmode, GAIN_BENCH, corner, GAIN) for corner in gain_corners}
        error = {test: samples(testmode, GAIN_BENCH, test, ERROR) for test, _ in PROCESSES.values()}
        count = sample_count(gain, error, copy)
    factor = tolerance_factor(count)

    figures = {
        "samples": count,
        "coverage": COVERAGE,
        "confidence": CONFIDENCE,
        "tolerance_factor": factor,
    }
    rows = []
    if testmode is not None:
        rows, bands = gain_budget(gain, error, factor)
        guard = max(band[2] for band in bands.values()) + RATIO_ERROR_DB
        figures["ratio_error_db"] = RATIO_ERROR_DB
        for process, (mean, sigma, band) in bands.items():
            figures[f"sum_mean_{process}_db"] = mean
            figures[f"sum_sigma_{process}_db"] = sigma
            figures[f"band_{process}_db"] = band
        figures["guard_band_db"] = guard
        figures["gain_limit_db"] = minimum + guard

    corners, low, high = copy_window(copy, factor)
    for corner, (mean, sigma, _, _) in corners.items():
        figures[f"copy_mean_{corner}_ua"] = mean
        figures[f"copy_sigma_{corner}_ua"] = sigma
    figures["copy_low_ua"] = low
    figures["copy_high_ua"] = high

    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    return figures, rows, corners


def table(columns, rows):
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for row in rows:
        cells = [value if isinstance(value, str) else f"{value:.3f}" for value in row]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def report(rows, corners):
    lines = []
    if rows:
        lines = table(GAIN_COLUMNS, [(process, str(number), *rest) for process, number, *rest in rows]) + [""]
    lines += table(COPY_COLUMNS, [(corner, *values) for corner, values in corners.items()])
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = argparse.ArgumentParser(
        prog="python3 -m measure.limits",
        description="Tester gain limit and bias-copy window from the mismatch samples that signoff sim leaves.",
    )
    arguments.add_argument(
        "--testmode", help="--out folder of the testmode runs; without it only the bias-copy window is derived"
    )
    arguments.add_argument("--bias-copy", required=True, help="--out folder of the bias_copy runs")
    arguments.add_argument("--limits", default="signoff/rapmix.limits.toml", help="the specification's limits")
    arguments.add_argument("--out", required=True, help="file for the figures and the tables")
    args = arguments.parse_args(argv)

    try:
        figures, rows, corners = limits(args.testmode, args.bias_copy, args.limits)
    except MeasureError as error:
        print(f"{arguments.prog}: {error}", file=sys.stderr)
        return 1

    values = "\n".join(f"{name} = {value:.6g}" for name, value in figures.items()) + "\n"
    Path(args.out).write_text(values + "\n" + report(rows, corners))
    print(values, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
