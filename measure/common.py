import argparse
import math
import os
import sys
import warnings
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(4)
WHOLE_CYCLES = 1e-6


class MeasureError(Exception):
    pass


class Table:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def axis(self):
        return self.data[:, 0]

    def vectors(self):
        return list(dict.fromkeys(self.names[1:]))

    def _indices(self, name):
        indices = [i for i, column in enumerate(self.names) if i > 0 and column == name]
        if not indices:
            raise MeasureError(f"{self.path}: no vector {name} (has {', '.join(self.vectors())})")
        return indices

    def real(self, name):
        indices = self._indices(name)
        if len(indices) != 1:
            raise MeasureError(f"{self.path}: {name} is complex where a real vector is needed")
        return self.data[:, indices[0]]

    def complex(self, name):
        indices = self._indices(name)
        if len(indices) != 2 or indices[1] != indices[0] + 1:
            raise MeasureError(f"{self.path}: {name} is not a complex vector (a real and an imaginary column)")
        return self.data[:, indices[0]] + 1j * self.data[:, indices[1]]

    def phasor(self, values, frequency, start, stop):
        try:
            return tone(self.axis, values, frequency, start, stop)
        except MeasureError as error:
            raise MeasureError(f"{self.path}: {error}") from None


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _find_fault(path, width):
    with path.open(errors="replace") as stream:
        next(stream)
        for number, line in enumerate(stream, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                return f"line {number} has {len(fields)} fields, the header has {width}"
            for field in fields:
                if not _is_number(field):
                    return f"line {number}: {field!r} is not a number"
                if not math.isfinite(float(field)):
                    return f"line {number}: {field!r} is not a finite number"
    return None


def load(path, axis):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    with path.open(errors="replace") as stream:
        names = stream.readline().split()
        if not names:
            raise MeasureError(f"{path}: empty file or empty header line")
        if _is_number(names[0]):
            raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")
        if names[0] != axis:
            raise MeasureError(f"{path}: first column is {names[0]}, expected {axis}")

        # comments off, since loadtxt would otherwise cut a garbled row at '#'
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                data = np.loadtxt(stream, ndmin=2, comments=None)
        except ValueError as error:
            raise MeasureError(f"{path}: {_find_fault(path, len(names)) or error}") from None

    if data.shape[0] == 0:
        raise MeasureError(f"{path}: header without data rows")
    if data.shape[1] != len(names) or not np.isfinite(data).all():
        raise MeasureError(f"{path}: {_find_fault(path, len(names)) or 'unreadable data rows'}")

    steps = np.diff(data[:, 0])
    if (steps <= 0).any():
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise MeasureError(
            f"{path}: {axis} does not increase at data row {row + 1} "
            f"({data[row - 1, 0]:.9g} then {data[row, 0]:.9g})"
        )
    return Table(path, names, data)


def tone(time, values, frequency, start, stop):
    frequencies = np.atleast_1d(np.asarray(frequency, dtype=float))
    if not stop > start:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    span = stop - start
    for f in frequencies:
        cycles = f * span
        if f <= 0 or round(cycles) < 1 or abs(cycles - round(cycles)) > WHOLE_CYCLES * cycles:
            raise MeasureError(
                f"window {start:g} to {stop:g} s holds {cycles:.9g} cycles of {f:g} Hz, not a whole number"
            )

    slack = 1e-9 * max(abs(start), abs(stop))
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"window {start:g} to {stop:g} s is not covered by the record ({time[0]:g} to {time[-1]:g} s)"
        )
    start = max(start, time[0])
    stop = min(stop, time[-1])

    # spline through the native points and 4-point Gauss on every step, because a trapezoid
    # on the product errs by tenths of a percent when the step size follows the lo phase
    first = max(np.searchsorted(time, start, "right") - 1, 0)
    last = min(np.searchsorted(time, stop, "left") + 1, len(time))
    spline = CubicSpline(time[first:last], values[first:last])
    inner = time[first:last]
    knots = np.concatenate(([start], inner[(inner > start) & (inner < stop)], [stop]))
    middle = (knots[1:] + knots[:-1]) / 2
    half = np.diff(knots) / 2
    points = (middle[:, None] + half[:, None] * GAUSS_NODES).ravel()
    weights = (half[:, None] * GAUSS_WEIGHTS).ravel()

    # phase taken from start for precision, then referred back to t = 0
    products = (np.exp(-2j * np.pi * np.outer(frequencies, points - start)) * (weights * spline(points))).sum(axis=1)
    result = 2 / span * products * np.exp(-2j * np.pi * frequencies * start)
    return result if np.ndim(frequency) else result[0]


def db10(value, what="value"):
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{what} is {value:g}, no dB value")
    return 10 * math.log10(value)


def db20(value, what="value"):
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{what} is {value:g}, no dB value")
    return 20 * math.log10(value)


def parser(name, description):
    result = argparse.ArgumentParser(prog=f"python3 -m {name}", description=description)
    result.add_argument("--dir", help="folder of the bench output (default $SIGNOFF_DIR)")
    return result


def folder(args):
    name = args.dir or os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasureError("no --dir given and SIGNOFF_DIR is not set")
    return Path(name)


def locate(args, name):
    path = Path(name)
    return path if path.is_absolute() else folder(args) / path


def run(measure, arguments, argv=None, notes=()):
    args = arguments.parse_args(argv)
    try:
        figures = measure(args)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"{arguments.prog}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    return 0
