import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "calibration_activity")
sys.path.insert(0, os.path.join(ROOT, "tools"))

from calibration_activity import cases, smallest_swing  # noqa: E402
from calibration_activity_table import (TableError, corner_file, document, every_corner_swing,  # noqa: E402
                                        main, read_activity)
from measure import MeasureError  # noqa: E402


def tables(*corners):
    return {corner: read_activity(corner_file(os.path.join(CASES, "good"), corner)) for corner in corners}


def test_smallest_swing_needs_every_larger_amplitude_done():
    results = [(0.3, False), (0.45, True), (0.5, True), (0.85, True)]
    assert smallest_swing(results) == 0.45
    assert smallest_swing(list(reversed(results))) == 0.45
    # a gap above a completing amplitude moves the answer up
    assert smallest_swing([(0.2, True), (0.3, False), (0.5, True), (0.85, True)]) == 0.5
    assert smallest_swing([(0.5, True), (0.85, False)]) is None


def test_smallest_swing_of_nothing_fails():
    with pytest.raises(MeasureError):
        smallest_swing([])


def test_cases_end_with_the_static_input():
    runs = cases()
    assert runs[-1] == ("static", 0.0, 0.3)
    assert [amplitude for kind, amplitude, _ in runs if kind == "tone"][-1] == 0.85


def test_read_activity_keeps_types_and_order():
    rows = tables("tt")["tt"]
    assert [row["amplitude_v"] for row in rows] == [0.3, 0.45, 0.85, 0.0]
    assert rows[1]["done"] == 1 and rows[1]["conversions"] == 5463 and rows[1]["code_c256"] == 9
    assert rows[3]["input"] == "static" and rows[3]["level_v"] == 0.3


def test_garbled_or_missing_activity_fails():
    with pytest.raises(TableError):
        read_activity(corner_file(os.path.join(CASES, "garbled"), "tt"))
    with pytest.raises(TableError):
        corner_file(os.path.join(CASES, "good"), "ss_cold")
    assert main(["--runs", os.path.join(CASES, "good"), "--corners", "tt", "ss_cold", "--commit", "abc"]) == 1


def test_every_corner_swing_is_the_worst_corner_in_either_order():
    both = tables("tt", "ff_hot")
    # tt completes from 0.45 V, ff_hot only at 0.85 V
    assert every_corner_swing(both) == 0.85
    assert every_corner_swing({"ff_hot": both["ff_hot"], "tt": both["tt"]}) == 0.85
    assert every_corner_swing({"tt": both["tt"]}) == 0.45


def test_document_lists_failures_and_the_run():
    text = " ".join(document(tables("tt", "ff_hot"), "abc1234", 60000).split())
    assert "commit abc1234" in text
    assert "from a swing of 0.85 V" in text
    assert "4 of 8 runs did not complete" in text
    assert "never (1, 3, 0)" in text
    assert "5,463 (2, 4, 9)" in text
    assert "nominal, without a mismatch draw" in text


def test_corners_with_other_inputs_fail():
    both = tables("tt", "ff_hot")
    both["ff_hot"] = both["ff_hot"][:-1]
    with pytest.raises(TableError):
        document(both, "abc1234", 60000)
