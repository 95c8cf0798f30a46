"""logic_flow: the controller through the stock OpenROAD flow, then its figures.

Each Liberty corner is timed in an openroad session of its own, as sign-off reads them.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DESIGN = "sar_ctrl"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
CONFIG = os.path.join(ROOT, "flow", DESIGN, "config.mk")
SDC = os.path.join(ROOT, "flow", DESIGN, "constraint.sdc")
FIGURES_TCL = os.path.join(ROOT, "flow", DESIGN, "figures.tcl")
CLOCK_PORTS = ("clk", "valid")

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

# The flow extracts at nominal only. Slow takes every resistance and capacitance 11 % up
# and fast 11 % down, the spread of the kit's RC corners about nominal.
RC_SCALE = {"slow": 1.11, "fast": 0.89, "typical": 1.0}

FLOW_MINUTES = 15
SESSION_MINUTES = 5


class FlowError(RuntimeError):
    pass


# report parsing

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def worst_slack(text, side):
    """Worst slack of `report_worst_slack -max` (side "max") or `-min`."""
    return float(one_match(rf"^worst slack {side} ({NUMBER})\s*$", text, f"worst {side} slack"))


def worst_of(values):
    """The smallest of the corners' figures, by name of corner."""
    if not values:
        raise FlowError("no corner to take the worst of")
    for corner, value in values.items():
        if not math.isfinite(value):
            raise FlowError(f"{corner}: slack is not finite")
    return min(values.values())


def route_violations(report, log):
    """Violations left by detailed routing, from its DRC report and its log, which must agree."""
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("detailed routing log gives no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"detailed routing log ends with {counts[-1]} violations, its report lists {listed}")
    return listed


def antenna_violations(text):
    nets = int(one_match(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text, "antenna net violations"))
    pins = int(one_match(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text, "antenna pin violations"))
    return nets + pins


def figures(text, names):
    """Lines 'figure NAME VALUE' that figures.tcl prints, one of each name."""
    found = {}
    for name in names:
        found[name] = float(one_match(rf"^figure {re.escape(name)} ({NUMBER})\s*$", text, name))
    return found


def total_power(text):
    """Total power in watts from report_power's table."""
    row = one_match(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%\s*$",
                    text, "total power")
    internal, switching, leakage, total = (float(value) for value in row)
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"total power {total} W does not add up")
    return total


def scaled_spef(text, factor):
    """The SPEF with every net's capacitances and resistances multiplied by `factor`."""
    lines = []
    section = None
    nets = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("*CAP", "*RES"):
            section = words[0]
        elif words and words[0].startswith("*"):
            section = None
        if words and (words[0] == "*D_NET" or (section and words[0] != section)):
            expected = {"*D_NET": (3,), "*CAP": (3, 4), "*RES": (4,)}[section or "*D_NET"]
            if len(words) not in expected:
                raise FlowError(f"SPEF line '{line.strip()[:60]}' not understood")
            try:
                value = float(words[-1])
            except ValueError as error:
                raise FlowError(f"SPEF line '{line.strip()[:60]}' has no value") from error
            words[-1] = f"{value * factor:.6g}"
            line = " ".join(words)
            nets += words[0] == "*D_NET"
        lines.append(line)
    if nets == 0:
        raise FlowError("SPEF holds no net")
    return "\n".join(lines) + "\n"


# activity

def scoped_vcd(lines, scope):
    """The VCD cut down to the bits under `scope` (a/b/c), without real variables.

    Verilator dumps every scope whatever $dumpvars names, and OpenSTA's read_vcd stops on
    the model's real values, so OpenSTA reads this copy.
    """
    wanted = scope.split("/")
    path = []
    kept = set()
    out = []
    lines = iter(lines)
    for line in lines:
        words = line.split()
        if words[:1] == ["$scope"] and len(words) >= 3:
            path.append(words[2])
            if path[:len(wanted)] == wanted[:len(path)]:
                out.append(line)
        elif words[:1] == ["$upscope"]:
            if not path:
                raise FlowError("VCD closes a scope it never opened")
            if path[:len(wanted)] == wanted[:len(path)]:
                out.append(line)
            path.pop()
        elif words[:1] == ["$var"]:
            if len(words) < 5:
                raise FlowError(f"VCD variable line not understood: {line.strip()}")
            if path[:len(wanted)] == wanted and words[1] != "real":
                kept.add(words[3])
                out.append(line)
        else:
            out.append(line)
        if "$enddefinitions" in line:
            break
    else:
        raise FlowError("VCD has no $enddefinitions")
    if not kept:
        raise FlowError(f"VCD has no signal under {scope}")

    for line in lines:
        text = line.strip()
        if not text or text.startswith(("#", "$")):
            out.append(line)
        elif text[0] in "01xzXZ":
            if text[1:] in kept:
                out.append(line)
        elif text[0] in "bBrR":
            parts = text.split()
            if len(parts) != 2:
                raise FlowError(f"VCD value line not understood: {text}")
            if parts[1] in kept and text[0] in "bB":
                out.append(line)
        else:
            raise FlowError(f"VCD value line not understood: {text}")
    return "".join(out)


def read_vcd(lines, scope):
    """Toggle rate (per second) and duty of every bit under `scope` (a/b/c) of a VCD.

    Returns (window in seconds, {name: (rate, duty)}), with names as the flat netlist
    spells its registers (cal.learned[7]). Bits that are x or z count as unchanged.
    """
    scale = None
    path = []
    wanted = scope.split("/")
    codes = {}
    body = iter(lines)
    header = []
    for line in body:
        header.append(line)
        if "$enddefinitions" in line:
            break
    else:
        raise FlowError("VCD has no $enddefinitions")

    words = " ".join(header).split()
    index = 0
    while index < len(words):
        word = words[index]
        if word == "$timescale":
            unit = "".join(words[index + 1:words.index("$end", index)])
            match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", unit)
            if not match:
                raise FlowError(f"VCD timescale '{unit}' not understood")
            scale = int(match.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9,
                                           "ps": 1e-12, "fs": 1e-15}[match.group(2)]
        elif word == "$scope":
            path.append(words[index + 2])
        elif word == "$upscope":
            if not path:
                raise FlowError("VCD closes a scope it never opened")
            path.pop()
        elif word == "$var":
            kind, width, code, name = words[index + 1:index + 5]
            rest = words[index + 5:words.index("$end", index)]
            if path[:len(wanted)] == wanted and kind != "real":
                prefix = ".".join(path[len(wanted):] + [name])
                msb, lsb = int(width) - 1, 0
                if rest:
                    match = re.fullmatch(r"\[(\d+)(?::(\d+))?\]", "".join(rest))
                    if not match:
                        raise FlowError(f"VCD range {rest} of {name} not understood")
                    msb = int(match.group(1))
                    lsb = int(match.group(2)) if match.group(2) is not None else msb
                step = -1 if msb >= lsb else 1
                bits = list(range(msb, lsb + step, step))
                if len(bits) != int(width):
                    raise FlowError(f"VCD width of {name} does not match its range")
                names = [prefix if int(width) == 1 and not rest else f"{prefix}[{bit}]" for bit in bits]
                codes.setdefault(code, []).append(names)
        index += 1
    if scale is None:
        raise FlowError("VCD has no timescale")
    if not codes:
        raise FlowError(f"VCD has no signal under {scope}")

    state = {}
    for groups in codes.values():
        for names in groups:
            for name in names:
                state[name] = [None, 0, 0.0, None]  # value, toggles, time high, since
    start = None
    now = None

    def assign(code, value):
        for names in codes.get(code, ()):
            padded = value.rjust(len(names), "0" if value[0] in "01" else value[0])[-len(names):]
            for name, bit in zip(names, padded):
                entry = state[name]
                if bit not in "01":
                    continue
                if entry[0] is not None and bit != entry[0]:
                    entry[1] += 1
                if entry[0] == "1" and now is not None:
                    entry[2] += now - entry[3]
                entry[0] = bit
                entry[3] = now

    for line in body:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        head = line[0]
        if head == "#":
            now = int(line[1:])
            if start is None:
                start = now
        elif head in "01xzXZ":
            assign(line[1:], head.lower())
        elif head in "bB":
            value, code = line[1:].split()
            assign(code, value.lower())
        elif head in "rR":
            continue
        else:
            raise FlowError(f"VCD line '{line[:40]}' not understood")
    if start is None or now is None or now <= start:
        raise FlowError("VCD holds no time window")

    window = (now - start) * scale
    activity = {}
    for name, (value, toggles, high, since) in state.items():
        if value is None:
            continue
        if value == "1":
            high += now - since
        activity[name] = (toggles / window, high * scale / window)
    return window, activity


def register_name(instance):
    """The RTL name of a register from its instance (cal.learned[7]$_DFFE_PP0P_), or None."""
    match = re.fullmatch(r"\\?(.+?)\$_DFF\w*", instance)
    return match.group(1) if match else None


def activity_tcl(activity, window, registers):
    """Tcl that sets the clocks to their simulated rates and the registers' outputs to theirs."""
    lines = []
    for port in CLOCK_PORTS:
        if port not in activity:
            raise FlowError(f"the activity has no clock {port}")
        rate, duty = activity[port]
        if rate <= 0:
            raise FlowError(f"clock {port} does not toggle in the activity")
        period = 2e9 / rate
        lines.append(f"create_clock -name {port} -period {period:.6g} -waveform {{0 {period * duty:.6g}}} "
                     f"[get_ports {port}]")
    matched = 0
    for instance, pin in registers:
        name = register_name(instance)
        if name is None or name not in activity:
            continue
        rate, duty = activity[name]
        # the density is in transitions per ns, OpenSTA's time unit here
        escaped = instance.replace("[", "\\[").replace("]", "\\]")
        lines.append(f"set_power_activity -pins [get_pins {{{escaped}/{pin}}}] -density {rate * 1e-9:.6g} -duty {duty:.6g}")
        matched += 1
    return "\n".join(lines) + "\n", matched


# runs

def run(command, log, minutes, env=None):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env,
                                    cwd=ROOT, timeout=minutes * 60)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"{command[0]} did not finish within {minutes} minutes, see {log}") from error
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:2])} exited with {result.returncode}, see {log}")
    with open(log) as handle:
        return handle.read()


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def session(mode, corner, paths, out, extra=None):
    spef = os.path.join(out, f"6_final_{corner}.spef")
    with open(spef, "w") as handle:
        handle.write(scaled_spef(read(paths["spef"]), RC_SCALE[corner]))
    env = dict(os.environ)
    env.update({
        "FIGURES_MODE": mode,
        "FIGURES_ODB": paths["odb"],
        "FIGURES_SPEF": spef,
        "FIGURES_SDC": SDC,
        "FIGURES_LIBERTY": os.path.join(paths["platform"], "lib", LIBERTY[corner]),
        "SAR_CTRL_CORNER": corner,
    })
    env.update(extra or {})
    return run(["openroad", "-exit", "-no_init", "-threads", "1", FIGURES_TCL],
               os.path.join(out, f"{mode}_{corner}.log"), SESSION_MINUTES, env)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--activity", default=os.environ.get("ACTIVITY", "build/activity/sar_adc_activity.vcd"))
    parser.add_argument("--scope", default=os.environ.get("ACTIVITY_SCOPE", "sar_adc_activity/adc/controller"))
    parser.add_argument("--work", default="build/flow")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="figures of the last flow run, without running it")
    args = parser.parse_args(argv)

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    work = os.path.join(ROOT, args.work)
    parts = (PLATFORM, DESIGN, VARIANT)
    results = os.path.join(work, "results", *parts)
    paths = {
        "odb": os.path.join(results, "6_final.odb"),
        "spef": os.path.join(results, "6_final.spef"),
        "platform": os.path.join(flow_home, "platforms", PLATFORM),
    }
    logs = os.path.join(work, "logs", *parts)
    reports = os.path.join(work, "reports", *parts)
    out = os.path.join(work, "figures")

    runtime = None
    if not args.reuse:
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(os.path.join(work, folder, *parts), ignore_errors=True)
        os.makedirs(work, exist_ok=True)
        began = time.monotonic()
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
             f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={args.cores}"],
            os.path.join(work, "flow.log"), FLOW_MINUTES)
        runtime = time.monotonic() - began
    for path in (paths["odb"], paths["spef"]):
        if not os.path.isfile(path):
            raise FlowError(f"the flow left no {path}")
    os.makedirs(out, exist_ok=True)

    # timing, one corner a session
    setup = {}
    hold = {}
    for corner in ("slow", "fast"):
        text = session("timing", corner, paths, out)
        setup[corner] = worst_slack(text, "max")
        hold[corner] = worst_slack(text, "min")

    # valid to the array outputs, for the converter benches' controller delays
    delays = {}
    for corner in ("slow", "typical", "fast"):
        delays[corner] = figures(session("delays", corner, paths, out), ["array_latest_ns", "array_earliest_ns"])

    # routing
    drc = route_violations(read(os.path.join(reports, "5_route_drc.rpt")),
                           read(os.path.join(logs, "5_2_route.log")))

    # activity, then the typical session
    activity_path = os.path.join(ROOT, args.activity)
    if not os.path.isfile(activity_path):
        raise FlowError(f"no activity file {args.activity}")
    with open(activity_path) as handle:
        window, activity = read_vcd(handle, args.scope)
    registers = registers_of(os.path.join(results, "6_final.v"))
    tcl, matched = activity_tcl(activity, window, registers)
    if matched == 0:
        raise FlowError(f"no register of the netlist is named in the activity under {args.scope}")
    activity_tcl_path = os.path.join(out, "activity.tcl")
    with open(activity_tcl_path, "w") as handle:
        handle.write(tcl)
    scoped_path = os.path.join(out, "activity.vcd")
    with open(activity_path) as source, open(scoped_path, "w") as handle:
        handle.write(scoped_vcd(source, args.scope))
    text = session("routed", "typical", paths, out,
                   {"FIGURES_ACTIVITY": scoped_path, "FIGURES_SCOPE": args.scope,
                    "FIGURES_ACTIVITY_TCL": activity_tcl_path})
    antennas = antenna_violations(text)
    counted = figures(text, ["unrouted_nets", "cells", "cell_area_um2"])
    power = total_power(text)

    print(f"setup_slack_ns = {worst_of(setup):.4f}")
    print(f"hold_slack_ns = {worst_of(hold):.4f}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    for corner in ("slow", "typical", "fast"):
        print(f"array_latest_{corner}_ns = {delays[corner]['array_latest_ns']:.4f}")
        print(f"array_earliest_{corner}_ns = {delays[corner]['array_earliest_ns']:.4f}")
    print(f"violations = {drc + antennas + int(counted['unrouted_nets'])}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"unrouted_nets = {int(counted['unrouted_nets'])}")
    print(f"cells = {int(counted['cells'])}")
    print(f"cell_area_um2 = {counted['cell_area_um2']:.1f}")
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"activity_window_us = {window * 1e6:.2f}")
    print(f"activity_registers = {matched}")
    print(f"registers = {len(registers)}")
    if runtime is not None:
        print(f"runtime_s = {runtime:.0f}")
    return 0


def registers_of(netlist):
    """(instance, output pin) of every flip-flop in the flow's final Verilog."""
    registers = []
    for match in re.finditer(r"^\s*(sg13g2_dfrbpq?_\d+|sg13g2_dfrbp_\d+)\s+(\\\S+|\S+)\s*\(", read(netlist), re.MULTILINE):
        registers.append((match.group(2).lstrip("\\"), "Q"))
    if not registers:
        raise FlowError(f"{netlist} holds no flip-flop")
    return registers


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
