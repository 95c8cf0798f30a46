import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

from adc_timing import flip_error, lowest_plate, report  # noqa: E402
from converter_run import CODE_BITS, conversions_in  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2


def pulse(time, start, stop):
    return np.where((time >= start) & (time < stop), VDD, 0.0)


def record(codes, inputs, eoc_after_edge=True):
    """Two conversions at 5 MS/s: sampling edges at 100 and 300 ns, eoc 150 ns after each."""
    time = np.arange(0, 500e-9, 0.05e-9)
    data = {"time": time, "clk": pulse(time, 100e-9, 200e-9) + pulse(time, 300e-9, 400e-9)}
    eoc_times = [250e-9, 450e-9] if eoc_after_edge else [50e-9, 450e-9]
    data["eoc"] = sum(pulse(time, start, start + 50e-9) for start in eoc_times)
    for bit, name in enumerate(CODE_BITS):
        level = np.zeros_like(time)
        for start, code in zip(eoc_times, codes):
            if (code >> (9 - bit)) & 1:
                level += pulse(time, start - 1e-9, start + 50e-9)
        data[name] = level
    differential = np.where(time < 200e-9, inputs[0], inputs[1])
    data["source_p"] = 0.45 + differential / 2
    data["source_n"] = 0.45 - differential / 2
    return data


def test_codes_and_inputs_paired_in_order():
    results = conversions_in(record([5, 1000], [-0.85, 0.85]), VDD)
    assert [code for _, code in results] == [5, 1000]
    assert [vin for vin, _ in results] == pytest.approx([-0.85, 0.85])


def test_code_bit_order_is_msb_first():
    results = conversions_in(record([512, 1], [0.1, 0.2]), VDD)
    assert [code for _, code in results] == [512, 1]


def test_eoc_before_any_sampling_edge_fails():
    with pytest.raises(MeasureError):
        conversions_in(record([5, 1000], [0.1, 0.2], eoc_after_edge=False), VDD)


def test_flip_expectations_both_signs():
    # d1 to d11, the unused cycle while the rising banks lead, then d12
    too_large = [1] + [0] * 10 + [0] + [1]
    assert flip_error("large", too_large) is None
    assert flip_error("small", too_large) is not None
    too_small = [0] + [1] * 10 + [0] + [1]
    assert flip_error("small", too_small) is None
    assert flip_error("large", too_small) is not None
    assert flip_error("large", [1] * 11) is not None
    assert flip_error(None, [1] * 11) is None


def test_flip_reads_d12_not_the_unused_cycle():
    assert flip_error("large", [1] + [0] * 10 + [1] + [0]) is not None
    assert flip_error("large", [1] + [0] * 10 + [1]) is not None


def test_lowest_plate_takes_either_side_inside_the_window():
    time = np.linspace(0, 10e-9, 101)
    data = {"top_p": np.full_like(time, 0.05), "top_n": np.full_like(time, 0.04)}
    data["top_p"][30] = -0.2
    data["top_n"][80] = -0.1
    assert lowest_plate(time, data, 2e-9, 5e-9) == pytest.approx(-0.2)
    assert lowest_plate(time, data, 5e-9, 9e-9) == pytest.approx(-0.1)
    assert lowest_plate(time, data, 4e-9, 6e-9) == pytest.approx(0.04)
    with pytest.raises(MeasureError):
        lowest_plate(time, data, 3.01e-9, 3.02e-9)


def figures_of(text):
    found = (re.match(r"^(\w+) = (\S+)$", line) for line in text.splitlines())
    return {match.group(1): float(match.group(2)) for match in found if match}


@pytest.mark.parametrize("order", [1, -1])
def test_the_margin_is_the_least_of_both_pieces(order, capsys):
    first = ([30e-9, 28e-9, 31e-9], [40e-9, 39e-9, 41e-9], [], [-0.01, -0.02])
    second = ([29e-9, 25e-9, 27e-9], [42e-9, 38e-9, 43e-9], [], [-0.005, -0.001])
    report([first, second][::order])
    found = figures_of(capsys.readouterr().out)
    assert found["margin_ns"] == pytest.approx(25)
    assert found["decision_ns"] == pytest.approx(38)
    assert found["flip_plate_min_mv"] == pytest.approx(-20)
    assert found["d12_errors"] == 0


def test_a_flip_error_in_either_piece_withholds_the_margin(capsys):
    good = ([30e-9], [40e-9], [], [-0.01])
    bad = ([29e-9], [42e-9], ["piece 1, conversion 2: d12 = 0, expected 1 for a weight too small"], [])
    with pytest.raises(MeasureError):
        report([good, bad])
    found = figures_of(capsys.readouterr().out)
    assert found["d12_errors"] == 1
    assert "margin_ns" not in found
