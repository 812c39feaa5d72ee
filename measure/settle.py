import math
import sys

import numpy as np

from measure.common import MeasureError, load, locate, parser, run

FRACTION = 0.95
TAIL = 0.05
FLAT = 0.005


def split(expression):
    depth = 0
    for i, character in enumerate(expression):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if i > 0 and depth == 0 and character in "+-":
            return expression[:i].strip(), character, expression[i + 1 :].strip()
    return None


def column(table, expression):
    parts = None if expression in table.vectors() else split(expression)
    if parts is None:
        return table.real(expression)
    left, operator, right = parts
    return table.real(left) + (1 if operator == "+" else -1) * table.real(right)


def crossing(time, deviation, i):
    return time[i] + (time[i + 1] - time[i]) * deviation[i] / (deviation[i] - deviation[i + 1])


def final_value(time, values, floor):
    if not floor > 0:
        raise MeasureError(f"floor {floor:g} is not positive")
    tail = time >= time[-1] - TAIL * (time[-1] - time[0])
    if tail.sum() < 2:
        raise MeasureError("record too short for a final value")
    final = np.trapezoid(values[tail], time[tail]) / (time[-1] - time[tail][0])

    # a core or amplifier that never started sits flat at leakage level, which would otherwise pass
    if not abs(final) >= floor:
        raise MeasureError(f"final value {final:.4g} is below the floor of {floor:g}, so it never started")
    return final, tail


def rise(time, values, floor, fraction=FRACTION):
    final, tail = final_value(time, values, floor)

    # a record cut during the rise gives a low final value and an early time, so the tail must be flat
    if np.ptp(values[tail]) > FLAT * abs(final):
        raise MeasureError(f"not settled over the last {100 * TAIL:g} % of the record, so it has no final value")

    deviation = np.sign(final) * values - fraction * abs(final)
    reached = np.flatnonzero(deviation >= 0)
    if not reached.size:
        raise MeasureError(f"never reaches {fraction:g} of the final value {final:.4g}")
    i = reached[0]
    return time[0] if i == 0 else crossing(time, deviation, i - 1)


def settle(time, values, reference, tolerance):
    if not tolerance > 0:
        raise MeasureError(f"tolerance {tolerance:g} is not positive")
    deviation = np.abs(values - reference) - tolerance
    outside = np.flatnonzero(deviation > 0)
    if not outside.size:
        return time[0]
    i = outside[-1]
    if i == len(time) - 1:
        raise MeasureError(f"still outside the band of +/- {tolerance:g} at the end of the record ({time[-1]:g} s)")
    return crossing(time, deviation, i)


def measure(args):
    path = locate(args, args.file)
    table = load(path, "time")
    values = args.scale * column(table, args.rise or args.band)
    if args.band:
        if args.ref is None or args.tol is None:
            raise MeasureError("--band needs --ref and --tol")
        try:
            reference = float(args.ref)
        except ValueError:
            reference = column(table, args.ref)
        else:
            if not math.isfinite(reference):
                raise MeasureError(f"reference {args.ref} is not a finite number")

    try:
        if args.rise:
            return {args.name: 1e6 * rise(table.axis, values, args.floor, args.fraction)}
        final_value(table.axis, values, args.floor)
        return {args.name: 1e6 * settle(table.axis, values, reference, args.tol)}
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def main(argv=None):
    arguments = parser("measure.settle", "Rise or settling time of a transient vector, in us.")
    arguments.add_argument("--file", required=True, help="file name, relative to --dir unless absolute")
    arguments.add_argument("--name", required=True, help="figure name, e.g. start_us")
    mode = arguments.add_mutually_exclusive_group(required=True)
    mode.add_argument("--rise", metavar="VECTOR", help="time to reach --fraction of the final value")
    mode.add_argument("--band", metavar="VECTOR", help="last time outside --ref +/- --tol")
    arguments.add_argument(
        "--floor",
        type=float,
        required=True,
        help="least magnitude of the final value, in the unit of the scaled vector, below which it never started",
    )
    arguments.add_argument("--fraction", type=float, default=FRACTION)
    arguments.add_argument("--ref", help="reference vector or value, V")
    arguments.add_argument("--tol", type=float, help="half width of the band, V")
    arguments.add_argument("--scale", type=float, default=1.0, help="factor on the vector, e.g. 0.5 on a sum")
    return run(measure, arguments, argv)


if __name__ == "__main__":
    sys.exit(main())
