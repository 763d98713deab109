"""Short block simulations behind the model: decks, runs, and the parameters read from them."""

import fcntl
import hashlib
import itertools
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from . import logs

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.I | re.M)
COSIM_ARGS = re.compile(r'sim_args=\["([^"]+)"\]')
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b.*$", re.I | re.M)

# model_blocks.sp: frames, clock and the cycles at which each weight is raised
CLOCK_S = 125e-9
FRAME_S = 2e-6
FIRST_FRAME_S = 1.5e-6
FRAME_INPUTS_V = (-1.14, -0.57, 0.0, 0.57, 1.14)
# side, units raised, and the comparisons (0 to 11) read before and after: the weights rise at
# the rising edges of cycles 5, 7, 9 and 11, and cycles 12 to 15 are quiet for the droop
STEPS = (("p", 423, 0, 2), ("n", 423, 2, 4), ("p", 256, 4, 6), ("n", 256, 6, 8))
DROOP_FROM, DROOP_TO = 8, 11
# The plates are read 0.5 ns before the clock source falls, when the comparator is still in reset.
READ_OFFSET_S = 62e-9

# model_weights.sp: two warm-up slots, then one slot per weight, P10, N10, P9, N9, ... P0, N0
WEIGHTS_FIRST_S = 1.8e-6
WEIGHT_SLOT_S = 300e-9
WARM_SLOTS = 2
SWITCHED = 11
# plates are read this long before each CTRL edge
WEIGHT_READ_S = 1e-9


def comparison_time(frame, comparison):
    """Instant of comparison 1 to 12 of a frame of model_blocks.sp, just before the falling edge."""
    return FIRST_FRAME_S + frame * FRAME_S + (3 + comparison) * CLOCK_S + READ_OFFSET_S


def inline(text, folder):
    """Deck text with the project's own includes read in, and $ROOT made the project's root."""
    def replace(match):
        path = (Path(folder) / match.group(2)).resolve()
        if ROOT not in path.parents:
            return match.group(0)
        if not path.is_file():
            raise logs.RunError(f"the deck includes {path}, which is missing")
        return inline(path.read_text(), path.parent)
    return INCLUDE.sub(replace, text).replace("$ROOT", str(ROOT))


def write_deck(bench, folder, header, netlist):
    """A bench deck with the corner's header and the cells' netlist after its title line.

    The project's own includes are read in from the bench's folder and $ROOT is the project's
    root, as signoff does for a deck bench.
    """
    bench = Path(bench)
    lines = bench.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise logs.RunError(f"{bench} has no title line")
    body = inline("\n".join(lines[1:]), bench.parent)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice lower-cases the deck, sim_args too, so a co-simulation image is reached through
    # a lower-case link in the run folder, as signoff does for its own decks.
    links = itertools.count()

    def link(match):
        name = f"cosim{next(links)}"
        (folder / name).unlink(missing_ok=True)
        (folder / name).symlink_to(Path(match.group(1)))
        return f'sim_args=["./{name}"]'
    body = COSIM_ARGS.sub(link, body)
    text = f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"
    deck = folder / "run.sp"
    deck.write_text(text)
    return deck


# ngspice 45's Icarus shim (ivlng) can deadlock at start-up, both of its threads waiting on a
# condition that neither will signal. Such a run gains no CPU time at all, while a run that is
# merely starved still gains some, so a run idle for STALL_S is killed and started again.
STALL_S = 120
RESTARTS = 2
POLL_S = 5


def cpu_seconds(process):
    """User and system time of a running process, from /proc."""
    try:
        fields = Path(f"/proc/{process.pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError:
        return None
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def start(deck):
    log = open(deck.parent / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)
    return {"deck": deck, "process": process, "log": log, "cpu": 0.0, "since": time.monotonic(), "restarts": 0}


def deck_key(deck):
    """Content key of a deck: its text, with the header and netlist that it includes read in.

    Two benches' decks share a key only when ngspice would read the same circuit, corner, seed
    and analysis from them; the kit's files that the header names are not read, as they do not
    change within a sign-off run.
    """
    digest = hashlib.sha256()
    for line in Path(deck).read_text().splitlines():
        match = INCLUDE.match(line)
        included = Path(match.group(2)) if match else None
        if included is not None and included.is_absolute() and included.is_file():
            # comment lines, such as the netlist's title naming its bench, change no circuit
            for text in included.read_text(errors="replace").splitlines():
                if not text.lstrip().startswith("*"):
                    digest.update(text.encode() + b"\n")
        else:
            digest.update(line.encode())
        digest.update(b"\n")
    return digest.hexdigest()[:20]


class SharedRuns:
    """Runs that benches of one sign-off run share: the first bench to take a deck's lock runs it,
    and a bench that finds it run copies its folder. A run that failed leaves no record, so the
    next bench runs it again itself."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.copied = []
        self.keys = {}

    def key(self, deck):
        """The deck's content key, read once: a waiting bench asks for it at every poll."""
        if deck not in self.keys:
            self.keys[deck] = deck_key(deck)
        return self.keys[deck]

    def take(self, deck):
        """A held lock on the deck's key, or None while another bench holds it."""
        handle = open(self.folder / f"{self.key(deck)}.lock", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            return None
        return handle

    def record(self, deck):
        return self.folder / f"{self.key(deck)}.done"

    def copy(self, deck):
        """Copy a finished run of the same deck into this deck's folder; False if there is none."""
        record = self.record(deck)
        if not record.is_file():
            return False
        source = Path(record.read_text().strip())
        for item in source.iterdir():
            if item.is_file() and not item.is_symlink() and item.name != deck.name:
                shutil.copy2(item, deck.parent / item.name)
        self.copied.append(deck.parent.name)
        return True


def run_decks(decks, shared=None):
    """Run each deck with ngspice in its own folder, all at once, and return each run.log's text
    and the number of runs restarted after a deadlock.

    With shared (a SharedRuns), a deck that another bench of the same sign-off run has run or is
    running is not run again: this bench waits for that run and copies its folder.
    A non-zero exit, an error line, an empty log or a run that deadlocks more than RESTARTS
    times fails the whole set.
    """
    runs = [{"deck": Path(deck), "process": None, "lock": None, "copied": False} for deck in decks]
    restarted = 0

    def begin(run):
        if shared is not None:
            run["lock"] = shared.take(run["deck"])
            if run["lock"] is None:
                return
            if shared.copy(run["deck"]):
                run["copied"] = True
                run["lock"].close()
                return
        run.update(start(run["deck"]))

    for run in runs:
        begin(run)
    while any(not run["copied"] and (run["process"] is None or run["process"].poll() is None)
              for run in runs):
        time.sleep(POLL_S)
        for run in runs:
            if run["copied"]:
                continue
            if run["process"] is None:
                begin(run)
                continue
            if run["process"].poll() is not None:
                continue
            used = cpu_seconds(run["process"])
            if used is None or used > run["cpu"]:
                run["cpu"], run["since"] = used or run["cpu"], time.monotonic()
            elif time.monotonic() - run["since"] > STALL_S:
                run["process"].kill()
                run["process"].wait()
                run["log"].close()
                if run["restarts"] == RESTARTS:
                    raise logs.RunError(f"block run failed: {run['deck'].parent.name} deadlocked "
                                        f"{RESTARTS + 1} times")
                restarts = run["restarts"] + 1
                run.update(start(run["deck"]), restarts=restarts)
                restarted += 1

    texts, failures = [], []
    for run in runs:
        status = 0 if run["copied"] else run["process"].wait()
        if not run["copied"]:
            run["log"].close()
        text = (run["deck"].parent / "run.log").read_text(errors="replace")
        first = NGSPICE_ERROR.search(text)
        if not run["copied"] and status == 0 and not first and text.strip() and shared is not None:
            shared.record(run["deck"]).write_text(str(run["deck"].parent.resolve()))
        if run["lock"] is not None:
            run["lock"].close()
        if status != 0 or first or not text.strip():
            failures.append(f"{run['deck'].parent.name}: ngspice exit {status}"
                            + (f", {first.group(0).strip()}" if first else ""))
        texts.append(text)
    if failures:
        raise logs.RunError("block run failed: " + "; ".join(failures))
    return texts, restarted


def run_post(script, folder):
    """A bench's post script on a run folder, as signoff runs it; its printed text."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(["python3", str(script)], cwd=ROOT, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        raise logs.RunError(f"{Path(script).name} on {Path(folder).name} failed: "
                            f"{(result.stderr or result.stdout).strip()}")
    return result.stdout


def core_parameters(waveform, vcm, vref):
    """Held values, weight steps, coupling and droop read from model_blocks.sp's waveform.

    Columns: time, top plate P, top plate N, input source P, input source N, VREF at the array.
    Each frame raises four weights, one side at a time, between the comparisons listed in STEPS.
    A raised plate that becomes or stays the higher one lifts the comparator's input pair sources,
    and they pull the other plate after it, so the other side's move is read as a coupling ratio
    of the rise of the higher plate.
    """
    frames = len(FRAME_INPUTS_V)
    inputs = {"p": [], "n": []}
    held = {"p": [], "n": []}
    steps = {"p": [], "n": []}
    coupling = {"p": [], "n": []}
    droop = {"p": [], "n": []}

    for frame in range(frames):
        times = np.array([comparison_time(frame, comparison) for comparison in range(1, 13)])
        top = {"p": logs.values_at(waveform, 1, times), "n": logs.values_at(waveform, 2, times)}
        source_p = logs.values_at(waveform, 3, times[:1])[0]
        source_n = logs.values_at(waveform, 4, times[:1])[0]
        reference = logs.values_at(waveform, 5, times).mean()
        expected = FRAME_INPUTS_V[frame]
        if abs((source_p - source_n) - expected) > 1e-3 or abs((source_p + source_n) / 2 - vcm) > 1e-3:
            raise logs.RunError(f"frame {frame} holds inputs {source_p:.4f} and {source_n:.4f} V, "
                                f"not {expected:+.3f} V about {vcm} V")
        if abs(reference - vref) > 0.02:
            raise logs.RunError(f"VREF at the arrays sits at {reference:.4f} V in frame {frame}, not near {vref} V")

        inputs["p"].append(source_p)
        inputs["n"].append(source_n)
        held["p"].append(top["p"][0])
        held["n"].append(top["n"][0])

        for side, units, before, after in STEPS:
            other = "n" if side == "p" else "p"
            rise = top[side][after] - top[side][before]
            if rise <= 0.5 * units * vref / 1024:
                raise logs.RunError(f"the {units}-unit weight on side {side.upper()} raised its top plate by "
                                    f"{rise * 1e3:.2f} mV in frame {frame}")
            steps[side].append(rise / (units * reference))
            higher_rise = max(top[side][after], top[other][before]) - max(top[side][before], top[other][before])
            if higher_rise > 0.8 * rise:
                coupling[other].append((top[other][after] - top[other][before]) / higher_rise)

        quiet = times[DROOP_TO] - times[DROOP_FROM]
        for side in ("p", "n"):
            droop[side].append((top[side][DROOP_TO] - top[side][DROOP_FROM]) / quiet)

    result = {}
    for side in ("p", "n"):
        if not coupling[side]:
            raise logs.RunError(f"no frame lifted the higher plate against side {side.upper()}, "
                                f"so its coupling cannot be read")
        result[f"input_{side}"] = np.array(inputs[side])
        result[f"held_{side}"] = np.array(held[side])
        result[f"step_per_unit_{side}"] = float(np.mean(steps[side]))
        result[f"step_spread_{side}"] = float(np.ptp(steps[side]) / np.mean(steps[side]))
        result[f"coupling_{side}"] = float(np.mean(coupling[side]))
        result[f"droop_rate_{side}"] = float(np.mean(droop[side]))
    return result


def weight_edge(side, index):
    """Instant at which CTRL10 - index of side p or n falls for its measured slot in model_weights.sp."""
    slot = WARM_SLOTS + 2 * index + (side == "n")
    return WEIGHTS_FIRST_S + 2 * slot * WEIGHT_SLOT_S


def weight_steps(waveform, vcm, vref):
    """Each switched weight's step on its top plate (V), CTRL10 first, and VREF at the arrays.

    Columns: time, top plate P, top plate N, VREF at the arrays. A step is the plate with its
    weight raised less the mean of the plate one slot before and one slot after, so a steady
    drift of the held plate cancels.
    """
    held = WEIGHTS_FIRST_S - WEIGHT_READ_S
    reference = logs.values_at(waveform, 3, [weight_edge(side, index) - WEIGHT_READ_S
                                             for side in "pn" for index in range(SWITCHED)]).mean()
    if abs(reference - vref) > 0.02:
        raise logs.RunError(f"VREF at the arrays sits at {reference:.4f} V in the weights run, not near {vref} V")

    steps = {}
    for side, column in (("p", 1), ("n", 2)):
        start = logs.values_at(waveform, column, [held])[0]
        if abs(start - vcm) > 0.02:
            raise logs.RunError(f"the {side.upper()} top plate holds {start:.4f} V after sampling, not near {vcm} V")
        values = []
        for index in range(SWITCHED):
            times = weight_edge(side, index) + np.arange(3) * WEIGHT_SLOT_S - WEIGHT_READ_S
            before, raised, after = logs.values_at(waveform, column, times)
            step = raised - (before + after) / 2
            if not step > 0.5 * vref / 1024:
                raise logs.RunError(f"CTRL{10 - index} on side {side.upper()} raised its top plate by "
                                    f"{step * 1e3:.3f} mV in the weights run")
            values.append(step)
        steps[side] = np.array(values)
    return {"step_p": steps["p"], "step_n": steps["n"], "reference": float(reference)}


def fit_held_error(inputs, held, degree=3):
    """Polynomial coefficients (highest power first) of held - input against input."""
    inputs, held = np.asarray(inputs, float), np.asarray(held, float)
    if inputs.shape != held.shape or inputs.ndim != 1 or len(inputs) <= degree:
        raise logs.RunError(f"a degree-{degree} fit needs more than {degree} pairs, got {len(inputs)}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(held))):
        raise logs.RunError("a held value or input is not a finite number")
    coefficients = np.polyfit(inputs, held - inputs, degree)
    residual = held - inputs - np.polyval(coefficients, inputs)
    return coefficients, float(np.max(np.abs(residual)))


def kit_parameter(path, name):
    """A kit parameter of the form '.param NAME = {a+corner_factor*b} + ...', at corner_factor 1."""
    text = Path(path).read_text()
    match = re.search(rf"(?m)^\.param\s+{re.escape(name)}\s*=\s*\{{([^}}]*)\}}", text)
    if not match:
        raise logs.RunError(f"{name} is not in {path}")
    expression = match.group(1).replace("corner_factor", "1")
    if not re.fullmatch(r"[-+*/.0-9eE ()]+", expression):
        raise logs.RunError(f"{name} = {{{match.group(1)}}} in {path} is not a plain expression")
    return float(eval(expression))  # noqa: S307 - digits and operators only, checked above
