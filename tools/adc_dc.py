"""adc_dc: the dc inputs converted by the whole converter, as parallel pieces of one deck.

Each piece resets the converter, drops its first conversion and converts three inputs, so the
run takes about as long as one piece. The figures are taken over every piece together.
"""

import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from converter_run import conversions  # noqa: E402
from measure import MeasureError, best_fit, environment, fit_error, print_figure, run_post  # noqa: E402
from spice_run import inline, log_error, spiceinit  # noqa: E402

FULL_SCALE = 0.9
IN_RANGE = 16
PER_PIECE = 3
DECK = "benches/adc_dc.sp"

# 16 differential inputs across +-0.85 V, then two beyond the range
INPUTS = [-0.85 + 1.7 * k / (IN_RANGE - 1) for k in range(IN_RANGE)] + [0.93, -0.93]

# a sampled input must be the level that the piece applied
INPUT_TOLERANCE = 1e-3

def split(inputs, size):
    return [inputs[start:start + size] for start in range(0, len(inputs), size)]


def piece_deck(template, root, header, netlist, levels):
    """The template with models, cells and the piece's levels placed after its title line."""
    title, _, body = template.partition("\n")
    names = [f"level{k + 1}={level:.6f}" for k, level in enumerate(levels)]
    names += [f"level{k + 1}=0" for k in range(len(levels), PER_PIECE)]
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      ".param " + " ".join(names), inline(body, root)]) + "\n"


def join(pieces_results, pieces_levels):
    """Conversions of every piece in input order; each piece must give its own levels back."""
    results = []
    for index, (found, levels) in enumerate(zip(pieces_results, pieces_levels)):
        if len(found) != len(levels):
            raise MeasureError(f"piece {index} gave {len(found)} conversions, expected {len(levels)}")
        for (vin, code), level in zip(found, levels):
            if abs(vin - level) > INPUT_TOLERANCE:
                raise MeasureError(f"piece {index}: sampled {vin:.4f} V where {level:.4f} V was applied")
            results.append((vin, code))
    return results


def report(results):
    inside = [(vin, code) for vin, code in results if abs(vin) <= FULL_SCALE]
    outside = [(vin, code) for vin, code in results if abs(vin) > FULL_SCALE]
    if len(inside) != IN_RANGE or len(outside) != len(INPUTS) - IN_RANGE:
        raise MeasureError(f"expected {IN_RANGE} inputs in range and {len(INPUTS) - IN_RANGE} beyond, "
                           f"found {len(inside)} and {len(outside)}")
    for vin, code in results:
        print(f"input {vin * 1e3:9.3f} mV  code {code:5d}")

    inputs = [vin for vin, _ in inside]
    codes = [code for _, code in inside]
    slope, offset = best_fit(inputs, codes)
    wrong = sum(1 for vin, code in outside if code != (1023 if vin > 0 else 0))
    print_figure("fit_error_lsb", fit_error(inputs, codes))
    print_figure("lsb_mv", 1e3 / slope)
    print_figure("midscale_code", offset)
    print_figure("saturation_errors", float(wrong))


def simulate(folder, pieces_levels):
    """Runs every piece at once, one ngspice thread each; a failed piece fails the bench."""
    root = os.getcwd()
    with open(os.path.join(root, DECK)) as handle:
        template = handle.read()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    runs = []
    for index, levels in enumerate(pieces_levels):
        piece = os.path.join(folder, f"piece{index}")
        os.makedirs(piece, exist_ok=True)
        with open(os.path.join(piece, "run.sp"), "w") as handle:
            handle.write(piece_deck(template, root, header, netlist, levels))
        with open(os.path.join(piece, ".spiceinit"), "w") as handle:
            handle.write(spiceinit(pdk_root))
        log = open(os.path.join(piece, "run.log"), "w")
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=piece,
                                   stdout=log, stderr=subprocess.STDOUT)
        runs.append((index, piece, process, log, time.time()))

    failed = []
    for index, piece, process, log, started in runs:
        status = process.wait()
        log.close()
        print(f"piece {index}: ngspice exit {status} after {time.time() - started:.0f} s")
        error = log_error(os.path.join(piece, "run.log"))
        if status != 0 or error:
            print(f"piece {index}: {error or 'ngspice failed'}")
            failed.append(index)
    if failed:
        raise MeasureError(f"pieces {failed} failed, see their run.log")
    return [os.path.join(piece, "adc_dc.dat") for _, piece, _, _, _ in runs]


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    vdd = environment("SIGNOFF_VDD")
    pieces_levels = split(INPUTS, PER_PIECE)
    paths = simulate(folder, pieces_levels)
    report(join([conversions(path, vdd) for path in paths], pieces_levels))


if __name__ == "__main__":
    run_post("adc_dc", main)
