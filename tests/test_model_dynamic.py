import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from measure import MeasureError  # noqa: E402
from model_dynamic import code_steps, final_codes, largest_error  # noqa: E402


def lines(text):
    return [line.split() for line in text.strip().splitlines()]


def test_largest_error_is_the_largest_magnitude_in_either_order():
    first = {"c64": 0.1, "c128": -0.62, "c256": 0.3}
    second = {"c64": 0.45, "c128": 0.2, "c256": -0.05}
    assert largest_error([first, second]) == pytest.approx(0.62)
    assert largest_error([second, first]) == pytest.approx(0.62)
    assert largest_error([second]) == pytest.approx(0.45)


def test_largest_error_of_nothing_fails():
    with pytest.raises(MeasureError):
        largest_error([])
    with pytest.raises(MeasureError):
        largest_error([{}])


def test_code_steps_in_either_order():
    assert code_steps([1, 2, 5], [1, 4, 6]) == 2
    assert code_steps([1, 4, 6], [1, 2, 5]) == 2
    assert code_steps([-3, 2, 5], [1, 2, 5]) == 4
    assert code_steps([1, 2, 5], [1, 2, 5]) == 0


def test_code_steps_needs_three_codes_each():
    with pytest.raises(MeasureError):
        code_steps([1, 2], [1, 2, 5])
    with pytest.raises(MeasureError):
        code_steps([1, 2, 5], [1, 2, 5, 0])


def test_final_codes_are_the_last_learned_line():
    text = "learned 0 0 0 0\nlearned 2274 1 2 2\nlearned 5915 1 -2 5\ndone 5915\nend"
    assert final_codes(lines(text)) == [1, -2, 5]


def test_final_codes_fail_on_a_garbled_or_missing_line():
    with pytest.raises(MeasureError):
        final_codes(lines("learned 0 0 0 0\nlearned 5915 1 x 5\nend"))
    with pytest.raises(MeasureError):
        final_codes(lines("done 5915\nend"))
