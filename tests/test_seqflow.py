import json

import pytest

from merrin import seqflow

ROUTE = {"detailedroute__route__drc_errors": 0,
         "detailedroute__antenna__violating__nets": 0,
         "detailedroute__antenna__violating__pins": 0}

DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories/>
 <cells/>
 <items>
  <item><category>'M1.b'</category><cell>merrin_seq</cell><multiplicity>2</multiplicity></item>
 </items>
</report-database>
"""

SLACK = """corner slow setup 360.9131
corner slow hold 0.4947
corner fast setup 361.1170
corner fast hold 0.2031
Startpoint: _09_ (rising edge-triggered flip-flop clocked by clk)
"""


def write_flow(work, route=ROUTE, drc=DRC, slack=SLACK):
    logs, reports = seqflow.folders(work)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps(route) if isinstance(route, dict) else route)
    (reports / "6_drc.lyrdb").write_text(drc)
    (reports / "6_seq_slack.rpt").write_text(slack)


def test_figures_from_a_clean_run(tmp_path, capsys):
    write_flow(tmp_path)
    assert seqflow.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert [line for line in lines if line.startswith("violations")] == ["violations = 0", "violations = 2", "violations = 0"]
    assert [line for line in lines if line.startswith("slack_ns")] == [
        "slack_ns = 360.9131", "slack_ns = 0.4947", "slack_ns = 361.1170", "slack_ns = 0.2031"]


@pytest.mark.parametrize("garble", [
    {"route": "{\"detailedroute__route__drc_errors\": 0"},
    {"route": {"detailedroute__route__drc_errors": "none"}},
    {"drc": "<report-database><items><item>"},
    {"drc": "<report-database></report-database>"},
    {"slack": SLACK.replace("corner fast hold 0.2031\n", "")},
    {"slack": SLACK.replace("0.4947", "INF")},
    {"slack": SLACK.replace("360.9131", "3x0.9")},
])
def test_garbled_reports_fail(tmp_path, capsys, garble):
    write_flow(tmp_path, **garble)
    assert seqflow.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_report_fails(tmp_path):
    write_flow(tmp_path)
    (seqflow.folders(tmp_path)[1] / "6_drc.lyrdb").unlink()
    assert seqflow.main([str(tmp_path)]) == 1
