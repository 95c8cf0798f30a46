import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from controller_timing import (ROUTED_FAST_NS, ROUTED_TYPICAL_NS, SDC, array_bound_ns,  # noqa: E402
                               array_delay_ns, bridge_parameters, corner_parameters)
from measure import MeasureError  # noqa: E402

SDC_TEXT = """
create_clock -name valid -period 5.6 -waveform {0 1.0} [get_ports valid]
set_output_delay -clock valid -max 4.1 $array_outputs
set_output_delay -clock valid -min 0 $array_outputs
"""


def midpoint_ns(parameters):
    return (parameters["ctrl_in"] + parameters["ctrl_core"] + parameters["ctrl_edge"] / 2) * 1e9


def test_the_bound_is_the_period_less_the_output_delay():
    assert array_bound_ns(SDC_TEXT) == pytest.approx(1.5)
    assert array_bound_ns(SDC_TEXT.replace("-max 4.1", "-max 3.6")) == pytest.approx(2.0)


def test_the_project_constraints_give_1p5_ns():
    with open(os.path.join(ROOT, SDC)) as handle:
        assert array_bound_ns(handle.read()) == pytest.approx(1.5)


@pytest.mark.parametrize("text", ["", SDC_TEXT.replace("valid -period", "clk -period"),
                                  SDC_TEXT.replace("-max 4.1", "-max 6.0")])
def test_missing_or_impossible_constraints_fail(text):
    with pytest.raises(MeasureError):
        array_bound_ns(text)


def test_each_process_takes_its_own_delay():
    assert array_delay_ns("ss", SDC_TEXT) == pytest.approx(1.5)
    assert array_delay_ns("tt", SDC_TEXT) == ROUTED_TYPICAL_NS
    assert array_delay_ns("ff", SDC_TEXT) == ROUTED_FAST_NS
    assert ROUTED_FAST_NS < ROUTED_TYPICAL_NS < 1.5


@pytest.mark.parametrize("process", ["ss", "tt", "ff"])
def test_the_bridges_add_up_to_the_delay(process):
    parameters = bridge_parameters(process, SDC_TEXT)
    assert midpoint_ns(parameters) == pytest.approx(array_delay_ns(process, SDC_TEXT))
    assert all(value > 0 for value in parameters.values())


def test_the_typical_split_scales_with_the_delay():
    slow = bridge_parameters("ss", SDC_TEXT)
    fast = bridge_parameters("ff", SDC_TEXT)
    assert slow["ctrl_in"] / fast["ctrl_in"] == pytest.approx(1.5 / ROUTED_FAST_NS)
    assert slow["ctrl_edge"] > fast["ctrl_edge"]


def test_an_unknown_process_fails():
    with pytest.raises(MeasureError):
        bridge_parameters("sf", SDC_TEXT)


def test_the_corner_comes_from_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert midpoint_ns(corner_parameters(ROOT)) == pytest.approx(1.5)
    monkeypatch.delenv("SIGNOFF_PROCESS")
    with pytest.raises(MeasureError):
        corner_parameters(ROOT)


def test_a_missing_constraint_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    with pytest.raises(MeasureError):
        corner_parameters(str(tmp_path))
