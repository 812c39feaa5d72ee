import math

import numpy as np
from scipy.optimize import least_squares

from measure.common import MeasureError


class FitError(MeasureError):
    pass


def nearest(axis, value, tolerance=1e-3):
    index = int(np.argmin(np.abs(axis - value)))
    if abs(axis[index] - value) > tolerance * value:
        raise FitError(f"no point at {value:g} Hz (nearest {axis[index]:g} Hz)")
    return index


def check(values, what):
    values = np.asarray(values)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"{what} is empty or not finite")
    return values


def shunt_rc(frequency, voltage, current):
    """Resistance and capacitance of a parallel rc that draws current from voltage."""
    admittance = complex(current) / complex(voltage)
    if not admittance.real > 0:
        raise FitError(f"admittance {admittance:.4g} S has no positive conductance")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * frequency)


def pole(frequency, response):
    """Low-frequency gain and pole of a one-pole fit to a magnitude response."""
    frequency = check(frequency, "frequency axis")
    magnitude = np.abs(check(response, "response"))
    if len(frequency) < 3 or not (magnitude > 0).all():
        raise FitError("a pole fit needs three or more points of nonzero response")

    def error(p):
        return p[0] / np.sqrt(1 + (frequency / p[1]) ** 2) / magnitude - 1

    start = [magnitude[0], 10 * frequency[-1]]
    result = least_squares(error, start, x_scale=start, bounds=([0, frequency[0]], [np.inf, 1e4 * frequency[-1]]))
    if not result.success:
        raise FitError(f"pole fit did not converge: {result.message}")
    return float(result.x[0]), float(result.x[1])


def node_pole(frequency, current, voltage):
    """Pole of a node whose conductance takes current and whose capacitance loses it."""
    admittance = complex(current) / complex(voltage)
    if not (admittance.real > 0 and admittance.imag > 0):
        raise FitError(f"node admittance {admittance:.4g} S is not a conductance with a capacitance")
    return frequency * admittance.real / admittance.imag


def second_order(frequency, response, anchor):
    """Gain, natural frequency and q of a two-pole low-pass fit to a magnitude response.

    The gain is then set so that the fit is exact at the anchor frequency."""
    frequency = check(frequency, "frequency axis")
    magnitude = np.abs(check(response, "response"))
    if len(frequency) < 5 or not (magnitude > 0).all():
        raise FitError("a two-pole fit needs five or more points of nonzero response")
    if not frequency[0] <= anchor <= frequency[-1]:
        raise FitError(f"anchor {anchor:g} Hz lies outside the fitted band")

    def shape(p, f):
        s = 1j * f / p[1]
        return np.abs(p[0] / (1 + s / p[2] + s * s))

    def error(p):
        return np.log(shape(p, frequency) / magnitude)

    corner = frequency[np.argmax(magnitude < magnitude[0] / math.sqrt(2))] if (magnitude < magnitude[0] / math.sqrt(2)).any() else frequency[-1]
    start = [magnitude[0], corner, 0.7]
    result = least_squares(error, start, x_scale=start, bounds=([0, frequency[0], 0.2], [np.inf, 100 * frequency[-1], 5]))
    if not result.success:
        raise FitError(f"two-pole fit did not converge: {result.message}")
    gain, natural, q = (float(x) for x in result.x)
    at_anchor = np.interp(anchor, frequency, magnitude)
    gain *= at_anchor / float(shape(result.x, np.array([anchor]))[0])
    return gain, natural, q


def switching_voltage(drive, split):
    """vsw of split = tanh(drive / vsw), by least squares over the samples."""
    drive = check(drive, "switching drive")
    split = check(split, "split")
    if len(drive) != len(split) or len(drive) < 10:
        raise FitError("switching fit needs ten or more paired samples")
    if drive.max() < 0.05 or drive.min() > -0.05:
        raise FitError("switching samples do not cover both signs of the drive")
    if np.abs(split).max() > 1.5:
        raise FitError(f"split reaches {np.abs(split).max():.3g}, more than the whole current")

    result = least_squares(lambda p: np.tanh(drive / p[0]) - split, [0.1], bounds=([1e-3], [2.0]))
    if not result.success:
        raise FitError(f"switching fit did not converge: {result.message}")
    return float(result.x[0])


def cubic(inputs, outputs):
    """a3 of y = a1 (x + a3 x^3) from two-tone phasors.

    inputs and outputs are the phasors at the low tone, the high tone and the lower
    third-order product, in that order. The sign comes from the product's phase."""
    low, high, product = (complex(x) for x in outputs)
    first, second = (abs(complex(x)) for x in inputs[:2])
    if min(abs(low), abs(high)) <= 1e-6 * max(abs(low), abs(high)) or min(first, second) <= 1e-6 * max(first, second):
        raise FitError("a two-tone fundamental is missing")

    ratio = abs(product) / abs(low)
    phase = np.angle(product) - (2 * np.angle(low) - np.angle(high))
    sign = 1.0 if math.cos(phase) >= 0 else -1.0
    ratio *= sign

    denominator = 0.75 * first * second - ratio * (0.75 * first**2 + 1.5 * second**2)
    if denominator == 0:
        raise FitError("third-order product as large as the fundamental")
    return ratio / denominator


def remaining_cubic(inputs, outputs, known):
    """a3 of a cubic in phase with a known product that, added to it, gives the measured product.

    The mixer's product sits near quadrature to its fundamentals, which no memoryless cubic
    can hold, so only magnitudes are matched. a3 comes out negative (compression) where the
    measured product exceeds the known one, and positive where the known one is larger."""
    low = complex(outputs[0])
    first, second = (abs(complex(x)) for x in inputs[:2])
    if abs(low) == 0 or min(first, second) <= 1e-6 * max(first, second):
        raise FitError("a two-tone fundamental is missing")
    ratio = (abs(complex(outputs[2])) - abs(complex(known))) / abs(low)
    denominator = 0.75 * first * second + ratio * (0.75 * first**2 + 1.5 * second**2)
    if not denominator > 0:
        raise FitError("third-order product as large as the fundamental")
    return -ratio / denominator


def saturation(a3):
    """Output swing of vsat tanh(x / vsat) with this cubic coefficient."""
    if not a3 < 0:
        raise FitError(f"cubic coefficient {a3:.4g} /V2 does not compress")
    return math.sqrt(-1 / (3 * a3))


def tanh_product(low, high, vsat):
    """Lower third-order product of vsat tanh(y / vsat) driven by two tones of these phasors."""
    return -0.75 / (3 * vsat**2) * complex(low) ** 2 * complex(high).conjugate()


def error_db(model, reference):
    if not (model > 0 and reference > 0):
        raise FitError("gains must be positive to compare in dB")
    return 20 * math.log10(model / reference)
