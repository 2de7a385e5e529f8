import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import figures

REPORT = """setup slack, slow corner
Group                                    Slack
----------------------------------------------
asynchronous                           48.9140
path delay                             {delay}
clkq                                    {clkq}

hold slack, fast corner
Group                                    Slack
----------------------------------------------
asynchronous                            {removal}
clkq                                    {hold}

worst paths
"""

ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0,
         "detailedroute__antenna__violating__pins": 0}
FINISH = {"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0,
          "finish__timing__drv__max_fanout": 0, "finish__timing__drv__setup_violation_count": 0,
          "finish__timing__drv__hold_violation_count": 0}


def report(delay="10.0090", clkq="0.6620", removal="0.1308", hold="0.2132"):
    return REPORT.format(delay=delay, clkq=clkq, removal=removal, hold=hold)


def write_work(root, text, route=ROUTE, finish=FINISH):
    reports = root / "reports" / figures.PLACE
    logs = root / "logs" / figures.PLACE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text(text)
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps(finish))
    return root


def test_known_slacks():
    assert figures.worst_slacks(report()) == (0.662, 0.1308)


@pytest.mark.parametrize("delay, clkq, expected", [("-1.5000", "2.0000", -1.5), ("2.0000", "-1.5000", -1.5)])
def test_worst_setup_in_either_order(delay, clkq, expected):
    assert figures.worst_slacks(report(delay=delay, clkq=clkq))[0] == expected


@pytest.mark.parametrize("removal, hold, expected", [("0.3000", "0.1000", 0.1), ("0.1000", "0.3000", 0.1)])
def test_worst_hold_in_either_order(removal, hold, expected):
    assert figures.worst_slacks(report(removal=removal, hold=hold))[1] == expected


def test_missing_table_fails():
    with pytest.raises(figures.ReportError):
        figures.worst_slacks(report().replace("hold slack, fast corner", "hold slack"))


def test_garbled_slack_fails():
    with pytest.raises(figures.ReportError):
        figures.worst_slacks(report(clkq="INF"))


def test_violations_add_up(tmp_path, capsys):
    route = dict(ROUTE, detailedroute__route__drc_errors=3)
    finish = dict(FINISH, finish__timing__drv__max_slew=2)
    work = write_work(tmp_path, report(), route, finish)
    assert figures.main(work) == 0
    assert "violations = 5" in capsys.readouterr().out


def test_missing_count_fails(tmp_path):
    finish = dict(FINISH)
    del finish["finish__timing__drv__max_cap"]
    assert figures.main(write_work(tmp_path, report(), ROUTE, finish)) == 1


def test_missing_report_fails(tmp_path):
    work = write_work(tmp_path, report())
    (work / "reports" / figures.PLACE / "6_corner_slack.rpt").unlink()
    assert figures.main(work) == 1


def test_figures_printed(tmp_path, capsys):
    assert figures.main(write_work(tmp_path, report())) == 0
    printed = capsys.readouterr().out
    assert "setup_slack_ns = 0.6620" in printed
    assert "hold_slack_ns = 0.1308" in printed
    assert "violations = 0" in printed
