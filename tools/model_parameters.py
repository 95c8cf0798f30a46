"""The model's parameter file from the block benches, run at the command bench's corner and sample.

The decks take the signoff header, so they see the same corner, temperature and mismatch seed as
the command bench that runs them. Nothing is cached: every command bench runs its own blocks.
"""

import os
import re

import numpy as np

from measure import MeasureError, environment
from spice_run import Deck, bench_deck, figures, run_decks, signoff_files

# the controller's dac bits in order, bit 0 first
BANKS = ["c1", "c2", "c4", "c8", "c16r", "c16", "c32", "c64", "c128", "c256"]
SAMPLING_BANKS = range(5, 10)
SUB_BITS = 12
SIDES = ["p", "n"]

WEIGHT_FIGURES = ([f"weight_{bank}_{side}_lsb" for side in SIDES for bank in BANKS]
                  + [f"sub{bit}_{side}_lsb" for side in SIDES for bit in range(SUB_BITS)]
                  + ["cp_p_cu", "cp_n_cu"])
OFFSET_FIGURES = ["offset_mv", "offset_first_mv", "tdec_ns", "tdec_first_ns"]
TIMING_FIGURES = ["cycle_ns", "first_ns", "td_short_ns", "td_long_ns", "t_first", "t_valid1"]

HELD = re.compile(r"^held\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
FEWEST_HELD = 16
INPUT_CM = 0.45

ORDER = (["vref", "temperature", "unit_ff"]
         + [f"cap_{side}_{k}" for side in SIDES for k in range(len(BANKS))]
         + [f"step_{side}_{k}" for side in SIDES for k in range(SUB_BITS)]
         + ["parasitic_p", "parasitic_n", "offset_first_mv", "offset_last_mv", "noise_mv",
            "first_ns", "bit_cycle_ns", "cal_cycle_ns", "decision_ns", "valid_high_ns"]
         + [f"hold_{side}_{k}" for side in SIDES for k in range(4)]
         + ["sampling_noise"])


def held_values(path):
    """Source and held plate voltages of each side at every sampling edge of switch_distortion."""
    rows = []
    try:
        with open(path) as handle:
            for line in handle:
                if line.split()[:1] == ["held"]:
                    match = HELD.match(line)
                    if not match:
                        raise MeasureError(f"{path}: unparsed line '{line.strip()}'")
                    rows.append([float(value) for value in match.groups()[1:]])
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if len(rows) < FEWEST_HELD:
        raise MeasureError(f"{path}: {len(rows)} held values, at least {FEWEST_HELD} needed")
    table = np.array(rows)
    unit = figures(path, ["unit_ff"])["unit_ff"]
    return {"vin_p": table[:, 0], "held_p": table[:, 1], "vin_n": table[:, 2], "held_n": table[:, 3],
            "unit_ff": unit}


def cubic(vin, held):
    """c0 .. c3 of held = 0.45 + c0 + c1 x + c2 x^2 + c3 x^3 with x = vin - 0.45."""
    vin = np.asarray(vin, dtype=float)
    held = np.asarray(held, dtype=float)
    if vin.shape != held.shape or vin.size < FEWEST_HELD:
        raise MeasureError("the cubic needs matching source and held values")
    if np.ptp(vin) < 0.1:
        raise MeasureError("the source values span too little for a cubic")
    return list(np.polyfit(vin - INPUT_CM, held - INPUT_CM, 3)[::-1])


def sampling_cu(weights):
    """Capacitance that takes the input's charge, per side in Cu: the charged banks and the parasitic."""
    return [sum(weights[f"weight_{BANKS[k]}_{side}_lsb"] / 2 for k in SAMPLING_BANKS) + weights[f"cp_{side}_cu"]
            for side in SIDES]


def timing(offset, delay):
    """Bit-clock timing of the model from the delay cell's bench and the comparator's decision.

    The delay cell's bench decides with a standard-cell stand-in; its decision time is taken out
    and the comparator's slower one (first or last common mode) is put in.
    """
    stand_in = (delay["t_valid1"] - delay["t_first"]) * 1e9
    valid_high = delay["cycle_ns"] - delay["td_short_ns"] - stand_in
    decision = max(offset["tdec_ns"], offset["tdec_first_ns"])
    if stand_in <= 0 or valid_high <= 0 or decision <= 0:
        raise MeasureError(f"timing out of order: stand-in {stand_in:.3f} ns, valid high {valid_high:.3f} ns, "
                           f"decision {decision:.3f} ns")
    return {
        "first_ns": delay["first_ns"],
        "bit_cycle_ns": decision + valid_high + delay["td_short_ns"],
        "cal_cycle_ns": decision + valid_high + delay["td_long_ns"],
        "decision_ns": decision,
        "valid_high_ns": valid_high,
    }


def array_parameters(weights, parasitic=None):
    """Banks, sub-dac bits and parasitic in Cu; parasitic overrides the array's own per side."""
    values = {}
    for side_index, side in enumerate(SIDES):
        for k, bank in enumerate(BANKS):
            values[f"cap_{side}_{k}"] = weights[f"weight_{bank}_{side}_lsb"] / 2
        for bit in range(SUB_BITS):
            values[f"step_{side}_{bit}"] = weights[f"sub{bit}_{side}_lsb"] / 2
        values[f"parasitic_{side}"] = parasitic[side_index] if parasitic else weights[f"cp_{side}_cu"]
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} = {value} is not a capacitance")
    return values


def drawn_parameters(results, vref, temperature):
    """Every parameter from the block benches, with the drawn offset, noise and distortion."""
    held = results["switch_distortion"]
    values = {"vref": vref, "temperature": temperature, "unit_ff": held["unit_ff"]}
    values.update(array_parameters(results["cdac_weights"]))
    offset = results["comparator_offset"]
    values["offset_first_mv"] = offset["offset_first_mv"]
    values["offset_last_mv"] = offset["offset_mv"]
    values["noise_mv"] = results["comparator_noise"]["noise_mv"]
    values.update(timing(offset, results["delay_cell_timing"]))
    for side in SIDES:
        for k, coefficient in enumerate(cubic(held[f"vin_{side}"], held[f"held_{side}"])):
            values[f"hold_{side}_{k}"] = coefficient
    values["sampling_noise"] = 1
    return values


def write_parameters(path, values):
    missing = [name for name in ORDER if name not in values]
    if missing:
        raise MeasureError(f"parameters missing: {', '.join(missing)}")
    with open(path, "w") as handle:
        for name in ORDER:
            handle.write(f"{name} {values[name]:.9g}\n")


def block_decks(root, header, netlist):
    """The decks of the drawn parameters; switch_distortion takes its load from the weights."""
    def fixed(bench):
        return lambda results: bench_deck(bench, root, header, netlist)

    def distortion(results):
        plate = float(np.mean(sampling_cu(results["cdac_weights"])))
        return bench_deck("benches/switch_distortion.sp", root, header, netlist, {"plate_cu": plate})

    return [
        Deck("comparator_offset", fixed("benches/comparator_offset.sp"), OFFSET_FIGURES),
        Deck("cdac_weights", fixed("benches/cdac_weights.sp"), WEIGHT_FIGURES),
        Deck("switch_distortion", distortion, needs=["cdac_weights"], read=held_values),
        Deck("delay_cell_timing", fixed("benches/delay_cell_timing.sp"), TIMING_FIGURES),
        Deck("comparator_noise", fixed("benches/comparator_noise.sp"), ["noise_mv"]),
    ]


def measure(folder, path):
    """Runs the block benches in folder and writes the parameter file; returns the values."""
    header, netlist = signoff_files()
    results = run_decks(folder, block_decks(os.getcwd(), header, netlist))
    values = drawn_parameters(results, environment("SIGNOFF_VREF"), environment("SIGNOFF_TEMP"))
    write_parameters(path, values)
    return values
