"""Flow report parsing"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import report  # noqa: E402
from report import ReportError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(folder, name):
    return report.read_text(os.path.join(CASES, folder, name))


def timing(corner, setup, hold):
    return f"corner {corner}\nworst slack max {setup}\nworst slack min {hold}\n"


def test_clean_route():
    print("reading a route that ends without violations")
    log = case("flow_route_clean", "5_2_route.log")
    assert report.route_violations(log, case("flow_route_clean", "5_route_drc.rpt")) == 0


def test_dirty_route_counts_last_iteration():
    print("reading a route that ends with two violations")
    log = case("flow_route_dirty", "5_2_route.log")
    assert report.route_violations(log, case("flow_route_dirty", "5_route_drc.rpt")) == 2


def test_route_report_disagreeing_with_log_fails():
    log = case("flow_route_dirty", "5_2_route.log")
    with pytest.raises(ReportError):
        report.route_violations(log, case("flow_route_clean", "5_route_drc.rpt"))


def test_unfinished_route_fails():
    log = case("flow_route_clean", "5_2_route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError):
        report.route_violations(log, "")


def test_route_log_without_count_fails():
    with pytest.raises(ReportError):
        report.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_known_corners():
    print("reading the slow and fast timing excerpts")
    outputs = {corner: case("flow_slack", corner + ".log") for corner in ("slow", "fast")}
    assert report.corner_slacks(outputs["slow"], "slow") == (0.7375, 0.8681)
    assert report.corner_slacks(outputs["fast"], "fast") == (1.8354, 0.3086)
    assert report.worst_slacks(outputs) == (0.7375, 0.3086)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_unequal_corners(order):
    print("picking the worst slack with the corners in the order " + " ".join(order))
    texts = {"slow": timing("slow", 0.42, 1.10), "fast": timing("fast", 2.05, -0.07)}
    outputs = {corner: texts[corner] for corner in order}
    assert report.worst_slacks(outputs) == (0.42, -0.07)


@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_setup_at_either_corner(worse):
    better = "fast" if worse == "slow" else "slow"
    outputs = {worse: timing(worse, -0.25, 0.5), better: timing(better, 0.75, 0.6)}
    assert report.worst_slacks(outputs) == (-0.25, 0.5)


def test_garbled_slack_fails():
    with pytest.raises(ReportError):
        report.corner_slacks(case("flow_slack_garbled", "slow.log"), "slow")


def test_unconstrained_corner_fails():
    with pytest.raises(ReportError):
        report.corner_slacks(case("flow_slack_garbled", "fast.log"), "fast")


def test_output_of_other_corner_fails():
    with pytest.raises(ReportError):
        report.corner_slacks(case("flow_slack", "slow.log"), "fast")


def test_missing_hold_line_fails():
    with pytest.raises(ReportError):
        report.corner_slacks("corner slow\nworst slack max 0.5\n", "slow")


def test_annotated_parasitics():
    print("checking the parasitics of the timing excerpts")
    for corner in ("slow", "fast"):
        report.check_annotation(case("flow_slack", corner + ".log"), corner)


def test_loaded_driver_without_parasitics_fails():
    text = "unloaded outputs 1\nFound 3 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
    with pytest.raises(ReportError):
        report.check_annotation(text, "slow")


def test_partial_parasitics_fail():
    text = "unloaded outputs 0\nFound 0 unannotated drivers.\nFound 2 partially unannotated drivers.\n"
    with pytest.raises(ReportError):
        report.check_annotation(text, "fast")


def test_missing_annotation_counts_fail():
    with pytest.raises(ReportError):
        report.check_annotation(timing("slow", 0.5, 0.2), "slow")


def test_no_corner_fails():
    with pytest.raises(ReportError):
        report.worst_slacks({})


def test_missing_report_fails():
    with pytest.raises(ReportError):
        case("flow_route_clean", "5_route_missing.rpt")


def test_flow_variables():
    printed = "SLOW_LIB_FILES: /pdk/ss.lib\nmake[1]: Nothing to be done.\nLOG_DIR: /work/logs\n"
    values = report.flow_variables(printed, ["SLOW_LIB_FILES", "LOG_DIR"])
    assert values == {"SLOW_LIB_FILES": "/pdk/ss.lib", "LOG_DIR": "/work/logs"}
    with pytest.raises(ReportError):
        report.flow_variables("LOG_DIR: \n", ["LOG_DIR"])
