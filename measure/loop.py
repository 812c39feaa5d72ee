import sys

import numpy as np

from measure.common import MeasureError, load, locate, parser, run


def margin(frequency, loop_gain):
    magnitude = np.abs(loop_gain)
    if not magnitude[0] > 1:
        raise MeasureError(f"|T| is {magnitude[0]:.4g} at {frequency[0]:g} Hz, not above 1")
    if not loop_gain[0].real > 0:
        raise MeasureError(
            f"T is {loop_gain[0]:.4g} at {frequency[0]:g} Hz, not positive, so the loop or its probe is inverted"
        )
    below = np.flatnonzero(magnitude < 1)
    if not below.size:
        raise MeasureError(f"|T| stays above 1 up to {frequency[-1]:g} Hz")

    # crossing in log frequency between the last point above 1 and the first below
    i = below[0]
    level = np.log(magnitude[i - 1 : i + 1])
    fraction = level[0] / (level[0] - level[1])
    phase = np.degrees(np.unwrap(np.angle(loop_gain[: i + 1])))
    return 180 + phase[i - 1] + fraction * (phase[i] - phase[i - 1])


def measure(path, vector=None):
    table = load(path, "frequency")
    loop_gain = table.complex(vector or table.vectors()[0])
    try:
        return margin(table.axis, loop_gain)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def main(argv=None):
    arguments = parser("measure.loop", "Phase margin of a return ratio T from an .ac file.")
    arguments.add_argument("--file", required=True, help="file name, relative to --dir unless absolute")
    arguments.add_argument("--name", required=True, help="figure name, e.g. pm_dm_deg")
    arguments.add_argument("--vector", help="return ratio vector (default the first in the file)")
    return run(lambda args: {args.name: measure(locate(args, args.file), args.vector)}, arguments, argv)


if __name__ == "__main__":
    sys.exit(main())
