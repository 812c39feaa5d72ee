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
