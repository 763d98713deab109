"""Array weights from the sar_cdac or flat sar_core netlist, controller weights and the kit's MIM mismatch."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
TOP = "top"
GROUND = "vss"
CONTROLS = tuple(range(10, -1, -1))
CAP_CORNERS = ("nom", "high", "low")
SIDES = ("p", "n")

_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?([a-z]*)")
_FET_MODEL = re.compile(r"sky130_fd_pr__[np]fet\w*")
_CONTROL_PORT = re.compile(r"ctrl(\d+)")
_ARRAY_QUIET = "vss|vref"


@dataclass(frozen=True)
class Capacitor:
    """The cap_mim_m3_1 devices between the top plate and one plate net.

    units counts the unit copies (the sum of m over the devices) and name is the first device's.
    mult is the one device's mult that the kit would give the group's mismatch, since separate
    devices draw apart and the m copies of one device share a draw.
    """
    name: str
    plate: str
    control: int | None
    units: int
    mult: float
    w: float
    l: float
    devices: int = 1


@dataclass(frozen=True)
class PlainCapacitor:
    name: str
    nodes: tuple[str, str]
    capacitance: float


@dataclass(frozen=True)
class Array:
    """One array as read from a netlist.

    quiet is a pattern of the nets that may couple to the top plate without counting in
    top_coupling, because they do not switch with a weight.
    """
    switched: tuple[Capacitor, ...]
    fixed: tuple[Capacitor, ...]
    other: tuple[PlainCapacitor, ...]
    top: str = TOP
    quiet: str = _ARRAY_QUIET

    @property
    def units(self):
        return tuple(capacitor.units for capacitor in self.switched)

    @property
    def plates(self):
        return {capacitor.plate for capacitor in self.switched}

    @property
    def other_capacitance(self):
        return sum(capacitor.capacitance for capacitor in self.other)

    @property
    def plate_capacitance(self):
        """Plain capacitance (F) from the top plate to the switched plates, which switches with the weights."""
        plates = self.plates
        return sum(capacitor.capacitance for capacitor in self.other if set(capacitor.nodes) & plates)

    def top_coupling(self):
        """Plain capacitance (F) from the top plate to each net other than its own plates and the quiet nets."""
        plates = self.plates
        quiet = re.compile(self.quiet)
        coupling = {}
        for capacitor in self.other:
            net = capacitor.nodes[1] if capacitor.nodes[0] == self.top else capacitor.nodes[0]
            if net not in plates and not quiet.fullmatch(net):
                coupling[net] = coupling.get(net, 0.0) + capacitor.capacitance
        return coupling

    def largest_top_coupling(self):
        """The net with the most plain capacitance to the top plate that counts, or (None, 0)."""
        coupling = self.top_coupling()
        if not coupling:
            return None, 0.0
        net = max(sorted(coupling), key=coupling.get)
        return net, coupling[net]


@dataclass(frozen=True)
class Core:
    p: Array
    n: Array

    def side(self, side):
        return {"p": self.p, "n": self.n}[side]

    def largest_top_coupling(self):
        """(top plate, net, F) of the larger coupling of the two sides, P on a tie, or (None, None, 0)."""
        found = [(array.top, *array.largest_top_coupling()) for array in (self.p, self.n)]
        top, net, value = max(found, key=lambda item: item[2])
        return (top, net, value) if net is not None else (None, None, 0.0)


def spice_number(text, where):
    """A SPICE number with its scale suffix (2.5, 5f, 1.2meg). Trailing unit letters are allowed, as in ngspice."""
    match = _NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * _SCALES.get(match.group(2), 1.0)


# Netlist text

def _statements(text):
    statements = []
    for raw in text.splitlines():
        line = re.split(r";|(?:^|\s)\$", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise ValueError(f"continuation line with nothing to continue: '{raw.strip()}'")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return [re.sub(r"\s*=\s*", "=", statement).split() for statement in statements]


def _subcircuit(statements, name):
    found = []
    depth = 0
    body = None
    for tokens in statements:
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise ValueError(".subckt line without a name")
            depth += 1
            if depth == 1 and tokens[1] == name:
                body = []
                found.append((tokens, body))
        elif tokens[0] == ".ends":
            if depth == 0:
                raise ValueError(".ends without a .subckt")
            depth -= 1
            if depth == 0:
                body = None
        elif body is not None and depth == 1:
            body.append(tokens)
    if depth != 0:
        raise ValueError("a .subckt is not closed by .ends")
    if not found:
        raise ValueError(f"subcircuit {name} not found in the netlist")
    if len(found) > 1:
        raise ValueError(f"subcircuit {name} is defined {len(found)} times")
    header, body = found[0]
    ports = []
    for token in header[2:]:
        if token == "params:" or "=" in token:
            break
        ports.append(token)
    return ports, body


def capacitors_on(text, subckt, node):
    """Sum (F) of the plain capacitor elements of a subcircuit that touch node."""
    _, body = _subcircuit(_statements(text), subckt.lower())
    total = 0.0
    for tokens in body:
        if tokens[0][0] == "c" and len(tokens) >= 4 and node.lower() in tokens[1:3]:
            total += spice_number(tokens[3], f"{subckt} {tokens[0]}")
    return total


def _instance(tokens):
    positional, params = [], {}
    for token in tokens[1:]:
        if token == "params:":
            continue
        if "=" in token:
            key, value = token.split("=", 1)
            if not key or not value:
                raise ValueError(f"{tokens[0]}: garbled parameter '{token}'")
            if key in params:
                raise ValueError(f"{tokens[0]}: parameter {key} is given twice")
            params[key] = value
        elif params:
            raise ValueError(f"{tokens[0]}: '{token}' follows the parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise ValueError(f"{tokens[0]}: no nodes or no model")
    return positional[:-1], positional[-1], params


def _mim(name, nodes, params):
    if len(nodes) != 2:
        raise ValueError(f"{name}: {MIM_MODEL} has two terminals, got {len(nodes)}")
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"{name}: no {key}")
    values = {key: spice_number(params[key], f"{name} {key}") for key in ("w", "l")}
    values["mult"] = spice_number(params.get("mult", "1"), f"{name} mult")
    units = spice_number(params.get("m", "1"), f"{name} m")
    if units != round(units) or units < 1:
        raise ValueError(f"{name}: m={params['m']} is not a whole count of copies")
    if min(values.values()) <= 0:
        raise ValueError(f"{name}: w, l and mult must be positive")
    return int(round(units)), values


def read_array(text, subckt="sar_cdac"):
    """Weights of one array: each CTRL input's capacitors (CTRL10 first), the unswitched capacitors and plain C on TOP.

    A weight is every cap_mim_m3_1 between TOP and the plate that its CTRL drives, so the
    schematic's one device with m copies and an extraction's separate units read alike. Units
    between TOP and VSS are unswitched, and units with both plates on VSS (edge dummies) are left out.
    """
    ports, body = _subcircuit(_statements(text), subckt.lower())
    for port in (TOP, GROUND):
        if port not in ports:
            raise ValueError(f"{subckt} has no port {port.upper()}")
    controls = {}
    for port in ports:
        match = _CONTROL_PORT.fullmatch(port)
        if match:
            controls[port] = int(match.group(1))
    if sorted(controls.values()) != sorted(CONTROLS):
        raise ValueError(f"{subckt} must have the ports CTRL10 to CTRL0, got {sorted(controls)}")
    return _read_side(ports, body, TOP, controls, _ARRAY_QUIET)


def read_core(text, subckt="sar_core"):
    """Both arrays of the flat core, read as read_array reads one.

    Side P's weights sit between TOPP and the plates of the drivers gated by CTRLP10_BUF to
    CTRLP0_BUF, side N's likewise. The other blocks' own MIMs (the samplers' bootstrap
    capacitors, the comparator's loads) are told apart by their nets and passed over.
    """
    ports, body = _subcircuit(_statements(text), subckt.lower())
    for side in SIDES:
        if not any(f"top{side}" in tokens[1:] for tokens in body):
            raise ValueError(f"{subckt} has no net TOP{side.upper()}")
    arrays = {}
    for side in SIDES:
        other = "n" if side == "p" else "p"
        top = f"top{side}"
        controls = {f"ctrl{side}{index}_buf": index for index in CONTROLS}
        # the self-timed loop's replica and timer MIMs sit on their own nets
        elsewhere = rf"top{other}|xdac{other}_\w+|x(?:cmp|sp|sn)_\w+|replica_[ab]|timer"
        # The input and the switch's gate hold still while the weights switch, and the comparator's
        # nets and the other top plate are in the model's measured coupling. The comparator's own
        # clock (xcmp_clk_n) does switch, so it counts.
        quiet = rf"vss|vdd|vref|top{other}|vin{side}|xs{side}_\w+|xcmp_(?!clk)\w+"
        arrays[side] = _read_side(ports, body, top, controls, quiet, elsewhere)
    return Core(**arrays)


def _read_side(ports, body, top, controls, quiet, elsewhere=None):
    """The array on top whose weights switch with the control nets, each mapped to its bit.

    A MIM off top that touches a net matching elsewhere, and none of this array's plates,
    belongs to another block. Any other MIM that cannot be placed fails.
    """
    label = {index: net.upper() for net, index in controls.items()}

    # Elements
    mims, plain, drivers = [], [], []
    for tokens in body:
        kind = tokens[0][0]
        if kind == "x":
            nodes, model, params = _instance(tokens)
            if model == MIM_MODEL:
                mims.append((tokens[0], nodes, params))
            elif _FET_MODEL.fullmatch(model):
                drivers.append((tokens[0], nodes))
        elif kind == "c" and top in tokens[1:3]:
            plain.append(tokens)

    # Plates and their drivers
    plates = {}
    for name, nodes in drivers:
        if len(nodes) != 4:
            raise ValueError(f"{name}: a transistor has four terminals, got {len(nodes)}")
        drain, gate, source = nodes[0], nodes[1], nodes[2]
        if gate not in controls:
            continue
        inner = [node for node in (drain, source) if node not in ports]
        if len(inner) != 1:
            raise ValueError(f"{name}: gated by {gate.upper()} but its plate is not clear ({drain}, {source})")
        plates.setdefault(inner[0], set()).add(controls[gate])
    control_of = {}
    for plate, driving in plates.items():
        if len(driving) > 1:
            names = " and ".join(label[index] for index in sorted(driving, reverse=True))
            raise ValueError(f"plate {plate} is driven from {names}")
        control_of[plate] = next(iter(driving))
    plate_of = {}
    for plate, index in control_of.items():
        if index in plate_of:
            raise ValueError(f"{label[index]} drives two plates, {plate_of[index]} and {plate}")
        plate_of[index] = plate

    # Capacitors on the top plate
    groups, fixed = {}, []
    for name, nodes, params in mims:
        units, values = _mim(name, nodes, params)
        if top not in nodes:
            if nodes == [GROUND, GROUND]:
                continue
            if (elsewhere and not set(nodes) & set(control_of)
                    and any(re.fullmatch(elsewhere, node) for node in nodes)):
                continue
            raise ValueError(f"{name}: a capacitor between {nodes[0]} and {nodes[1]}, not on {top.upper()}")
        plate = nodes[1] if nodes[0] == top else nodes[0]
        if plate == top:
            raise ValueError(f"{name}: both terminals on {top.upper()}")
        if plate == GROUND:
            fixed.append(Capacitor(name, plate, None, units, **values))
            continue
        if plate not in control_of:
            raise ValueError(f"{name}: plate {plate} has no driver gated by a control net")
        groups.setdefault(plate, []).append((name, units, values))
    switched = {}
    for index in CONTROLS:
        if index not in plate_of:
            raise ValueError(f"{label[index]} drives no plate")
        plate = plate_of[index]
        if plate not in groups:
            raise ValueError(f"plate {plate} of {label[index]} has no capacitor to {top.upper()}")
        switched[index] = _group(plate, index, groups[plate])

    # Plain capacitors on the top plate
    other = []
    for tokens in plain:
        nodes, value, params = _instance(tokens)
        if len(nodes) != 2:
            raise ValueError(f"{tokens[0]}: a capacitor has two nodes")
        if nodes[0] == nodes[1]:
            raise ValueError(f"{tokens[0]}: both nodes on {top.upper()}")
        copies = spice_number(params.get("m", "1"), f"{tokens[0]} m")
        other.append(PlainCapacitor(tokens[0], tuple(nodes), spice_number(value, tokens[0]) * copies))

    return Array(tuple(switched[index] for index in CONTROLS), tuple(fixed), tuple(other), top, quiet)


def _group(plate, index, devices):
    """One weight from its devices on a plate. Every device must have the same w and l."""
    name, _, first = devices[0]
    for other, _, values in devices[1:]:
        if (values["w"], values["l"]) != (first["w"], first["l"]):
            raise ValueError(f"plate {plate} holds {name} of {first['w']} x {first['l']} um "
                             f"and {other} of {values['w']} x {values['l']} um")
    units = sum(count for _, count, _ in devices)
    if len(devices) == 1:
        mult = first["mult"]
    else:
        # the group's sigma is sqrt(sum((m_i*sigma_i)^2))/sum(m_i), with sigma_i ~ 1/sqrt(mult_i)
        mult = units ** 2 / sum(count ** 2 / values["mult"] for _, count, values in devices)
    return Capacitor(name, plate, index, units, mult, first["w"], first["l"], len(devices))


# Controller

_LITERAL = re.compile(r"(\d[\d_]*)?'s?([dhbo])([0-9a-f_]+)|(\d[\d_]*)")
_BASES = {"d": 10, "h": 16, "b": 2, "o": 8}


def _verilog_number(text):
    match = _LITERAL.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"weight function: '{text.strip()}' is not a number")
    if match.group(4) is not None:
        return int(match.group(4).replace("_", ""))
    digits = match.group(3).replace("_", "")
    try:
        value = int(digits, _BASES[match.group(2)])
    except ValueError:
        raise ValueError(f"weight function: '{text.strip()}' is not a number") from None
    if match.group(1) is not None and value >= 2 ** int(match.group(1).replace("_", "")):
        raise ValueError(f"weight function: '{text.strip()}' does not fit its width")
    return value


def read_rtl_weights(text):
    """The eleven switched weights of the controller's weight function, largest first."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    functions = re.findall(r"\bfunction\b[^;]*\bweight\s*\((.*?)\bendfunction\b", text, flags=re.S)
    if len(functions) != 1:
        raise ValueError(f"expected one function weight in the controller, found {len(functions)}")
    body = functions[0]
    cases = re.findall(r"\bcase\s*\(.*?\)(.*?)\bendcase\b", body, flags=re.S)
    if len(cases) != 1:
        raise ValueError("the weight function has no single case statement")

    table = {}
    for item in filter(str.strip, cases[0].split(";")):
        match = re.fullmatch(r"\s*(.+?)\s*:\s*weight\s*=\s*(.+?)\s*", item, flags=re.S)
        if not match:
            raise ValueError(f"weight function: cannot read '{item.strip()}'")
        labels, value = match.groups()
        if labels == "default":
            continue
        weight = _verilog_number(value)
        for label in labels.split(","):
            index = _verilog_number(label)
            if index in table:
                raise ValueError(f"weight function: index {index} is given twice")
            table[index] = weight
    expected = set(range(len(CONTROLS)))
    if set(table) != expected:
        missing = sorted(expected - set(table))
        extra = sorted(set(table) - expected)
        raise ValueError(f"weight function: indices 0 to 10 needed, missing {missing}, unexpected {extra}")
    if min(table.values()) < 1:
        raise ValueError("weight function: a switched weight is zero")
    return tuple(table[index] for index in sorted(table))


# Kit mismatch

@dataclass(frozen=True)
class MimMismatch:
    """cap_mim_m3_1 matching of the kit: sw_mm_cmim and the corner's edge growth sw_cap_mim_dw (m)."""
    coefficient: float
    edge: float

    def area(self, w, l):
        """Area (um^2) that the kit multiplies by sw_cap_mim_ca, each side grown by the edge."""
        return (w + self.edge * 1e6) * (l + self.edge * 1e6)

    def relative_sigma(self, w, l, mult=1.0):
        """Sigma of C/C for one instance of w x l um. The m copies of an instance share one draw."""
        return self.coefficient / math.sqrt(self.area(w, l) * mult)


def _kit_text(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";", 1)[0].strip()
        if line and not line.startswith("*"):
            lines.append(line.lstrip("+").strip() if line.startswith("+") else line)
    return "\n".join(lines).lower()


def _only(pattern, text, name, path):
    found = re.findall(rf"\b{name}\s*=", text)
    if len(found) != 1:
        raise ValueError(f"{path}: {name} defined {len(found)} times, expected once")
    match = re.search(pattern, text)
    if not match:
        raise ValueError(f"{path}: {name} is not in the expected form")
    return match


def mim_mismatch(pdk_root, cap_corner):
    """The kit's MIM mismatch terms at a capacitor corner (nom, high or low), with corner_factor = 1."""
    if cap_corner not in CAP_CORNERS:
        raise ValueError(f"capacitor corner must be one of {', '.join(CAP_CORNERS)}, got '{cap_corner}'")
    models = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    number = r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)"

    path = models / "models_global.spice"
    match = _only(rf"\bsw_mm_cmim\s*=\s*{number}(?:\s|$)", _kit_text(path), "sw_mm_cmim", path)
    coefficient = float(match.group(1))

    path = models / f"parameters_cap_{cap_corner}.spice"
    pattern = rf"\bsw_cap_mim_dw\s*=\s*\{{\s*{number}\s*\+\s*corner_factor\s*\*\s*{number}\s*\}}"
    match = _only(pattern, _kit_text(path), "sw_cap_mim_dw", path)
    edge = float(match.group(1)) + float(match.group(2))
    return MimMismatch(coefficient, edge)
