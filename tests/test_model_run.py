import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from measure import MeasureError  # noqa: E402
from model_run import calibration, dc_codes, learned, record  # noqa: E402


def lines(text):
    return [line.split() for line in text.strip().splitlines()]


def test_record_in_order():
    assert record(lines("code 1 600\ncode 0 512\ncode 2 420"), 3) == [512, 600, 420]


@pytest.mark.parametrize("text", ["code 0 512\ncode 1 none\ncode 2 420", "code 0 512\ncode 2 420",
                                  "code 0 512\ncode 1 6x0\ncode 2 420"])
def test_record_with_a_dropped_or_garbled_conversion_fails(text):
    with pytest.raises(MeasureError):
        record(lines(text), 3)


def test_calibration_done_and_timeout():
    assert calibration(lines("learned 0 0 0 0\ndone 5962\nend")) == (True, 5962)
    assert calibration(lines("timeout 40000\nend")) == (False, 40000)
    with pytest.raises(MeasureError):
        calibration(lines("learned 0 0 0 0\nend"))


def test_learned_codes_keep_their_signs():
    rows = learned(lines("learned 0 0 0 0\nlearned 110 1 0 0\nlearned 4370 2 4 -3"))
    assert rows[-1] == (4370, 2, 4, -3)


def test_dc_codes_follow_the_inputs():
    text = "dc 0 -0.850000 29\ndc 1 0.850000 994"
    assert dc_codes(lines(text), [-0.85, 0.85]) == [29, 994]
    with pytest.raises(MeasureError):
        dc_codes(lines(text), [0.85, -0.85])
    with pytest.raises(MeasureError):
        dc_codes(lines("dc 0 -0.850000 none\ndc 1 0.850000 994"), [-0.85, 0.85])
    with pytest.raises(MeasureError):
        dc_codes(lines(text), [-0.85, 0.85, 0.0])


def test_seed_follows_the_bench(monkeypatch):
    from model_run import seed
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert seed() == 7
    monkeypatch.delenv("SIGNOFF_SEED")
    assert seed() == 1
    monkeypatch.setenv("SIGNOFF_SEED", "7x")
    with pytest.raises(ValueError):
        seed()
