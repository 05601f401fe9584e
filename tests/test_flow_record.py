import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BASE = "asap7/gusedge_ctrl/base"
STAT = """
     9843 1.13E+03 cells
      624  236.546   DFFASRHQNx1_ASAP7_75t_R
   Chip area for module '\\gusedge_ctrl': 1134.936360
"""
SLACK = """Startpoint: a
            -12.500   slack (VIOLATED)
Startpoint: b
             30.000   slack (MET)
"""


def build(work, complete=True):
    logs, reports = work / "logs" / BASE, work / "reports" / BASE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (work / "commit.txt").write_text("abc1234\n")
    for stage in ("1_2_yosys", "5_2_route", "6_report"):
        (logs / f"{stage}.log").write_text(
            "Elapsed time: 1:02.50[h:]min:sec. CPU time: user 100.00 sys 2.00 (160%). Peak memory: 1KB.\n"
        )
    (reports / "synth_stat.txt").write_text(STAT)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__design__instance__count__stdcell": 10400,
        "finish__design__instance__area__stdcell": 1200.5,
        "finish__design__instance__count__class:tap_cell": 500,
        "finish__design__instance__count__class:tie_cell": 600,
        "finish__design__instance__count__class:timing_repair_buffer": 300,
        "finish__timing__setup__ws": -12.5,
        "finish__timing__hold__ws": 5.0,
    }))
    (reports / "corner_setup_slow.rpt").write_text(SLACK)
    if complete:
        (reports / "corner_hold_fast.rpt").write_text(SLACK)


def record(work):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "flow_record.py"), str(work)],
                          capture_output=True, text=True)


def test_complete_run(tmp_path):
    build(tmp_path)
    result = record(tmp_path)
    assert result.returncode == 0, result.stdout
    assert "synth_cells = 9843" in result.stdout
    assert "synth_area_um2 = 1134.93636" in result.stdout
    assert "1_2_yosys, 62.5, 102.0" in result.stdout
    assert "setup_slack_ps_slow = -12.5" in result.stdout
    assert "route_violations = 0" in result.stdout


def test_missing_report_fails(tmp_path):
    build(tmp_path, complete=False)
    result = record(tmp_path)
    assert result.returncode == 1
    assert "hold_slack_ps_fast = missing" in result.stdout


def test_unparsed_line_fails(tmp_path):
    build(tmp_path)
    (tmp_path / "reports" / BASE / "corner_hold_fast.rpt").write_text("slack unknown\n")
    (tmp_path / "logs" / BASE / "6_report.log").write_text("Elapsed time: soon\n")
    result = record(tmp_path)
    assert result.returncode == 1
    assert "6_report, unfinished" in result.stdout
    assert "hold_slack_ps_fast = missing" in result.stdout
