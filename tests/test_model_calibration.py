import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from model_calibration import applied_codes, weight_errors  # noqa: E402
from model_parameters import BANKS, SUB_BITS  # noqa: E402


def nominal():
    values = {}
    for side in ("p", "n"):
        for k in range(len(BANKS)):
            values[f"cap_{side}_{k}"] = 2.0 ** (k if k < 5 else k - 1)
        for bit in range(SUB_BITS):
            values[f"step_{side}_{bit}"] = 0.25 * 2 ** (bit % 4)
    return values


def test_binary_array_has_no_error():
    assert weight_errors(nominal(), [0, 0, 0]) == pytest.approx({"c64": 0, "c128": 0, "c256": 0})


def test_a_large_c256_and_its_code():
    values = nominal()
    values["cap_p_9"] += 1.5
    values["cap_n_9"] += 1.5
    # 1.5 Cu is 3 LSB; six quarter-unit steps on the other side take it back out
    assert weight_errors(values, [0, 0, 0])["c256"] == pytest.approx(3.0)
    assert weight_errors(values, [0, 0, -6])["c256"] == pytest.approx(0.0)
    assert weight_errors(values, [0, 0, 6])["c256"] == pytest.approx(6.0)


def test_a_lower_weight_moves_the_ones_above():
    values = nominal()
    values["cap_p_7"] += 0.5
    errors = weight_errors(values, [0, 0, 0])
    # one side only, so half of 1 LSB in the mean of the two sides
    assert errors["c64"] == pytest.approx(0.5)
    assert errors["c128"] == pytest.approx(-0.5)
    assert errors["c256"] == pytest.approx(-0.5)


def test_negative_code_uses_the_other_side():
    values = nominal()
    values["step_n_8"] = 0.5
    assert weight_errors(values, [0, 0, -1])["c256"] == pytest.approx(-(0.25 + 0.5))


def test_injection_adds_to_its_weight_and_saturates():
    assert applied_codes([1, 2, 3], 2, 6) == [1, 2, 9]
    assert applied_codes([1, 2, 12], 2, 6) == [1, 2, 15]
    assert applied_codes([1, -14, 3], 1, -8) == [1, -15, 3]
