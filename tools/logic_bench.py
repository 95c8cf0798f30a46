"""logic_bench: the self-checking testbench around the model, and the reset test in Icarus.

Each run of the testbench takes one parameter file, written here into the run folder, and
one group of checks. The testbench runs in Verilator, and its pin trials run again in Icarus,
where unknown bits can show. The figures are summed over every run.
"""

import os
import random
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, print_figure, run_post  # noqa: E402

BENCH = {"verilator": ["build/logic/logic_bench"], "icarus": ["vvp", "-n", "build/logic/logic_bench.vvp"]}
RESET_TEST = ["vvp", "-n", "build/logic/logic_reset.vvp"]

NOISE_MV = 0.35
CALIBRATION_SEEDS = [1, 2, 3, 4, 5, 6]
DISTURBANCE_SEED = 7
DISTURBANCE_TRIALS = 1000
PIN_SEED = 11
PIN_TRIALS = 300
FREE_SEED = 13
FREE_TRIALS = 400
FREE_PIN_SEED = 17
FREE_PIN_TRIALS = 100

# C256 moved on both sides by this many Cu, which puts its target about 20 steps beyond each
# rail of the drawn array of seed 1
RAIL_SHIFTS = {"rail_high": 5.0, "rail_low": -7.0}

# Bank sigma in Cu is this times the square root of the bank's units, about six times the
# kit's unit mismatch, so that most learned codes are several steps from zero.
MISMATCH_SCALE = 0.04
OFFSET_SIGMA_MV = 3.0

GROUP_CHECKS = {"directed": 6, "sign": 2, "test_mode": 8, "calibration": 5, "disturbance": 10, "pins": 9,
                "rail": 1, "input_free": 4, "free_disturbance": 6}
RESET_PATTERNS = 14
RESET_SAMPLES = 503

TIME_LIMIT = 600


def nominal_caps():
    return [2.0 ** (k if k < 5 else k - 1) for k in range(10)]


def drawn_caps(seed, scale=MISMATCH_SCALE):
    """Bank capacitances of both sides in Cu, p side first, drawn with a fixed seed."""
    generator = random.Random(seed)
    sides = []
    for _ in range(2):
        sides.append([units + scale * units ** 0.5 * generator.gauss(0.0, 1.0) for units in nominal_caps()])
    return sides


def parameters(caps_p, caps_n, noise_mv=0.0, offsets_mv=(0.0, 0.0), parasitic=(64.0, 64.0)):
    """The model's parameter lines that the testbench also reads, in a fixed order."""
    values = [("vref", 0.9), ("parasitic_p", parasitic[0]), ("parasitic_n", parasitic[1]),
              ("noise_mv", noise_mv), ("sampling_noise", 1.0 if noise_mv > 0.0 else 0.0),
              ("offset_first_mv", offsets_mv[0]), ("offset_last_mv", offsets_mv[1])]
    values += [(f"cap_p_{k}", value) for k, value in enumerate(caps_p)]
    values += [(f"cap_n_{k}", value) for k, value in enumerate(caps_n)]
    return values


def sign_parameters(c64):
    """Quiet nominal array with C64 set on both sides; the parasitic keeps 512 Cu sampling."""
    caps = nominal_caps()
    caps[7] = c64
    parasitic = 512.0 - sum(caps[7:])
    return parameters(caps, list(caps), parasitic=(parasitic, parasitic))


def drawn_parameters(seed, noisy=True):
    """Drawn banks; with noise, drawn offsets too. Without, every code has an exact reference."""
    caps_p, caps_n = drawn_caps(seed)
    if not noisy:
        return parameters(caps_p, caps_n)
    generator = random.Random(1000 + seed)
    offsets_mv = (generator.gauss(0.0, OFFSET_SIGMA_MV), generator.gauss(0.0, OFFSET_SIGMA_MV))
    return parameters(caps_p, caps_n, noise_mv=NOISE_MV, offsets_mv=offsets_mv)


def write_parameters(path, values):
    with open(path, "w") as handle:
        for name, value in values:
            handle.write(f"{name} {value:.6f}\n")


def rail_parameters(shift):
    """The drawn, noisy array of seed 1 with C256 moved by shift Cu on each side."""
    return [(name, value + shift if name in ("cap_p_9", "cap_n_9") else value)
            for name, value in drawn_parameters(1)]


def runs():
    """Every testbench run: name, simulator, group, parameters, model seed, bench seed, plusargs."""
    quiet = parameters(nominal_caps(), nominal_caps())
    noisy = parameters(nominal_caps(), nominal_caps(), noise_mv=NOISE_MV)
    table = [
        ("directed", "verilator", "directed", quiet, 1, 1, []),
        ("sign_large", "verilator", "sign", sign_parameters(65.0), 1, 1, []),
        ("sign_small", "verilator", "sign", sign_parameters(63.0), 1, 1, []),
        ("test_mode", "verilator", "test_mode", noisy, 3, 1, []),
    ]
    for seed in CALIBRATION_SEEDS:
        table.append((f"calibration_{seed}", "verilator", "calibration", drawn_parameters(seed), seed, seed, []))
    table.append(("disturbance", "verilator", "disturbance", drawn_parameters(DISTURBANCE_SEED, noisy=False),
                  DISTURBANCE_SEED, DISTURBANCE_SEED, [f"+trials={DISTURBANCE_TRIALS}"]))
    table.append(("pins_icarus", "icarus", "pins", drawn_parameters(PIN_SEED, noisy=False),
                  PIN_SEED, PIN_SEED, [f"+trials={PIN_TRIALS}"]))
    for name, shift in RAIL_SHIFTS.items():
        table.append((name, "verilator", "rail", rail_parameters(shift), 1, 1, []))
    for seed in CALIBRATION_SEEDS:
        table.append((f"input_free_{seed}", "verilator", "input_free", drawn_parameters(seed), seed, seed, []))
    table.append(("free_disturbance", "verilator", "free_disturbance", drawn_parameters(FREE_SEED),
                  FREE_SEED, FREE_SEED, [f"+trials={FREE_TRIALS}"]))
    table.append(("free_pins_icarus", "icarus", "free_disturbance", drawn_parameters(FREE_PIN_SEED),
                  FREE_PIN_SEED, FREE_PIN_SEED, [f"+trials={FREE_PIN_TRIALS}"]))
    return table


def single_count(text, name):
    """The value of the one line 'name = N'; a missing, repeated or garbled line fails."""
    found = [line for line in text.splitlines() if line.split("=")[0].strip() == name]
    if len(found) != 1:
        raise MeasureError(f"expected one '{name} = N' line, found {len(found)}")
    match = re.fullmatch(rf"{name} = (\d+)", found[0].strip())
    if not match:
        raise MeasureError(f"cannot read '{found[0].strip()}'")
    return int(match.group(1))


def parse_bench_log(text, group):
    """Checks, failures, unknown output bits and the failing lines of one testbench run."""
    if group not in GROUP_CHECKS:
        raise MeasureError(f"unknown group {group}")
    checks = single_count(text, "checks")
    failures = single_count(text, "failures")
    unknown = single_count(text, "unknown_outputs")
    lines = text.splitlines()
    passed = [line for line in lines if re.fullmatch(r"PASS \w+", line)]
    failed = [line for line in lines if re.match(r"FAIL \w+: ", line)]
    if checks != len(passed) + len(failed) or failures != len(failed):
        raise MeasureError(f"{group}: counts {checks} and {failures} do not match "
                           f"{len(passed)} PASS and {len(failed)} FAIL lines")
    if checks != GROUP_CHECKS[group]:
        raise MeasureError(f"{group}: {checks} checks where {GROUP_CHECKS[group]} are expected")
    return checks, failures, unknown, failed


def parse_reset_log(text):
    """Unknown output bits of the reset test, once every pattern and sample has been seen."""
    patterns = single_count(text, "patterns")
    samples = single_count(text, "reset_samples")
    conversions = single_count(text, "reset_conversions")
    unknown = single_count(text, "unknown_outputs")
    if patterns != RESET_PATTERNS or samples != RESET_SAMPLES:
        raise MeasureError(f"reset test: {patterns} patterns and {samples} samples, "
                           f"expected {RESET_PATTERNS} and {RESET_SAMPLES}")
    if conversions == 0:
        raise MeasureError("reset test: no conversion after reset")
    return unknown, conversions


def simulate(command, log_path):
    """Runs one simulation to its log; a non-zero exit or a time-out fails the bench."""
    with open(log_path, "w") as log:
        try:
            status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=TIME_LIMIT).returncode
        except subprocess.TimeoutExpired as error:
            raise MeasureError(f"{' '.join(command[:3])} timed out, see {log_path}") from error
    with open(log_path) as handle:
        text = handle.read()
    if status != 0:
        raise MeasureError(f"{' '.join(command[:3])} exited with {status}, see {log_path}")
    return text


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic", "run")
    os.makedirs(folder, exist_ok=True)
    build = subprocess.run(["make", "--no-print-directory", "logic"], capture_output=True, text=True)
    if build.returncode != 0:
        print(build.stdout[-3000:] + build.stderr[-3000:])
        raise MeasureError("make logic failed")

    total_checks = 0
    total_failures = 0
    total_unknown = 0
    for name, simulator, group, values, model_seed, bench_seed, extra in runs():
        started = time.time()
        parameter_path = os.path.join(folder, f"{name}.par")
        write_parameters(parameter_path, values)
        command = BENCH[simulator] + [f"+model_parameters={parameter_path}", f"+model_seed={model_seed}",
                                      f"+bench_seed={bench_seed}", f"+group={group}"] + extra
        text = simulate(command, os.path.join(folder, f"{name}.log"))
        checks, failures, unknown, failed = parse_bench_log(text, group)
        print(f"run {name} ({simulator}, {time.time() - started:.1f} s): {checks} checks, {failures} failed, "
              f"{unknown} unknown output bits")
        for line in text.splitlines():
            if line.startswith("  ") or line in failed:
                print(f"  {line.strip()}".replace("=", ":"))
        total_checks += checks
        total_failures += failures
        total_unknown += unknown

    reset_path = os.path.join(folder, "reset.par")
    write_parameters(reset_path, parameters(nominal_caps(), nominal_caps()))
    text = simulate(RESET_TEST + [f"+model_parameters={reset_path}"], os.path.join(folder, "reset.log"))
    unknown, conversions = parse_reset_log(text)
    for line in text.splitlines():
        if line.startswith("unknown:"):
            print(f"  {line}".replace("=", ":"))
    print(f"reset test: {RESET_PATTERNS} patterns, {conversions} conversions after reset, {unknown} unknown output bits")

    print_figure("checks", total_checks)
    print_figure("failures", total_failures)
    print_figure("unknown_outputs", unknown + total_unknown)


if __name__ == "__main__":
    run_post("logic_bench", main)
