import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

from adc_input_free import COLUMNS, measure  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

VDD = 1.2
PERIOD = 200e-9
STEP = 0.05e-9


def waveforms(d12_for=None, forced=(1, 0, 1, 0), cycles=13, equalize_late=0.0, eoc_at=None):
    """Eight sampling edges; conversions 2, 3, 5 and 6 flip with d12 set by d12_for(index, d1)."""
    time = np.arange(0, 100e-9 + 8 * PERIOD + 20e-9, STEP)
    data = {name: np.zeros_like(time) for name in COLUMNS}
    data["time"] = time
    edges = 100e-9 + PERIOD * np.arange(8)
    for edge in edges:
        data["clk"][(time >= edge) & (time < edge + PERIOD / 2)] = VDD
    for slot, index in enumerate((2, 3, 5, 6)):
        edge = edges[index]
        first = forced[slot]
        data["busy"][(time >= edge) & (time < edge + 130e-9)] = VDD
        data["equalize"][(time >= edge + 140e-9 + equalize_late) & (time < edge + 195e-9)] = VDD
        data["dp9"][(time >= edge + 11e-9) & (time < edge + 130e-9)] = VDD * first
        for cycle in range(cycles):
            rise = edge + 10e-9 + 8e-9 * cycle
            data["valid"][(time >= rise) & (time < rise + 1e-9)] = VDD
            bit = cycle % 2
            if cycle == cycles - 1 and d12_for is not None:
                bit = d12_for(index, first)
            data["comp"][(time >= rise - 0.5e-9) & (time < rise + 7e-9)] = VDD * bit
    if eoc_at is not None:
        data["eoc"][time >= eoc_at] = VDD
    return data


def shows_error(index, first):
    return first if index in (2, 3) else 1 - first


def test_every_flip_shows_the_error():
    errors, margins = measure(waveforms(shows_error), VDD)
    assert errors == []
    assert min(margins) == pytest.approx(PERIOD - 10e-9 - 8e-9 * 12, abs=0.2e-9)


def test_forced_d1_of_either_value():
    errors, _ = measure(waveforms(shows_error, forced=(0, 1, 0, 1)), VDD)
    assert errors == []


def test_swapped_sign_fails_every_conversion():
    errors, _ = measure(waveforms(lambda index, first: 1 - shows_error(index, first)), VDD)
    assert len(errors) == 4


def test_one_wrong_conversion_counts_once():
    def one_wrong(index, first):
        return 1 - shows_error(index, first) if index == 5 else shows_error(index, first)
    errors, _ = measure(waveforms(one_wrong), VDD)
    assert len(errors) == 1 and "conversion 5" in errors[0]


def test_conversion_without_flip_fails():
    errors, _ = measure(waveforms(shows_error, cycles=11), VDD)
    assert len(errors) == 4 and all("not a flip's" in error for error in errors)


def test_equalize_during_busy_fails():
    errors, _ = measure(waveforms(shows_error, equalize_late=-20e-9), VDD)
    assert any("equalize was high together with busy" in error for error in errors)


def test_eoc_fails():
    errors, _ = measure(waveforms(shows_error, eoc_at=1100e-9), VDD)
    assert any("eoc rose" in error for error in errors)


def test_too_few_edges_fail():
    data = waveforms(shows_error)
    keep = data["time"] < 1300e-9
    with pytest.raises(MeasureError):
        measure({name: values[keep] for name, values in data.items()}, VDD)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "adc_input_free.dat"
    path.write_text("time clk valid\n0 0 0\n1e-9 1.2 0\n")
    with pytest.raises(MeasureError):
        read_wrdata(str(path), COLUMNS)
