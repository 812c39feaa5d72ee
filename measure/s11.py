import sys

import numpy as np

from measure.common import MeasureError, db20, folder, load, parser, run

LOW = 0.4e9
HIGH = 2.5e9
EMF = 1.0


def measure(directory, low=LOW, high=HIGH, emf=EMF, vector=None):
    path = directory / "s11.txt"
    table = load(path, "frequency")
    frequency = table.axis
    voltage = table.complex(vector or table.vectors()[0])

    if not low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is empty")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(
            f"{path}: sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band {low:g} to {high:g} Hz"
        )

    reflection = 2 * voltage / emf - 1

    # band edges interpolated in log frequency, as sweeps rarely land on them
    scale = np.log(frequency)
    edges = np.log([low, high])
    edge_values = np.interp(edges, scale, reflection.real) + 1j * np.interp(edges, scale, reflection.imag)
    inside = (frequency > low) & (frequency < high)
    worst = np.max(np.abs(np.concatenate((edge_values, reflection[inside]))))
    return {"s11_max_db": db20(worst, "|S11|")}


def main(argv=None):
    arguments = parser("measure.s11", "Worst S11 over a band from s11.txt (port voltage behind a 50 ohm source).")
    arguments.add_argument("--low", type=float, default=LOW, help="band start, Hz")
    arguments.add_argument("--high", type=float, default=HIGH, help="band stop, Hz")
    arguments.add_argument("--emf", type=float, default=EMF, help="AC magnitude of the source, V")
    arguments.add_argument("--vector", help="port voltage vector (default the first in the file)")
    return run(lambda args: measure(folder(args), args.low, args.high, args.emf, args.vector), arguments, argv)


if __name__ == "__main__":
    sys.exit(main())
