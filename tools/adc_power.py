"""adc_power: supply and reference power with calibration running, as two parallel pieces.

Each piece resets the converter, drops its first conversion and averages over the next four.
The figure counts only if the pieces included calibration flips.
"""

import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from adc_dc import inline, log_error, spiceinit  # noqa: E402
from measure import (MeasureError, average, crossings, environment, print_figure,  # noqa: E402
                     read_wrdata, run_post)

DECK = "benches/adc_power.sp"
CONVERSIONS = 4

# differential inputs of the two pieces
PIECES = [[0.2, -0.25, 0.65, -0.67], [0.1, -0.1, 0.4, -0.4]]


def piece_deck(template, root, header, netlist, levels):
    title, _, body = template.partition("\n")
    names = " ".join(f"level{k + 1}={level:.6f}" for k, level in enumerate(levels))
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      ".param " + names, inline(body, root)]) + "\n"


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
    root = os.getcwd()
    with open(os.path.join(root, DECK)) as handle:
        template = handle.read()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    runs = []
    for index, levels in enumerate(PIECES):
        piece = os.path.join(folder, f"piece{index}")
        os.makedirs(piece, exist_ok=True)
        with open(os.path.join(piece, "run.sp"), "w") as handle:
            handle.write(piece_deck(template, root, header, netlist, levels))
        with open(os.path.join(piece, ".spiceinit"), "w") as handle:
            handle.write(spiceinit(pdk_root))
        with open(os.path.join(piece, "run.log"), "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=piece,
                                       stdout=log, stderr=subprocess.STDOUT)
        runs.append((index, piece, process, time.time()))

    failed = []
    for index, piece, process, started in runs:
        status = process.wait()
        print(f"piece {index}: ngspice exit {status} after {time.time() - started:.0f} s")
        error = log_error(os.path.join(piece, "run.log"))
        if status != 0 or error:
            print(f"piece {index}: {error or 'ngspice failed'}")
            failed.append(index)
    if failed:
        raise MeasureError(f"pieces {failed} failed, see their run.log")
    return [os.path.join(piece, "adc_power.dat") for _, piece, _, _ in runs]


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    vdd = environment("SIGNOFF_VDD")
    vref = environment("SIGNOFF_VREF")
    names = ["clk", "cal_cycle", "supply_current", "reference_current"]
    report([piece_power(read_wrdata(path, names), vdd, vref) for path in simulate(folder)])


if __name__ == "__main__":
    run_post("adc_power", main)
