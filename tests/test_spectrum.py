import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

from measure import MeasureError  # noqa: E402
from spectrum import read_record, tone_figures, write_spectrum  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "spectrum")
POINTS = 1024


def sine(amplitude, cycles, phase=0.3):
    k = np.arange(POINTS)
    return amplitude * np.sin(2 * np.pi * cycles * k / POINTS + phase)


def test_tone_with_one_harmonic():
    codes = 512 + sine(400, 101) + sine(4, 303, 1.1)
    figures = tone_figures(codes, 101)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["signal_dbfs"] == pytest.approx(20 * math.log10(400 / 512), abs=0.01)
    assert figures["enob_bits"] == pytest.approx((40.0 - 1.76) / 6.02, abs=0.01)
    assert figures["spur_bin"] == 303


@pytest.mark.parametrize("larger, smaller", [(303, 50), (50, 303)])
def test_worst_spur_in_either_order(larger, smaller):
    codes = 512 + sine(400, 101) + sine(4, larger, 0.7) + sine(2, smaller, 2.0)
    figures = tone_figures(codes, 101)
    assert figures["spur_bin"] == larger
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(400**2 / (4**2 + 2**2)), abs=0.01)


def test_swapped_bin_fails():
    codes = 512 + sine(400, 101) + sine(4, 303)
    with pytest.raises(MeasureError):
        tone_figures(codes, 303)


def test_bin_outside_the_record_fails():
    with pytest.raises(MeasureError):
        tone_figures(512 + sine(400, 101), POINTS // 2)


def test_short_record_fails():
    with pytest.raises(MeasureError):
        tone_figures(read_record(os.path.join(CASES, "short.txt")), 5)


@pytest.mark.parametrize("name", ["garbled.txt", "skipped.txt", "missing.txt"])
def test_bad_record_file_fails(name):
    with pytest.raises(MeasureError):
        read_record(os.path.join(CASES, name))


def test_non_finite_code_fails():
    codes = 512 + sine(400, 101)
    codes[7] = np.nan
    with pytest.raises(MeasureError):
        tone_figures(codes, 101)


def test_spectrum_file(tmp_path):
    path = tmp_path / "spectrum.csv"
    write_spectrum(path, 512 + sine(512, 101), 5e6)
    rows = path.read_text().splitlines()
    assert rows[0] == "bin,frequency_hz,level_dbfs"
    assert len(rows) == POINTS // 2 + 2
    bin_, frequency, level = rows[102].split(",")
    assert int(bin_) == 101
    assert float(frequency) == pytest.approx(101 * 5e6 / POINTS)
    assert float(level) == pytest.approx(0.0, abs=0.01)
