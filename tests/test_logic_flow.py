import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "logic_flow")
sys.path.insert(0, os.path.join(ROOT, "tools"))

from logic_flow import (FlowError, activity_tcl, antenna_violations, figures, read,  # noqa: E402
                        read_vcd, register_name, route_violations, scaled_spef, scoped_vcd, total_power, worst_of,
                        worst_slack)


def case(name):
    return read(os.path.join(CASES, name))


def vcd(name, scope="top/dut"):
    with open(os.path.join(CASES, name)) as handle:
        return read_vcd(handle, scope)


# timing

def test_worst_slack_reads_both_sides():
    text = case("timing_slow.log")
    assert worst_slack(text, "max") == pytest.approx(-0.6893)
    assert worst_slack(text, "min") == pytest.approx(0.3439)


def test_worst_of_picks_the_lower_corner_in_either_order():
    slow = worst_slack(case("timing_slow.log"), "max")
    fast = worst_slack(case("timing_fast.log"), "max")
    assert worst_of({"slow": slow, "fast": fast}) == pytest.approx(-0.6893)
    assert worst_of({"fast": fast, "slow": slow}) == pytest.approx(-0.6893)
    slow_hold = worst_slack(case("timing_slow.log"), "min")
    fast_hold = worst_slack(case("timing_fast.log"), "min")
    assert worst_of({"slow": slow_hold, "fast": fast_hold}) == pytest.approx(0.1159)
    assert worst_of({"fast": fast_hold, "slow": slow_hold}) == pytest.approx(0.1159)


def test_garbled_slack_fails():
    with pytest.raises(FlowError):
        worst_slack(case("timing_garbled.log"), "max")


def test_missing_report_fails():
    with pytest.raises(FlowError):
        case("no_such.log")


def test_no_corner_fails():
    with pytest.raises(FlowError):
        worst_of({})


# routing

def test_route_violations_count_the_report():
    assert route_violations(case("route_drc.rpt"), case("route.log")) == 2


def test_clean_route_has_an_empty_report():
    assert route_violations("", case("route_clean.log")) == 0


def test_route_report_and_log_must_agree():
    with pytest.raises(FlowError):
        route_violations("", case("route.log"))
    with pytest.raises(FlowError):
        route_violations(case("route_drc.rpt"), case("route_clean.log"))


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowError):
        route_violations("", case("timing_slow.log"))


def test_antennas_add_nets_and_pins():
    assert antenna_violations(case("routed.log")) == 3


def test_antennas_need_both_lines():
    with pytest.raises(FlowError):
        antenna_violations(case("routed_garbled.log"))


def test_figures_and_power():
    found = figures(case("routed.log"), ["unrouted_nets", "cells", "cell_area_um2"])
    assert found == {"unrouted_nets": 0, "cells": 1204, "cell_area_um2": pytest.approx(16327.8)}
    assert total_power(case("routed.log")) == pytest.approx(3.3112e-4)


def test_garbled_figures_and_power_fail():
    with pytest.raises(FlowError):
        figures(case("routed_garbled.log"), ["cells"])
    with pytest.raises(FlowError):
        figures(case("routed_garbled.log"), ["cell_area_um2"])
    with pytest.raises(FlowError):
        total_power(case("routed_garbled.log"))


# activity

def test_vcd_rates_and_duties():
    window, activity = vcd("activity_vcd.txt")
    assert window == pytest.approx(4e-7)
    assert activity["clk"] == pytest.approx((1e7, 0.5))
    assert activity["valid"] == pytest.approx((1e7, 0.125))
    assert activity["position[0]"] == pytest.approx((7.5e6, 0.5))
    assert activity["position[1]"] == pytest.approx((2.5e6, 0.5))
    assert activity["position[2]"] == pytest.approx((0.0, 0.0))
    assert activity["cal.done[0]"] == pytest.approx((2.5e6, 0.5))
    assert activity["cal.done[1]"] == pytest.approx((0.0, 0.0))
    assert "level" not in activity


def test_vcd_outside_the_scope_fails():
    with pytest.raises(FlowError):
        vcd("activity_vcd.txt", scope="top/nodut")


def test_garbled_vcd_fails():
    with pytest.raises(FlowError):
        vcd("activity_vcd_garbled.txt")


def test_scoped_vcd_keeps_the_scope_and_drops_reals():
    with open(os.path.join(CASES, "activity_vcd.txt")) as handle:
        text = scoped_vcd(handle, "top/dut")
    assert "level" not in text and "r0.5" not in text
    assert "$var wire 2 % done [1:0] $end" in text
    assert text.count("$scope") == text.count("$upscope") == 3
    window, activity = read_vcd(text.splitlines(True), "top/dut")
    assert (window, activity) == vcd("activity_vcd.txt")


def test_scoped_vcd_outside_the_scope_or_garbled_fails():
    with open(os.path.join(CASES, "activity_vcd.txt")) as handle:
        with pytest.raises(FlowError):
            scoped_vcd(handle, "top/nodut")
    with open(os.path.join(CASES, "activity_vcd_garbled.txt")) as handle:
        with pytest.raises(FlowError):
            scoped_vcd(handle, "top/dut")


def test_register_names():
    assert register_name("cal.learned[7]$_DFFE_PP0P_") == "cal.learned[7]"
    assert register_name("\\position[3]$_DFF_NP0_") == "position[3]"
    assert register_name("_1220_") is None


def test_activity_tcl_sets_clocks_and_registers():
    window, activity = vcd("activity_vcd.txt")
    registers = [("position[0]$_DFFE_PP0P_", "Q"), ("cal.done[0]$_DFF_PP0_", "Q"), ("_1220_", "Y")]
    tcl, matched = activity_tcl(activity, window, registers)
    assert matched == 2
    assert "create_clock -name clk -period 200 -waveform {0 100} [get_ports clk]" in tcl
    assert "create_clock -name valid -period 200 -waveform {0 25} [get_ports valid]" in tcl
    assert "get_pins {position\\[0\\]$_DFFE_PP0P_/Q}] -density 0.0075 -duty 0.5" in tcl
    assert "cal.done\\[0\\]$_DFF_PP0_/Q" in tcl


def test_activity_without_a_clock_fails():
    window, activity = vcd("activity_vcd.txt")
    del activity["valid"]
    with pytest.raises(FlowError):
        activity_tcl(activity, window, [])


# parasitics

def test_spef_scales_caps_and_resistances_only():
    text = scaled_spef(case("final_spef.txt"), 1.11)
    lines = text.splitlines()
    assert "*D_NET *1 0.000222" in lines
    assert "2 *6:Y 8.88e-05" in lines
    assert "3 *5:D *2:1 2.22e-05" in lines
    assert "1 *6:Y *5:D 44.4" in lines
    assert "1 comp *7:A 11.1" in lines
    assert "*I *5:D I *D sg13g2_dfrbpq_1" in lines
    assert "*C_UNIT 1 PF" in lines
    lower = scaled_spef(case("final_spef.txt"), 0.89).splitlines()
    assert "*D_NET *2 0.00089" in lower


def test_garbled_spef_fails():
    with pytest.raises(FlowError):
        scaled_spef(case("final_spef_garbled.txt"), 1.11)
    with pytest.raises(FlowError):
        scaled_spef("*SPEF\n", 1.11)
