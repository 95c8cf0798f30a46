"""adc_power: supply and reference power with calibration running, as two parallel pieces.

Each piece resets the converter, drops its first conversion and averages over the next four.
The figure counts only if the pieces included calibration flips.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from controller_timing import corner_parameters  # noqa: E402
from spice_run import Deck, bench_deck, run_decks, signoff_files  # noqa: E402
from measure import (MeasureError, average, crossings, environment, print_figure,  # noqa: E402
                     read_wrdata, run_post)

DECK = "benches/adc_power.sp"
CONVERSIONS = 4

# differential inputs of the two pieces
PIECES = [[0.2, -0.25, 0.65, -0.67], [0.1, -0.1, 0.4, -0.4]]


def piece_power(data, vdd, vref):
    """(supply uW, reference uW, flips) over the conversions after the dropped first one."""
    time = data["time"]
    edges = crossings(time, data["clk"], vdd / 2, rising=True)
    if edges.size < CONVERSIONS + 1:
        raise MeasureError(f"expected {CONVERSIONS + 1} sampling edges, found {edges.size}")
    start, stop = edges[1], edges[1] + CONVERSIONS * (edges[1] - edges[0])
    if stop > time[-1]:
        raise MeasureError("the run ends before the last averaged conversion")
    flips = crossings(time, data["cal_cycle"], vdd / 2, rising=True)
    flips = flips[(flips > start) & (flips < stop)].size

    # source currents flow out of the positive terminal, so they read negative
    supply_uw = -average(time, data["supply_current"], start, stop) * vdd * 1e6
    reference_uw = -average(time, data["reference_current"], start, stop) * vref * 1e6
    return supply_uw, reference_uw, flips


def report(results):
    """Pieces of equal length, so the power is their plain mean."""
    if len(results) != len(PIECES):
        raise MeasureError(f"expected {len(PIECES)} pieces, found {len(results)}")
    supply_uw = sum(result[0] for result in results) / len(results)
    reference_uw = sum(result[1] for result in results) / len(results)
    flips = sum(result[2] for result in results)
    print_figure("flips", float(flips))
    print_figure("supply_uw", supply_uw)
    print_figure("reference_uw", reference_uw)
    if flips == 0:
        raise MeasureError("no calibration flip ran, so the power is not with calibration running")
    print_figure("analog_uw", supply_uw + reference_uw)


def simulate(folder):
    """Both pieces at once, one ngspice thread each; a failed piece fails the bench."""
    root = os.getcwd()
    header, netlist = signoff_files()
    controller = corner_parameters(root)
    decks = []
    for index, levels in enumerate(PIECES):
        parameters = {**{f"level{k + 1}": level for k, level in enumerate(levels)}, **controller}
        text = bench_deck(DECK, root, header, netlist, parameters)
        decks.append(Deck(f"piece{index}", lambda results, text=text: text, read=lambda path: path))
    run_decks(folder, decks)
    return [os.path.join(folder, deck.name, "adc_power.dat") for deck in decks]


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    vdd = environment("SIGNOFF_VDD")
    vref = environment("SIGNOFF_VREF")
    names = ["clk", "cal_cycle", "supply_current", "reference_current"]
    report([piece_power(read_wrdata(path, names), vdd, vref) for path in simulate(folder)])


if __name__ == "__main__":
    run_post("adc_power", main)
