import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

from crossings_table import TableError, judge, load_rows, main, parse_log, table_lines  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "crossings")


@pytest.fixture
def rows(monkeypatch):
    monkeypatch.chdir(CASES)
    return load_rows("rows.toml")


def cells(lines):
    """Rows of a list-table as lists of cell texts."""
    table = []
    for line in lines:
        if line.startswith("   * - "):
            table.append([line[7:]])
        elif line.startswith("     -"):
            table[-1].append(line[7:])
    return table[1:]


def test_rows_follow_includes_and_skip_stretch(rows):
    assert sorted(rows) == ["adc_timing.margin_ns", "cdac_step.step_lsb", "comparator_offset.offset_shift_mv",
                            "delay_cell_timing.cycle_ns"]
    assert [row["name"] for row in rows["adc_timing.margin_ns"]] == ["margin"]


def test_parse_summary_line_with_condition():
    text = "noise run\ncomparator_noise hot temp=125.0: gain=3.7, noise_mv=0.354\nNot a sign-off.\n"
    assert parse_log(text, "comparator_noise", "hot") == {"gain": 3.7, "noise_mv": 0.354}
    assert parse_log(text, "comparator_noise", "cold") is None
    assert parse_log("cdac_step hot: t=1e-9..2e-9, step_lsb=0.5", "cdac_step", "hot") == {"step_lsb": 0.5}


def test_judge_bounds_on_both_sides():
    window = {"name": "step", "min": 0.4, "max": 0.6}
    assert judge(0.5, window)
    assert not judge(0.3, window)
    assert not judge(0.7, window)
    assert not judge(float("nan"), window)
    assert not judge(None, window)
    assert judge(20, {"name": "margin", "min": 20})
    assert not judge(19.9, {"name": "margin", "min": 20})


def test_judge_statistic_row_on_the_nominal_magnitude():
    shift = {"name": "shift", "max": 7.03, "samples": 30, "statistic": "3sigma"}
    assert judge(-1.0, shift)
    assert judge(1.0, shift)
    assert not judge(-7.5, shift)
    assert not judge(7.5, shift)


def test_table_marks_misses_failed_and_missing_runs(rows):
    lines, misses = table_lines(rows, CASES, ["slow", "fast", "absent"],
                                ["delay_cell_timing", "comparator_offset", "adc_timing"])
    table = cells(lines)
    found = {(row[0], row[1], row[2]): row for row in table}
    assert found[("delay_cell_timing", "slow", "cycle_ns")][3:] == ["9.06", "bit_cycle: at most 12 ns", "yes"]
    assert found[("delay_cell_timing", "fast", "cycle_ns")][5] == "no"
    assert found[("delay_cell_timing", "slow", "td_long_ns")][3] == "13.5"
    assert found[("comparator_offset", "slow", "offset_shift_mv")][4:] == [
        "shift: at most 7.03 mV (3sigma of 30 samples)", "no"]
    assert found[("comparator_offset", "fast", "")][3].startswith("run failed: comparator_offset fast:")
    assert found[("adc_timing", "slow", "margin_ns")][5] == "yes"
    assert found[("adc_timing", "fast", "margin_ns")][5] == "no"
    assert found[("adc_timing", "absent", "")][3] == "not run"
    # fast cycle, slow shift, failed offset, fast margin and three absent runs
    assert misses == 7


def test_missing_row_figure_is_a_miss(rows, tmp_path):
    (tmp_path / "adc_timing.slow.log").write_text("adc_timing slow: d12_errors=0\n")
    lines, misses = table_lines(rows, str(tmp_path), ["slow"], ["adc_timing"])
    assert cells(lines)[0][3:] == ["not printed", "margin: at least 20 ns", "no"]
    assert misses == 1


def test_garbled_value_fails(rows):
    with pytest.raises(TableError):
        table_lines(rows, CASES, ["fast"], ["cdac_step"])


def test_bad_configuration_fails(tmp_path, capsys):
    (tmp_path / "broken.toml").write_text("[[spec]\nname = 1\n")
    (tmp_path / "unbound.toml").write_text('[[spec]]\nname = "x"\nfigure = "a.b"\n')
    with pytest.raises(TableError):
        load_rows(str(tmp_path / "broken.toml"))
    with pytest.raises(TableError):
        load_rows(str(tmp_path / "unbound.toml"))
    with pytest.raises(TableError):
        load_rows(str(tmp_path / "absent.toml"))
    assert main(["--config", str(tmp_path / "broken.toml"), "--logs", CASES, "--corners", "slow",
                 "--benches", "adc_timing"]) == 1
    assert "crossings_table:" in capsys.readouterr().err
