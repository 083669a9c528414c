# ------------------------------------------------------------------------
# test_flow_figures.py    tests of the report reading in flow/figures.py
# ------------------------------------------------------------------------
# The cases are reports of the flow on this machine: flow_report.txt from
# flow/report.tcl, flow_route.log the detailed router's log of the same
# run, and flow_drc_iter1.rpt its violation list after one iteration of
# a separate run from the same global route (76 violations; the log counts
# 76 after that iteration too).

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

REPORT = (CASES / "flow_report.txt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
DRC_ITER1 = (CASES / "flow_drc_iter1.rpt").read_text()

# The worst path of each section in flow_report.txt.
SETUP_SLOW = "6.5481   slack (MET)"
SETUP_FAST = "9.1931   slack (MET)"
HOLD_SLOW = "0.6461   slack (MET)"
HOLD_FAST = "0.1591   slack (MET)"


def slack_line(value):
    return f"{value:.4f}   slack ({'VIOLATED' if value < 0 else 'MET'})"


def test_known_answer():
    violations, setup, hold = figures.figures(REPORT, "", ROUTE_LOG)
    assert violations == 0
    assert setup == pytest.approx(6.5481, abs=1e-9)
    assert hold == pytest.approx(0.1591, abs=1e-9)


@pytest.mark.parametrize("slow, fast", [(2.5, 4.0), (4.0, 2.5)])
def test_setup_is_the_worst_corner_in_both_orders(slow, fast):
    report = REPORT.replace(SETUP_SLOW, slack_line(slow)).replace(SETUP_FAST, slack_line(fast))
    assert figures.figures(report, "", ROUTE_LOG)[1] == pytest.approx(2.5, abs=1e-9)


@pytest.mark.parametrize("slow, fast", [(0.3, 0.7), (0.7, 0.3)])
def test_hold_is_the_worst_corner_in_both_orders(slow, fast):
    report = REPORT.replace(HOLD_SLOW, slack_line(slow)).replace(HOLD_FAST, slack_line(fast))
    assert figures.figures(report, "", ROUTE_LOG)[2] == pytest.approx(0.3, abs=1e-9)


def test_setup_is_the_worst_path_of_a_corner():
    # The clock group's path at the slow corner, 76.0549, becomes the worst.
    report = REPORT.replace("76.0549   slack (MET)", slack_line(1.25))
    assert figures.figures(report, "", ROUTE_LOG)[1] == pytest.approx(1.25, abs=1e-9)


def test_violated_slack_keeps_its_sign():
    report = REPORT.replace(HOLD_FAST, slack_line(-0.25))
    assert figures.figures(report, "", ROUTE_LOG)[2] == pytest.approx(-0.25, abs=1e-9)


def test_drc_count_agrees_with_the_log():
    # The log up to its count after iteration 1.
    log = ROUTE_LOG.split("Number of violations = 34.")[0]
    assert figures.drc_count(DRC_ITER1) == 76
    assert figures.figures(REPORT, DRC_ITER1, log)[0] == 76


def test_antennas_add_to_the_drc_count():
    report = REPORT.replace("antenna_violations = 0", "antenna_violations = 2")
    log = ROUTE_LOG.split("Number of violations = 34.")[0]
    assert figures.figures(report, DRC_ITER1, log)[0] == 78


def test_main_prints_the_three_lines(tmp_path, capsys):
    paths = [tmp_path / "report.txt", tmp_path / "drc.rpt", tmp_path / "route.log"]
    for path, text in zip(paths, [REPORT, "", ROUTE_LOG]):
        path.write_text(text)
    assert figures.main([str(path) for path in paths]) == 0
    assert capsys.readouterr().out == "violations = 0\nsetup_slack_ns = 6.5481\nhold_slack_ns = 0.1591\n"


# ---- inputs that must fail ----

def cut_section(report, name):
    start = report.index(f"### {name}\n")
    end = report.index("### ", start + 4)
    return report[:start] + report[end:]


@pytest.mark.parametrize("report", [
    cut_section(REPORT, "min fast"),
    cut_section(REPORT, "max slow"),
    cut_section(REPORT, "dangling"),
    cut_section(REPORT, "check_setup"),
    REPORT.replace("report complete", ""),
    REPORT[:len(REPORT) // 2],
    REPORT.replace("antenna_violations = 0", "antenna_violations = none"),
    REPORT.replace("### min fast", "### min fast\nNo paths found."),
    REPORT.replace(HOLD_FAST, "0.15x1   slack (MET)"),
    REPORT.replace(HOLD_FAST, "-0.1591   slack (MET)"),
    REPORT.replace(HOLD_FAST, "0.1591"),
    REPORT.replace("Corner: fast", "Corner: slow"),
    REPORT.replace("### check_setup", "### check_setup\nWarning: There are 17 unconstrained endpoints."),
    REPORT.replace("Found 0 partially unannotated drivers.", "Found 1 partially unannotated drivers.\n _1_/Y", 1),
    REPORT.replace("clkload0/Y\nclkload1/Y", "clkload1/Y"),
    "",
], ids=["no min fast", "no max slow", "no dangling", "no check_setup", "no closing line", "cut short",
        "garbled antenna", "no paths", "garbled slack", "sign against verdict", "no slack line",
        "wrong corner", "unconstrained", "partly annotated", "unannotated with a load", "empty"])
def test_bad_report_fails(report):
    with pytest.raises(figures.ReportError):
        figures.figures(report, "", ROUTE_LOG)


@pytest.mark.parametrize("drc, log", [
    ("", ""),
    (DRC_ITER1, ROUTE_LOG),
    ("", ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 3.")),
    ("violation type: Short\n\tsrcs: net:a net:b\n\tsomething else\n", "Number of violations = 1."),
], ids=["no log count", "report and log disagree", "log not zero", "garbled drc"])
def test_bad_route_reports_fail(drc, log):
    with pytest.raises(figures.ReportError):
        figures.figures(REPORT, drc, log)


def test_missing_file_fails(tmp_path, capsys):
    (tmp_path / "drc.rpt").write_text("")
    (tmp_path / "route.log").write_text(ROUTE_LOG)
    args = [str(tmp_path / "report.txt"), str(tmp_path / "drc.rpt"), str(tmp_path / "route.log")]
    assert figures.main(args) == 1
    assert capsys.readouterr().out == ""
