"""Tests of the flow figures"""
import json

import pytest

from rebtune import flow
from rebtune.measure import MeasureError

FINAL = """slack slow setup 193.4253
slack slow hold 0.2936
slack fast setup 194.5729
slack fast hold 0.1238
unrouted 1
"""

# Three entries as detailed_route writes them
DRC = """violation type: Metal Spacing
\tsrcs: net:net67
\tbbox = (105.4950, 87.5050) - (105.7000, 87.6800) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_058_ net:clk
\tbbox = (98.0250, 74.0200) - (98.3000, 74.1950) on Layer Metal2
violation type: Short
\tsrcs: net:_050_ net:_058_
\tbbox = (100.2200, 74.0650) - (100.4200, 74.2400) on Layer Metal3
"""

METRICS = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2,
           "detailedroute__antenna__violating__pins": 5, "detailedroute__route__wirelength": 6231}


def write_run(folder, final=FINAL, drc=DRC, metrics=None):
    (folder / flow.FINAL_REPORT).write_text(final)
    (folder / flow.DRC_REPORT).write_text(drc)
    (folder / flow.ROUTE_METRICS).write_text(json.dumps(METRICS if metrics is None else metrics))


def test_final_report_known_answer(tmp_path):
    write_run(tmp_path)
    slacks, unrouted = flow.read_final(tmp_path / flow.FINAL_REPORT)
    assert slacks[("slow", "setup")] == 193.4253
    assert slacks[("fast", "hold")] == 0.1238
    assert unrouted == 1


@pytest.mark.parametrize("slow_hold, fast_hold, expected", [(0.29, 0.12, 0.12), (0.12, 0.29, 0.12),
                                                            (-0.05, 0.12, -0.05), (0.12, -0.05, -0.05)])
def test_worst_slack_in_both_orders(slow_hold, fast_hold, expected):
    slacks = {("slow", "setup"): 193.4, ("slow", "hold"): slow_hold,
              ("fast", "setup"): 194.6, ("fast", "hold"): fast_hold}
    assert flow.worst_slack(slacks) == expected


def test_setup_can_be_the_worst():
    slacks = {("slow", "setup"): -1.5, ("slow", "hold"): 0.3, ("fast", "setup"): 2.0, ("fast", "hold"): 0.1}
    assert flow.worst_slack(slacks) == -1.5


def test_figures_known_answer(tmp_path):
    write_run(tmp_path)
    slack, violations = flow.figures(tmp_path, tmp_path)
    print(f"flow: slack {slack}, violations {violations}")
    assert slack == 0.1238
    assert violations == 3 + 5 + 1


def test_clean_run_has_no_violations(tmp_path):
    write_run(tmp_path, final=FINAL.replace("unrouted 1", "unrouted 0"), drc="",
              metrics=dict(METRICS, detailedroute__route__drc_errors=0,
                           detailedroute__antenna__violating__nets=0,
                           detailedroute__antenna__violating__pins=0))
    assert flow.figures(tmp_path, tmp_path) == (0.1238, 0)


@pytest.mark.parametrize("old, new", [
    ("slack fast hold 0.1238\n", ""),
    ("unrouted 1\n", ""),
    ("0.1238", "0.12.38"),
    ("0.1238", "INF"),
    ("0.1238", "1000000000000000019884624838656.0000"),
    ("unrouted 1", "unrouted -1"),
    ("unrouted 1", "unrouted one"),
    ("slack slow hold", "slack typ hold"),
    ("unrouted 1\n", "unrouted 1\nworst slack 0.1\n"),
    ("unrouted 1\n", "unrouted 1\nslack fast hold 0.5\n"),
])
def test_garbled_or_missing_final_report_fails(tmp_path, old, new):
    write_run(tmp_path, final=FINAL.replace(old, new))
    with pytest.raises(MeasureError):
        flow.figures(tmp_path, tmp_path)


def test_route_report_must_agree_with_its_metrics(tmp_path):
    write_run(tmp_path, drc=DRC.split("violation type: Short")[0])
    with pytest.raises(MeasureError):
        flow.figures(tmp_path, tmp_path)


@pytest.mark.parametrize("metrics", [
    {key: value for key, value in METRICS.items() if key != "detailedroute__antenna__violating__pins"},
    {key: value for key, value in METRICS.items() if key != "detailedroute__route__drc_errors"},
    dict(METRICS, detailedroute__antenna__violating__nets=-1),
    dict(METRICS, detailedroute__antenna__violating__nets="0"),
    [],
])
def test_missing_or_garbled_metrics_fail(tmp_path, metrics):
    write_run(tmp_path, metrics=metrics)
    with pytest.raises(MeasureError):
        flow.figures(tmp_path, tmp_path)


def test_metrics_that_are_not_json_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / flow.ROUTE_METRICS).write_text('{"detailedroute__route__drc_errors": 3,')
    with pytest.raises(MeasureError):
        flow.figures(tmp_path, tmp_path)


@pytest.mark.parametrize("name", [flow.FINAL_REPORT, flow.DRC_REPORT, flow.ROUTE_METRICS])
def test_missing_report_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        flow.figures(tmp_path, tmp_path)


def test_command_line_prints_the_figures(tmp_path, capsys):
    write_run(tmp_path)
    assert flow.main([str(tmp_path), str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["slack_ns = 0.1238", "violations = 9"]
    assert flow.main([str(tmp_path)]) == 1
