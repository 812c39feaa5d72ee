import sys

from measure.common import MeasureError, db20, folder, load, parser, run, tone

LO_FREQUENCY = 2.4e9
START = 10e-9
STOP = 60e-9


def rejection(path, lo_frequency=LO_FREQUENCY, start=START, stop=STOP):
    table = load(path, "time")
    time = table.axis
    lo = tone(time, table.real("v(lo_p)") - table.real("v(lo_n)"), lo_frequency, start, stop)
    output = tone(time, table.real("v(if_p)") - table.real("v(if_n)"), lo_frequency, start, stop)
    if abs(lo) == 0:
        raise MeasureError(f"{path}: no {lo_frequency:g} Hz tone across the lo pins")
    return db20(abs(lo) / abs(output), "lo-to-if ratio")


def main(argv=None):
    arguments = parser("measure.loif", "LO-to-IF rejection from loif.txt.")
    arguments.add_argument("--lo-frequency", type=float, default=LO_FREQUENCY)
    arguments.add_argument("--start", type=float, default=START)
    arguments.add_argument("--stop", type=float, default=STOP)
    return run(
        lambda args: {"lo_if_db": rejection(folder(args) / "loif.txt", args.lo_frequency, args.start, args.stop)},
        arguments,
        argv,
    )


if __name__ == "__main__":
    sys.exit(main())
