from pathlib import Path

import pytest

from flow import seq_flow
from flow.seq_flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"
TWO_MARKER_LOG = CASES / "flow_drc_two" / "5_2_route.log"


def texts(folder, order=("slow", "fast"), **replaced):
    def text(name):
        return seq_flow.read(replaced.get(name.replace(".", "_"), CASES / folder / name))

    corners = {corner: text(f"{corner}.rpt") for corner in order}
    return corners, text("5_route_drc.rpt"), text("5_2_route.log")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
@pytest.mark.parametrize(
    "folder, setup, hold",
    [("flow_slow_worse", 5.1436, 0.2642), ("flow_fast_worse", 4.2277, 0.3105)],
)
def test_worst_of_corners(folder, setup, hold, order):
    result = seq_flow.figures(*texts(folder, order))
    assert result == {"route_violations": 0, "setup_slack_ns": setup, "hold_slack_ns": hold}


def test_negative_slack():
    result = seq_flow.figures(*texts("flow_negative"))
    assert result["setup_slack_ns"] == -0.4210
    assert result["hold_slack_ns"] == -0.0315


def test_two_drc_markers():
    replaced = {"5_route_drc_rpt": CASES / "flow_drc_two" / "5_route_drc.rpt", "5_2_route_log": TWO_MARKER_LOG}
    result = seq_flow.figures(*texts("flow_slow_worse", **replaced))
    assert result["route_violations"] == 2


def test_antenna_counts_as_route_violation():
    result = seq_flow.figures(*texts("flow_slow_worse", fast_rpt=CASES / "flow_antenna" / "fast.rpt"))
    assert result["route_violations"] == 1


@pytest.mark.parametrize(
    "name, folder, message",
    [
        ("slow_rpt", "flow_truncated", "slow hold slack: 0 lines"),
        ("slow_rpt", "flow_garbled", "'5.14-36' is not a number"),
        ("slow_rpt", "flow_unconstrained", "missing set_output_delay"),
        ("5_route_drc_rpt", "flow_drc_truncated", "ends inside a marker"),
        ("5_route_drc_rpt", "flow_drc_garbled", "unreadable line"),
        ("5_route_drc_rpt", "flow_drc_short", "holds 1 markers but the route log counts 2"),
    ],
)
def test_bad_reports_fail(name, folder, message):
    replaced = {name: CASES / folder / name.replace("_rpt", ".rpt")}
    if folder.startswith("flow_drc"):
        replaced["5_2_route_log"] = TWO_MARKER_LOG
    with pytest.raises(FlowError, match=message):
        seq_flow.figures(*texts("flow_slow_worse", **replaced))


def test_wrong_corner_heading_fails():
    corners, drc, log = texts("flow_slow_worse")
    corners["slow"] = corners["fast"]
    with pytest.raises(FlowError, match="corner slow heading"):
        seq_flow.figures(corners, drc, log)


def test_infinite_slack_fails():
    corners, drc, log = texts("flow_slow_worse")
    corners["fast"] = corners["fast"].replace("worst slack max 7.0633", "worst slack max INF")
    with pytest.raises(FlowError, match="is INF"):
        seq_flow.figures(corners, drc, log)


def test_route_log_without_count_fails():
    corners, drc, _ = texts("flow_slow_worse")
    with pytest.raises(FlowError, match="no final violation count"):
        seq_flow.figures(corners, drc, "[INFO DRT-0198] Complete detail routing.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no such file"):
        texts("flow_slow_worse", fast_rpt=tmp_path / "fast.rpt")


def test_failed_step_fails(tmp_path):
    with pytest.raises(FlowError, match="code 3(.|\n)*placement failed"):
        seq_flow.run(["sh", "-c", "echo placement failed; exit 3"], tmp_path / "step.log", {}, tmp_path)


def test_missing_tool_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert seq_flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not on PATH: make, yosys, openroad, klayout" in captured.err


def area_text(folder):
    return seq_flow.read(CASES / folder / "6_report.log")


@pytest.mark.parametrize(
    "folder, cells, taps, utilisation",
    [("flow_area", 596.82, 37.54, 26.324), ("flow_area_dense", 1771.93, 37.54, 75.088)],
)
def test_area(folder, cells, taps, utilisation):
    result = seq_flow.area_figures(area_text(folder))
    assert result["cell_area_um2"] == pytest.approx(cells, abs=1e-6)
    assert result["tap_area_um2"] == pytest.approx(taps, abs=1e-6)
    assert result["utilisation_pct"] == pytest.approx(utilisation, abs=1e-3)


@pytest.mark.parametrize(
    "folder, message",
    [
        ("flow_area_truncated", "cell type table: 0 lines"),
        ("flow_area_garbled", "'225.2.2' is not a number"),
        ("flow_area_short", "add up to 2329.73 but the total is 2409.81"),
        ("flow_area_no_tap", "no tap cell line"),
        ("flow_area_unfilled", "utilisation 26% differs from the table's 100.00%"),
    ],
)
def test_bad_area_reports_fail(folder, message):
    with pytest.raises(FlowError, match=message):
        seq_flow.area_figures(area_text(folder))


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("Design area 634 um^2 26% utilization.\n", "", "design area: 0 lines"),
        ("Design area 634 um^2", "Design area 1268 um^2", "the design area 1268 um\\^2 differs"),
        ("  Multi-Input", "  Tap cell                                 30      37.54\n  Multi-Input", "Tap cell twice"),
        ("       1       3.75\n", "       1\n", "unreadable line in the cell type table: Inverter"),
    ],
)
def test_changed_area_lines_fail(old, new, message):
    text = area_text("flow_area")
    assert old in text
    with pytest.raises(FlowError, match=message):
        seq_flow.area_figures(text.replace(old, new))


def test_second_area_table_fails():
    text = area_text("flow_area")
    with pytest.raises(FlowError, match="cell type table: 2 lines"):
        seq_flow.area_figures(text + text)


def test_missing_area_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no such file"):
        seq_flow.read(tmp_path / "6_report.log")
