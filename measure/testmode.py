import sys

import numpy as np

from measure import cg
from measure.common import MeasureError, db20, folder, load, parser, run

# tester scale k, one value for all corners
# set once at tt as cg over the prediction without k: with k = 0.948 the testmode bench read
# pred_err_db = 0.204 at tt on the extracted core, so k = 0.948 * 10**(-0.204/20)
SCALE = 0.926

FREQUENCY = 1e6
WINDOWS = ((2e-6, 10e-6), (12e-6, 20e-6), (22e-6, 30e-6), (32e-6, 40e-6))
STATES = ("a_p", "a_n", "b_p", "b_n")


def predict(amplitudes, rf_amplitude):
    a_p, a_n, b_p, b_n = amplitudes
    return SCALE * (2 / np.pi) * ((a_p - a_n) - (b_p - b_n)) / (2 * rf_amplitude)


def measure(directory, frequency=FREQUENCY, windows=WINDOWS):
    path = directory / "tm.txt"
    table = load(path, "time")
    sense = table.real("v(sense)")
    rf = table.real("v(rf)")

    # sense amplitude signed by its phase against the rf tone
    amplitudes = []
    references = []
    for start, stop in windows:
        reference = table.phasor(rf, frequency, start, stop)
        if abs(reference) == 0:
            raise MeasureError(f"{path}: no {frequency:g} Hz tone at v(rf) from {start:g} to {stop:g} s")
        amplitudes.append((table.phasor(sense, frequency, start, stop) * np.conj(reference)).real / abs(reference))
        references.append(abs(reference))

    predicted = predict(amplitudes, np.mean(references))
    if predicted <= 0:
        raise MeasureError(
            f"predicted gain {predicted:.4g} is not positive, so a park state or the sense polarity is wrong"
        )
    gain = cg.gain(directory / "cg.txt")

    figures = {f"{state}_mv": 1e3 * amplitude for state, amplitude in zip(STATES, amplitudes)}
    figures["cg_db"] = db20(gain)
    figures["pred_db"] = db20(predicted)
    figures["pred_err_db"] = db20(predicted / gain, "predicted over measured gain")
    return figures


def main(argv=None):
    arguments = parser("measure.testmode", "Test-mode gain prediction from tm.txt against the gain from cg.txt.")
    arguments.add_argument("--frequency", type=float, default=FREQUENCY)
    arguments.add_argument(
        "--windows",
        type=float,
        nargs=8,
        metavar="T",
        default=[t for window in WINDOWS for t in window],
        help="start and stop, s, of the A_p, A_n, B_p and B_n windows",
    )
    return run(
        lambda args: measure(folder(args), args.frequency, list(zip(args.windows[0::2], args.windows[1::2]))),
        arguments,
        argv,
    )


if __name__ == "__main__":
    sys.exit(main())
