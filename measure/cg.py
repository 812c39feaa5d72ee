import math
import sys

from measure.common import MeasureError, db20, folder, load, parser, run

RF_FREQUENCY = 2.44e9
IF_FREQUENCY = 40e6
START = 50e-9
STOP = 100e-9


def gain(path, rf_frequency=RF_FREQUENCY, if_frequency=IF_FREQUENCY, start=START, stop=STOP, source="v(rf)"):
    table = load(path, "time")
    rf = table.phasor(table.real(source), rf_frequency, start, stop)
    output = table.phasor(table.real("v(if_p)") - table.real("v(if_n)"), if_frequency, start, stop)
    if abs(rf) == 0:
        raise MeasureError(f"{path}: no {rf_frequency:g} Hz tone at {source}")
    return abs(output) / abs(rf)


def measure(directory, rf_frequency=RF_FREQUENCY, if_frequency=IF_FREQUENCY, start=START, stop=STOP, parked=None):
    figures = {"cg_db": db20(gain(directory / "cg.txt", rf_frequency, if_frequency, start, stop), "conversion gain")}

    if parked is not None:
        parked_gain = gain(directory / parked, if_frequency, if_frequency, start, stop)
        figures["parked_db"] = db20(parked_gain, "parked gain")
        figures["rf_loss_db"] = figures["parked_db"] + db20(2 / math.pi) - figures["cg_db"]
    return figures


def main(argv=None):
    arguments = parser("measure.cg", "Conversion gain from cg.txt, and the parked gain from the --parked record.")
    arguments.add_argument("--parked", metavar="FILE", help="record of the parked quad, e.g. parked.txt; missing fails")
    arguments.add_argument("--rf-frequency", type=float, default=RF_FREQUENCY)
    arguments.add_argument("--if-frequency", type=float, default=IF_FREQUENCY)
    arguments.add_argument("--start", type=float, default=START)
    arguments.add_argument("--stop", type=float, default=STOP)
    return run(
        lambda args: measure(folder(args), args.rf_frequency, args.if_frequency, args.start, args.stop, args.parked),
        arguments,
        argv,
    )


if __name__ == "__main__":
    sys.exit(main())
