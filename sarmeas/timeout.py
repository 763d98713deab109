"""Thresholds, ideal codes, deck edits and fixture logs of the self-timed mode's timeout bench."""

import re
from dataclasses import dataclass

import numpy as np

from sarmodel import model

from . import LSB_V
from .logs import NUMBER, RunError

# threshold search grid, in LSB
SEARCH_STEP_LSB = 1 / 16
SEARCH_SPAN_LSB = 24

FIXTURE_LINE = re.compile(
    r"^timeout_fixture: frame=(\d+) comparison=(\d+) fires=(\d+) strobes=(\d+) held_at_fire=([01]) "
    r"forced=([01]) gave_up=([01]) held_again=([01]) "
    rf"timeout_ns=({NUMBER}) released_ns=({NUMBER}) decisions=([01xz]{{12}})\s*$",
    re.M)


@dataclass(frozen=True)
class Frame:
    """One frame as the fixture reported it, with the instants (ns) at which it saw TIMEOUT rise and HOLD fall."""
    frame: int
    comparison: int
    fires: int
    strobes: int
    held_at_fire: bool
    forced: bool
    gave_up: bool
    held_again: bool
    timeout_ns: float
    released_ns: float
    decisions: str


@dataclass(frozen=True)
class Threshold:
    """Differential input (V) at which a comparison's residue is zero, and the smallest residue
    (LSB) of the comparisons before it there, which must stay clear of their own thresholds."""
    comparison: int
    input_v: float
    margin_lsb: float


def quiet_parameters(steps_p, steps_n, reference, digital_weights, vref, vcm):
    """Model parameters with the measured weights and alpha of both sides and nothing else.

    steps_x are the eleven switched weights' steps on each top plate (V), measured with VREF at
    reference, and digital_weights the twelve weights of the controller. The units are scaled to
    the controller's, so each step in a conversion is steps_x[k]*vref/reference, as in the model.
    """
    digital = tuple(int(weight) for weight in digital_weights)
    if len(digital) != model.COMPARISONS:
        raise ValueError(f"{model.COMPARISONS} digital weights needed, got {len(digital)}")
    switched = sum(digital[:-1])
    sides = []
    for steps in (steps_p, steps_n):
        steps = np.asarray(steps, dtype=float)
        weights = model.measured_weights(steps, digital[:-1])
        # Without noise the model never reads the total capacitance.
        sides.append(model.Side(units=tuple(weights) + (float(digital[-1]),),
                                mismatch_sigma=(0.0,) * model.COMPARISONS,
                                step_per_unit=float(steps.sum()) / (reference * switched),
                                total_capacitance=1.0))
    comparator = model.Comparator(common_mode=(0.0, 1.0), offset=(0.0, 0.0), noise=(0.0, 0.0))
    return model.Parameters(p=sides[0], n=sides[1], comparator=comparator, digital_weights=digital,
                            temperature=300.0, vref=vref, vcm=vcm)


def residues(params, inputs):
    """Decisions and residues (V, top plate P less N) at the twelve comparisons (first axis)."""
    inputs = np.asarray(inputs, dtype=float)
    zero = np.zeros(model.COMPARISONS)
    decisions, plates_p, plates_n = model.trace(params, params.vcm + inputs / 2, params.vcm - inputs / 2, zero, zero)
    return decisions, plates_p - plates_n


def ideal_code(params, input_v):
    """Noiseless code of a differential input (V)."""
    zero = np.zeros(model.COMPARISONS)
    return int(model.convert(params, params.vcm + input_v / 2, params.vcm - input_v / 2, zero, zero))


def threshold(params, comparison, centre_v, span_lsb=SEARCH_SPAN_LSB, previous=None):
    """The threshold of comparison 1 to 12 within span_lsb of centre_v whose earlier comparisons
    are furthest from their own thresholds, and whose comparison before it decided previous
    (0 or 1) when that is given.

    The residue at a comparison rises with the input at unit slope as long as the earlier
    decisions stay, so each point of a fine grid gives a candidate, which is kept when the
    decisions before it are the same a quarter LSB either side and the residue there changes sign.
    """
    if not 1 <= comparison <= model.COMPARISONS:
        raise ValueError(f"comparison {comparison} is not one of 1 to {model.COMPARISONS}")
    index = comparison - 1
    grid = centre_v + LSB_V * np.arange(-span_lsb, span_lsb + SEARCH_STEP_LSB / 2, SEARCH_STEP_LSB)
    _, grid_residues = residues(params, grid)
    candidates = np.unique(np.round(grid - grid_residues[index], 12))

    best = None
    for candidate in candidates:
        offsets = np.array([0.0, -0.25, 0.25]) * LSB_V
        decisions, values = residues(params, candidate + offsets)
        if not (np.all(decisions[:index] == decisions[:index, :1]) and values[index, 1] < 0 < values[index, 2]):
            continue
        if previous is not None and index and decisions[index - 1, 0] != bool(previous):
            continue
        margin = float(np.min(np.abs(values[:index, 0])) / LSB_V) if index else float("inf")
        key = (margin, -abs(candidate - centre_v))
        if best is None or key > best[0]:
            best = (key, Threshold(comparison, float(candidate) + 0.0, margin))
    if best is None:
        raise ValueError(f"no threshold of comparison {comparison} within {span_lsb} LSB of {centre_v:+.4f} V"
                         + ("" if previous is None else f" after a decision of {previous}"))
    return best[1]


def read_frames(text):
    """The fixture's frame lines, in order, numbered from 0 without a gap."""
    garbled = [line for line in text.splitlines()
               if line.startswith("timeout_fixture:") and not FIXTURE_LINE.match(line)]
    if garbled:
        raise RunError(f"unreadable fixture line: {garbled[0]!r}")
    frames = [Frame(int(frame), int(held), int(fires), int(strobes), held_at_fire == "1", forced == "1",
                    gave_up == "1", held_again == "1", float(timeout), float(released), decisions)
              for frame, held, fires, strobes, held_at_fire, forced, gave_up, held_again, timeout, released, decisions
              in FIXTURE_LINE.findall(text)]
    numbers = [frame.frame for frame in frames]
    if numbers != list(range(len(frames))):
        raise RunError(f"the fixture reported frames {numbers}, expected 0 upward without a gap")
    return frames


# Deck edits

def _statement(text, name, keyword=False):
    """Every statement (with its continuation lines) whose first token is name."""
    head = re.escape(name) + (r"\s+" if keyword else r"\b")
    pattern = re.compile(rf"^[ \t]*{head}.*(?:\n[ \t]*\+.*)*", re.I | re.M)
    return list(pattern.finditer(text))


def _joined(match):
    return re.sub(r"\n[ \t]*\+", " ", match.group(0))


def add_subckt_ports(text, subckt, nets):
    """Netlist text with nets added at the end of the port list of every definition of subckt.

    Each net must already be a node inside the definition, so that the port reaches an existing
    net instead of a new floating one.
    """
    heads = [match for match in _statement(text, ".subckt", keyword=True)
             if _joined(match).split()[1].lower() == subckt.lower()]
    if not heads:
        raise RunError(f"the netlist defines no subcircuit {subckt}")
    pieces, last = [], 0
    for head in heads:
        header = _joined(head).split()
        if any("=" in token or token.lower() == "params:" for token in header[2:]):
            raise RunError(f"{subckt} takes parameters, which this edit does not handle")
        end = re.compile(r"^[ \t]*\.ends\b", re.I | re.M).search(text, head.end())
        if not end:
            raise RunError(f"{subckt} is not closed by .ends")
        body = {token.lower() for line in text[head.end():end.start()].splitlines()
                if not line.lstrip().startswith("*") for token in line.split()}
        ports = {token.lower() for token in header[2:]}
        for net in nets:
            if net.lower() in ports:
                raise RunError(f"{net} is already a port of {subckt}")
            if net.lower() not in body:
                raise RunError(f"{subckt} has no net {net}")
        pieces += [text[last:head.start()], " ".join(header + list(nets))]
        last = head.end()
    return "".join(pieces) + text[last:]


def add_instance_nodes(text, instance, nodes):
    """Deck text with nodes added before the subcircuit name that ends an instance line."""
    found = _statement(text, instance)
    if len(found) != 1:
        raise RunError(f"expected one instance {instance} in the deck, found {len(found)}")
    tokens = _joined(found[0]).split()
    if any("=" in token for token in tokens):
        raise RunError(f"{instance} passes parameters, which this edit does not handle")
    line = " ".join(tokens[:-1] + list(nodes) + tokens[-1:])
    return text[:found[0].start()] + line + text[found[0].end():]


def add_vector_nodes(text, instance, inputs, outputs):
    """Deck text with nodes added at the end of an XSPICE instance's input and output vectors."""
    found = _statement(text, instance)
    if len(found) != 1:
        raise RunError(f"expected one instance {instance} in the deck, found {len(found)}")
    match = re.fullmatch(r"(\S+)\s+\[([^\]]*)\]\s+\[([^\]]*)\]\s+(\S+)\s*", _joined(found[0]))
    if not match:
        raise RunError(f"{instance} is not one input vector, one output vector and a model")
    name, old_inputs, old_outputs, model_name = match.groups()
    line = (f"{name} [{' '.join(old_inputs.split() + list(inputs))}] "
            f"[{' '.join(old_outputs.split() + list(outputs))}] {model_name}")
    return text[:found[0].start()] + line + text[found[0].end():]


def _model(text, name):
    found = [match for match in _statement(text, ".model", keyword=True)
             if _joined(match).split()[1].lower() == name.lower()]
    if len(found) != 1:
        raise RunError(f"expected one .model {name} in the deck, found {len(found)}")
    return found[0]


def model_statement(text, name):
    """The one .model statement of name, on one line."""
    return _joined(_model(text, name))


def replace_model(text, name, line):
    """Deck text with the one .model statement of name replaced by line."""
    found = _model(text, name)
    return text[:found.start()] + line + text[found.end():]


def model_delay_ns(statement):
    """The delay parameter of a d_cosim .model statement, in ns."""
    match = re.search(r"\bdelay\s*=\s*([0-9.eE+-]+)(n|p)?s?\b", statement, re.I)
    if not match:
        raise RunError(f"no delay in '{statement}'")
    value = float(match.group(1))
    return {"n": value, "p": value * 1e-3, None: value * 1e9}[match.group(2) and match.group(2).lower()]
