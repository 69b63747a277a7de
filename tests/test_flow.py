"""Figures of the stock-flow run of the calibration logic."""

import json
import os

import pytest

from meas import flow
from meas.common import MeasurementError

# Three entries in the detailed router's format
VIOLATIONS = """\
violation type: Metal Spacing
\tsrcs: net:net112
\tbbox = (22.9400, 118.9600) - (23.1400, 119.1350) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:rc_count\\[7\\] net:clknet_0_clk
\tbbox = (104.7400, 32.1950) - (105.0200, 32.4850) on Layer Metal2
violation type: Short
\tsrcs: net:net15 net:net16
\tbbox = (30.1350, 66.4600) - (30.2950, 66.6350) on Layer Metal3
"""


def write_run(folder, report=VIOLATIONS, metric=3, slow="setup_slack_ns 0.735\nhold_slack_ns 0.356\n",
              fast="setup_slack_ns 1.828\nhold_slack_ns 0.130\n"):
    reports = folder / flow.STAGE.format(kind="reports")
    logs = folder / flow.STAGE.format(kind="logs")
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if report is not None:
        (reports / "5_route_drc.rpt").write_text(report)
    if metric is not None:
        (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": metric}))
    for corner, text in (("slow", slow), ("fast", fast)):
        if text is not None:
            (folder / f"slack_{corner}.txt").write_text(text)
    return folder


def printed(capsys):
    out = capsys.readouterr().out
    return dict(line.split(" = ") for line in out.splitlines())


def test_known_run(tmp_path, capsys):
    write_run(tmp_path)
    assert flow.main([str(tmp_path)]) == 0
    assert printed(capsys) == {"drc_violations": "3", "setup_slack_ns": "0.735", "hold_slack_ns": "0.130"}


def test_clean_route_counts_zero(tmp_path):
    write_run(tmp_path, report="", metric=0)
    figures, _, errors = flow.measure(str(tmp_path))
    assert errors == [] and figures["drc_violations"] == 0


def test_worst_corner_keeps_its_sign(tmp_path):
    write_run(tmp_path, slow="hold_slack_ns 0.2\nsetup_slack_ns -0.41\n",
              fast="setup_slack_ns 0.9\nhold_slack_ns -0.07\n")
    figures, corners, _ = flow.measure(str(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(-0.41)
    assert figures["hold_slack_ns"] == pytest.approx(-0.07)
    assert corners["slow"]["hold"] == pytest.approx(0.2)


@pytest.mark.parametrize("report, metric", [
    (None, 3),
    (VIOLATIONS, None),
    (VIOLATIONS, 2),
    (VIOLATIONS.replace("violation type: Short", "violation: Short"), 3),
    (VIOLATIONS.replace(" on Layer Metal3", ""), 3),
    ("[INFO DRT-0199] Number of violations = 0.\n", 0),
])
def test_bad_drc_report_prints_no_count(tmp_path, capsys, report, metric):
    write_run(tmp_path, report=report, metric=metric)
    assert flow.main([str(tmp_path)]) == 1
    figures = printed(capsys)
    assert "drc_violations" not in figures
    assert set(figures) == {"setup_slack_ns", "hold_slack_ns"}


@pytest.mark.parametrize("text", [
    None,
    "",
    "setup_slack_ns 0.7\n",
    "setup_slack_ns 0.7\nhold_slack_ns 0.1\nhold_slack_ns 0.2\n",
    "setup_slack_ns 0.7\nhold_slack_ns INF\n",
    "setup_slack_ns 1e+30\nhold_slack_ns 0.1\n",
    "setup_slack_ns 0.7\nhold_slack_ns 0.1\nworst slack 0.1\n",
])
def test_bad_corner_prints_no_slack(tmp_path, capsys, text):
    write_run(tmp_path, fast=text)
    assert flow.main([str(tmp_path)]) == 1
    assert set(printed(capsys)) == {"drc_violations"}


def test_garbled_metrics_fail(tmp_path):
    write_run(tmp_path)
    metrics = tmp_path / flow.STAGE.format(kind="logs") / "5_2_route.json"
    metrics.write_text("{\"detailedroute__route__drc_errors\": ")
    with pytest.raises(MeasurementError):
        flow.count_violations(os.path.join(tmp_path, flow.STAGE.format(kind="reports"), "5_route_drc.rpt"),
                              str(metrics))
