"""SNDR and SFDR of a coherent sine record of output codes."""

import math

import numpy as np

from measure import MeasureError

SHORTEST = 64

# a sine of this amplitude in codes is 0 dBFS
FULL_SCALE_CODES = 512.0


def read_record(path):
    """Codes of a record file, one "index code" a line with indices 0, 1, 2, ... in order."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    codes = []
    for number, words in enumerate(lines):
        if len(words) != 2:
            raise MeasureError(f"{path}: line {number + 1} is not 'index code'")
        try:
            index, code = int(words[0]), float(words[1])
        except ValueError as error:
            raise MeasureError(f"{path}: line {number + 1}: {error}") from error
        if index != number:
            raise MeasureError(f"{path}: index {index} where {number} was expected")
        codes.append(code)
    return np.array(codes, dtype=float)


def power_spectrum(codes):
    """One-sided power per bin of a coherent record, in codes squared of a sine's mean square."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < SHORTEST:
        raise MeasureError(f"a record needs at least {SHORTEST} codes, got {codes.size}")
    if codes.size % 2:
        raise MeasureError(f"a record needs an even number of codes, got {codes.size}")
    if not np.all(np.isfinite(codes)):
        raise MeasureError("the record holds non-finite codes")
    spectrum = np.fft.rfft(codes) / codes.size
    power = np.abs(spectrum) ** 2
    # every bin but dc and nyquist stands for two conjugate halves
    power[1:-1] *= 2.0
    return power


def tone_figures(codes, cycles):
    """sndr_db, sfdr_db, enob_bits and the tone's level for a tone of `cycles` in the record.

    The record must be coherent, so the tone sits in one bin and no window is used. The tone must
    be the largest bin, which catches a wrong bin or a record that is not the tone.
    """
    power = power_spectrum(codes)
    if not 0 < cycles < len(codes) // 2:
        raise MeasureError(f"tone bin {cycles} is outside 1 to {len(codes) // 2 - 1}")
    signal = power[cycles]
    rest = np.delete(power, [0, cycles])
    if signal <= 0 or signal < np.max(rest):
        raise MeasureError(f"bin {cycles} is not the largest, so the record does not hold that tone")
    noise = float(np.sum(rest))
    spur = float(np.max(rest))
    if noise <= 0 or spur <= 0:
        raise MeasureError("the record holds no noise or distortion at all")
    sndr_db = 10 * math.log10(signal / noise)
    return {
        "sndr_db": sndr_db,
        "sfdr_db": 10 * math.log10(signal / spur),
        "enob_bits": (sndr_db - 1.76) / 6.02,
        "signal_dbfs": 10 * math.log10(signal / (FULL_SCALE_CODES ** 2 / 2)),
        "spur_bin": int(np.delete(np.arange(power.size), [0, cycles])[np.argmax(rest)]),
    }


def write_spectrum(path, codes, sample_rate):
    """bin, frequency and level in dBFS of every bin, for the datasheet plot."""
    power = power_spectrum(codes)
    floor = 1e-30
    with open(path, "w") as handle:
        handle.write("bin,frequency_hz,level_dbfs\n")
        for index, value in enumerate(power):
            level = 10 * math.log10(max(value, floor) / (FULL_SCALE_CODES ** 2 / 2))
            handle.write(f"{index},{index * sample_rate / len(codes):.6g},{level:.3f}\n")
