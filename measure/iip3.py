import sys

import numpy as np

from measure.common import MeasureError, db10, db20, folder, load, parser, run

LOW_TONE = 2.440e9
HIGH_TONE = 2.450e9
LO_FREQUENCY = 2.400e9
START = 50e-9
STOP = 150e-9
SOURCE_RESISTANCE = 50.0
FULL = "iip3.txt"
BACKOFF = "iip3_backoff.txt"
STEP_DB = (2.0, 4.0)
IM3_SLOPE = (2.5, 3.5)
FUNDAMENTAL_SLOPE = (0.9, 1.1)
SIDES = ("low", "up")
NOTE = "note: Pin is the power at the rf pin, the amplitude of v(rf) squared over 2 x 50 ohm, for each tone"


def levels(path, low_tone=LOW_TONE, high_tone=HIGH_TONE, lo=LO_FREQUENCY, start=START, stop=STOP):
    table = load(path, "time")

    rf = np.abs(table.phasor(table.real("v(rf)"), [low_tone, high_tone], start, stop))
    if (rf == 0).any():
        raise MeasureError(f"{path}: a tone at v(rf) is missing")
    power_in = np.array([db10(amplitude**2 / (2 * SOURCE_RESISTANCE) / 1e-3, "rf power") for amplitude in rf])

    # fundamentals then third-order products, mixed down by the lo
    products = [low_tone, high_tone, 2 * low_tone - high_tone, 2 * high_tone - low_tone]
    output = table.real("v(if_p)") - table.real("v(if_n)")
    phasors = table.phasor(output, [abs(f - lo) for f in products], start, stop)
    fund_low, fund_high, im3_low, im3_high = (db20(abs(x), "if amplitude") for x in phasors)

    # each side pairs its tone with that tone's fundamental and the product beside it
    return power_in, np.array([fund_low, fund_high]), np.array([im3_low, im3_high])


def intercepts(power_in, fundamental, im3):
    return power_in + (fundamental - im3) / 2


def measure(directory, low_tone=LOW_TONE, high_tone=HIGH_TONE, lo=LO_FREQUENCY, start=START, stop=STOP):
    low, high = intercepts(*levels(directory / FULL, low_tone, high_tone, lo, start, stop))
    return {"iip3_low_dbm": low, "iip3_up_dbm": high, "iip3_dbm": min(low, high)}


def outside(value, bounds):
    return not bounds[0] <= value <= bounds[1]


def checked(directory, low_tone=LOW_TONE, high_tone=HIGH_TONE, lo=LO_FREQUENCY, start=START, stop=STOP):
    full = levels(directory / FULL, low_tone, high_tone, lo, start, stop)
    backoff = levels(directory / BACKOFF, low_tone, high_tone, lo, start, stop)

    step = full[0] - backoff[0]
    for side, value in zip(SIDES, step):
        if outside(value, STEP_DB):
            raise MeasureError(
                f"{BACKOFF} is {value:.3g} dB below {FULL} at the rf pin on the {side} side, "
                f"not {STEP_DB[0]:g} to {STEP_DB[1]:g} dB"
            )

    fundamental_slope = (full[1] - backoff[1]) / step
    im3_slope = (full[2] - backoff[2]) / step
    checks = (("im3", im3_slope, IM3_SLOPE), ("fundamental", fundamental_slope, FUNDAMENTAL_SLOPE))
    wrong = [
        f"{kind} slope {value:.3g} on the {side} side, not {bounds[0]:g} to {bounds[1]:g}"
        for kind, slopes, bounds in checks
        for side, value in zip(SIDES, slopes)
        if outside(value, bounds)
    ]
    if wrong:
        raise MeasureError(f"{directory}: iip3 refused, {'; '.join(wrong)}")

    low, high = intercepts(*full)
    return {
        "iip3_low_dbm": low,
        "iip3_up_dbm": high,
        "iip3_dbm": min(low, high),
        "iip3_backoff_dbm": min(intercepts(*backoff)),
        "im3_slope_low": im3_slope[0],
        "im3_slope_up": im3_slope[1],
        "fund_slope_low": fundamental_slope[0],
        "fund_slope_up": fundamental_slope[1],
    }


def main(argv=None):
    arguments = parser(
        "measure.iip3",
        f"Two-tone IIP3 from {FULL}, the worse of the two sides, with Pin the power at the rf pin. "
        f"{BACKOFF}, the same run 3 dB lower, must show IM3 slopes of 3 +/- 0.5 and fundamental slopes "
        "of 1 +/- 0.1 on both sides, or the figure is refused.",
    )
    arguments.add_argument("--low-tone", type=float, default=LOW_TONE)
    arguments.add_argument("--high-tone", type=float, default=HIGH_TONE)
    arguments.add_argument("--lo-frequency", type=float, default=LO_FREQUENCY)
    arguments.add_argument("--start", type=float, default=START)
    arguments.add_argument("--stop", type=float, default=STOP)
    return run(
        lambda args: checked(folder(args), args.low_tone, args.high_tone, args.lo_frequency, args.start, args.stop),
        arguments,
        argv,
        notes=[NOTE],
    )


if __name__ == "__main__":
    sys.exit(main())
