"""model_calibration: conversions to done_cal after the input steps from a 20 mV dwell to the tone.

The injection test mode adds 6 half-LSB (3 LSB) to c256, the weight that the sequence reaches last,
so the loop must learn to cancel it. Conversions are counted in sampling periods from the step.
"""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_run  # noqa: E402
from measure import MeasureError, environment, print_figure, run_post  # noqa: E402
from model_parameters import BANKS, SIDES, measure  # noqa: E402
from spectrum import tone_figures  # noqa: E402

DWELL_CONVERSIONS = 2000
DWELL_LEVEL = 0.02
INJECTED_WEIGHT = 2
INJECTION = 6

# past the specification's 30,000, so that a loop that never finishes prints a failing figure
CAP = 40000

# calibrated weights: controller index, bank and the banks that the redundancy sets against it
CALIBRATED = [(0, "c64", 7), (1, "c128", 8), (2, "c256", 9)]
LOWEST_REDUNDANT = BANKS.index("c16r")


def saturate(value):
    return max(-15, min(15, value))


def applied_codes(codes, weight, injection):
    return [saturate(code + (injection if index == weight else 0)) for index, code in enumerate(codes)]


def effective(values, bank, side, codes):
    """Capacitance in Cu that a bank moves when its side falls, its sub-dac included.

    A positive code switches the sub-dac bits on the same side; a negative one switches the other
    side's, which subtracts.
    """
    capacitance = values[f"cap_{side}_{bank}"]
    for index, _, calibrated_bank in CALIBRATED:
        if calibrated_bank != bank:
            continue
        code = codes[index]
        other = SIDES[1 - SIDES.index(side)]
        for bit in range(4):
            if abs(code) >> bit & 1:
                if code > 0:
                    capacitance += values[f"step_{side}_{4 * index + bit}"]
                else:
                    capacitance -= values[f"step_{other}_{4 * index + bit}"]
    return capacitance


def weight_errors(values, codes):
    """Each calibrated weight less the sum of the weights below it down to c16r, in LSB, mean of both sides."""
    errors = {}
    for _, name, bank in CALIBRATED:
        per_side = []
        for side in SIDES:
            lower = sum(effective(values, k, side, codes) for k in range(LOWEST_REDUNDANT, bank))
            per_side.append(2 * (effective(values, bank, side, codes) - lower))
        errors[name] = sum(per_side) / len(per_side)
    return errors


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            name, value = line.split()
            values[name] = float(value)
    return values


def write_learned(path, rows):
    with open(path, "w") as handle:
        handle.write("conversions,code_c64,code_c128,code_c256\n")
        for row in rows:
            handle.write(",".join(str(value) for value in row) + "\n")


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    root = os.getcwd()
    started = time.time()
    parameters = os.path.join(folder, "model_parameters.txt")
    values = measure(folder, parameters)
    print(f"block benches: {time.time() - started:.0f} s")

    settings = {"mode": "calibration", "period_ns": 1e9 / environment("SIGNOFF_FSAMPLE"),
                "amplitude": model_run.AMPLITUDE, "points": model_run.POINTS,
                "cycles": model_run.CYCLES, "cap": CAP, "dwell": DWELL_CONVERSIONS,
                "dwell_level": DWELL_LEVEL, "inject_weight": INJECTED_WEIGHT, "inject": INJECTION}
    lines = model_run.run(root, parameters, model_run.seed(), settings, os.path.join(folder, "model.log"))
    rows = model_run.learned(lines)
    write_learned(os.path.join(folder, "learned_codes.csv"), rows)
    done, taken = model_run.calibration(lines)
    print(f"c256 injected with {INJECTION} half-LSB after a {DWELL_CONVERSIONS}-conversion dwell at "
          f"{DWELL_LEVEL * 1e3:.0f} mV")
    if not done:
        # a figure past the limit, so that a loop that never finishes fails its row
        print(f"done_cal did not rise within {taken} conversions of the step")
        print_figure("conversions", float(taken))
        return

    codes = list(rows[-1][1:])
    print("learned codes " + " ".join(f"{name} {code}" for (_, name, _), code in zip(CALIBRATED, codes)))
    errors = weight_errors(values, applied_codes(codes, INJECTED_WEIGHT, INJECTION))
    figures = tone_figures(model_run.record(lines, model_run.POINTS), model_run.CYCLES)
    print_figure("conversions", float(taken))
    for name, error in errors.items():
        print_figure(f"error_{name}_lsb", error)
    print_figure("sndr_db", figures["sndr_db"])


if __name__ == "__main__":
    run_post("model_calibration", main)
