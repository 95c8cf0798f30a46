import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from datasheet_plots import dc_conversions, dc_errors, read_csv  # noqa: E402
from measure import MeasureError  # noqa: E402

LOG = """piece 0: ngspice exit 0 after 412 s
input  -200.000 mV  code   200  model   201
input  -100.000 mV  code   300  model   300
input     0.000 mV  code   405  model   404
input   100.000 mV  code   500  model   500
input   200.000 mV  code   600  model   599
input   930.000 mV  code  1023  model  1023
fit_error_lsb = 4
"""


def test_conversion_lines_are_read_with_their_model_codes():
    rows = dc_conversions(LOG)
    assert len(rows) == 6
    assert rows[0] == (pytest.approx(-0.2), 200, 201)
    assert rows[-1] == (pytest.approx(0.93), 1023, 1023)


def test_errors_are_taken_from_the_best_fit_line_of_the_inputs_in_range():
    inputs, errors, models = dc_errors(dc_conversions(LOG))
    assert inputs.size == 5
    # the middle code sits 5 above a line of 100 codes per 100 mV, which lifts the fit by 1
    assert errors == pytest.approx([-1, -1, 4, -1, -1])
    assert models == pytest.approx([0, -1, 3, -1, -2])


def test_a_log_without_model_codes_gives_none():
    text = "\n".join(line.split("  model")[0] for line in LOG.splitlines())
    _, _, models = dc_errors(dc_conversions(text))
    assert models is None


def test_a_garbled_conversion_line_fails():
    with pytest.raises(MeasureError):
        dc_conversions(LOG.replace("code   300", "code   3x0"))


def test_a_log_with_too_few_conversions_fails():
    with pytest.raises(MeasureError):
        dc_conversions("input 0.000 mV  code 511\n")


def test_csv_columns_are_read_and_a_missing_one_fails(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_text("conversions,code_c64\n0,0\n100,-2\n")
    table = read_csv(str(path), ["conversions", "code_c64"])
    assert np.array_equal(table["code_c64"], [0, -2])
    with pytest.raises(MeasureError):
        read_csv(str(path), ["conversions", "code_c128"])
    path.write_text("conversions,code_c64\n0,zero\n")
    with pytest.raises(MeasureError):
        read_csv(str(path), ["conversions", "code_c64"])
