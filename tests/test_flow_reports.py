import shutil
from pathlib import Path

import pytest

from measure import flow_reports
from measure.flow_reports import ReportError

FIXTURES = Path(__file__).parent / "fixtures" / "flow"
CASES = Path(__file__).parent / "cases" / "flow"


def paths_of(path):
    return path.read_text().strip().split("\n\n\n")


def write_paths(path, blocks):
    path.write_text("\n\n\n".join(blocks) + "\n")
    return path


def work_dir(tmp_path, route_report, route_log, antennas, drc, slacks, sdc=FIXTURES / "final_derates.sdc"):
    reports = tmp_path / "reports" / flow_reports.STAGE
    logs = tmp_path / "logs" / flow_reports.STAGE
    results = tmp_path / "results" / flow_reports.STAGE
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    shutil.copy(sdc, results / "6_final.sdc")
    shutil.copy(route_report, reports / "5_route_drc.rpt")
    shutil.copy(route_log, logs / "5_2_route.log")
    shutil.copy(antennas, reports / "drt_antennas.log")
    shutil.copy(drc, reports / "6_drc.lyrdb")
    shutil.copy(slacks, reports / "6_corner_slack.rpt")
    return tmp_path


# slack of each corner

def test_routed_run_slacks():
    slacks = flow_reports.corner_slacks(FIXTURES / "corner_slack.rpt")
    assert slacks == {("slow", "max"): 13.738, ("slow", "min"): 0.310,
                      ("fast", "max"): 14.357, ("fast", "min"): 0.097}


def test_negative_slack_stays_negative():
    slacks = flow_reports.corner_slacks(CASES / "corner_violated.rpt")
    assert slacks[("fast", "max")] == pytest.approx(-0.412)
    # the removal check is worse than the register hold path after it
    assert slacks[("fast", "min")] == pytest.approx(-0.025)
    assert slacks[("slow", "max")] == pytest.approx(0.730)


@pytest.mark.parametrize("source", [FIXTURES / "corner_slack.rpt", CASES / "corner_violated.rpt"])
def test_paths_in_either_order(tmp_path, source):
    reversed_report = write_paths(tmp_path / source.name, paths_of(source)[::-1])
    assert flow_reports.corner_slacks(reversed_report) == flow_reports.corner_slacks(source)


def test_missing_corner_fails(tmp_path):
    blocks = [block for block in paths_of(CASES / "corner_violated.rpt") if "Corner: fast" not in block]
    with pytest.raises(ReportError, match="no max path at the fast corner"):
        flow_reports.corner_slacks(write_paths(tmp_path / "slow_only.rpt", blocks))


def test_missing_hold_path_fails(tmp_path):
    blocks = [block for block in paths_of(CASES / "corner_violated.rpt")
              if not ("Corner: fast" in block and "Path Type: min" in block)]
    with pytest.raises(ReportError, match="no min path at the fast corner"):
        flow_reports.corner_slacks(write_paths(tmp_path / "no_fast_hold.rpt", blocks))


@pytest.mark.parametrize("old, new", [
    ("0.730   slack (MET)", "0.7x0   slack (MET)"),
    ("-0.412   slack (VIOLATED)", "0.412   slack (VIOLATED)"),
    ("Corner: slow\n", ""),
    ("Path Type: max\n", "Path Type: maximum\n"),
])
def test_garbled_paths_fail(tmp_path, old, new):
    text = (CASES / "corner_violated.rpt").read_text()
    assert old in text
    garbled = tmp_path / "garbled.rpt"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(ReportError):
        flow_reports.corner_slacks(garbled)


def test_no_paths_fails(tmp_path):
    report = tmp_path / "empty.rpt"
    report.write_text("No paths found.\n")
    with pytest.raises(ReportError, match="no paths"):
        flow_reports.corner_slacks(report)


def test_text_ahead_of_first_path_fails(tmp_path):
    report = tmp_path / "lead.rpt"
    report.write_text("Error: corner nokit not found.\n" + (CASES / "corner_violated.rpt").read_text())
    with pytest.raises(ReportError, match="does not start with a path"):
        flow_reports.corner_slacks(report)


# violation counts

def test_route_markers_match_log():
    assert flow_reports.route_violations(FIXTURES / "route_drc.rpt", FIXTURES / "route.log") == 9


def test_route_count_from_last_iteration(tmp_path):
    empty = tmp_path / "5_route_drc.rpt"
    empty.write_text("")
    assert flow_reports.route_violations(empty, CASES / "route_clean.log") == 0
    with pytest.raises(ReportError, match="lists 9 markers but .* counts 2"):
        flow_reports.route_violations(FIXTURES / "route_drc.rpt", CASES / "route_mismatch.log")


def test_garbled_route_report_fails(tmp_path):
    garbled = tmp_path / "5_route_drc.rpt"
    garbled.write_text((FIXTURES / "route_drc.rpt").read_text().replace("\tbbox = ", "bbox ", 1))
    with pytest.raises(ReportError, match="not a routing marker line"):
        flow_reports.route_violations(garbled, FIXTURES / "route.log")


def test_antenna_nets_match_log(tmp_path):
    assert flow_reports.antenna_violations(FIXTURES / "drt_antennas.log", FIXTURES / "route.log") == 4
    empty = tmp_path / "drt_antennas.log"
    empty.write_text("")
    assert flow_reports.antenna_violations(empty, CASES / "route_clean.log") == 0
    with pytest.raises(ReportError, match="lists 0 nets but .* counts 4"):
        flow_reports.antenna_violations(empty, FIXTURES / "route.log")


def test_antenna_net_without_violation_fails(tmp_path):
    garbled = tmp_path / "drt_antennas.log"
    garbled.write_text((FIXTURES / "drt_antennas.log").read_text().replace("(VIOLATED)", "", 1))
    with pytest.raises(ReportError, match="without a violated rule"):
        flow_reports.antenna_violations(garbled, FIXTURES / "route.log")


def test_drc_markers():
    assert flow_reports.drc_violations(FIXTURES / "drc_density.lyrdb") == 15


def test_truncated_drc_report_fails(tmp_path):
    text = (FIXTURES / "drc_density.lyrdb").read_text()
    truncated = tmp_path / "6_drc.lyrdb"
    truncated.write_text(text[: len(text) // 2])
    with pytest.raises(ReportError, match="not a report database"):
        flow_reports.drc_violations(truncated)


# derates

def test_derates_as_the_flow_writes_them():
    flow_reports.check_derates(FIXTURES / "final_derates.sdc")
    flow_reports.check_derates(CASES / "derate_split.sdc")


@pytest.mark.parametrize("old, new, missing", [
    ("-late -net_delay 1.0500", "-late -net_delay 1.0200", "late net delays"),
    ("-early -cell_delay 0.9500", "-early -cell_delay 0.9800", "early cell delays"),
    ("-early -net_delay 0.9500", "-early -clock -net_delay 0.9500", "early net delays"),
    ("set_timing_derate -late -cell_delay 1.0500\n", "", "late cell delays"),
])
def test_weak_or_partial_derate_fails(tmp_path, old, new, missing):
    text = (CASES / "derate_split.sdc").read_text()
    assert old in text
    sdc = tmp_path / "weak.sdc"
    sdc.write_text(text.replace(old, new, 1))
    with pytest.raises(ReportError, match=missing):
        flow_reports.check_derates(sdc)


# the bench's figures

def test_figures_of_a_run(tmp_path, capsys):
    work = work_dir(tmp_path, FIXTURES / "route_drc.rpt", FIXTURES / "route.log",
                    FIXTURES / "drt_antennas.log", FIXTURES / "drc_density.lyrdb",
                    CASES / "corner_violated.rpt")
    flow_reports.main([str(work)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["violations"] == "28"
    assert float(printed["setup_slack_ns"]) == pytest.approx(-0.412)
    assert float(printed["hold_slack_ns"]) == pytest.approx(-0.025)


def test_worst_corner_differs_by_check(tmp_path):
    empty = tmp_path / "empty"
    empty.write_text("")
    work = work_dir(tmp_path / "run", empty, CASES / "route_clean.log", empty,
                    FIXTURES / "drc_density.lyrdb", FIXTURES / "corner_slack.rpt")
    result = flow_reports.figures(work)
    assert result["setup_slack_ns"] == pytest.approx(13.738)
    assert result["hold_slack_ns"] == pytest.approx(0.097)


@pytest.mark.parametrize("report", ["reports/5_route_drc.rpt", "reports/drt_antennas.log", "reports/6_drc.lyrdb",
                                    "reports/6_corner_slack.rpt", "logs/5_2_route.log", "results/6_final.sdc"])
def test_missing_report_fails(tmp_path, report):
    work = work_dir(tmp_path, FIXTURES / "route_drc.rpt", FIXTURES / "route.log",
                    FIXTURES / "drt_antennas.log", FIXTURES / "drc_density.lyrdb",
                    FIXTURES / "corner_slack.rpt")
    folder, name = report.split("/")
    (work / folder / flow_reports.STAGE / name).unlink()
    with pytest.raises(SystemExit, match="cannot read"):
        flow_reports.main([str(work)])
