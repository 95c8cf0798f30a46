"""Runs of the real-number model (build/model/model_bench) and the records that they print."""

import os
import subprocess

from measure import MeasureError

BINARY = "build/model/model_bench"

# the near-Nyquist test tone: 2039 cycles in 4096 conversions, 0.850 V peak differential
POINTS = 4096
CYCLES = 2039
AMPLITUDE = 0.85


def seed():
    """The command bench's mismatch seed, which also seeds the model's noise; 1 without one."""
    value = os.environ.get("SIGNOFF_SEED", "")
    return int(value) if value else 1


def run(root, parameters, seed, settings, log_path):
    """Runs the model with the parameter file and plusargs; returns its printed lines."""
    binary = os.path.join(root, BINARY)
    if not os.access(binary, os.X_OK):
        raise MeasureError(f"{binary} is not built (make model)")
    arguments = [binary, f"+model_parameters={parameters}", f"+model_seed={seed}"]
    arguments += [f"+{name}={value}" for name, value in settings.items()]
    try:
        finished = subprocess.run(arguments, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as error:
        raise MeasureError("the model did not finish") from error
    with open(log_path, "w") as handle:
        handle.write(" ".join(arguments) + "\n" + finished.stdout + finished.stderr)
    if finished.returncode != 0:
        raise MeasureError(f"the model exited with {finished.returncode}, see {log_path}")
    lines = [line.split() for line in finished.stdout.splitlines() if line.strip()]
    if ["end"] not in lines:
        raise MeasureError(f"the model stopped before its end, see {log_path}")
    return lines


def single(lines, tag):
    """The integers after the one line that starts with tag."""
    found = [words[1:] for words in lines if words[0] == tag]
    if len(found) != 1:
        raise MeasureError(f"the model printed {len(found)} '{tag}' lines, expected one")
    try:
        return [int(word) for word in found[0]]
    except ValueError as error:
        raise MeasureError(f"unparsed '{tag}' line: {found[0]}") from error


def calibration(lines):
    """(done, conversions) from the done or timeout line."""
    done = [words for words in lines if words[0] in ("done", "timeout")]
    if len(done) != 1 or len(done[0]) != 2:
        raise MeasureError("the model printed no single done or timeout line")
    try:
        return done[0][0] == "done", int(done[0][1])
    except ValueError as error:
        raise MeasureError(f"unparsed line {done[0]}") from error


def learned(lines):
    """(conversions, code of c64, c128, c256) at the start, at every change and at the end."""
    rows = []
    for words in lines:
        if words[0] == "learned":
            try:
                rows.append(tuple(int(word) for word in words[1:5]))
            except ValueError as error:
                raise MeasureError(f"unparsed line {words}") from error
            if len(words) != 5:
                raise MeasureError(f"unparsed line {words}")
    if len(rows) < 2:
        raise MeasureError("the model printed no learned codes")
    return rows


def record(lines, points):
    """Codes of the recorded tone in order; a dropped conversion fails."""
    codes = {}
    for words in lines:
        if words[0] != "code":
            continue
        if len(words) != 3 or words[2] == "none":
            raise MeasureError(f"conversion {words[1]} of the record was dropped")
        try:
            codes[int(words[1])] = int(words[2])
        except ValueError as error:
            raise MeasureError(f"unparsed line {words}") from error
    if sorted(codes) != list(range(points)):
        raise MeasureError(f"the record holds {len(codes)} of {points} conversions")
    return [codes[k] for k in range(points)]


def write_record(path, codes):
    with open(path, "w") as handle:
        for index, code in enumerate(codes):
            handle.write(f"{index} {code}\n")


def dc_codes(lines, inputs):
    """The model's code for each dc input in order; a dropped conversion or a wrong level fails."""
    rows = [words for words in lines if words[0] == "dc"]
    if len(rows) != len(inputs):
        raise MeasureError(f"the model converted {len(rows)} dc inputs, expected {len(inputs)}")
    codes = []
    for index, (words, level) in enumerate(zip(rows, inputs)):
        if len(words) != 4 or words[3] == "none":
            raise MeasureError(f"the model dropped dc input {index}: {words}")
        try:
            if int(words[1]) != index or abs(float(words[2]) - level) > 1e-5:
                raise MeasureError(f"dc input {index} came back as {words[1:3]}")
            codes.append(int(words[3]))
        except ValueError as error:
            raise MeasureError(f"unparsed line {words}") from error
    return codes
