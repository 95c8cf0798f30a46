"""model_dynamic: the model with the block benches' parameters, calibrated, then a near-Nyquist tone.

The parameters come from the block benches at this corner and mismatch sample. Calibration runs on
the tone until done_cal, and the next 4096 conversions of the tone give the spectrum.
"""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_run  # noqa: E402
from measure import MeasureError, environment, print_figure, run_post  # noqa: E402
from model_parameters import measure  # noqa: E402
from spectrum import tone_figures, write_spectrum  # noqa: E402

# conversions allowed for the calibration before the record
CALIBRATION_CAP = 60000


def seed():
    value = os.environ.get("SIGNOFF_SEED", "")
    return int(value) if value else 1


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    root = os.getcwd()
    started = time.time()
    parameters = os.path.join(folder, "model_parameters.txt")
    measure(folder, parameters)
    print(f"block benches: {time.time() - started:.0f} s")

    settings = {"mode": "dynamic", "period_ns": 1e9 / environment("SIGNOFF_FSAMPLE"),
                "amplitude": model_run.AMPLITUDE, "points": model_run.POINTS,
                "cycles": model_run.CYCLES, "cap": CALIBRATION_CAP}
    lines = model_run.run(root, parameters, seed(), settings, os.path.join(folder, "model.log"))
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


if __name__ == "__main__":
    run_post("model_dynamic", main)
