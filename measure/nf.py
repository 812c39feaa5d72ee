import math
import os
import sys

import numpy as np
from scipy.constants import Boltzmann, zero_Celsius

from measure import cg
from measure.common import MeasureError, db10, db20, folder, load, parser, run

FREQUENCY = 40e6
SOURCE_RESISTANCE = 50.0
NOTE = "note: nf_dsb_db is an estimate from .noise with the quad parked"


def density(path, frequency):
    table = load(path, "frequency")
    axis = table.axis
    spectrum = table.real("inoise_spectrum")
    if not axis[0] * (1 - 1e-9) <= frequency <= axis[-1] * (1 + 1e-9):
        raise MeasureError(f"{path}: sweep {axis[0]:g} to {axis[-1]:g} Hz does not hold {frequency:g} Hz")

    if (spectrum <= 0).any():
        raise MeasureError(f"{path}: inoise_spectrum is not positive everywhere")

    # log-log between the neighbours, as noise densities go as powers of frequency
    return math.exp(np.interp(math.log(frequency), np.log(axis), np.log(spectrum)))


def measure(directory, temperature, frequency=FREQUENCY):
    kelvin = temperature + zero_Celsius
    if not kelvin > 0:
        raise MeasureError(f"temperature {temperature:g} C is below absolute zero")

    source = 4 * Boltzmann * kelvin * SOURCE_RESISTANCE
    parked_nf = db10(density(directory / "noise.txt", frequency) ** 2 / source, "noise factor")

    parked_gain = cg.gain(directory / "parked.txt", frequency, frequency)
    conversion_gain = cg.gain(directory / "cg.txt")
    dsb_nf = parked_nf + db20(parked_gain / conversion_gain, "parked over conversion gain") - db10(2)
    return {"nf_parked_db": parked_nf, "nf_dsb_db": dsb_nf}


def read_temperature(args):
    text = args.temp_c if args.temp_c is not None else os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("no --temp-c given and SIGNOFF_TEMP is not set")
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise MeasureError(f"temperature {text!r} is not a number")
    return value


def main(argv=None):
    arguments = parser("measure.nf", "Noise figure with the quad parked, and the DSB estimate, from noise.txt.")
    arguments.add_argument("--temp-c", help="simulation temperature, C (default $SIGNOFF_TEMP)")
    arguments.add_argument("--frequency", type=float, default=FREQUENCY)
    return run(
        lambda args: measure(folder(args), read_temperature(args), args.frequency),
        arguments,
        argv,
        notes=[NOTE],
    )


if __name__ == "__main__":
    sys.exit(main())
