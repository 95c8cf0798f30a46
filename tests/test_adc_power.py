import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from adc_power import CONVERSIONS, PIECES, piece_power, report  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
PERIOD = 200e-9


def piece(supply_ua, reference_ua, flip_times, edges=CONVERSIONS + 1):
    """Clock edges from 100 ns, constant currents and calibration pulses at the given times."""
    time = np.linspace(0, 100.5e-9 + edges * PERIOD, 20001)
    clock = np.where(((time - 100e-9) % PERIOD < PERIOD / 2) & (time >= 100e-9), VDD, 0.0)
    cal = np.zeros_like(time)
    for start in flip_times:
        cal[(time >= start) & (time < start + 10e-9)] = VDD
    return {"time": time, "clk": clock, "cal_cycle": cal,
            "supply_current": np.full_like(time, -supply_ua * 1e-6),
            "reference_current": np.full_like(time, -reference_ua * 1e-6)}


def test_constant_currents_give_their_power():
    supply, reference, flips = piece_power(piece(30.0, 20.0, [450e-9]), VDD, 0.9)
    assert supply == pytest.approx(36.0, rel=1e-6)
    assert reference == pytest.approx(18.0, rel=1e-6)
    assert flips == 1


def test_flips_in_the_dropped_conversion_do_not_count():
    _, _, flips = piece_power(piece(30.0, 20.0, [150e-9]), VDD, 0.9)
    assert flips == 0


def test_a_short_run_fails():
    with pytest.raises(MeasureError):
        piece_power(piece(30.0, 20.0, [], edges=CONVERSIONS), VDD, 0.9)


def test_report_averages_pieces_and_adds_supply_and_reference(capsys):
    report([(40.0, 10.0, 1), (20.0, 30.0, 0)])
    printed = capsys.readouterr().out
    assert "supply_uw = 30" in printed
    assert "reference_uw = 20" in printed
    assert "analog_uw = 50" in printed


def test_report_without_flips_fails():
    with pytest.raises(MeasureError):
        report([(40.0, 10.0, 0), (20.0, 30.0, 0)])


def test_report_with_a_missing_piece_fails():
    with pytest.raises(MeasureError):
        report([(40.0, 10.0, 1)])
