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
# c32 and below hold no charge
SAMPLING_BANKS = range(7, 10)
SUB_BITS = 12
SIDES = ["p", "n"]

WEIGHT_FIGURES = ([f"weight_{bank}_{side}_lsb" for side in SIDES for bank in BANKS]
                  + [f"sub{bit}_{side}_lsb" for side in SIDES for bit in range(SUB_BITS)]
                  + ["cp_p_cu", "cp_n_cu"])
TOP_PLATE_FIGURES = ["alone_p_ff", "alone_n_ff", "added_p_ff", "added_n_ff"]
HOLD_GAIN_FIGURES = ["hold_ratio", "hold_offset_mv"]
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


# timing of the agreement run, which has no bit-clock bench: a conversion takes about 80 ns, well
# inside the period, and the timing moves no code as long as no conversion is dropped
AGREEMENT_TIMING = {"first_ns": 6.0, "bit_cycle_ns": 6.0, "cal_cycle_ns": 9.0, "decision_ns": 1.0,
                    "valid_high_ns": 1.0}


def switched_cu(weights, side):
    return (sum(weights[f"weight_{bank}_{side}_lsb"] for bank in BANKS)
            + sum(weights[f"sub{bit}_{side}_lsb"] for bit in range(SUB_BITS))) / 2


def whole_parasitic(weights, plate):
    """Top-plate parasitic of the converter per side in Cu, and the Cu in fF.

    The array alone holds its switched Cu and its own parasitic, which sets the Cu in fF; what
    the switches and the comparator add is then converted with it.
    """
    parasitic = []
    units = []
    for side in SIDES:
        alone_cu = switched_cu(weights, side) + weights[f"cp_{side}_cu"]
        unit = plate[f"alone_{side}_ff"] / alone_cu
        added = plate[f"added_{side}_ff"]
        if not 0 < added < 0.1 * plate[f"alone_{side}_ff"]:
            raise MeasureError(f"the converter adds {added:.1f} fF to the {side} top plate")
        parasitic.append(weights[f"cp_{side}_cu"] + added / unit)
        units.append(unit)
    return parasitic, float(np.mean(units))


def sampling_cu(weights, parasitic):
    """Capacitance that takes the input's charge, per side in Cu: the charged banks and the parasitic."""
    return [sum(weights[f"weight_{BANKS[k]}_{side}_lsb"] / 2 for k in SAMPLING_BANKS) + parasitic[index]
            for index, side in enumerate(SIDES)]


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


def array_parameters(weights, parasitic):
    """Banks, sub-dac bits and the whole top-plate parasitic in Cu."""
    values = {}
    for side_index, side in enumerate(SIDES):
        for k, bank in enumerate(BANKS):
            values[f"cap_{side}_{k}"] = weights[f"weight_{bank}_{side}_lsb"] / 2
        for bit in range(SUB_BITS):
            values[f"step_{side}_{bit}"] = weights[f"sub{bit}_{side}_lsb"] / 2
        values[f"parasitic_{side}"] = parasitic[side_index]
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} = {value} is not a capacitance")
    return values


def drawn_parameters(results, vref, temperature):
    """Every parameter from the block benches, with the drawn offset, noise and distortion."""
    held = results["switch_distortion"]
    parasitic, _ = whole_parasitic(results["cdac_weights"], results["top_plate"])
    values = {"vref": vref, "temperature": temperature, "unit_ff": held["unit_ff"]}
    values.update(array_parameters(results["cdac_weights"], parasitic))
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


def plate_ratio(values):
    """Held top-plate difference over input difference in the model: sampling over whole capacitance."""
    ratios = []
    for side in SIDES:
        sampling = sum(values[f"cap_{side}_{k}"] for k in SAMPLING_BANKS) + values[f"parasitic_{side}"]
        whole = (sum(values[f"cap_{side}_{k}"] for k in range(len(BANKS)))
                 + sum(values[f"step_{side}_{bit}"] for bit in range(SUB_BITS)) + values[f"parasitic_{side}"])
        ratios.append(sampling / whole)
    return float(np.mean(ratios))


def agreement_parameters(results, vref, temperature):
    """The array, the whole top plate and the held gain from the benches; no offset, noise or kT/C.

    The held difference of the converter (hold_gain) sets the model's hold gain and offset, so that
    the charge of the sampling and tie switches, which the capacitances alone leave out, is in.
    """
    parasitic, unit = whole_parasitic(results["cdac_weights"], results["top_plate"])
    values = {"vref": vref, "temperature": temperature, "unit_ff": unit}
    values.update(array_parameters(results["cdac_weights"], parasitic))
    values.update({"offset_first_mv": 0.0, "offset_last_mv": 0.0, "noise_mv": 0.0, "sampling_noise": 0})
    values.update(AGREEMENT_TIMING)
    held = results["hold_gain"]
    ratio = plate_ratio(values)
    gain = held["hold_ratio"] / ratio
    if not 0.9 < gain < 1.1:
        raise MeasureError(f"held gain {gain:.4f} against the model's capacitances is out of reach")
    offset = 1e-3 * held["hold_offset_mv"] / ratio
    for side, sign in zip(SIDES, (1, -1)):
        values.update({f"hold_{side}_0": sign * offset / 2, f"hold_{side}_1": gain, f"hold_{side}_2": 0.0,
                       f"hold_{side}_3": 0.0})
    return values


def write_parameters(path, values):
    missing = [name for name in ORDER if name not in values]
    if missing:
        raise MeasureError(f"parameters missing: {', '.join(missing)}")
    with open(path, "w") as handle:
        for name in ORDER:
            handle.write(f"{name} {values[name]:.9g}\n")


def agreement_decks(root, header, netlist):
    def fixed(bench):
        return lambda results: bench_deck(bench, root, header, netlist)

    return [
        Deck("hold_gain", fixed("benches/hold_gain.sp"), HOLD_GAIN_FIGURES),
        Deck("cdac_weights", fixed("benches/cdac_weights.sp"), WEIGHT_FIGURES),
        Deck("top_plate", fixed("benches/top_plate.sp"), TOP_PLATE_FIGURES),
    ]


def block_decks(root, header, netlist):
    """The decks of the drawn parameters; switch_distortion takes its load from the weights."""
    def fixed(bench):
        return lambda results: bench_deck(bench, root, header, netlist)

    def distortion(results):
        parasitic, _ = whole_parasitic(results["cdac_weights"], results["top_plate"])
        plate = float(np.mean(sampling_cu(results["cdac_weights"], parasitic)))
        return bench_deck("benches/switch_distortion.sp", root, header, netlist, {"plate_cu": plate})

    return [
        Deck("comparator_offset", fixed("benches/comparator_offset.sp"), OFFSET_FIGURES),
        Deck("cdac_weights", fixed("benches/cdac_weights.sp"), WEIGHT_FIGURES),
        Deck("top_plate", fixed("benches/top_plate.sp"), TOP_PLATE_FIGURES),
        Deck("switch_distortion", distortion, needs=["cdac_weights", "top_plate"], read=held_values),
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
