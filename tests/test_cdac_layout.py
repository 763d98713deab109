"""The drawn array's placement: every weight about the centre, a closed dummy ring, 1024 units on TOP.

No simulation sees where a weight's units sit, so this test reads the placement from the GDS that
`make layout` builds. A unit is a capm rectangle, its weight the label of the metal3 net under it.
"""

import math
import re
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/sar_cdac.gds"
SCHEMATIC = ROOT / "cells/sar_cdac.spice"

# sky130 GDS layers, drawing and label purposes
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABELS = {MET1: [(68, 5), (68, 16)], MET2: [(69, 5), (69, 16)], MET3: [(70, 5), (70, 16)], MET4: [(71, 5), (71, 16)]}

SIDE = 32
UNIT_UM = 2.5


def _region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def _extractor(layout, top, stack, on_capm=()):
    """Nets of a conductor stack (GDS layers, lowest first), named by the labels on its metals.

    A layer in on_capm is kept only where it lies over capm.
    """
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    capm = extractor.make_layer(layout.layer(*CAPM), "capm") if on_capm else None
    conductors = []
    for layer in stack:
        region = extractor.make_layer(layout.layer(*layer), f"{layer[0]}_{layer[1]}")
        if layer in on_capm:
            region = region & capm
            extractor.register(region, f"{layer[0]}_{layer[1]}_on_capm")
        conductors.append(region)
    for conductor in conductors:
        extractor.connect(conductor)
    for lower, upper in zip(conductors, conductors[1:]):
        extractor.connect(lower, upper)
    for layer, conductor in zip(stack, conductors):
        for text in LABELS.get(layer, []):
            labels = extractor.make_text_layer(layout.layer(*text), f"text_{text[0]}_{text[1]}")
            extractor.connect(conductor, labels)
    extractor.extract_netlist()
    return extractor, dict(zip(stack, conductors))


def _net_name(extractor, layer, point):
    net = extractor.probe_net(layer, point)
    return net.expanded_name().upper() if net is not None else ""


@pytest.fixture(scope="module")
def array():
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing; make layout builds it")
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    dbu = layout.dbu

    capm = _region(layout, top, CAPM)
    units = [polygon.bbox() for polygon in capm.each()]
    size = round(UNIT_UM / dbu)
    assert units, "no capm in the GDS"
    odd = [box for box in units if box.width() != size or box.height() != size]
    assert not odd, f"{len(odd)} capm shapes are not {UNIT_UM} x {UNIT_UM} um, the first at {odd[0]}"

    # Bottom plates: metal3 with the metal1 and metal2 tracks and the buses
    plates, plate_layers = _extractor(layout, top, [MET1, VIA1, MET2, VIA2, MET3])

    # Top plates: capm, the via3 on it, metal4. Via3 outside the capm joins metal3 to metal4
    # and is left out, so that a top plate never reaches a bottom plate through it.
    tops, top_layers = _extractor(layout, top, [CAPM, VIA3, MET4], on_capm=(VIA3,))

    found = []
    for box in units:
        centre = box.center()
        found.append({
            "x": centre.x * dbu,
            "y": centre.y * dbu,
            "plate": _net_name(plates, plate_layers[MET3], centre),
            "top": _net_name(tops, top_layers[CAPM], centre),
        })
    return found


def _grid(units):
    xs = sorted({round(unit["x"], 3) for unit in units})
    ys = sorted({round(unit["y"], 3) for unit in units})
    return xs, ys


def _weights():
    """Unit count of each bottom-plate net, from the schematic's m= on each MIM instance."""
    counts = {}
    for line in SCHEMATIC.read_text().splitlines():
        match = re.match(r"^XC(\d+)\s+TOP\s+(PLATE\d+)\s.*\sm=(\d+)", line, re.IGNORECASE)
        if match:
            counts[match.group(2).upper()] = int(match.group(3))
    assert len(counts) == 11, f"the schematic gives {len(counts)} switched weights"
    return counts


def test_grid_is_the_array_and_its_ring(array):
    xs, ys = _grid(array)
    assert (len(xs), len(ys)) == (SIDE + 2, SIDE + 2), f"units on a {len(xs)} x {len(ys)} grid"
    assert len(array) == len(xs) * len(ys), f"{len(array)} units on a grid of {len(xs) * len(ys)} places"


def test_dummy_ring_is_closed(array):
    xs, ys = _grid(array)
    held = {(round(unit["x"], 3), round(unit["y"], 3)) for unit in array}
    ring = [(x, y) for x in xs for y in ys if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])]
    empty = [place for place in ring if place not in held]
    assert not empty, f"the dummy ring is open at {empty[:5]}"
    ring_units = [unit for unit in array if (round(unit["x"], 3), round(unit["y"], 3)) in set(ring)]
    assert len(ring_units) == 4 * (SIDE + 1)
    for unit in ring_units:
        assert unit["plate"] == "VSS", f"dummy at ({unit['x']:.2f}, {unit['y']:.2f}) has its bottom plate on '{unit['plate']}'"
        assert unit["top"] != "TOP", f"dummy at ({unit['x']:.2f}, {unit['y']:.2f}) has its top plate on TOP"


def test_1024_units_on_top(array):
    on_top = [unit for unit in array if unit["top"] == "TOP"]
    assert len(on_top) == SIDE * SIDE, f"{len(on_top)} units have their capm on TOP"


def test_weights_have_their_unit_counts(array):
    counts = _weights()
    found = {}
    for unit in array:
        if unit["top"] == "TOP":
            found[unit["plate"]] = found.get(unit["plate"], 0) + 1
    for plate, count in counts.items():
        assert found.get(plate, 0) == count, f"{plate} has {found.get(plate, 0)} units, the schematic {count}"
    assert found.get("VSS", 0) == SIDE * SIDE - sum(counts.values())


def test_centroids_within_one_pitch(array):
    xs, ys = _grid(array)
    pitch_x = (xs[-1] - xs[0]) / (len(xs) - 1)
    pitch_y = (ys[-1] - ys[0]) / (len(ys) - 1)
    centre_x = (xs[0] + xs[-1]) / 2
    centre_y = (ys[0] + ys[-1]) / 2
    for plate in _weights():
        units = [unit for unit in array if unit["top"] == "TOP" and unit["plate"] == plate]
        assert units, f"no unit of {plate}"
        dx = sum(unit["x"] for unit in units) / len(units) - centre_x
        dy = sum(unit["y"] for unit in units) / len(units) - centre_y
        offset = math.hypot(dx / pitch_x, dy / pitch_y)
        assert offset <= 1.0, f"{plate} has its centroid {offset:.2f} pitches from the centre"
