"""adc_input_free: every forced comparison of the input-free calibration shows C256's error.

Each input-free conversion forces the C256 pattern, so every one flips. With C256 too large
the flip moves the residue past zero towards the forced decision d1, so d12 equals d1; too
small, d12 differs. d1 is read from the bank control dp9, because the comparator's own first
decision is overridden. The plates must never be equalized while they track or convert, and
no input-free conversion may raise eoc.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from controller_timing import corner_parameters  # noqa: E402
from measure import (MeasureError, crossings, environment, print_figure, read_wrdata, run_post,  # noqa: E402
                     smallest, value_at)
from spice_run import Deck, bench_deck, run_decks, signoff_files  # noqa: E402

DECK = "benches/adc_input_free.sp"

READ_DELAY = 0.1e-9
FLIP_DECISIONS = 13
SAMPLING_EDGES = 8
COLUMNS = ["clk", "valid", "comp", "dp9", "sample", "busy", "equalize", "eoc"]

# conversion started at sampling edge N: loaded weight error; the first conversion of the mode
# starts at edge 2, and edge 4 carries the second load
EXPECTED = {2: "large", 3: "large", 5: "small", 6: "small"}


def flip_error(index, forced, bits):
    """None if the conversion's d12 shows its loaded error against the forced d1, else why not."""
    if len(bits) != FLIP_DECISIONS:
        return f"conversion {index} took {len(bits)} comparator cycles, not a flip's {FLIP_DECISIONS}"
    wanted = forced if EXPECTED[index] == "large" else 1 - forced
    if bits[-1] != wanted:
        return (f"conversion {index}: d12 = {bits[-1]} with d1 forced to {forced}, expected {wanted} "
                f"for a weight too {EXPECTED[index]}")
    return None


def overlap_time(time, first, second, level):
    """Total time during which both signals are above level."""
    both = (first > level) & (second > level)
    steps = np.diff(time)
    return float(np.sum(steps[both[:-1] & both[1:]]))


def measure(data, vdd):
    """(errors, decision margins) of the input-free run's waveforms."""
    time = data["time"]
    half = vdd / 2
    edges = crossings(time, data["clk"], half, rising=True)
    if edges.size < SAMPLING_EDGES:
        raise MeasureError(f"expected {SAMPLING_EDGES} sampling edges, found {edges.size}")

    errors = []
    margins = []
    rises = crossings(time, data["valid"], half, rising=True)
    for index in sorted(EXPECTED):
        start, stop = edges[index], edges[index + 1]
        inside = rises[(rises > start) & (rises < stop)]
        bits = [int(level > half) for level in value_at(time, data["comp"], inside + READ_DELAY)]
        if len(inside) < 11:
            errors.append(f"conversion {index} took {len(inside)} decisions")
            continue
        forced = int(value_at(time, data["dp9"], inside[5]) > half)
        margins.append(stop - inside[-1])
        print(f"conversion {index}: bits {''.join(map(str, bits))}, d1 forced to {forced}, last decision "
              f"{(stop - inside[-1]) * 1e9:.2f} ns before the next sampling edge")
        error = flip_error(index, forced, bits)
        if error:
            errors.append(error)

    if crossings(time, data["eoc"], half, rising=True).size:
        errors.append("eoc rose during input-free calibration")
    for other in ("sample", "busy"):
        shared = overlap_time(time, data["equalize"], data[other], half)
        if shared > 0:
            errors.append(f"equalize was high together with {other} for {shared * 1e9:.3f} ns")
    if overlap_time(time, data["equalize"], data["equalize"], half) == 0:
        errors.append("equalize never rose")
    return errors, margins


def simulate(folder):
    """The deck with the corner's controller delays; returns its waveform file."""
    root = os.getcwd()
    header, netlist = signoff_files()
    text = bench_deck(DECK, root, header, netlist, corner_parameters(root))
    deck = Deck("run", lambda results: text, read=lambda path: os.path.join(os.path.dirname(path), "adc_input_free.dat"))
    return run_decks(folder, [deck])["run"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    vdd = environment("SIGNOFF_VDD")
    data = read_wrdata(simulate(folder), COLUMNS)
    errors, margins = measure(data, vdd)
    for error in errors:
        print(f"adc_input_free: {error}")
    print_figure("free_flip_errors", float(len(errors)))
    if margins:
        print_figure("decision_ns", smallest(margins), 1e9)


if __name__ == "__main__":
    run_post("adc_input_free", main)
