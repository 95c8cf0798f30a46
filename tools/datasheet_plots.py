"""Plots of the datasheet, from the run folder of a sign-off run.

    python3 tools/datasheet_plots.py build/signoff/quanta_sentry doc

writes doc/datasheet_dc_error.png, doc/datasheet_spectrum.png and doc/datasheet_calibration.png
from the typical corner's adc_dc, model_dynamic and model_calibration runs of that folder.
"""

import csv
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, best_fit  # noqa: E402

FULL_SCALE = 0.9
CONVERSION_LINE = re.compile(r"^input\s+(\S+) mV\s+code\s+(\S+)(?:\s+model\s+(\S+))?\s*$")


def dc_conversions(text):
    """(input in V, transistor code, model code or None) of every 'input ... code ...' line."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("input "):
            continue
        match = CONVERSION_LINE.match(line)
        if not match:
            raise MeasureError(f"unparsed conversion line: {line!r}")
        try:
            vin = float(match.group(1)) * 1e-3
            code = int(match.group(2))
            model = int(match.group(3)) if match.group(3) is not None else None
        except ValueError as error:
            raise MeasureError(f"unparsed conversion line: {line!r}") from error
        rows.append((vin, code, model))
    if len(rows) < 3:
        raise MeasureError(f"found {len(rows)} conversions, expected at least 3")
    return rows


def dc_errors(rows):
    """Inputs in range, and each code's distance in LSB from the transistor codes' best-fit line."""
    inside = [row for row in rows if abs(row[0]) <= FULL_SCALE]
    inputs = np.array([row[0] for row in inside])
    codes = np.array([row[1] for row in inside], dtype=float)
    slope, offset = best_fit(inputs, codes)
    line = slope * inputs + offset
    models = None
    if all(row[2] is not None for row in inside):
        models = np.array([row[2] for row in inside], dtype=float) - line
    return inputs, codes - line, models


def read_csv(path, columns):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in columns if name not in (reader.fieldnames or [])]
            if missing:
                raise MeasureError(f"{path}: missing columns {missing}")
            table = {name: [] for name in columns}
            for row in reader:
                for name in columns:
                    table[name].append(float(row[name]))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{path}: unparsed value: {error}") from error
    if not table[columns[0]]:
        raise MeasureError(f"{path}: no rows")
    return {name: np.array(values) for name, values in table.items()}


def first(pattern):
    found = sorted(glob.glob(pattern, recursive=True))
    if not found:
        raise MeasureError(f"nothing matches {pattern}")
    return found[0]


def plot_dc(run, output, pyplot):
    path = first(os.path.join(run, "spec", "adc_dc", "tt", "command.log"))
    with open(path) as handle:
        inputs, errors, models = dc_errors(dc_conversions(handle.read()))
    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    axes.plot(inputs, errors, "o-", label="transistors, extracted array")
    if models is not None:
        axes.plot(inputs, models, "x--", label="model, same corner")
    axes.axhline(2, color="grey", linewidth=0.8)
    axes.axhline(-2, color="grey", linewidth=0.8)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("error from best-fit line (LSB)")
    axes.set_title("DC transfer error, 5 MS/s, tt")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(output, "datasheet_dc_error.png"), dpi=100)
    return path


def plot_spectrum(run, output, pyplot):
    path = first(os.path.join(run, "spec", "model_dynamic", "tt*", "**", "spectrum.csv"))
    table = read_csv(path, ["frequency_hz", "level_dbfs"])
    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    axes.plot(table["frequency_hz"][1:] * 1e-6, table["level_dbfs"][1:], linewidth=0.7)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title("Spectrum after calibration, -0.5 dBFS, model, tt")
    axes.set_ylim(-130, 5)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(output, "datasheet_spectrum.png"), dpi=100)
    return path


def plot_calibration(run, output, pyplot):
    path = first(os.path.join(run, "spec", "model_calibration", "tt*", "**", "learned_codes.csv"))
    names = ["conversions", "code_c64", "code_c128", "code_c256"]
    table = read_csv(path, names)
    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    for name, label in zip(names[1:], ["C64", "C128", "C256"]):
        axes.step(table["conversions"], table[name], where="post", label=label)
    axes.set_xlabel("conversions after the input step")
    axes.set_ylabel("learned code (half LSB)")
    axes.set_title("Learned codes, 3 LSB injected on C256, model, tt")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(output, "datasheet_calibration.png"), dpi=100)
    return path


def main(argv):
    if len(argv) != 3:
        print(__doc__)
        return 2
    run, output = argv[1], argv[2]
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        for plot in (plot_dc, plot_spectrum, plot_calibration):
            print(f"{plot.__name__}: {plot(run, output, pyplot)}")
    except MeasureError as error:
        print(f"datasheet_plots: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
