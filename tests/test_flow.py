from pathlib import Path

import pytest

from norcab.flow_report import (ReportError, box_area_um2, charge_per_cycle_pc, clock_period_ns, nominal_voltage_v,
                                route_violations, session_problems, total_power_uw, worst_slack_ns)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def slack_text(setup, hold, hold_first=False):
    lines = [f"worst slack max {setup}", f"worst slack min {hold}"]
    if hold_first:
        lines.reverse()
    return "\n".join([" time 1ns", " capacitance 1pF", *lines, ""])


def test_known_figures_of_a_routed_run():
    assert route_violations(case("flow_route_clean.log"), case("flow_route_clean.rpt")) == 0
    assert route_violations(case("flow_route_open.log"), case("flow_route_open.rpt")) == 40
    assert worst_slack_ns(case("flow_slow.log")) == pytest.approx(0.3207)
    assert total_power_uw(case("flow_typical.log")) == pytest.approx(5.845569)
    assert box_area_um2(case("flow_slow.log"), "core") == pytest.approx(96.0 * 94.5)
    assert box_area_um2(case("flow_slow.log"), "die") == pytest.approx(131.65 ** 2)
    assert session_problems(case("flow_typical.log")) == []


def test_worst_slack_is_the_lower_of_setup_and_hold():
    for hold_first in (False, True):
        assert worst_slack_ns(slack_text(398.5, 0.12, hold_first)) == pytest.approx(0.12)
        assert worst_slack_ns(slack_text(-1.5, 0.12, hold_first)) == pytest.approx(-1.5)
        assert worst_slack_ns(slack_text(2.0, -0.03, hold_first)) == pytest.approx(-0.03)


@pytest.mark.parametrize("text", [
    "",
    slack_text(398.5, "INF"),
    slack_text(398.5, "0.1x"),
    slack_text(398.5, 0.12).replace("worst slack min 0.12\n", ""),
    slack_text(398.5, 0.12) + "worst slack min 0.5\n",
    slack_text(398.5, 0.12).replace("1ns", "1ps"),
])
def test_garbled_slack_raises(text):
    with pytest.raises(ReportError):
        worst_slack_ns(text)


def test_garbled_power_raises():
    text = case("flow_typical.log")
    with pytest.raises(ReportError):
        total_power_uw(text.replace("Power (Watts)", "Power (mW)"))
    with pytest.raises(ReportError):
        total_power_uw(text.replace("5.845569e-06", "5.845569e-05"))
    with pytest.raises(ReportError):
        total_power_uw(text.replace("\nTotal ", "\nSum "))
    with pytest.raises(ReportError):
        total_power_uw(case("flow_slow.log"))


def test_garbled_route_records_raise():
    log, report = case("flow_route_open.log"), case("flow_route_open.rpt")
    with pytest.raises(ReportError):
        route_violations(log, report.split("violation type:", 2)[-1])
    with pytest.raises(ReportError):
        route_violations(log, "")
    with pytest.raises(ReportError):
        route_violations(log.split("[INFO DRT-0198]")[0], report)
    with pytest.raises(ReportError):
        route_violations(log.replace("Number of violations = 40.", "Number of violations = many."), report)
    with pytest.raises(ReportError):
        route_violations("", "")
    with pytest.raises(ReportError):
        box_area_um2("box core 17.76 18.9 17.76 113.4\n", "core")
    assert session_problems("worst slack max 1.0\n[WARNING STA-0366] port 'nosuch' not found.\n") != []


def test_clock_period_of_the_project_sdc():
    sdc = (Path(__file__).resolve().parents[1] / "flow" / "cal_ctrl.sdc").read_text()
    assert clock_period_ns(sdc) == pytest.approx(1000.0)
    assert clock_period_ns("create_clock -name clk -period 500 [get_ports clk]\n") == pytest.approx(500.0)


@pytest.mark.parametrize("sdc", [
    "",
    "create_clock -name clk [get_ports clk]\n",
    "create_clock -name clk -period 1k [get_ports clk]\n",
    "create_clock -name clk -period -1000 [get_ports clk]\n",
    "create_clock -name a -period 1000 [get_ports a]\ncreate_clock -name b -period 500 [get_ports b]\n",
    "# create_clock -name clk -period 1000 [get_ports clk]\n",
])
def test_garbled_clock_raises(sdc):
    with pytest.raises(ReportError):
        clock_period_ns(sdc)


def test_nominal_voltage():
    assert nominal_voltage_v("library (typ) {\n  nom_voltage : 1.2;\n  nom_temperature : 25;\n") == pytest.approx(1.2)
    for text in ("", "  nom_voltage : 1.2;\n  nom_voltage : 1.08;\n", "  nom_voltage : high;\n", "  nom_voltage : 0;\n"):
        with pytest.raises(ReportError):
            nominal_voltage_v(text)


def test_charge_per_cycle():
    # 10.53 uW over a 500 ns cycle from 1.2 V
    assert charge_per_cycle_pc(10.53, 500.0, 1.2) == pytest.approx(4.3875)
    assert charge_per_cycle_pc(10.53, 1000.0, 1.2) == pytest.approx(8.775)
    assert charge_per_cycle_pc(6.0, 1000.0, 1.2) == pytest.approx(5.0)
    for power, period, supply in ((-1.0, 1000.0, 1.2), (6.0, 0.0, 1.2), (6.0, 1000.0, -1.2)):
        with pytest.raises(ReportError):
            charge_per_cycle_pc(power, period, supply)
