"""adc_dc: the dc inputs converted by the whole converter, as parallel pieces of one deck.

The real-number model runs first on this netlist and corner: it calibrates, converts the same
inputs, and its learned codes are loaded into every piece. Each piece resets the converter, drops
its first conversion and converts three inputs, so the run takes about as long as one piece. The
figures are taken over every piece together.
"""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from converter_run import conversions  # noqa: E402
from measure import MeasureError, best_fit, environment, fit_error, print_figure, run_post  # noqa: E402
import model_run  # noqa: E402
from model_parameters import agreement_decks, agreement_parameters, write_parameters  # noqa: E402
from controller_timing import corner_parameters  # noqa: E402
from spice_run import Deck, DecksFailed, inline, run_decks, signoff_files  # noqa: E402

FULL_SCALE = 0.9
IN_RANGE = 16
PER_PIECE = 3
DECK = "benches/adc_dc.sp"

# 16 differential inputs across +-0.85 V, then two beyond the range
INPUTS = [-0.85 + 1.7 * k / (IN_RANGE - 1) for k in range(IN_RANGE)] + [0.93, -0.93]

# conversions allowed for the model's calibration
MODEL_CAP = 60000

# comparator noise while the model learns its codes (the plan's 0.35 mV); its conversions are
# noiseless, but a weight that sits almost exactly on its target draws no vote without noise
LEARNING_NOISE_MV = 0.35

# a sampled input must be the level that the piece applied
INPUT_TOLERANCE = 1e-3

def split(inputs, size):
    return [inputs[start:start + size] for start in range(0, len(inputs), size)]


def piece_deck(template, root, header, netlist, levels, load_code, controller):
    """The template with models, cells, the piece's levels, the load code and the controller's
    delays after its title line."""
    title, _, body = template.partition("\n")
    names = [f"level{k + 1}={level:.6f}" for k, level in enumerate(levels)]
    names += [f"level{k + 1}=0" for k in range(len(levels), PER_PIECE)]
    delays = [f"{name}={value:.6g}" for name, value in controller.items()]
    return "\n".join([title, f".include {header}", f".include {netlist}", ".param " + " ".join(names),
                      f".param load_code={load_code}", ".param " + " ".join(delays), inline(body, root)]) + "\n"


def load_code(codes):
    """The load port's word: the codes of c64, c128 and c256 in 5-bit two's complement, c64 lowest."""
    if len(codes) != 3 or any(not -15 <= code <= 15 for code in codes):
        raise MeasureError(f"learned codes {codes} are not three codes from -15 to 15")
    return sum((code & 31) << (5 * index) for index, code in enumerate(codes))


def model_codes(folder, root, inputs):
    """Codes that the model gives the inputs after it has calibrated, and the codes that it learned.

    The model takes the weights and the whole top-plate capacitance measured on this netlist at
    this corner, with no comparator offset, noise, kT/C or switch distortion, so that its codes
    can be set against the transistors' one for one. Only while it learns its codes does the
    comparator carry noise.
    """
    started = time.time()
    header, netlist = signoff_files()
    place = os.path.join(folder, "model")
    os.makedirs(place, exist_ok=True)
    results = run_decks(place, agreement_decks(root, header, netlist))
    parameters = os.path.join(place, "model_parameters.txt")
    write_parameters(parameters, agreement_parameters(results, environment("SIGNOFF_VREF"),
                                                      environment("SIGNOFF_TEMP")))
    levels = os.path.join(place, "inputs.txt")
    with open(levels, "w") as handle:
        handle.write("".join(f"{level:.6f}\n" for level in inputs))
    settings = {"mode": "dc", "period_ns": 1e9 / environment("SIGNOFF_FSAMPLE"),
                "amplitude": model_run.AMPLITUDE, "points": model_run.POINTS, "cycles": model_run.CYCLES,
                "cap": MODEL_CAP, "inputs": levels, "learn_noise_mv": LEARNING_NOISE_MV}
    lines = model_run.run(root, parameters, 1, settings, os.path.join(place, "model.log"))
    done, taken = model_run.calibration(lines)
    if not done:
        raise MeasureError(f"the model's done_cal did not rise within {taken} conversions")
    learned = list(model_run.learned(lines)[-1][1:])
    codes = model_run.dc_codes(lines, inputs)
    print(f"model: calibrated in {taken} conversions, codes c64 {learned[0]} c128 {learned[1]} "
          f"c256 {learned[2]}, {time.time() - started:.0f} s")
    return codes, learned


def model_error(results, codes):
    """Largest difference between the model's and the transistors' codes over the inputs in range."""
    if len(results) != len(codes):
        raise MeasureError(f"{len(results)} transistor codes against {len(codes)} model codes")
    differences = [abs(code - model) for (vin, code), model in zip(results, codes) if abs(vin) <= FULL_SCALE]
    if len(differences) != IN_RANGE:
        raise MeasureError(f"{len(differences)} inputs in range, expected {IN_RANGE}")
    return float(max(differences))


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


def report(results, predicted):
    inside = [(vin, code) for vin, code in results if abs(vin) <= FULL_SCALE]
    outside = [(vin, code) for vin, code in results if abs(vin) > FULL_SCALE]
    if len(inside) != IN_RANGE or len(outside) != len(INPUTS) - IN_RANGE:
        raise MeasureError(f"expected {IN_RANGE} inputs in range and {len(INPUTS) - IN_RANGE} beyond, "
                           f"found {len(inside)} and {len(outside)}")
    for (vin, code), model in zip(results, predicted):
        print(f"input {vin * 1e3:9.3f} mV  code {code:5d}  model {model:5d}")

    inputs = [vin for vin, _ in inside]
    codes = [code for _, code in inside]
    slope, offset = best_fit(inputs, codes)
    wrong = sum(1 for vin, code in outside if code != (1023 if vin > 0 else 0))
    print_figure("fit_error_lsb", fit_error(inputs, codes))
    print_figure("lsb_mv", 1e3 / slope)
    print_figure("midscale_code", offset)
    print_figure("saturation_errors", float(wrong))
    print_figure("model_error_lsb", model_error(results, predicted))


def simulate(folder, pieces_levels, code):
    """Runs the pieces at once, one ngspice thread each; a failed piece fails the bench.

    ADC_DC_AT_ONCE, if set, runs that many pieces at a time, for a machine that is shared.
    """
    root = os.getcwd()
    with open(os.path.join(root, DECK)) as handle:
        template = handle.read()
    header, netlist = signoff_files()
    controller = corner_parameters(root)
    at_once = int(os.environ.get("ADC_DC_AT_ONCE", "0")) or len(pieces_levels)
    decks = [Deck(f"piece{index}",
                  lambda results, text=piece_deck(template, root, header, netlist, levels, code, controller): text,
                  read=lambda path: os.path.join(os.path.dirname(path), "adc_dc.dat"))
             for index, levels in enumerate(pieces_levels)]
    try:
        paths = run_decks(folder, decks, at_once=at_once)
    except DecksFailed as error:
        raise MeasureError(f"pieces {sorted(int(name[5:]) for name in error.names)} failed, "
                           f"see their run.log") from error
    return [paths[deck.name] for deck in decks]


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    vdd = environment("SIGNOFF_VDD")
    codes, learned = model_codes(folder, os.getcwd(), INPUTS)
    pieces_levels = split(INPUTS, PER_PIECE)
    paths = simulate(folder, pieces_levels, load_code(learned))
    report(join([conversions(path, vdd) for path in paths], pieces_levels), codes)


if __name__ == "__main__":
    run_post("adc_dc", main)
