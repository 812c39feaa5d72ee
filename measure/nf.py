import math
import os
import sys

import numpy as np
from scipy.constants import Boltzmann, zero_Celsius

from measure import cg
from measure.common import MeasureError, db10, db20, folder, load, parser, run

FREQUENCY = 40e6
SOURCE_RESISTANCE = 50.0
STANDARD_TEMPERATURE = 290.0
SOURCE = "v(rf_src)"
NOTE = (
    "note: nf_dsb_db is an estimate from .noise with the quad parked, "
    "with both gains referred to the source EMF and the source noise taken at 290 K"
)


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


def noise_factor(density, temperature):
    kelvin = temperature + zero_Celsius
    if not kelvin > 0:
        raise MeasureError(f"temperature {temperature:g} C is below absolute zero")

    # inoise_spectrum is referred to the emf of vrf and holds the source resistor's own noise at
    # the simulation temperature, which is replaced by its noise at 290 K
    source = 4 * Boltzmann * kelvin * SOURCE_RESISTANCE
    reference = 4 * Boltzmann * STANDARD_TEMPERATURE * SOURCE_RESISTANCE
    excess = density**2 - source
    if excess < 0:
        raise MeasureError(
            f"input noise {density:.4g} V/sqrt(Hz) is below the source resistor's own "
            f"{source**0.5:.4g} V/sqrt(Hz) at {temperature:g} C"
        )
    return 1 + excess / reference


def measure(directory, temperature, frequency=FREQUENCY):
    factor = noise_factor(density(directory / "noise.txt", frequency), temperature)
    parked_nf = db10(factor, "noise factor")

    parked_gain = cg.gain(directory / "parked.txt", frequency, frequency, source=SOURCE)
    conversion_gain = cg.gain(directory / "cg.txt", source=SOURCE)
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
    arguments = parser(
        "measure.nf",
        "Noise figure with the quad parked from noise.txt, and the DSB estimate with the gains of parked.txt "
        "and cg.txt, all referred to the source EMF v(rf_src).",
    )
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
