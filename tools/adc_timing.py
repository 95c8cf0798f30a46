"""adc_timing: margin from the end of each conversion's activity to the next sampling edge.

Two pieces of one deck run in parallel, c256 loaded too large in one and too small in the
other. A conversion's activity ends when both top plates have settled, after the last decision
and the array reset, to within a quarter LSB of the input they track at the next sampling edge.
The margin is printed only if every conversion meant to flip took its twelfth decision and d12
shows the loaded weight error: with c256 too large by 3 LSB the flip moves the residue past
zero towards d1, so d12 equals d1; too small, d12 differs from d1.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from controller_timing import corner_parameters  # noqa: E402
from measure import (MeasureError, environment, crossings, print_figure, read_wrdata, run_post,  # noqa: E402
                     settle_time, smallest, value_at)
from spice_run import Deck, bench_deck, run_decks, signoff_files  # noqa: E402

LSB = 0.9 / 512
TOLERANCE = LSB / 4
READ_DELAY = 0.1e-9

DECK = "benches/adc_timing.sp"
CONVERSIONS = 3

# each piece's c256 load code (two's complement, above c128's and c64's) and its weight error;
# conversions 1 and 2 of each piece flip
PIECES = [(6 * 1024, "large"), (26 * 1024, "small")]
FLIPPING = (1, 2)


# a flip takes two more comparator cycles: the rising banks lead by one whose decision is
# not used, and d12 follows
FLIP_DECISIONS = 13


def flip_error(error, bits):
    """None if a flip's twelfth decision shows the loaded weight error ("large" or "small"), or if
    the conversion is not meant to flip (error None), else why not."""
    if error is None:
        return None
    if len(bits) != FLIP_DECISIONS:
        return f"{len(bits)} comparator cycles, not a flip's {FLIP_DECISIONS}"
    wanted = bits[0] if error == "large" else 1 - bits[0]
    if bits[-1] != wanted:
        return f"d12 = {bits[-1]}, expected {wanted} for a weight too {error}"
    return None


def lowest_plate(time, data, start, stop):
    """Lowest voltage of either top plate in [start, stop]."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("flip window holds no samples")
    return float(min(np.min(data["top_p"][window]), np.min(data["top_n"][window])))


def decisions(time, data, start, stop, vdd):
    rises = crossings(time, data["valid"], vdd / 2, rising=True)
    rises = rises[(rises > start) & (rises < stop)]
    levels = value_at(time, data["comp"], rises + READ_DELAY)
    return rises, [int(level > vdd / 2) for level in levels]


def measure_piece(data, vdd, error, name):
    """(margins, decision margins, flip errors, lowest flip plates) of one piece's conversions."""
    time = data["time"]
    edges = crossings(time, data["clk"], vdd / 2, rising=True)
    if edges.size < CONVERSIONS + 1:
        raise MeasureError(f"{name}: expected {CONVERSIONS + 1} sampling edges, found {edges.size}")

    margins, decision_margins, errors, flip_lows = [], [], [], []
    for index in range(CONVERSIONS):
        start, stop = edges[index], edges[index + 1]
        rises, bits = decisions(time, data, start, stop, vdd)
        if len(rises) < 11:
            raise MeasureError(f"{name}: conversion {index} took {len(rises)} decisions")
        settled = max(settle_time(time, data[plate], rises[-1], stop, TOLERANCE)
                      for plate in ("top_p", "top_n"))
        margins.append(stop - settled)
        decision_margins.append(stop - rises[-1])
        print(f"{name}, conversion {index}: {len(rises)} decisions, bits {''.join(map(str, bits))}, "
              f"last decision {(stop - rises[-1]) * 1e9:.2f} ns and settled {(stop - settled) * 1e9:.2f} ns "
              f"before the next sample")
        flipping = error if index in FLIPPING else None
        problem = flip_error(flipping, bits)
        if problem:
            errors.append(f"{name}, conversion {index}: {problem}")
        if flipping and len(rises) == FLIP_DECISIONS:
            flip_lows.append(lowest_plate(time, data, rises[10], rises[-1]))
            print(f"{name}, conversion {index}: lowest top plate during the flip {flip_lows[-1] * 1e3:.1f} mV")
    return margins, decision_margins, errors, flip_lows


def report(pieces):
    margins, decision_margins, errors, flip_lows = ([item for piece in pieces for item in piece[k]]
                                                    for k in range(4))
    for error in errors:
        print(f"adc_timing: {error}")
    print_figure("d12_errors", float(len(errors)))
    if errors:
        raise MeasureError("the calibration flip did not show the loaded weight error, so no margin is given")
    print_figure("flip_plate_min_mv", smallest(flip_lows), 1e3)
    print_figure("margin_ns", smallest(margins), 1e9)
    print_figure("decision_ns", smallest(decision_margins), 1e9)


def simulate(folder):
    """Both pieces at once, one ngspice thread each; a failed piece fails the bench."""
    root = os.getcwd()
    header, netlist = signoff_files()
    controller = corner_parameters(root)
    decks = []
    for index, (code, _) in enumerate(PIECES):
        text = bench_deck(DECK, root, header, netlist, {"load_code": code, **controller})
        decks.append(Deck(f"piece{index}", lambda results, text=text: text,
                          read=lambda path: os.path.join(os.path.dirname(path), "adc_timing.dat")))
    paths = run_decks(folder, decks, at_once=len(decks))
    return [paths[deck.name] for deck in decks]


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    vdd = environment("SIGNOFF_VDD")
    columns = ["clk", "valid", "comp", "cal_cycle", "top_p", "top_n"]
    report([measure_piece(read_wrdata(path, columns), vdd, error, f"piece {index}")
            for index, (path, (_, error)) in enumerate(zip(simulate(folder), PIECES))])


if __name__ == "__main__":
    run_post("adc_timing", main)
