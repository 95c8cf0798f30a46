"""Waveform and code measurements for the whole-converter benches."""

import math
import os
import sys

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no 'time' header")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: ragged rows")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite values")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: table[:, header.index(name)] for name in ["time"] + list(names)}


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses level in the given direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = signal[index], signal[index + 1]
    fraction = (level - first) / (second - first)
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, instants):
    return np.interp(instants, time, signal)


def bits_to_code(bit_levels, threshold):
    """Most significant bit first; each level must be clearly on one side of the threshold."""
    code = 0
    for level in bit_levels:
        if abs(level - threshold) < 0.25 * threshold:
            raise MeasureError(f"bit level {level:.3f} V is undecided")
        code = 2 * code + int(level > threshold)
    return code


def codes_at(data, instants, bit_names, threshold):
    columns = [value_at(data["time"], data[name], instants) for name in bit_names]
    return [bits_to_code([column[k] for column in columns], threshold) for k in range(len(instants))]


def best_fit(inputs, codes):
    """Least-squares line through (input, code): slope in codes per input unit, offset in codes."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.size < 3:
        raise MeasureError("best fit needs at least three matching points")
    if np.ptp(inputs) == 0:
        raise MeasureError("best fit needs distinct inputs")
    slope, offset = np.polyfit(inputs, codes, 1)
    return slope, offset


def fit_error(inputs, codes):
    """Largest distance of a code from the best-fit line, in codes (LSB)."""
    slope, offset = best_fit(inputs, codes)
    residual = np.asarray(codes, dtype=float) - (slope * np.asarray(inputs, dtype=float) + offset)
    return float(np.max(np.abs(residual)))


def smallest(values):
    """The smallest of the values, for figures whose worst case is the least one."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return min(values)


def settle_time(time, signal, start, stop, tolerance):
    """Last time in [start, stop] at which the signal is farther than tolerance from its value at stop."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("settling window holds no samples")
    final = value_at(time, signal, stop)
    away = np.nonzero(window & (np.abs(signal - final) > tolerance))[0]
    if away.size == 0:
        return float(start)
    return float(time[min(away[-1] + 1, time.size - 1)])


def average(time, signal, start, stop):
    """Time average of the signal over [start, stop], trapezoidal on the simulator's own points."""
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("averaging window outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([value_at(time, signal, start)], signal[inside], [value_at(time, signal, stop)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return float(area / (stop - start))


def environment(name):
    """A value that signoff sets for each run; a run without it cannot be measured."""
    try:
        return float(os.environ[name])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{name} is not set to a number") from error


def print_figure(name, value, unit_scale=1.0):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value * unit_scale:.6g}")


def run_post(bench, main):
    """Runs a bench's post script; a failed measurement prints why and exits non-zero."""
    try:
        main()
    except MeasureError as error:
        print(f"{bench}: {error}")
        sys.exit(1)
