import sys

from measure.common import MeasureError, db20, folder, load, parser, run, tone

LO_FREQUENCY = 2.4e9
START = 10e-9
STOP = 60e-9

# a tenth of the 0.632 V peak that 0 dBm on each phase puts across the 100 ohm termination
LO_FLOOR = 0.0632


def rejection(path, lo_frequency=LO_FREQUENCY, start=START, stop=STOP):
    table = load(path, "time")
    time = table.axis
    lo = tone(time, table.real("v(lo_p)") - table.real("v(lo_n)"), lo_frequency, start, stop)
    output = tone(time, table.real("v(if_p)") - table.real("v(if_n)"), lo_frequency, start, stop)
    if not abs(lo) >= LO_FLOOR:
        raise MeasureError(
            f"{path}: the {lo_frequency:g} Hz tone across the lo pins is {abs(lo):.4g} V, "
            f"below the floor of {LO_FLOOR:g} V"
        )
    return db20(abs(lo) / abs(output), "lo-to-if ratio")


def main(argv=None):
    arguments = parser(
        "measure.loif",
        f"LO-to-IF rejection from loif.txt. An LO amplitude across the pins below {LO_FLOOR:g} V is refused.",
    )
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
