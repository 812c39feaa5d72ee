import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "rapmix_seq.sv"
BENCH = ROOT / "tb" / "rapmix_seq_tb.sv"
RESET = ROOT / "tb" / "rapmix_seq_reset_tb.sv"

# the bench needs about 2500 tester clocks and the reset test about 180
BENCH_CYCLES = 5000
RESET_CYCLES = 1000

# under verilator 5.046 this seed wakes the state register in the undefined code 7
RANDOM_SEED = 5
JOBS = 2

BENCH_LOGS = ("bench_zero.log", "bench_random.log")
RESET_LOG = "reset.log"
TOOL_ERRORS = ("%Error", "%Fatal", "ERROR:", "FATAL:")
SUMMARIES = {
    "failures": ("mismatch at ", re.compile(r"summary: checks (\d+) failures (\d+)")),
    "unknown": ("bad read at ", re.compile(r"summary: checks (\d+) unknown (\d+)")),
}
POWER_UP = re.compile(r"power-up state (\d+) count (\d+)")


class SimError(Exception):
    pass


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path}: no such log")
    return path.read_text(errors="replace").splitlines()


def count(path, name):
    prefix, pattern = SUMMARIES[name]
    lines = read_log(path)
    for line in lines:
        if any(marker in line for marker in TOOL_ERRORS):
            raise SimError(f"{path}: simulator error: {line.strip()}")

    summaries = [line.strip() for line in lines if line.startswith("summary:")]
    if not summaries:
        raise SimError(f"{path}: no summary line, so the run did not finish")
    if len(summaries) > 1:
        raise SimError(f"{path}: {len(summaries)} summary lines")
    match = pattern.fullmatch(summaries[0])
    if not match:
        raise SimError(f"{path}: garbled summary {summaries[0]!r}")
    checks, result = (int(group) for group in match.groups())
    if checks == 0:
        raise SimError(f"{path}: the run made no checks")

    messages = sum(line.startswith(prefix) for line in lines)
    if messages > result or (messages > 0) != (result > 0):
        raise SimError(f"{path}: summary counts {result} {name} but the log reports {messages}")
    return result


def power_up(path):
    found = [POWER_UP.fullmatch(line.strip()) for line in read_log(path)]
    found = [match for match in found if match]
    if len(found) != 1:
        raise SimError(f"{path}: expected one power-up state line, found {len(found)}")
    return tuple(int(group) for group in found[0].groups())


def bench_failures(folder):
    total = sum(count(folder / name, "failures") for name in BENCH_LOGS)
    if power_up(folder / BENCH_LOGS[1]) == (0, 0):
        raise SimError(f"{folder / BENCH_LOGS[1]}: the random run woke in state 0 count 0, so no random state was applied")
    return total


def reset_unknown(folder):
    return count(folder / RESET_LOG, "unknown")


def need(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise SimError(f"{', '.join(missing)} not found on PATH")


def run(command, folder, log, env=None):
    path = folder / log
    with path.open("w") as stream:
        try:
            result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, env=env)
        except OSError as error:
            raise SimError(f"{command[0]}: {error}") from None
    if result.returncode != 0:
        tail = "\n".join(read_log(path)[-15:])
        raise SimError(f"{' '.join(command)} exited with {result.returncode}, see {path}\n{tail}")


def simulate_bench(folder):
    need("verilator", "make", "c++")
    build = folder / "verilator"

    # inherited compiler flags are dropped, because gcc 12.2 miscompiles under -march=native on some hosts
    env = {key: value for key, value in os.environ.items() if key not in ("CFLAGS", "CXXFLAGS", "CPPFLAGS")}
    command = ["verilator", "--binary", "--timing", "-j", str(JOBS), "--top-module", "rapmix_seq_tb"]
    command += ["--Mdir", str(build), "-o", "rapmix_seq_tb", str(BENCH), str(RTL)]
    run(command, folder, "bench_build.log", env)

    binary = str(build / "rapmix_seq_tb")
    run([binary, f"+cycles={BENCH_CYCLES}", "+verilator+rand+reset+0"], folder, BENCH_LOGS[0])
    seeded = ["+verilator+rand+reset+2", f"+verilator+seed+{RANDOM_SEED}"]
    run([binary, f"+cycles={BENCH_CYCLES}", *seeded], folder, BENCH_LOGS[1])


def simulate_reset(folder):
    need("iverilog")
    compiler = Path(shutil.which("iverilog"))

    # vvp comes from iverilog's own folder, because a vvp of another version refuses the image
    runtime = compiler.parent / "vvp"
    if not runtime.is_file():
        raise SimError(f"no vvp beside {compiler}")

    image = str(folder / "rapmix_seq_reset_tb.vvp")
    run([str(compiler), "-g2012", "-s", "rapmix_seq_reset_tb", "-o", image, str(RESET), str(RTL)], folder, "reset_build.log")
    run([str(runtime), "-n", image, f"+cycles={RESET_CYCLES}"], folder, RESET_LOG)


def main(argv=None):
    arguments = argparse.ArgumentParser(
        prog="python3 -m tb.seq_sim",
        description="Sequencer bench in Verilator and reset test in Icarus, printing failures and unknown_outputs.",
    )
    arguments.add_argument("--dir", help="build and run folder (default $SIGNOFF_DIR)")
    args = arguments.parse_args(argv)

    given = args.dir or os.environ.get("SIGNOFF_DIR")
    if not given:
        print(f"{arguments.prog}: no --dir given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(given).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    errors = []
    parts = (("failures", simulate_bench, bench_failures), ("unknown_outputs", simulate_reset, reset_unknown))
    for name, simulate, figure in parts:
        try:
            simulate(folder)
            figures[name] = figure(folder)
        except SimError as error:
            errors.append(str(error))

    for name, value in figures.items():
        print(f"{name} = {value}")
    for error in errors:
        print(f"{arguments.prog}: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
