import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

from measure import MeasureError  # noqa: E402
from model_parameters import held_values  # noqa: E402
from switch_distortion import held_figures  # noqa: E402
from test_model_parameters import held_log  # noqa: E402


def test_terms_of_each_side(tmp_path):
    values = held_figures(held_values(held_log(tmp_path / "held.log")))
    assert values["offset_p"] == pytest.approx(-0.006, abs=1e-6)
    assert values["gain_p"] == pytest.approx(0.999, abs=1e-6)
    assert values["cubic_p"] == pytest.approx(-0.0002, abs=1e-6)
    assert values["cubic_n"] == pytest.approx(-0.0001, abs=1e-6)
    assert values["square_n"] == pytest.approx(-0.0004, abs=1e-6)


def test_a_missing_side_fails(tmp_path):
    held = held_values(held_log(tmp_path / "held.log"))
    del held["held_n"]
    with pytest.raises(MeasureError):
        held_figures(held)
