import sys

import numpy as np

from measure.common import MeasureError, db10, db20, folder, load, parser, run

LOW_TONE = 2.440e9
HIGH_TONE = 2.450e9
LO_FREQUENCY = 2.400e9
START = 50e-9
STOP = 150e-9
SOURCE_RESISTANCE = 50.0


def measure(directory, low_tone=LOW_TONE, high_tone=HIGH_TONE, lo=LO_FREQUENCY, start=START, stop=STOP):
    path = directory / "iip3.txt"
    table = load(path, "time")

    rf = np.abs(table.phasor(table.real("v(rf)"), [low_tone, high_tone], start, stop))
    if (rf == 0).any():
        raise MeasureError(f"{path}: a tone at v(rf) is missing")
    power_in = [db10(amplitude**2 / (2 * SOURCE_RESISTANCE) / 1e-3, "rf power") for amplitude in rf]

    # fundamentals then third-order products, mixed down by the lo
    products = [low_tone, high_tone, 2 * low_tone - high_tone, 2 * high_tone - low_tone]
    output = table.real("v(if_p)") - table.real("v(if_n)")
    levels = table.phasor(output, [abs(f - lo) for f in products], start, stop)
    fund_low, fund_high, im3_low, im3_high = (db20(abs(x), "if amplitude") for x in levels)

    low = power_in[0] + (fund_low - im3_low) / 2
    high = power_in[1] + (fund_high - im3_high) / 2
    return {"iip3_low_dbm": low, "iip3_up_dbm": high, "iip3_dbm": min(low, high)}


def main(argv=None):
    arguments = parser("measure.iip3", "Two-tone IIP3 from iip3.txt, the worse of the two sides.")
    arguments.add_argument("--low-tone", type=float, default=LOW_TONE)
    arguments.add_argument("--high-tone", type=float, default=HIGH_TONE)
    arguments.add_argument("--lo-frequency", type=float, default=LO_FREQUENCY)
    arguments.add_argument("--start", type=float, default=START)
    arguments.add_argument("--stop", type=float, default=STOP)
    return run(
        lambda args: measure(folder(args), args.low_tone, args.high_tone, args.lo_frequency, args.start, args.stop),
        arguments,
        argv,
    )


if __name__ == "__main__":
    sys.exit(main())
