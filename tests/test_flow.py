import pathlib

import pytest

from heimux import flow_reports as reports
from heimux.bench import BenchError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def slacks(text, check):
    found = reports.sections(text)
    return {corner: reports.path_slack(reports.section(found, f"{check} {corner}")) for corner in ("slow", "fast")}


def test_slack_of_each_corner():
    assert slacks(case("timing.rpt"), "setup") == {"slow": pytest.approx(185.985), "fast": pytest.approx(652.264)}
    assert slacks(case("timing.rpt"), "hold") == {"slow": pytest.approx(30.499), "fast": pytest.approx(28.195)}


def test_violated_slack_keeps_its_sign():
    assert slacks(case("timing_violated.rpt"), "setup")["fast"] == pytest.approx(-41.25)
    assert slacks(case("timing_violated.rpt"), "hold")["slow"] == pytest.approx(-7.5)


def test_worst_corner_in_either_report():
    assert reports.worst(slacks(case("timing.rpt"), "setup")) == ("slow", pytest.approx(185.985))
    assert reports.worst(slacks(case("timing.rpt"), "hold")) == ("fast", pytest.approx(28.195))
    assert reports.worst(slacks(case("timing_violated.rpt"), "setup")) == ("fast", pytest.approx(-41.25))
    assert reports.worst(slacks(case("timing_violated.rpt"), "hold")) == ("slow", pytest.approx(-7.5))


@pytest.mark.parametrize("values", [{"slow": 12.0, "fast": -3.0}, {"fast": -3.0, "slow": 12.0}])
def test_worst_of_two_corners_in_both_orders(values):
    assert reports.worst(values) == ("fast", -3.0)


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        reports.worst({})


def test_power_total_in_watts():
    power = reports.total_power_w(reports.section(reports.sections(case("timing.rpt")), "power typical"))
    assert power == pytest.approx(3.523732e-4, rel=1e-6)


def test_garbled_slack_fails():
    found = reports.sections(case("timing_garbled.rpt"))
    with pytest.raises(BenchError, match="one path slack for each path"):
        reports.path_slack(reports.section(found, "setup fast"))


def test_truncated_timing_report_fails():
    with pytest.raises(BenchError, match="cut short"):
        reports.sections(case("timing_truncated.rpt"))


def test_missing_section_fails():
    found = reports.sections(case("timing.rpt").replace("== hold fast", "== hold typical"))
    with pytest.raises(BenchError, match="hold fast"):
        reports.section(found, "hold fast")


def test_no_path_fails():
    with pytest.raises(BenchError, match="no constrained path"):
        reports.path_slack("No paths found.\n")


def test_power_row_that_does_not_add_up_fails():
    text = case("timing.rpt").replace("3.523732e-04 100.0%", "7.047464e-04 100.0%")
    with pytest.raises(BenchError, match="sum"):
        reports.total_power_w(reports.section(reports.sections(text), "power typical"))


def test_power_row_garbled_fails():
    text = case("timing.rpt").replace("1.392415e-04 1.771534e-07", "1.392415e-04 n/a")
    with pytest.raises(BenchError, match="power report"):
        reports.total_power_w(reports.section(reports.sections(text), "power typical"))


def test_clean_route():
    assert reports.route_violations(case("route.log")) == (0, 0)


def test_route_violations_after_the_last_pass():
    assert reports.route_violations(case("route_violations.log")) == (3, 2)


def test_truncated_route_log_fails():
    with pytest.raises(BenchError, match="cut short"):
        reports.route_violations(case("route_truncated.log"))


def test_route_log_without_completion_fails():
    text = case("route.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(BenchError, match="routing complete"):
        reports.route_violations(text)


def test_cells_and_area():
    usage = reports.cell_usage(case("final.log"))
    assert usage["Total"] == (4772, pytest.approx(554.32))
    assert reports.logic_cells(usage) == 4772 - 2689 - 174
    assert reports.design_area(case("final.log")) == (247.0, 45.0)


def test_truncated_cell_usage_fails():
    with pytest.raises(BenchError, match="Total"):
        reports.cell_usage(case("final_truncated.log"))


def test_missing_design_area_fails():
    with pytest.raises(BenchError, match="design area"):
        reports.design_area(case("final_truncated.log"))


def test_derates_of_the_final_sdc():
    assert reports.derates(case("final.sdc")) == (pytest.approx(0.95), pytest.approx(1.05))


def test_sdc_without_late_derate_fails():
    text = case("final.sdc").replace("set_timing_derate -late 1.0500\n", "")
    with pytest.raises(BenchError, match="derate"):
        reports.derates(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(BenchError, match="missing report"):
        reports.read(tmp_path / "6_report.log")


def test_clock_period_of_the_final_sdc():
    assert reports.clock_period(case("final.sdc"), "ckref") == pytest.approx(2500.0)


def test_sdc_without_the_clock_fails():
    with pytest.raises(BenchError, match="ckref"):
        reports.clock_period(case("final.sdc").replace("-name ckref", "-name refclk"), "ckref")


def test_worst_of_two_path_groups_in_both_orders():
    found = reports.sections(case("timing.rpt"))
    clock = reports.section(found, "setup slow")
    recovery = clock.replace("185.985   slack (MET)", "1993.407   slack (MET)").replace(
        "Path Group: ckref", "Path Group: asynchronous")
    assert reports.path_slack(clock + "\n" + recovery) == pytest.approx(185.985)
    assert reports.path_slack(recovery + "\n" + clock) == pytest.approx(185.985)
    violated = clock.replace("185.985   slack (MET)", "-12.500   slack (VIOLATED)")
    assert reports.path_slack(recovery + "\n" + violated) == pytest.approx(-12.5)


def test_slack_line_without_its_path_fails():
    found = reports.sections(case("timing.rpt"))
    clock = reports.section(found, "setup slow")
    with pytest.raises(BenchError, match="one path slack for each path"):
        reports.path_slack(clock + "\n         10.000   slack (MET)\n")
