import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import flow_report  # noqa: E402

TAIL = pathlib.Path("sky130hd", "hinread_screen", "base")

# Case file, and where the flow leaves it under the work folder
LAYOUT = {
    "flow_finish.rpt": "reports/6_finish.rpt",
    "flow_drc.lyrdb": "reports/6_drc.lyrdb",
    "flow_report.json": "logs/6_report.json",
    "flow_route.json": "logs/5_2_route.json",
    "flow_route.log": "logs/5_2_route.log",
    "flow_final.sdc": "results/6_final.sdc",
}


def place(work, kind_and_name):
    kind, name = kind_and_name.split("/")
    path = work / kind / TAIL / name
    path.parent.mkdir(parents=True, exist_ok=True)
    return path


@pytest.fixture
def work(tmp_path):
    """A work folder as a clean run leaves it."""
    for case, where in LAYOUT.items():
        shutil.copy(CASES / case, place(tmp_path, where))
    place(tmp_path, "reports/5_route_drc.rpt").write_text("")
    place(tmp_path, "reports/drt_antennas.log").write_text("")
    return tmp_path


def edit(work, where, old, new):
    path = place(work, where)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def run(work):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "flow_report.py"), str(work)],
                          capture_output=True, text=True)


def test_clean_run(work):
    done = run(work)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["setup_slack_ns = 2.413", "hold_slack_ns = 0.087", "violations = 0"]


def test_violations_add_up(work):
    shutil.copy(CASES / "flow_route_drc_two.rpt", place(work, "reports/5_route_drc.rpt"))
    edit(work, "logs/5_2_route.json", '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 2')
    edit(work, "logs/5_2_route.log", "Found 0 net violations", "Found 1 net violations")
    edit(work, "reports/6_drc.lyrdb", "<items>\n", "<items>\n  <item><category>'m1.2'</category></item>\n")
    edit(work, "reports/6_finish.rpt", "max cap violation count 0", "max cap violation count 3")
    assert flow_report.figures(work)["violations"] == 2 + 1 + 1 + 3


def test_last_antenna_check_counts(work):
    # the case log has an earlier check with 2 nets, repaired before the last one
    assert flow_report.antennas(flow_report.Run(work)) == 0


def test_missing_report(work):
    place(work, "reports/6_finish.rpt").unlink()
    done = run(work)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "6_finish.rpt: missing report" in done.stderr


def test_missing_klayout_drc(work):
    place(work, "reports/6_drc.lyrdb").unlink()
    with pytest.raises(flow_report.FlowReportError, match="6_drc.lyrdb: missing report"):
        flow_report.figures(work)


def test_garbled_report(work):
    shutil.copy(CASES / "flow_finish_garbled.rpt", place(work, "reports/6_finish.rpt"))
    done = run(work)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "report_worst_slack reads" in done.stderr


def test_garbled_route_drc(work):
    place(work, "reports/5_route_drc.rpt").write_text("Segmentation fault\n")
    with pytest.raises(flow_report.FlowReportError, match="unexpected line"):
        flow_report.figures(work)


def test_absent_section(work):
    edit(work, "reports/6_finish.rpt", "finish max_fanout_violation_count", "finish something_else")
    with pytest.raises(flow_report.FlowReportError, match="no section 'finish max_fanout_violation_count'"):
        flow_report.figures(work)


def test_absent_hold_paths(work):
    edit(work, "reports/6_finish.rpt", "0.09   slack (MET)", "")
    edit(work, "reports/6_finish.rpt", "0.21   slack (MET)", "")
    with pytest.raises(flow_report.FlowReportError, match="no slack line under report_checks -path_delay min"):
        flow_report.figures(work)


def test_missing_corner(work):
    edit(work, "reports/6_finish.rpt", "Corner: fast\nGroup", "Group")
    with pytest.raises(flow_report.FlowReportError, match="did not load the fast corner"):
        flow_report.figures(work)


def test_reports_disagree_on_slack(work):
    edit(work, "logs/6_report.json", '"finish__timing__hold__ws": 0.0874', '"finish__timing__hold__ws": -0.0412')
    with pytest.raises(flow_report.FlowReportError, match="disagree on hold slack"):
        flow_report.figures(work)


def test_reports_disagree_on_routing(work):
    edit(work, "logs/5_2_route.json", '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 4')
    with pytest.raises(flow_report.FlowReportError, match="disagree on routing DRC"):
        flow_report.figures(work)


def test_metric_absent(work):
    edit(work, "logs/6_report.json", '"finish__timing__setup__ws": 2.4127,', "")
    with pytest.raises(flow_report.FlowReportError, match="no number under finish__timing__setup__ws"):
        flow_report.figures(work)


def test_derate_required(work):
    edit(work, "results/6_final.sdc", "set_timing_derate -late 1.0500\n", "")
    with pytest.raises(flow_report.FlowReportError, match="set_timing_derate"):
        flow_report.figures(work)


def test_derate_too_small(work):
    edit(work, "results/6_final.sdc", "-late 1.0500", "-late 1.0200")
    with pytest.raises(flow_report.FlowReportError, match="under 5%"):
        flow_report.figures(work)


def test_no_work_folder(tmp_path):
    done = run(tmp_path / "absent")
    assert done.returncode == 1
    assert "no such work folder" in done.stderr
