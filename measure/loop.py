import sys

import numpy as np

from measure.common import MeasureError, load, locate, parser, run


def check_sign(frequency, loop_gain):
    if not loop_gain[0].real > 0:
        raise MeasureError(
            f"T is {loop_gain[0]:.4g} at {frequency[0]:g} Hz, not positive, so the loop or its probe is inverted"
        )


def check(frequency, loop_gain):
    magnitude = np.abs(loop_gain)
    if not magnitude[0] > 1:
        raise MeasureError(f"|T| is {magnitude[0]:.4g} at {frequency[0]:g} Hz, not above 1")
    check_sign(frequency, loop_gain)
    if not (magnitude < 1).any():
        raise MeasureError(f"|T| stays above 1 up to {frequency[-1]:g} Hz")
    if not magnitude[-1] < 1:
        raise MeasureError(
            f"|T| is {magnitude[-1]:.4g} at {frequency[-1]:g} Hz, so a crossing may lie beyond the sweep"
        )


def phase(loop_gain):
    return np.degrees(np.unwrap(np.angle(loop_gain)))


def phase_margin(frequency, loop_gain):
    check(frequency, loop_gain)
    level = np.log(np.abs(loop_gain))
    degrees = phase(loop_gain)

    # every crossing of |T| = 1 in either direction, in log frequency between its neighbours
    above = level >= 0
    margins = []
    for i in np.flatnonzero(above[:-1] != above[1:]):
        fraction = level[i] / (level[i] - level[i + 1])
        margins.append(180 + degrees[i] + fraction * (degrees[i + 1] - degrees[i]))
    return min(margins)


def gain_margin(frequency, loop_gain):
    check(frequency, loop_gain)
    return turn_margin(frequency, loop_gain)


def turn_margin(frequency, loop_gain):
    level = 20 * np.log10(np.abs(loop_gain))

    # turns counted from +180 degrees, so T is negative real wherever the count is a whole number
    turns = (phase(loop_gain) + 180) / 360
    whole = np.floor(turns)
    margins = []
    for i in np.flatnonzero(whole[:-1] != whole[1:]):
        target = max(whole[i], whole[i + 1])
        fraction = (target - turns[i]) / (turns[i + 1] - turns[i])
        margins.append(-(level[i] + fraction * (level[i + 1] - level[i])))
    return min(margins) if margins else None


def measure(path, vector=None, clipped=False):
    """Phase margin, gain margin, peak |T| in dB and the sweep's end.

    With clipped, a loop whose |T| stays below 1 over the whole sweep is accepted: it has no unity-gain
    crossing and so no phase margin (None), and its gain margin is read where the phase crosses -180 degrees.
    """
    table = load(path, "frequency")
    loop_gain = table.complex(vector or table.vectors()[0])
    peak = 20 * np.log10(np.abs(loop_gain).max())
    try:
        if clipped and peak < 0:
            check_sign(table.axis, loop_gain)
            return None, turn_margin(table.axis, loop_gain), peak, table.axis[-1]
        return phase_margin(table.axis, loop_gain), gain_margin(table.axis, loop_gain), peak, table.axis[-1]
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def main(argv=None):
    arguments = parser(
        "measure.loop",
        "Phase margin at the worst unity-gain crossing and gain margin at the worst crossing of -180 degrees "
        "of a return ratio T from an .ac file. Without a phase crossing in the sweep no gain margin is printed, "
        "and a note says so.",
    )
    arguments.add_argument("--file", required=True, help="file name, relative to --dir unless absolute")
    arguments.add_argument("--name", required=True, help="phase margin figure, e.g. pm_dm_deg")
    arguments.add_argument("--gain-name", required=True, help="gain margin figure, e.g. gm_dm_db")
    arguments.add_argument(
        "--peak-name",
        help="peak |T| figure in dB; with it a loop whose |T| stays below 1 (a loop clipped at a rail) is "
        "accepted and printed without a phase margin",
    )
    arguments.add_argument("--vector", help="return ratio vector (default the first in the file)")
    notes = []

    def figures(args):
        path = locate(args, args.file)
        phase_value, gain_value, peak, end = measure(path, args.vector, clipped=bool(args.peak_name))
        result = {}
        if phase_value is None:
            notes.append(
                f"note: |T| in {path.name} peaks at {peak:.3g} dB and never reaches 1, so the loop cannot "
                f"oscillate and {args.name} has no value"
            )
        else:
            result[args.name] = phase_value
        if gain_value is None:
            notes.append(
                f"note: the phase of T in {path.name} stays within 180 degrees of its start up to {end:g} Hz, "
                f"so {args.gain_name} has no value"
            )
        else:
            result[args.gain_name] = gain_value
        if args.peak_name:
            result[args.peak_name] = peak
        return result

    return run(figures, arguments, argv, notes=notes)


if __name__ == "__main__":
    sys.exit(main())
