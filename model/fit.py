import math

import numpy as np
from scipy.optimize import brentq, least_squares, minimize_scalar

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


def mean(time, values, start, stop):
    """Average of a sampled waveform over a window, by the trapezoid rule."""
    time = check(time, "time axis")
    values = check(values, "waveform")
    if not stop > start:
        raise FitError(f"window {start:g} to {stop:g} s is empty")
    slack = 1e-9 * max(abs(start), abs(stop))
    if start < time[0] - slack or stop > time[-1] + slack:
        raise FitError(f"window {start:g} to {stop:g} s is not covered by the record ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    knots = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(knots, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(knots)) / (stop - start))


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


def channel_current(current, voltage):
    """Current through the conductance of a node that draws current from voltage, leaving out its capacitance."""
    current = check(current, "node current")
    voltage = check(voltage, "node voltage")
    if not (np.abs(voltage) > 0).all():
        raise FitError("node voltage vanishes")
    conductance = (current / voltage).real
    if not (conductance > 0).all():
        raise FitError(f"node conductance falls to {conductance.min():.4g} S")
    return conductance * voltage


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


def intercepts(pins, outputs, resistance=50.0):
    """Input intercept of each side in dBm, referred to the power at the pin.

    pins are the two tones at the pin. outputs are the fundamentals of the low and the high tone,
    then the lower and the upper third-order product, each side pairing a tone with its product."""
    pins = np.abs(check(np.asarray(pins, dtype=complex), "pin phasors"))
    outputs = np.abs(check(np.asarray(outputs, dtype=complex), "output phasors"))
    if pins.shape != (2,) or outputs.shape != (4,):
        raise FitError("an intercept needs two pin tones and four output phasors")
    if not (pins > 0).all():
        raise FitError("a tone at the pin is missing")
    if not (outputs > 0).all():
        raise FitError("a fundamental or a third-order product is missing")
    power = 10 * np.log10(pins**2 / (2 * resistance) / 1e-3)
    return power + 10 * np.log10(outputs[:2] / outputs[2:])


def matched_cubic(pins, base, probe, probe_cubic, target, limit=1e3, resistance=50.0):
    """Cubic that brings the lower of the two intercepts to target.

    base and probe are the output phasors with no cubic and with probe_cubic, and the outputs are
    taken as linear in the cubic between them. Of the cubics that meet the target, the one
    nearest zero is taken. Where none does, the one that comes closest is returned."""
    base = check(np.asarray(base, dtype=complex), "output phasors without the cubic")
    probe = check(np.asarray(probe, dtype=complex), "output phasors with the probe cubic")
    if not probe_cubic != 0:
        raise FitError("the probe cubic is zero")
    slope = (probe - base) / probe_cubic
    if not (np.abs(slope[2:]) > 1e-9 * np.abs(base[:2]).min()).all():
        raise FitError("the probe cubic does not move a third-order product")

    intercepts(pins, base)
    power = 10 * np.log10(np.abs(np.asarray(pins, dtype=complex)) ** 2 / (2 * resistance) / 1e-3)

    def miss(a3):
        outputs = np.abs(base + np.multiply.outer(a3, slope))
        with np.errstate(divide="ignore"):
            return (power + 10 * np.log10(outputs[..., :2] / outputs[..., 2:])).min(axis=-1) - target

    # the cubics within the limit, on a grid fine enough to separate the two roots of each side
    grid = np.linspace(-limit, limit, 20001)
    misses = miss(grid)
    roots = [
        brentq(miss, grid[k], grid[k + 1], xtol=1e-9)
        for k in np.flatnonzero(np.sign(misses[:-1]) * np.sign(misses[1:]) <= 0)
    ]
    if roots:
        return float(min(roots, key=abs))
    k = int(np.argmin(np.abs(misses)))
    if k in (0, len(grid) - 1):
        raise FitError(f"no cubic within {limit:g} /V2 comes near an intercept of {target:.4g} dBm")
    nearest = minimize_scalar(lambda a3: abs(float(miss(a3))), bounds=(grid[k - 1], grid[k + 1]), method="bounded")
    return float(nearest.x)


def saturation(a3):
    """Output swing of vsat tanh(x / vsat) with this cubic coefficient."""
    if not a3 < 0:
        raise FitError(f"cubic coefficient {a3:.4g} /V2 does not compress")
    return math.sqrt(-1 / (3 * a3))


def error_db(model, reference):
    if not (model > 0 and reference > 0):
        raise FitError("gains must be positive to compare in dB")
    return 20 * math.log10(model / reference)
