import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

from measure import (MeasureError, average, best_fit, bits_to_code, crossings, environment, fit_error,  # noqa: E402
                     read_wrdata, settle_time, smallest)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_fit_error_known_answer():
    inputs = np.linspace(-0.9, 0.9, 16)
    codes = 512 + inputs / 1.7578125e-3
    codes[5] += 1.5
    error = fit_error(inputs, codes)
    # the outlier pulls the line by 1.5/16 at its own point
    assert error == pytest.approx(1.5 * (1 - 1 / 16 - (inputs[5] ** 2) / np.sum(inputs ** 2)), rel=1e-6)


def test_fit_slope_sign_and_scale():
    inputs = np.linspace(-0.9, 0.9, 16)
    slope, offset = best_fit(inputs, 512 + inputs / 1.7578125e-3)
    assert slope == pytest.approx(1 / 1.7578125e-3, rel=1e-9)
    assert offset == pytest.approx(512, abs=1e-9)
    slope, _ = best_fit(inputs, 512 - inputs / 1.7578125e-3)
    assert slope < 0


def test_fit_error_catches_factor_of_two():
    inputs = np.linspace(-0.9, 0.9, 16)
    codes = 512 + inputs / 1.7578125e-3
    codes[:8] = 512 + inputs[:8] / (2 * 1.7578125e-3)
    assert fit_error(inputs, codes) > 50


def test_fit_rejects_bad_input():
    with pytest.raises(MeasureError):
        best_fit([0.1, 0.2], [1, 2])
    with pytest.raises(MeasureError):
        best_fit([0.1, 0.1, 0.1], [1, 2, 3])
    with pytest.raises(MeasureError):
        best_fit([0.1, 0.2, 0.3], [1, 2])


def test_crossings_edges_and_direction():
    time = np.linspace(0, 10e-9, 1001)
    signal = np.where((time > 2e-9) & (time < 6e-9), 1.2, 0.0)
    rising = crossings(time, signal, 0.6, rising=True)
    falling = crossings(time, signal, 0.6, rising=False)
    assert rising == pytest.approx([2.005e-9], abs=1e-11)
    assert falling == pytest.approx([5.995e-9], abs=1e-11)


def test_bits_to_code_order_and_undecided():
    assert bits_to_code([1.2, 0.0, 0.0, 1.2], 0.6) == 0b1001
    assert bits_to_code([0.0, 1.2, 1.2, 0.0], 0.6) == 0b0110
    with pytest.raises(MeasureError):
        bits_to_code([1.2, 0.6], 0.6)


def test_smallest_in_both_orders():
    assert smallest([80e-9, 77e-9]) == 77e-9
    assert smallest([77e-9, 80e-9]) == 77e-9
    with pytest.raises(MeasureError):
        smallest([])


def test_fit_error_takes_largest_outlier_of_either_sign_in_both_orders():
    inputs = np.linspace(-0.9, 0.9, 16)
    ideal = 512 + inputs / 1.7578125e-3
    first = ideal.copy()
    first[3] += 2.0
    first[12] -= 1.0
    second = ideal.copy()
    second[3] -= 1.0
    second[12] += 2.0
    assert fit_error(inputs, first) > 1.5
    assert fit_error(inputs, second) > 1.5
    assert fit_error(inputs, first) == pytest.approx(fit_error(inputs, -first + 2 * ideal), rel=1e-9)


def test_settle_time_known_answer():
    time = np.linspace(0, 100e-9, 10001)
    signal = np.exp(-time / 10e-9)
    # |exp(-t/tau) - exp(-10)| > 1e-3 until t = tau * ln(1 / (1e-3 + exp(-10)))
    expected = 10e-9 * np.log(1 / (1e-3 + np.exp(-10)))
    assert settle_time(time, signal, 0, 100e-9, 1e-3) == pytest.approx(expected, abs=2e-11)


def test_read_wrdata_good_and_garbled(tmp_path):
    data = read_wrdata(os.path.join(CASES, "wrdata_good.dat"), ["clk", "eoc"])
    assert list(data["clk"]) == [0.0, 1.2, 1.2]
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, "wrdata_garbled.dat"), ["clk", "eoc"])
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, "wrdata_good.dat"), ["clk", "valid"])
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "missing.dat"), ["clk"])


def test_average_known_answer():
    time = np.linspace(0, 10e-9, 101)
    ramp = time / 10e-9
    assert average(time, ramp, 0, 10e-9) == pytest.approx(0.5, rel=1e-9)
    assert average(time, ramp, 5e-9, 10e-9) == pytest.approx(0.75, rel=1e-9)
    assert average(time, -ramp, 0, 10e-9) == pytest.approx(-0.5, rel=1e-9)
    with pytest.raises(MeasureError):
        average(time, ramp, 5e-9, 2e-9)
    with pytest.raises(MeasureError):
        average(time, ramp, 0, 20e-9)


def test_environment_must_be_set(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    assert environment("SIGNOFF_VDD") == pytest.approx(1.14)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError):
        environment("SIGNOFF_VDD")
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(MeasureError):
        environment("SIGNOFF_VDD")
