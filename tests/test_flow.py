from pathlib import Path

import pytest

from itaki import flow
from itaki.flow import FlowReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def reversed_rows(text):
    """The same report with the endpoint rows of every table in the opposite order."""
    lines = text.splitlines()
    output, rows = [], []
    for line in lines + [""]:
        if " (output) " in line:
            rows.append(line)
            continue
        output.extend(reversed(rows))
        rows = []
        output.append(line)
    return "\n".join(output)


# worst slack, both orders

@pytest.mark.parametrize("order", [lambda text: text, reversed_rows], ids=["as written", "reversed"])
def test_setup_worst_is_most_negative(order):
    slacks = flow.endpoint_slacks(order(case("setup_mixed.rpt")), "max")
    assert slacks == pytest.approx({"sel_n[0]": -0.125, "sel[3]": -0.45, "sel[1]": 8.75})
    assert flow.worst_slack(slacks) == (pytest.approx(-0.45), "sel[3]")


@pytest.mark.parametrize("order", [lambda text: text, reversed_rows], ids=["as written", "reversed"])
def test_hold_worst_is_most_negative(order):
    slacks = flow.endpoint_slacks(order(case("hold_mixed.rpt")), "min")
    assert flow.worst_slack(slacks) == (pytest.approx(-0.15), "sel[2]")


def test_hold_table_is_not_taken_for_setup():
    assert flow.endpoint_slacks(case("setup_mixed.rpt"), "min") == pytest.approx({"sel[1]": 0.9})


def test_worst_of_positive_slacks():
    assert flow.worst_slack({"a": 2.5, "b": 0.75, "c": 1.0}) == (0.75, "b")
    assert flow.worst_slack({"c": 1.0, "b": 0.75, "a": 2.5}) == (0.75, "b")


# routed decoder, as logged by flow/timing.tcl

def test_routed_setup_log():
    text = case("timing_slow.log")
    slacks = flow.endpoint_slacks(text, "max")
    ports = flow.output_ports(text)
    assert len(ports) == 32 and len(slacks) == 32
    flow.check_coverage(slacks, ports)
    assert flow.worst_slack(slacks) == (pytest.approx(9.8667), "sel_n[8]")
    assert flow.unannotated_drivers(text) == 0
    assert flow.antenna_violations(text) == 0


def test_routed_hold_log():
    text = case("timing_fast.log")
    slacks = flow.endpoint_slacks(text, "min")
    flow.check_coverage(slacks, flow.output_ports(text))
    assert flow.worst_slack(slacks) == (pytest.approx(0.3873), "sel[8]")


def test_untimed_output_fails():
    text = case("timing_slow.log")
    slacks = flow.endpoint_slacks(text, "max")
    del slacks["sel_n[3]"]
    with pytest.raises(FlowReportError, match="sel_n\\[3\\]"):
        flow.check_coverage(slacks, flow.output_ports(text))


def test_violated_rounding_to_zero_stays_negative():
    text = case("hold_mixed.rpt").replace(
        "0.2000    0.0500   -0.1500 (VIOLATED)", "0.0000   -0.0000   -0.0000 (VIOLATED)")
    assert flow.worst_slack(flow.endpoint_slacks(text, "min"))[0] < 0


# timing reports that must not give a figure

@pytest.mark.parametrize("name", ["no_paths.rpt", "slack_not_difference.rpt", "truncated_row.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(FlowReportError):
        flow.endpoint_slacks(case(name), "max")


def test_report_without_table_fails():
    with pytest.raises(FlowReportError):
        flow.endpoint_slacks(case("hold_mixed.rpt"), "max")
    with pytest.raises(FlowReportError):
        flow.endpoint_slacks("", "min")


def test_met_with_negative_slack_fails():
    text = case("setup_mixed.rpt").replace("-0.4500 (VIOLATED)", "-0.4500 (MET)")
    with pytest.raises(FlowReportError):
        flow.endpoint_slacks(text, "max")


def test_log_without_ports_or_annotation_fails():
    with pytest.raises(FlowReportError):
        flow.output_ports(case("setup_mixed.rpt"))
    with pytest.raises(FlowReportError):
        flow.unannotated_drivers(case("setup_mixed.rpt"))
    with pytest.raises(FlowReportError):
        flow.antenna_violations(case("timing_fast.log"))


def test_counts_in_logs():
    text = "Found 2 unannotated drivers.\nFound 1 partially unannotated drivers.\n"
    assert flow.unannotated_drivers(text) == 3
    assert flow.antenna_violations("[INFO ANT-0002] Found 3 net violations.\n") == 3
    with pytest.raises(FlowReportError):
        flow.antenna_violations("[INFO ANT-0002] Found 3 net violations.\n" * 2)


# detailed-route DRC

@pytest.mark.parametrize("name, count", [
    ("route_drc_5.rpt", 5), ("route_drc_1.rpt", 1), ("route_drc_clean.rpt", 0)])
def test_drc_count(name, count):
    assert flow.route_drc_count(case(name)) == count


@pytest.mark.parametrize("name", ["route_drc_garbled.rpt", "route_drc_cut.rpt"])
def test_garbled_drc_report_fails(name):
    with pytest.raises(FlowReportError):
        flow.route_drc_count(case(name))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowReportError):
        flow.require_file(tmp_path / "5_route_drc.rpt", "detailed-route DRC report")
    assert flow.require_file(CASES / "route_drc_clean.rpt", "report") == CASES / "route_drc_clean.rpt"


# ORFS print-NAME output

def test_make_variables():
    text = "RESULTS_DIR: /w/results\nSLOW_LIB_FILES: /a/ss.lib\nmake: Leaving directory\n"
    values = flow.make_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert values == {"RESULTS_DIR": ["/w/results"], "SLOW_LIB_FILES": ["/a/ss.lib"]}
    with pytest.raises(FlowReportError):
        flow.make_variables("RESULTS_DIR: /w/results\nSLOW_LIB_FILES: \n", ["RESULTS_DIR", "SLOW_LIB_FILES"])
