"""The drawn comparator's input pair: common centroid of the two sides, and a dummy at each end.

The kit's mismatch has no gradient and the offset row is a sigma, so no simulation sees the
placement of the pair's fingers. This test reads it from the GDS that `make layout` builds.
"""

from pathlib import Path

import klayout.db as db
import pytest

GDS = Path(__file__).resolve().parent.parent / "build/layout/sar_comparator.gds"

# sky130 GDS layers, drawing and label purposes
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
LABELS = {
    LI: [(67, 5), (67, 16)],
    MET1: [(68, 5), (68, 16)],
    MET2: [(69, 5), (69, 16)],
    MET3: [(70, 5), (70, 16)],
    MET4: [(71, 5), (71, 16)],
}
STACK = [POLY, LICON, LI, MCON, MET1, VIA, MET2, VIA2, MET3, VIA3, MET4]

# Centroids may differ by the 5 nm manufacturing grid at most.
CENTROID_TOLERANCE_UM = 0.005


def gates_by_net(path):
    """Every transistor gate of the cell with the name of the net its poly belongs to ('' if unlabelled)."""
    if not path.is_file():
        pytest.fail(f"{path} is missing; make layout builds it")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def region(layer):
        return extractor.make_layer(layout.layer(*layer), f"{layer[0]}_{layer[1]}")

    conductors = {layer: region(layer) for layer in STACK}
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(conductors[lower])
        extractor.connect(conductors[lower], conductors[upper])
    extractor.connect(conductors[STACK[-1]])
    for metal, texts in LABELS.items():
        for text in texts:
            labels = extractor.make_text_layer(layout.layer(*text), f"text_{text[0]}_{text[1]}")
            extractor.connect(conductors[metal], labels)
    extractor.extract_netlist()

    diffusion = extractor.make_layer(layout.layer(*DIFF), "diff")
    gates = (conductors[POLY] & diffusion).merged()
    found = []
    for polygon in gates.each():
        box = polygon.bbox()
        net = extractor.probe_net(conductors[POLY], box.center())
        name = net.expanded_name() if net is not None else ""
        found.append((name.upper(), box, polygon.area()))
    return found, layout.dbu


def centroid(gates, dbu):
    area = sum(size for _, _, size in gates)
    x = sum(box.center().x * size for _, box, size in gates) / area * dbu
    y = sum(box.center().y * size for _, box, size in gates) / area * dbu
    return x, y


@pytest.fixture(scope="module")
def pair():
    gates, dbu = gates_by_net(GDS)
    plus = [gate for gate in gates if gate[0] == "INP"]
    minus = [gate for gate in gates if gate[0] == "INN"]
    return gates, plus, minus, dbu


def test_both_sides_have_two_fingers(pair):
    _, plus, minus, _ = pair
    assert len(plus) == 2, f"{len(plus)} gate fingers on INP"
    assert len(minus) == 2, f"{len(minus)} gate fingers on INN"


def test_fingers_share_a_centroid(pair):
    _, plus, minus, dbu = pair
    (x_plus, y_plus), (x_minus, y_minus) = centroid(plus, dbu), centroid(minus, dbu)
    assert abs(x_plus - x_minus) <= CENTROID_TOLERANCE_UM, f"INP centroid x {x_plus:.3f} um, INN {x_minus:.3f} um"
    assert abs(y_plus - y_minus) <= CENTROID_TOLERANCE_UM, f"INP centroid y {y_plus:.3f} um, INN {y_minus:.3f} um"


def test_fingers_alternate_as_abba(pair):
    _, plus, minus, _ = pair
    row = sorted([(box.center().x, name) for name, box, _ in plus + minus])
    order = "".join("A" if name == "INP" else "B" for _, name in row)
    assert order in ("ABBA", "BAAB"), f"the pair's fingers run {order}"


def test_dummy_at_each_end(pair):
    gates, plus, minus, _ = pair
    fingers = [box for _, box, _ in plus + minus]
    low = min(box.bottom for box in fingers)
    high = max(box.top for box in fingers)
    left = min(box.left for box in fingers)
    right = max(box.right for box in fingers)
    pitch = min(abs(a.center().x - b.center().x) for a in fingers for b in fingers if a is not b)

    # a dummy is another gate in the same row, within two finger pitches of the outer fingers
    others = [box for name, box, _ in gates if name not in ("INP", "INN") and box.bottom < high and box.top > low]
    assert any(left - 2 * pitch <= box.right <= left for box in others), "no dummy gate left of the pair"
    assert any(right <= box.left <= right + 2 * pitch for box in others), "no dummy gate right of the pair"
