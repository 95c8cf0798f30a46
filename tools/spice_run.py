"""Decks built from the signoff header and netlist, run as ngspice processes of one thread each."""

import os
import re
import subprocess
import time

from measure import MeasureError

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# two ngspice processes at a time, so that parallel command benches share the machine
MOST_RUNS = 2

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def inline(text, root):
    """The project's own includes written out in place, with $ROOT resolved.

    d_cosim takes its library path literally, so $ROOT must not reach ngspice.
    """
    lines = []
    for line in text.replace("$ROOT", root).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(root + "/"):
            try:
                with open(words[1]) as handle:
                    lines.append(inline(handle.read(), root))
            except OSError as error:
                raise MeasureError(f"cannot read {words[1]}: {error}") from error
        else:
            lines.append(line)
    return "\n".join(lines)


# ngspice's own error lines, and not a printed figure such as error_c64_lsb
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)


# ngspice writes this after a line of reference values, and reports the aborted run only later
TIMESTEP = re.compile(r"(?:doAnalyses: )?TRAN:\s+Timestep too small.*", re.IGNORECASE)


def log_error(path):
    """The first line of an ngspice log that voids the run, or None."""
    with open(path) as handle:
        for line in handle:
            found = TIMESTEP.search(line)
            if found:
                return found.group(0).strip()
            if ERROR_LINE.match(line) or "failed to load" in line:
                return line.strip()
    return None


def stalled(error):
    """Whether a log_error line is the transient's time step collapsing."""
    return bool(error) and TIMESTEP.search(error) is not None


def spiceinit(pdk_root):
    osdi_folder = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {os.path.join(osdi_folder, name)}" for name in OSDI]
    return "\n".join(lines) + "\n"


def signoff_files():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return header, netlist


def bench_deck(bench, root, header, netlist, parameters=None):
    """A bench deck with the models, the cells and any parameters placed after its title line."""
    try:
        with open(os.path.join(root, bench)) as handle:
            template = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {bench}: {error}") from error
    title, _, body = template.partition("\n")
    lines = [title, f".include {header}", f".include {netlist}"]
    if parameters:
        lines.append(".param " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items()))
    return "\n".join(lines + [inline(body, root)]) + "\n"


def figures(path, names):
    """Each named figure printed as "name = number" in a log; a missing or ambiguous one fails."""
    found = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match and match.group(1) in names:
                    found.setdefault(match.group(1), set()).add(float(match.group(2)))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no figure {', '.join(missing)}")
    twice = [name for name in names if len(found[name]) > 1]
    if twice:
        raise MeasureError(f"{path}: {', '.join(twice)} printed with different values")
    return {name: found[name].pop() for name in names}


class Deck:
    """One deck to run: its folder name, a function that writes its text from earlier results,
    the figures to read from its log and the decks that it needs first."""

    def __init__(self, name, text, names=(), needs=(), read=None):
        self.name = name
        self.text = text
        self.names = list(names)
        self.needs = list(needs)
        self.read = read


TRAN_STEP = re.compile(r"^(\.tran\s+)(\d+(?:\.\d*)?)([pn])(\s)", re.MULTILINE | re.IGNORECASE)


def finer_step(deck):
    """The deck with its transient print step, and so its largest step, halved."""
    found = TRAN_STEP.findall(deck)
    if len(found) != 1:
        raise MeasureError(f"expected one .tran line with a step in ps or ns, found {len(found)}")
    return TRAN_STEP.sub(lambda match: f"{match.group(1)}{float(match.group(2)) / 2:g}{match.group(3)}{match.group(4)}", deck)


class DecksFailed(MeasureError):
    def __init__(self, names):
        super().__init__(f"decks {names} failed, see their run.log")
        self.names = names


def run_decks(folder, decks, pdk_root=None, at_once=MOST_RUNS):
    """Runs the decks, at most at_once together; returns each deck's figures by its name.

    A deck whose time step collapses starts again at once with half the step, because the latch
    near a metastable decision can stall the solver at one step and pass at another; its first
    log is kept as stalled.log. After any other failure, or a second stall, no further deck
    starts, those running finish, and the run fails.
    """
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    results = {}
    waiting = list(decks)
    running = []
    failed = []
    try:
        while running or (waiting and not failed):
            for deck in list(waiting):
                if len(running) >= at_once or failed:
                    break
                if all(need in results for need in deck.needs):
                    waiting.remove(deck)
                    running.append(start(folder, deck, deck.text(results), pdk_root, False))
            if not running:
                raise MeasureError(f"decks {[deck.name for deck in waiting]} wait for decks that never ran")
            time.sleep(0.2)
            for run in list(running):
                deck, text, retried, process, log, started, place = run
                if process.poll() is None:
                    continue
                running.remove(run)
                log.close()
                print(f"{deck.name}: ngspice exit {process.returncode} after {time.time() - started:.0f} s")
                path = os.path.join(place, "run.log")
                error = log_error(path)
                if process.returncode != 0 and not error:
                    error = "ngspice failed"
                if stalled(error) and not retried:
                    # the stall is told in these words: signoff voids a bench that prints ngspice's line
                    print(f"{deck.name}: the transient stalled, see stalled.log; run again with half the time step")
                    os.replace(path, os.path.join(place, "stalled.log"))
                    running.append(start(folder, deck, finer_step(text), pdk_root, True))
                elif error:
                    print(f"{deck.name}: {'the transient stalled again' if stalled(error) else error}, see {path}")
                    failed.append(deck.name)
                else:
                    results[deck.name] = deck.read(path) if deck.read else figures(path, deck.names)
    finally:
        for deck, _, _, process, log, _, _ in running:
            process.kill()
            process.wait()
            log.close()
    if failed:
        raise DecksFailed(sorted(failed))
    return results


def start(folder, deck, text, pdk_root, retried):
    place = os.path.join(folder, deck.name)
    os.makedirs(place, exist_ok=True)
    with open(os.path.join(place, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(place, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(pdk_root))
    log = open(os.path.join(place, "run.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
    return deck, text, retried, process, log, time.time(), place
