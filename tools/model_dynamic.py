"""model_dynamic: the model with the block benches' parameters, calibrated, then a near-Nyquist tone.

The parameters come from the block benches at this corner and mismatch sample. Calibration runs on
the tone until done_cal, and the next 4096 conversions of the tone give the spectrum. The same
parameters then serve the injection runs at both extremes of tm_inj and the input-free calibration.
"""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_run  # noqa: E402
from measure import MeasureError, environment, print_figure, run_post  # noqa: E402
from model_calibration import CALIBRATED, applied_codes, weight_errors  # noqa: E402
from model_parameters import measure  # noqa: E402
from spectrum import tone_figures, write_spectrum  # noqa: E402

# conversions allowed for the calibration before the record
CALIBRATION_CAP = 60000

# test-mode extremes of the 4-bit signed tm_inj, on each weight in turn
INJECTIONS = [(weight, amount) for weight in range(len(CALIBRATED)) for amount in (-8, 7)]

# a static input away from mid-scale, and the clock periods allowed
INPUT_FREE_LEVEL = 0.3
INPUT_FREE_CAP = 20000


def final_codes(lines):
    """Learned codes of c64, c128 and c256 at the end of a run."""
    return list(model_run.learned(lines)[-1][1:])


def largest_error(runs):
    """Largest magnitude of any weight's remaining error over the runs, in LSB."""
    errors = [error for run in runs for error in run.values()]
    if not errors:
        raise MeasureError("no weight errors")
    return max(abs(error) for error in errors)


def code_steps(reference, codes):
    """Largest difference in steps between two sets of the three learned codes."""
    if len(reference) != len(CALIBRATED) or len(codes) != len(CALIBRATED):
        raise MeasureError(f"learned codes {reference} and {codes} are not three each")
    return max(abs(first - second) for first, second in zip(reference, codes))


def injection_runs(root, folder, parameters, values, base):
    """Calibration from reset on the tone with each injection; (done, conversions, codes, errors) each."""
    results = []
    for weight, amount in INJECTIONS:
        name = CALIBRATED[weight][1]
        settings = dict(base, mode="learn", inject_weight=weight, inject=amount)
        log = os.path.join(folder, f"model_inject_{name}_{amount:+d}.log")
        lines = model_run.run(root, parameters, model_run.seed(), settings, log)
        done, taken = model_run.calibration(lines)
        codes = final_codes(lines)
        errors = weight_errors(values, applied_codes(codes, weight, amount))
        state = f"done in {taken}" if done else f"not done in {taken}"
        print(f"injection {amount:+d} on {name}: {state} conversions, learned "
              + " ".join(str(code) for code in codes) + ", errors "
              + " ".join(f"{key} {error:+.3f}" for key, error in errors.items()) + " LSB")
        results.append((done, taken, codes, errors))
    return results


def input_free_run(root, folder, parameters, period):
    """Input-free calibration from reset on a static input; (done, clock periods, codes)."""
    settings = {"mode": "input_free", "period_ns": period, "amplitude": 0.0, "level": INPUT_FREE_LEVEL,
                "cap": INPUT_FREE_CAP}
    lines = model_run.run(root, parameters, model_run.seed(), settings, os.path.join(folder, "model_input_free.log"))
    done, taken = model_run.calibration(lines)
    return done, taken, final_codes(lines)


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    root = os.getcwd()
    started = time.time()
    parameters = os.path.join(folder, "model_parameters.txt")
    values = measure(folder, parameters)
    print(f"block benches: {time.time() - started:.0f} s")

    started = time.time()
    period = 1e9 / environment("SIGNOFF_FSAMPLE")
    settings = {"mode": "dynamic", "period_ns": period, "amplitude": model_run.AMPLITUDE,
                "points": model_run.POINTS, "cycles": model_run.CYCLES, "cap": CALIBRATION_CAP}
    lines = model_run.run(root, parameters, model_run.seed(), settings, os.path.join(folder, "model.log"))
    done, taken = model_run.calibration(lines)
    if not done:
        raise MeasureError(f"done_cal did not rise within {taken} conversions")
    codes = model_run.record(lines, model_run.POINTS)
    model_run.write_record(os.path.join(folder, "record.txt"), codes)
    write_spectrum(os.path.join(folder, "spectrum.csv"), codes, environment("SIGNOFF_FSAMPLE"))

    figures = tone_figures(codes, model_run.CYCLES)
    print(f"signal level {figures['signal_dbfs']:.2f} dBFS, largest spur in bin {figures['spur_bin']}")
    print_figure("done_conversions", float(taken))
    print_figure("sndr_db", figures["sndr_db"])
    print_figure("sfdr_db", figures["sfdr_db"])
    print_figure("enob_bits", figures["enob_bits"])

    # injection at both extremes
    background = final_codes(lines)
    print("background codes " + " ".join(str(code) for code in background))
    runs = injection_runs(root, folder, parameters, values, settings)
    print_figure("injection_not_done", float(sum(1 for done, _, _, _ in runs if not done)))
    print_figure("injection_error_lsb", largest_error([errors for _, _, _, errors in runs]))

    # input-free calibration
    done, taken, codes = input_free_run(root, folder, parameters, period)
    print(f"model runs: {time.time() - started:.1f} s")
    if not done:
        print(f"input-free calibration: done_cal never rose within {taken} clock periods")
        return
    print("input-free codes " + " ".join(str(code) for code in codes))
    print_figure("input_free_periods", float(taken))
    print_figure("input_free_code_steps", float(code_steps(background, codes)))


if __name__ == "__main__":
    run_post("model_dynamic", main)
