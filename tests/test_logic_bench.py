import os
import statistics
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "logic_bench")
sys.path.insert(0, os.path.join(ROOT, "tools"))

from logic_bench import (GROUP_CHECKS, MISMATCH_SCALE, RAIL_SHIFTS, drawn_caps, drawn_parameters,  # noqa: E402
                         nominal_caps, parameters, parse_bench_log, parse_reset_log, rail_parameters, runs,
                         sign_parameters, single_count, write_parameters)
from measure import MeasureError  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_passed_run_is_counted():
    assert parse_bench_log(case("sign_passed.log"), "sign") == (2, 0, 0, [])


def test_failed_check_is_counted_and_kept():
    checks, failures, unknown, failed = parse_bench_log(case("sign_failed.log"), "sign")
    assert (checks, failures, unknown) == (2, 1, 0)
    assert failed == ["FAIL dr7_recal_small: recal left the detector or filter (3 errors)"]


def test_unknown_bits_of_the_pin_trials_are_counted():
    checks, failures, unknown, failed = parse_bench_log(case("pins_unknown.log"), "pins")
    assert (checks, failures, unknown) == (9, 1, 16)
    with pytest.raises(MeasureError):
        parse_bench_log(case("pins_unknown.log").replace("unknown_outputs = 16\n", ""), "pins")


@pytest.mark.parametrize("name", ["sign_no_failures_line.log", "sign_lost_check.log", "sign_garbled.log"])
def test_incomplete_or_garbled_run_fails(name):
    with pytest.raises(MeasureError):
        parse_bench_log(case(name), "sign")


def test_run_with_the_wrong_number_of_checks_fails():
    with pytest.raises(MeasureError):
        parse_bench_log(case("sign_passed.log"), "directed")
    with pytest.raises(MeasureError):
        parse_bench_log(case("sign_passed.log"), "nogroup")


def test_repeated_count_line_fails():
    with pytest.raises(MeasureError):
        single_count("failures = 0\nfailures = 0\n", "failures")
    assert single_count("x = 1\nfailures = 12\n", "failures") == 12


def test_reset_counts():
    assert parse_reset_log(case("reset_clean.log")) == (0, 55)
    assert parse_reset_log(case("reset_unknown.log")) == (8288, 55)


def test_reset_run_cut_short_fails():
    with pytest.raises(MeasureError):
        parse_reset_log(case("reset_cut_short.log"))
    with pytest.raises(MeasureError):
        parse_reset_log("")


def test_nominal_banks():
    assert nominal_caps() == [1, 2, 4, 8, 16, 16, 32, 64, 128, 256]
    assert sum(nominal_caps()[5:]) + 16 == 512


def test_sign_files_keep_512_units_of_sampling():
    large = dict(sign_parameters(65.0))
    small = dict(sign_parameters(63.0))
    assert large["cap_p_7"] == 65.0 and large["cap_n_7"] == 65.0
    assert large["parasitic_p"] == 63.0 and large["parasitic_n"] == 63.0
    assert small["parasitic_p"] == 65.0


def test_draws_repeat_for_a_seed_and_differ_between_seeds():
    assert drawn_caps(3) == drawn_caps(3)
    assert drawn_caps(3) != drawn_caps(4)
    p_side, n_side = drawn_caps(3)
    assert p_side != n_side


def test_draw_spread_follows_the_bank_size():
    samples = [drawn_caps(seed) for seed in range(1, 801)]
    for bank in (4, 9):
        units = nominal_caps()[bank]
        values = [sides[0][bank] for sides in samples]
        assert statistics.mean(values) == pytest.approx(units, abs=0.15 * MISMATCH_SCALE * units ** 0.5)
        assert statistics.stdev(values) == pytest.approx(MISMATCH_SCALE * units ** 0.5, rel=0.1)


def test_parameter_file_lines(tmp_path):
    path = tmp_path / "quiet.par"
    write_parameters(path, parameters(nominal_caps(), nominal_caps()))
    lines = path.read_text().splitlines()
    assert len(lines) == 27
    assert lines[0] == "vref 0.900000"
    assert "noise_mv 0.000000" in lines and "sampling_noise 0.000000" in lines
    assert lines[-1] == "cap_n_9 256.000000"


def test_every_run_names_a_known_group_and_a_distinct_file():
    table = runs()
    assert all(group in GROUP_CHECKS for _, _, group, _, _, _, _ in table)
    assert all(simulator in ("verilator", "icarus") for _, simulator, _, _, _, _, _ in table)
    assert len({name for name, _, _, _, _, _, _ in table}) == len(table)
    assert sum(1 for _, _, group, _, _, _, _ in table if group == "calibration") >= 3


def test_rail_files_move_c256_alone_on_both_sides():
    drawn = dict(drawn_parameters(1))
    high = dict(rail_parameters(5.0))
    low = dict(rail_parameters(-7.0))
    assert high["cap_p_9"] == pytest.approx(drawn["cap_p_9"] + 5.0)
    assert high["cap_n_9"] == pytest.approx(drawn["cap_n_9"] + 5.0)
    assert low["cap_n_9"] == pytest.approx(drawn["cap_n_9"] - 7.0)
    assert {name: value for name, value in high.items() if name not in ("cap_p_9", "cap_n_9")} == \
        {name: value for name, value in drawn.items() if name not in ("cap_p_9", "cap_n_9")}


def test_rail_targets_lie_beyond_both_rails():
    # one code step is 0.5 Cu of the two sides together, so a shift of s Cu a side moves the
    # target by 4 s steps; the drawn C256 of seed 1 sits about 5 steps below zero
    caps_p, caps_n = drawn_caps(1)
    lower = sum(caps_p[4:9]) + sum(caps_n[4:9])
    for shift, beyond in ((RAIL_SHIFTS["rail_high"], -16.0), (RAIL_SHIFTS["rail_low"], 16.0)):
        target = (lower - caps_p[9] - caps_n[9] - 2.0 * shift) / 0.5
        assert target < beyond if beyond < 0 else target > beyond


def test_input_free_runs_cover_every_calibration_seed_and_both_simulators():
    table = runs()
    free = [(simulator, group) for _, simulator, group, _, _, _, _ in table if group in ("input_free", "free_disturbance")]
    assert sum(1 for _, group in free if group == "input_free") == 6
    assert {simulator for simulator, group in free if group == "free_disturbance"} == {"verilator", "icarus"}
    assert sum(1 for _, _, group, _, _, _, _ in table if group == "rail") == 2
