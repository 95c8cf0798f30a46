import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "model")
sys.path.insert(0, os.path.join(ROOT, "tools"))

from measure import MeasureError  # noqa: E402
from model_parameters import (BANKS, ORDER, SUB_BITS, agreement_parameters, cubic, held_values,  # noqa: E402
                              timing, whole_parasitic, write_parameters)
from spice_run import figures  # noqa: E402


def test_figures_reads_each_name_once():
    found = figures(os.path.join(CASES, "figures.log"), ["offset_mv", "offset_first_mv", "tdec_ns", "tdec_first_ns"])
    assert found == {"offset_mv": -1.1958802, "offset_first_mv": -1.2955325, "tdec_ns": 0.9168,
                     "tdec_first_ns": 1.2553}


def test_figures_fails_on_a_missing_name():
    with pytest.raises(MeasureError):
        figures(os.path.join(CASES, "figures.log"), ["offset_mv", "noise_mv"])


def test_figures_fails_on_two_different_values():
    with pytest.raises(MeasureError):
        figures(os.path.join(CASES, "twice.log"), ["noise_mv"])


def test_figures_fails_on_a_missing_log():
    with pytest.raises(MeasureError):
        figures(os.path.join(CASES, "missing.log"), ["noise_mv"])


def held_log(path, points=32, garble=None):
    lines = ["unit_ff = 4.2000000000e+00"]
    for k in range(points):
        x = 0.425 * math.sin(2 * math.pi * 15 * k / 32 + 0.5)
        held_p = 0.45 - 0.006 + 0.999 * x - 0.0005 * x**2 - 0.0002 * x**3
        held_n = 0.45 - 0.005 - 0.998 * x - 0.0004 * x**2 + 0.0001 * x**3
        lines.append(f"held {k} {0.45 + x:.9f} {held_p:.9f} {0.45 - x:.9f} {held_n:.9f}")
        # ngspice echoes each measure too, and those lines must be skipped
        lines.append(f"held_p              =  {held_p:.6e}")
    if garble is not None:
        lines.insert(garble, "held 9 0.45 garbled 0.45 0.45")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_cubic_of_held_values_per_side(tmp_path):
    held = held_values(held_log(tmp_path / "held.log"))
    assert held["unit_ff"] == 4.2
    assert cubic(held["vin_p"], held["held_p"]) == pytest.approx([-0.006, 0.999, -0.0005, -0.0002], abs=1e-6)
    assert cubic(held["vin_n"], held["held_n"]) == pytest.approx([-0.005, 0.998, -0.0004, -0.0001], abs=1e-6)


def test_held_values_fail_on_a_garbled_line(tmp_path):
    with pytest.raises(MeasureError):
        held_values(held_log(tmp_path / "held.log", garble=7))


def test_held_values_fail_on_a_short_record(tmp_path):
    with pytest.raises(MeasureError):
        held_values(held_log(tmp_path / "held.log", points=8))


def test_cubic_fails_on_a_flat_source():
    with pytest.raises(MeasureError):
        cubic(np.full(20, 0.45), np.full(20, 0.44))


DELAY = {"cycle_ns": 7.0, "first_ns": 5.5, "td_short_ns": 5.0, "td_long_ns": 9.0,
         "t_first": 20e-9, "t_valid1": 21.2e-9}


@pytest.mark.parametrize("last, first", [(0.9, 1.3), (1.3, 0.9)])
def test_timing_takes_the_slower_decision(last, first):
    result = timing({"tdec_ns": last, "tdec_first_ns": first}, DELAY)
    # the stand-in decided in 1.2 ns, so valid stays high 7.0 - 5.0 - 1.2 = 0.8 ns
    assert result["decision_ns"] == pytest.approx(1.3)
    assert result["valid_high_ns"] == pytest.approx(0.8)
    assert result["bit_cycle_ns"] == pytest.approx(1.3 + 0.8 + 5.0)
    assert result["cal_cycle_ns"] == pytest.approx(1.3 + 0.8 + 9.0)
    assert result["first_ns"] == 5.5


def test_timing_out_of_order_fails():
    with pytest.raises(MeasureError):
        timing({"tdec_ns": 1.0, "tdec_first_ns": 1.0}, dict(DELAY, t_valid1=19e-9))


def nominal_weights(cp=14.75):
    weights = {}
    for side in ("p", "n"):
        for k, bank in enumerate(BANKS):
            weights[f"weight_{bank}_{side}_lsb"] = 2.0 * 2 ** (k if k < 5 else k - 1)
        for bit in range(SUB_BITS):
            weights[f"sub{bit}_{side}_lsb"] = 0.5 * 2 ** (bit % 4)
        weights[f"cp_{side}_cu"] = cp
    return weights


def test_whole_parasitic_adds_the_converter_in_cu():
    # 527 + 11.25 + 14.75 = 553 Cu in 2765 fF is 5 fF a Cu, and 25 fF more is 5 Cu
    plate = {"alone_p_ff": 2765.0, "alone_n_ff": 2765.0, "added_p_ff": 25.0, "added_n_ff": 10.0}
    parasitic, unit = whole_parasitic(nominal_weights(), plate)
    assert parasitic == pytest.approx([19.75, 16.75])
    assert unit == pytest.approx(5.0)


def test_whole_parasitic_rejects_a_negative_addition():
    plate = {"alone_p_ff": 2765.0, "alone_n_ff": 2765.0, "added_p_ff": -1.0, "added_n_ff": 10.0}
    with pytest.raises(MeasureError):
        whole_parasitic(nominal_weights(), plate)


def agreement_results(ratio, offset_mv=0.0):
    plate = {"alone_p_ff": 2765.0, "alone_n_ff": 2765.0, "added_p_ff": 25.0, "added_n_ff": 25.0}
    return {"cdac_weights": nominal_weights(), "top_plate": plate,
            "hold_gain": {"hold_ratio": ratio, "hold_offset_mv": offset_mv}}


def test_agreement_parameters_are_complete_and_quiet(tmp_path):
    values = agreement_parameters(agreement_results(0.9), 0.9, 27)
    assert values["cap_p_9"] == 256.0 and values["cap_n_0"] == 1.0 and values["cap_p_4"] == 16.0
    assert values["step_p_4"] == 0.25 and values["step_n_11"] == 2.0
    assert values["noise_mv"] == 0 and values["offset_first_mv"] == 0 and values["sampling_noise"] == 0
    path = tmp_path / "parameters.txt"
    write_parameters(path, values)
    names = [line.split()[0] for line in path.read_text().splitlines()]
    assert names == ORDER


def test_write_parameters_fails_on_a_missing_name(tmp_path):
    with pytest.raises(MeasureError):
        write_parameters(tmp_path / "parameters.txt", {"vref": 0.9})


def test_agreement_hold_gain_against_the_model_capacitances():
    # 448 Cu of charged banks and 19.75 Cu of parasitic sample, out of 527 + 11.25 + 19.75 Cu
    ratio = (448 + 19.75) / (527 + 11.25 + 19.75)
    values = agreement_parameters(agreement_results(0.99 * ratio, offset_mv=2.0), 0.9, 27)
    assert values["hold_p_1"] == pytest.approx(0.99) and values["hold_n_1"] == pytest.approx(0.99)
    # 2 mV of held difference is 2 mV / ratio at the input, half on each side with opposite signs
    assert values["hold_p_0"] == pytest.approx(1e-3 / ratio)
    assert values["hold_n_0"] == pytest.approx(-1e-3 / ratio)


def test_agreement_hold_gain_out_of_reach_fails():
    with pytest.raises(MeasureError):
        agreement_parameters(agreement_results(0.5), 0.9, 27)
