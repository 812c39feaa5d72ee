import sys

import numpy as np

from measure import cg
from measure.common import MeasureError, db20, folder, load, parser, run

# tester scale k, one value for all corners
# set once at tt as cg over the prediction without k: with k = 0.933 and xkr at 6.8 um the sample deck read
# pred_err_db = 0.332 at tt on the extracted core at the input diode's geometry, so k = 0.933 * 10**(-0.332/20)
SCALE = 0.898

FREQUENCY = 1e6
STATES = ("a_p", "a_n", "b_p", "b_n")

# rapmix_seq leaves reset at 0.3 us and changes step on every 64th tck edge (10 mhz, first edge 0.35 us),
# so steps 2 to 5 start at 13.05, 19.45, 25.85 and 32.25 us; each window is 4 whole tone cycles
# from 2.2 us into its step to 0.2 us before the next change
FIRST_STEP = 13.05e-6
STEP = 6.4e-6
SETTLE = 2.2e-6
GUARD = 0.2e-6


def windows(first_step=FIRST_STEP):
    return tuple(
        (first_step + i * STEP + SETTLE, first_step + (i + 1) * STEP - GUARD) for i in range(len(STATES))
    )


# test_en, park_sel, mux1, mux0 in each state
CONTROLS = ("v(test_en)", "v(park_sel)", "v(mux1)", "v(mux0)")
CODES = {"a_p": (1, 0, 0, 1), "a_n": (1, 0, 1, 0), "b_p": (1, 1, 0, 1), "b_n": (1, 1, 1, 0)}


def predict(amplitudes, rf_amplitude):
    a_p, a_n, b_p, b_n = amplitudes
    return SCALE * (2 / np.pi) * ((a_p - a_n) - (b_p - b_n)) / (2 * rf_amplitude)


def check_controls(table, windows):
    levels = [table.real(name) for name in CONTROLS]
    high = max(level.max() for level in levels)
    if high <= 0:
        raise MeasureError(f"{table.path}: the sequencer's controls never leave 0 V")

    time = table.axis
    for state, (start, stop) in zip(STATES, windows):
        inside = (time >= start) & (time <= stop)
        if not inside.any():
            raise MeasureError(f"{table.path}: window {start:g} to {stop:g} s is not covered by the record")
        for name, level, expected in zip(CONTROLS, levels, CODES[state]):
            window = level[inside]
            steady = window.min() > 0.5 * high if expected else window.max() < 0.5 * high
            if not steady:
                raise MeasureError(
                    f"{table.path}: {name} is not {'high' if expected else 'low'} throughout the {state} window "
                    f"({start:g} to {stop:g} s, {window.min():.3g} to {window.max():.3g} V)"
                )


def measure(directory, frequency=FREQUENCY, first_step=FIRST_STEP, cg_window=(cg.START, cg.STOP)):
    path = directory / "tm.txt"
    table = load(path, "time")
    sense = table.real("v(sense)")
    rf = table.real("v(rf)")

    spans = windows(first_step)
    check_controls(table, spans)

    # sense amplitude signed by its phase against the rf tone
    amplitudes = []
    references = []
    for start, stop in spans:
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
    gain = cg.gain(directory / "cg.txt", start=cg_window[0], stop=cg_window[1])

    figures = {f"{state}_mv": 1e3 * amplitude for state, amplitude in zip(STATES, amplitudes)}
    figures["cg_db"] = db20(gain)
    figures["pred_db"] = db20(predicted)
    figures["pred_err_db"] = db20(predicted / gain, "predicted over measured gain")
    return figures


def main(argv=None):
    arguments = parser("measure.testmode", "Test-mode gain prediction from tm.txt against the gain from cg.txt.")
    arguments.add_argument("--frequency", type=float, default=FREQUENCY)
    arguments.add_argument(
        "--first-step",
        type=float,
        default=FIRST_STEP,
        metavar="T",
        help="start of the A_p step, s; the four steps follow at 6.4 us",
    )
    arguments.add_argument("--cg-start", type=float, default=cg.START, help="start of the conversion-gain window, s")
    arguments.add_argument("--cg-stop", type=float, default=cg.STOP, help="end of the conversion-gain window, s")
    return run(
        lambda args: measure(folder(args), args.frequency, args.first_step, (args.cg_start, args.cg_stop)),
        arguments,
        argv,
    )


if __name__ == "__main__":
    sys.exit(main())
