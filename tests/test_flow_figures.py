# ============================================================================
# test_flow_figures.py  Slack and violation figures of the flow
# ============================================================================

import importlib.util
import json
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "flow_figures.py"
SPEC = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow_figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_figures)

REPORTS = "reports/sky130hd/hailux_ctrl/base"
LOGS = "logs/sky130hd/hailux_ctrl/base"


def flow_work(folder, slow=(17.5, 0.6), fast=(18.8, 0.11), violations=0, listed=None,
              final=None, slack_lines=None):
    """A flow folder with the reports that flow_figures reads."""
    reports = folder / REPORTS
    logs = folder / LOGS
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)

    if slack_lines is None:
        slack_lines = [f"slow   setup {slow[0]:.4f} hold {slow[1]:.4f}",
                       f"fast   setup {fast[0]:.4f} hold {fast[1]:.4f}"]
    (reports / "corner_slack.rpt").write_text("\n".join(slack_lines) + "\n")

    if final is None:
        final = {
            "finish__timing__setup__ws": min(slow[0], fast[0]),
            "finish__timing__hold__ws": min(slow[1], fast[1]),
            "finish__design__instance__count__stdcell": 220,
            "finish__design__instance__area__stdcell": 1755.4,
        }
    (logs / "6_report.json").write_text(json.dumps(final))
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))

    listed = violations if listed is None else listed
    (reports / "5_route_drc.rpt").write_text(
        "".join(f"violation type: Short\n  srcs: net{index}\n" for index in range(listed)))
    return folder


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_figures(tmp_path):
    result = flow_figures.figures(flow_work(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(17.5)
    assert result["hold_slack_ns"] == pytest.approx(0.11)
    assert result["route_violations"] == 0
    assert result["cell_count"] == 220
    assert result["cell_area_um2"] == pytest.approx(1755.4)


@pytest.mark.parametrize("slow, fast", [((3.0, 0.4), (5.0, 0.2)), ((5.0, 0.2), (3.0, 0.4))])
def test_worst_of_either_corner(tmp_path, slow, fast):
    result = flow_figures.figures(flow_work(tmp_path, slow=slow, fast=fast))
    assert result["setup_slack_ns"] == pytest.approx(3.0)
    assert result["hold_slack_ns"] == pytest.approx(0.2)


def test_negative_slack_kept(tmp_path):
    result = flow_figures.figures(flow_work(tmp_path, slow=(-0.25, 0.3), fast=(2.0, -0.05)))
    assert result["setup_slack_ns"] == pytest.approx(-0.25)
    assert result["hold_slack_ns"] == pytest.approx(-0.05)


def test_violations_counted(tmp_path):
    assert flow_figures.figures(flow_work(tmp_path, violations=3))["route_violations"] == 3


# ----------------------------------------------------------------------------
# Missing or garbled reports
# ----------------------------------------------------------------------------

def test_missing_corner_fails(tmp_path):
    work = flow_work(tmp_path, slack_lines=["slow   setup 17.5000 hold 0.6000"])
    with pytest.raises(flow_figures.FlowError):
        flow_figures.figures(work)


def test_garbled_line_fails(tmp_path):
    work = flow_work(tmp_path, slack_lines=["slow   setup 17.5 hold 0.6", "fast setup n/a"])
    with pytest.raises(flow_figures.FlowError):
        flow_figures.figures(work)


def test_unconstrained_corner_fails(tmp_path):
    work = flow_work(tmp_path, slow=(math.inf, 0.6))
    with pytest.raises(flow_figures.FlowError):
        flow_figures.figures(work)


def test_slack_disagreeing_with_flow_fails(tmp_path):
    final = {
        "finish__timing__setup__ws": 12.0,
        "finish__timing__hold__ws": 0.11,
        "finish__design__instance__count__stdcell": 220,
        "finish__design__instance__area__stdcell": 1755.4,
    }
    with pytest.raises(flow_figures.FlowError):
        flow_figures.figures(flow_work(tmp_path, final=final))


def test_violation_count_disagreeing_fails(tmp_path):
    with pytest.raises(flow_figures.FlowError):
        flow_figures.figures(flow_work(tmp_path, violations=0, listed=2))


def test_missing_report_fails(tmp_path):
    work = flow_work(tmp_path)
    (work / REPORTS / "corner_slack.rpt").unlink()
    with pytest.raises(flow_figures.FlowError):
        flow_figures.figures(work)


def test_missing_metric_fails(tmp_path):
    final = {"finish__timing__setup__ws": 17.5, "finish__timing__hold__ws": 0.11}
    with pytest.raises(flow_figures.FlowError):
        flow_figures.figures(flow_work(tmp_path, final=final))
