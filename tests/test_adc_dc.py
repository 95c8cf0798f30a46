import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "adc_dc")
sys.path.insert(0, os.path.join(ROOT, "tools"))

from adc_dc import INPUTS, PER_PIECE, join, load_code, model_error, piece_deck, split  # noqa: E402
from spice_run import finer_step, log_error, stalled  # noqa: E402
from measure import MeasureError  # noqa: E402


CONTROLLER = {"ctrl_in": 50e-12, "ctrl_core": 250e-12, "ctrl_edge": 60e-12}


def test_inputs_span_the_range_and_beyond():
    assert len(INPUTS) == 18
    assert min(INPUTS[:16]) == pytest.approx(-0.85)
    assert max(INPUTS[:16]) == pytest.approx(0.85)
    assert INPUTS[16:] == [0.93, -0.93]


def test_split_keeps_order_and_sizes():
    pieces = split(list(range(8)), 3)
    assert pieces == [[0, 1, 2], [3, 4, 5], [6, 7]]
    assert sum(split(INPUTS, PER_PIECE), []) == INPUTS


def test_join_keeps_input_order():
    levels = [[0.1, -0.2], [0.3]]
    found = [[(0.1002, 600), (-0.1999, 400)], [(0.2998, 700)]]
    assert join(found, levels) == [(0.1002, 600), (-0.1999, 400), (0.2998, 700)]


def test_join_rejects_a_short_piece():
    with pytest.raises(MeasureError):
        join([[(0.1, 600)]], [[0.1, 0.2]])


def test_join_rejects_a_swapped_input():
    with pytest.raises(MeasureError):
        join([[(0.2, 700), (0.1, 600)]], [[0.1, 0.2]])


def test_piece_deck_places_models_and_levels_after_the_title():
    with open(os.path.join(CASES, "piece.sp")) as handle:
        template = handle.read()
    deck = piece_deck(template, ROOT, "/h/header.spice", "/h/cells.spice", [0.25, -0.5], 1234, CONTROLLER)
    lines = deck.splitlines()
    assert lines[0] == "test piece deck"
    assert lines[1] == ".include /h/header.spice"
    assert lines[2] == ".include /h/cells.spice"
    assert lines[3] == ".param level1=0.250000 level2=-0.500000 level3=0"
    assert lines[4] == ".param load_code=1234"
    assert lines[5] == ".param ctrl_in=5e-11 ctrl_core=2.5e-10 ctrl_edge=6e-11"
    assert "$ROOT" not in deck
    assert f'simulation="{ROOT}/build/cosim/sar_ctrl_cosim.so"' in deck
    assert not any(line.startswith(".include") and "fixture" in line for line in lines)


def test_piece_deck_fails_on_a_missing_include():
    template = "title\n.include $ROOT/tests/cases/adc_dc/missing.spice\n.end\n"
    with pytest.raises(MeasureError):
        piece_deck(template, ROOT, "/h/header.spice", "/h/cells.spice", [0.1], 0, CONTROLLER)


def test_log_error_finds_a_failed_cosimulation():
    assert "failed to load" in log_error(os.path.join(CASES, "cosim_failed.log"))
    assert log_error(os.path.join(CASES, "clean.log")) is None


def test_log_error_of_a_missing_log_fails():
    with pytest.raises(OSError):
        log_error(os.path.join(CASES, "missing.log"))


def test_load_code_packs_twos_complement_with_c64_lowest():
    assert load_code([1, 0, 0]) == 1
    assert load_code([0, 0, 1]) == 1 << 10
    assert load_code([-1, 0, 0]) == 31
    assert load_code([2, -3, 15]) == 2 + (29 << 5) + (15 << 10)


@pytest.mark.parametrize("codes", [[16, 0, 0], [0, -16, 0], [1, 2]])
def test_load_code_rejects_codes_out_of_range(codes):
    with pytest.raises(MeasureError):
        load_code(codes)


def transistor_results(codes):
    return [(vin, code) for vin, code in zip(INPUTS, codes)]


def test_model_error_is_the_largest_difference_in_range():
    transistor = list(range(100, 118))
    model = list(transistor)
    model[3] += 2
    model[9] -= 1
    # beyond the range the codes differ by much more and must not count
    model[16] += 40
    model[17] -= 40
    assert model_error(transistor_results(transistor), model) == 2.0
    model[3] -= 2
    model[12] -= 3
    assert model_error(transistor_results(transistor), model) == 3.0


def test_model_error_rejects_a_short_model_record():
    with pytest.raises(MeasureError):
        model_error(transistor_results(range(18)), list(range(17)))


def test_log_error_tells_a_figure_from_an_error():
    assert log_error(os.path.join(CASES, "error_figures.log")) is None
    assert log_error(os.path.join(CASES, "error_line.log")) == "Error: no such vector error_c64_lsb"


def test_log_error_names_a_collapsed_time_step_before_the_abort():
    error = log_error(os.path.join(CASES, "stalled.log"))
    assert error.startswith("doAnalyses: TRAN:  Timestep too small; time = 3.64937e-07")
    assert stalled(error)
    assert not stalled(log_error(os.path.join(CASES, "cosim_failed.log")))
    assert not stalled(None)


def test_finer_step_halves_the_transient_step_only():
    deck = "title\n.param step=0.1n\n.tran 0.1n {100n+4*period} uic\n.end\n"
    assert finer_step(deck) == "title\n.param step=0.1n\n.tran 0.05n {100n+4*period} uic\n.end\n"
    assert ".tran 20p 1u" in finer_step(".tran 40p 1u\n")


@pytest.mark.parametrize("deck", ["title\n.end\n", ".tran 0.1n 1u\n.tran 0.2n 2u\n", ".tran 1e-10 1u\n"])
def test_finer_step_fails_without_exactly_one_step_in_ps_or_ns(deck):
    with pytest.raises(MeasureError):
        finer_step(deck)


def fake_ngspice(folder, script):
    """An ngspice stand-in on PATH that runs the given shell lines in the piece's folder."""
    binary = folder / "bin"
    binary.mkdir()
    path = binary / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return str(binary)


STALL = ('echo " Reference value :  3.6e-07doAnalyses: TRAN:  Timestep too small; time = 3.6e-07, '
         'timestep = 1.25e-22: cause unrecorded."\necho "Error: incomplete or empty netlist"\nexit 1\n')


def run_pieces(tmp_path, monkeypatch, script):
    from adc_dc import simulate
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, script) + os.pathsep + os.environ["PATH"])
    monkeypatch.setenv("SIGNOFF_HEADER", "/h/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/h/cells.spice")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    work = tmp_path / "run"
    work.mkdir()
    return work, simulate(str(work), [[0.1], [0.2]], 0)


def test_simulate_runs_a_stalled_piece_again_with_half_the_step(tmp_path, monkeypatch, capsys):
    script = ('if grep -q "level1=0.200000" run.sp && grep -q "^\\.tran 0.1n" run.sp; then\n' + STALL +
              'fi\ngrep "^\\.tran" run.sp > adc_dc.dat\n')
    work, paths = run_pieces(tmp_path, monkeypatch, script)
    assert [open(path).read().split()[1] for path in paths] == ["0.1n", "0.05n"]
    assert (work / "piece1" / "stalled.log").is_file()
    assert not (work / "piece0" / "stalled.log").exists()
    assert "Timestep too small" not in capsys.readouterr().out


def test_simulate_fails_a_piece_that_stalls_twice(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match=r"pieces \[1\] failed"):
        run_pieces(tmp_path, monkeypatch, 'if grep -q "level1=0.200000" run.sp; then\n' + STALL + 'fi\n')


def test_simulate_does_not_repeat_a_piece_with_another_error(tmp_path, monkeypatch):
    script = 'echo run >> ../count\nif grep -q "level1=0.100000" run.sp; then echo "Error: unknown subckt"; fi\n'
    with pytest.raises(MeasureError, match=r"pieces \[0\] failed"):
        run_pieces(tmp_path, monkeypatch, script)
    assert (tmp_path / "run" / "count").read_text().count("run") == 2
