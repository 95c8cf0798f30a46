"""calibration_activity: conversions to done_cal against the input's swing, on the model.

The block benches give this corner's parameters without a mismatch draw. The model then calibrates
from reset on the near-Nyquist tone at each amplitude, and on a static input, and activity.csv
holds the conversions to done_cal of each run, or none within the cap.
"""

import csv
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_run  # noqa: E402
from measure import MeasureError, environment, print_figure, run_post  # noqa: E402
from model_parameters import measure  # noqa: E402

# peak differential amplitudes of the tone, in V
AMPLITUDES = [0.05, 0.1, 0.2, 0.3, 0.4, 0.45, 0.5, 0.6, 0.7, 0.85]
STATIC_LEVEL = 0.3
CAP = 60000

COLUMNS = ["input", "amplitude_v", "level_v", "seed", "done", "conversions", "code_c64", "code_c128", "code_c256"]


def cases():
    """(input, amplitude, level) of every run: the tones, then the static input."""
    return [("tone", amplitude, 0.0) for amplitude in AMPLITUDES] + [("static", 0.0, STATIC_LEVEL)]


def smallest_swing(results):
    """The smallest tone amplitude from which every larger one completes, or None.

    results holds (amplitude, done) of the tones in any order.
    """
    if not results:
        raise MeasureError("no tone runs")
    smallest = None
    for amplitude, done in sorted(results, reverse=True):
        if not done:
            break
        smallest = amplitude
    return smallest


def write_activity(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    root = os.getcwd()
    started = time.time()
    parameters = os.path.join(folder, "model_parameters.txt")
    measure(folder, parameters)
    print(f"block benches: {time.time() - started:.0f} s")
    mismatch = os.environ.get("SIGNOFF_SEED", "") or "none"
    print(f"mismatch seed: {mismatch}")

    period = 1e9 / environment("SIGNOFF_FSAMPLE")
    rows = []
    tones = []
    for kind, amplitude, level in cases():
        settings = {"mode": "learn", "period_ns": period, "amplitude": amplitude, "level": level,
                    "points": model_run.POINTS, "cycles": model_run.CYCLES, "cap": CAP}
        log = os.path.join(folder, f"model_{kind}_{amplitude:g}_{level:g}.log")
        lines = model_run.run(root, parameters, model_run.seed(), settings, log)
        done, taken = model_run.calibration(lines)
        codes = list(model_run.learned(lines)[-1][1:])
        print(f"{kind} amplitude {amplitude:g} V level {level:g} V: "
              + (f"done in {taken}" if done else f"not done in {taken}") + " conversions, learned "
              + " ".join(str(code) for code in codes))
        rows.append([kind, f"{amplitude:g}", f"{level:g}", mismatch, int(done), taken] + codes)
        if kind == "tone":
            tones.append((amplitude, done))
    write_activity(os.path.join(folder, "activity.csv"), rows)

    swing = smallest_swing(tones)
    if swing is None:
        print("no tone amplitude completes")
        return
    print_figure("smallest_swing_v", swing)
    print_figure("static_done", float(rows[-1][4]))


if __name__ == "__main__":
    run_post("calibration_activity", main)
