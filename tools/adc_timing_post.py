"""adc_timing: margin from the end of each conversion's activity to the next sampling edge.

A conversion's activity ends when both top plates have settled, after the last decision and
the array reset, to within a quarter LSB of the input they track at the next sampling edge.
The margin is printed only if every conversion meant to flip took its twelfth decision and d12
shows the loaded weight error: with c256 too large by 3 LSB the flip moves the residue past
zero towards d1, so d12 equals d1; too small, d12 differs from d1.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import (MeasureError, environment, crossings, print_figure, read_wrdata, run_post,  # noqa: E402
                     settle_time, smallest, value_at)

LSB = 0.9 / 512
TOLERANCE = LSB / 4
READ_DELAY = 0.1e-9

# conversion index after reset: loaded weight error
EXPECTED = {1: "large", 2: "large", 4: "small", 5: "small"}


# a flip takes two more comparator cycles: the rising banks lead by one whose decision is
# not used, and d12 follows
FLIP_DECISIONS = 13


def flip_error(index, bits):
    """None if the conversion's twelfth decision shows its loaded weight error, else why not."""
    if index not in EXPECTED:
        return None
    if len(bits) != FLIP_DECISIONS:
        return f"conversion {index} took {len(bits)} comparator cycles, not a flip's {FLIP_DECISIONS}"
    wanted = bits[0] if EXPECTED[index] == "large" else 1 - bits[0]
    if bits[-1] != wanted:
        return f"conversion {index}: d12 = {bits[-1]}, expected {wanted} for a weight too {EXPECTED[index]}"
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


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    vdd = environment("SIGNOFF_VDD")
    data = read_wrdata(os.path.join(folder, "adc_timing.dat"),
                       ["clk", "valid", "comp", "cal_cycle", "top_p", "top_n"])
    time = data["time"]
    edges = crossings(time, data["clk"], vdd / 2, rising=True)
    if edges.size < 7:
        raise MeasureError(f"expected 7 sampling edges, found {edges.size}")

    margins, decision_margins, errors, flip_lows = [], [], [], []
    for index in range(6):
        start, stop = edges[index], edges[index + 1]
        rises, bits = decisions(time, data, start, stop, vdd)
        if len(rises) < 11:
            raise MeasureError(f"conversion {index} took {len(rises)} decisions")
        settled = max(settle_time(time, data[plate], rises[-1], stop, TOLERANCE)
                      for plate in ("top_p", "top_n"))
        margins.append(stop - settled)
        decision_margins.append(stop - rises[-1])
        print(f"conversion {index}: {len(rises)} decisions, bits {''.join(map(str, bits))}, "
              f"last decision {(stop - rises[-1]) * 1e9:.2f} ns and settled {(stop - settled) * 1e9:.2f} ns "
              f"before the next sample")
        error = flip_error(index, bits)
        if error:
            errors.append(error)
        if index in EXPECTED and len(rises) == FLIP_DECISIONS:
            flip_lows.append(lowest_plate(time, data, rises[10], rises[-1]))
            print(f"conversion {index}: lowest top plate during the flip {flip_lows[-1] * 1e3:.1f} mV")

    for error in errors:
        print(f"adc_timing: {error}")
    print_figure("d12_errors", float(len(errors)))
    if errors:
        raise MeasureError("the calibration flip did not show the loaded weight error, so no margin is given")
    print_figure("flip_plate_min_mv", smallest(flip_lows), 1e3)
    print_figure("margin_ns", smallest(margins), 1e9)
    print_figure("decision_ns", smallest(decision_margins), 1e9)


if __name__ == "__main__":
    run_post("adc_timing", main)
