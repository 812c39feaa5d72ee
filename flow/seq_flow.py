import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CONFIG = FLOW / "config.mk"
TIMING = FLOW / "timing.tcl"
TOOLS = ["make", "yosys", "openroad", "klayout"]
RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
CORNERS = {"slow": "max", "fast": "min"}
VARIABLES = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SEQ_SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES"]


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}")
    return value


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no such file: {path}")
    return path.read_text(errors="replace")


def single(pattern, text, what, flags=re.MULTILINE):
    found = re.findall(pattern, text, flags)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} lines found where one was expected")
    return found[0]


def corner_figures(text, corner):
    single(rf"^corner {re.escape(corner)}$", text, f"corner {corner} heading")
    section = r"^check_setup begin\n(.*?)^check_setup end$"
    problems = single(section, text, f"{corner} check_setup", re.MULTILINE | re.DOTALL).strip()
    if problems:
        raise FlowError(f"check_setup at {corner}: {problems.splitlines()[0]}")
    antenna = single(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, f"{corner} antenna count")
    setup = single(r"^worst slack max (\S+)$", text, f"{corner} setup slack")
    hold = single(r"^worst slack min (\S+)$", text, f"{corner} hold slack")
    return {
        "setup": number(setup, f"{corner} setup slack"),
        "hold": number(hold, f"{corner} hold slack"),
        "antenna": int(antenna),
    }


def drc_count(report, log):
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, re.MULTILINE)
    if not counts:
        raise FlowError("the route log gives no final violation count")

    # each marker is a type line, its sources and its box, so a report cut short or mangled fails here
    markers = 0
    expect = "type"
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type: ") and expect in ("type", "srcs or box"):
            markers += 1
            expect = "srcs or box"
        elif line.startswith("\tsrcs: ") and expect == "srcs or box":
            expect = "box"
        elif re.match(r"^\tbbox = \(.+\) - \(.+\) on Layer \S+$", line) and expect in ("srcs or box", "box"):
            expect = "type"
        else:
            raise FlowError(f"unreadable line in the drc report: {line.strip()[:80]}")
    if expect != "type":
        raise FlowError("the drc report ends inside a marker")
    if markers != int(counts[-1]):
        raise FlowError(f"the drc report holds {markers} markers but the route log counts {counts[-1]}")
    return markers


def figures(corners, drc_report, route_log):
    if not corners:
        raise FlowError("no corner report")
    results = [corner_figures(text, corner) for corner, text in corners.items()]
    return {
        "route_violations": drc_count(drc_report, route_log) + max(result["antenna"] for result in results),
        "setup_slack_ns": min(result["setup"] for result in results),
        "hold_slack_ns": min(result["hold"] for result in results),
    }


def area_figures(text):
    table = single(r"^Cell type report:\s+Count\s+Area\n(.*?^  Total .*?)$", text, "cell type table", re.MULTILINE | re.DOTALL)
    rows = {}
    for line in table.splitlines():
        row = re.match(r"^  (\S.*?)\s+(\d+)\s+(\S+)$", line)
        if not row:
            raise FlowError(f"unreadable line in the cell type table: {line.strip()[:80]}")
        if row[1] in rows:
            raise FlowError(f"cell type table: {row[1]} twice")
        rows[row[1]] = number(row[3], f"{row[1]} area")
    if "Tap cell" not in rows:
        raise FlowError("cell type table: no tap cell line")
    total = rows.pop("Total")
    if abs(sum(rows.values()) - total) > 0.01 * len(rows):
        raise FlowError(f"cell type table: the lines add up to {sum(rows.values()):.2f} but the total is {total:.2f}")
    taps = rows.pop("Tap cell")
    cells = sum(area for name, area in rows.items() if name != "Fill cell")

    # the filler takes every free site, so the table's total is the core area
    design, percent = single(r"^Design area (\S+) um\^2 (\S+)% utilization\.$", text, "design area")
    utilisation = 100 * (cells + taps) / total
    if abs(number(design, "design area") - (cells + taps)) > 0.5 + 0.01 * len(rows):
        raise FlowError(f"the design area {design} um^2 differs from the table's {cells + taps:.2f} um^2")
    if abs(number(percent, "utilisation") - utilisation) > 0.5 + 1e-6:
        raise FlowError(f"the utilisation {percent}% differs from the table's {utilisation:.2f}%")
    return {"cell_area_um2": cells, "tap_area_um2": taps, "utilisation_pct": utilisation}


def run(command, log, env, cwd):
    with open(log, "w") as stream:
        code = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode
    if code != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} stopped with code {code}; the end of {log}:\n" + "\n".join(tail))


def settings(make, env, work):
    command = make + [f"print-{name}" for name in VARIABLES]
    result = subprocess.run(command, capture_output=True, text=True, env=env, cwd=work)
    if result.returncode != 0:
        raise FlowError(f"the flow's variables can't be read: {result.stderr.strip()[-400:]}")
    values = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.MULTILINE))
    missing = [name for name in VARIABLES if not values.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow leaves {', '.join(missing)} empty")
    return values


def measure():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not on PATH: {', '.join(missing)}")
    for name in ("SIGNOFF_DIR", "FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no such file: {makefile}")

    # a fresh work tree, so make never takes a stale result for a done step
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, WORK_HOME=str(work), NUM_CORES="2")
    make = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2"]
    values = settings(make, env, work)

    run(make + ["finish"], work / "make.log", env, work)

    results = Path(values["RESULTS_DIR"])
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"no such file: {odb}")
    corners = {}
    for corner, extreme in CORNERS.items():
        liberty = values[f"{corner.upper()}_LIB_FILES"].split()
        rules = Path(os.environ["PDK_ROOT"]) / RULES.format(extreme)
        for path in [*liberty, rules]:
            if not Path(path).is_file():
                raise FlowError(f"no such file: {path}")
        report = work / f"timing_{corner}.rpt"
        session = dict(
            env,
            SEQ_ODB=str(odb),
            SEQ_LIBERTY=" ".join(liberty),
            SEQ_RCX_RULES=str(rules),
            SEQ_SPEF=str(work / f"6_final_{corner}.spef"),
            SEQ_SDC_FILE=values["SEQ_SDC_FILE"],
            SEQ_CORNER=corner,
        )
        run(["openroad", "-no_splash", "-threads", "2", "-exit", str(TIMING)], report, session, work)
        corners[corner] = read(report)

    drc = read(Path(values["REPORTS_DIR"]) / "5_route_drc.rpt")
    log = read(Path(values["LOG_DIR"]) / "5_2_route.log")
    final = read(Path(values["LOG_DIR"]) / "6_report.log")
    return {**figures(corners, drc, log), **area_figures(final)}


def main():
    try:
        result = measure()
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"cell_area_um2 = {result['cell_area_um2']:.2f}")
    print(f"tap_area_um2 = {result['tap_area_um2']:.2f}")
    print(f"utilisation_pct = {result['utilisation_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
