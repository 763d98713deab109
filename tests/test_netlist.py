import math
import os
import re
from pathlib import Path

import pytest

from sarmodel.netlist import (MimMismatch, capacitors_on, mim_mismatch, read_array, read_rtl_weights,
                              spice_number)

ROOT = Path(__file__).resolve().parent.parent
CELL = (ROOT / "cells" / "sar_cdac.spice").read_text()
RTL = (ROOT / "rtl" / "sar_ctrl.sv").read_text()
FLAT = (ROOT / "tests" / "cases" / "sar_cdac_flat.spice").read_text()
EXTRACTED = (ROOT / "tests" / "cases" / "sar_cdac_extracted.spice").read_text()
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

WEIGHTS = (423, 256, 148, 84, 48, 28, 16, 9, 5, 3, 2)


def _without_comments(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith("*"))


def _replaced(old, new, text=CELL):
    assert old in text
    return text.replace(old, new)


def _dropped(pattern, text=CELL):
    lines = text.splitlines()
    kept = [line for line in lines if not re.match(pattern, line)]
    assert len(kept) < len(lines)
    return "\n".join(kept)


# The array cell

def test_cell_weights():
    array = read_array(CELL)
    assert array.units == WEIGHTS
    assert [capacitor.control for capacitor in array.switched] == list(range(10, -1, -1))
    assert [capacitor.mult for capacitor in array.switched] == list(WEIGHTS)
    assert {(capacitor.w, capacitor.l) for capacitor in array.switched} == {(2.5, 2.5)}
    assert array.switched[0].plate == "plate10" and array.switched[-1].plate == "plate0"
    assert [(capacitor.name, capacitor.units, capacitor.mult) for capacitor in array.fixed] == [
        ("xcunit", 1, 1.0), ("xcdummy", 1, 1.0)]
    assert array.other == ()
    assert sum(array.units) + sum(capacitor.units for capacitor in array.fixed) == 1024


def test_flat_deck_among_other_subcircuits():
    array = read_array(FLAT)
    assert array.units == WEIGHTS
    assert [capacitor.mult for capacitor in array.switched] == list(WEIGHTS)
    assert [capacitor.name for capacitor in array.fixed] == ["xcunit", "xcdummy"]
    assert [capacitor.name for capacitor in array.other] == ["croute", "ccouple"]
    assert array.other_capacitance == pytest.approx(250.4e-15, rel=1e-9)


def test_layout_of_the_text_does_not_matter():
    stripped = _without_comments(CELL)
    assert read_array(stripped.upper()) == read_array(CELL)

    reordered = []
    for line in stripped.splitlines():
        head = [token for token in line.split() if "=" not in token]
        params = [token for token in line.split() if "=" in token]
        reordered.append(" ".join(head))
        reordered.extend("+ " + token for token in reversed(params))
    assert read_array("\n".join(reordered)) == read_array(CELL)


def test_flat_deck_couples_top_to_one_control():
    array = read_array(FLAT)
    assert array.top_coupling() == {"ctrl10": pytest.approx(0.4e-15, rel=1e-9)}
    assert read_array(CELL).largest_top_coupling() == (None, 0.0)


def test_a_second_device_on_a_plate_adds_to_its_weight():
    array = read_array(_replaced("mult=28 m=28\n", "mult=28 m=28\nXC5B PLATE5 TOP sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5\n"))
    weight = array.switched[5]
    assert (weight.name, weight.units, weight.devices) == ("xc5", 29, 2)
    # 28 copies sharing one draw and one unit of its own: sigma^2 = (28^2/28 + 1)/29^2 of a unit's
    assert weight.mult == pytest.approx(29 ** 2 / 29)


# A flat extraction

EXTRACTED_UNITS = (6, 4, 3, 2, 2, 1, 1, 1, 1, 1, 1)


def test_extraction_counts_units_per_plate():
    array = read_array(EXTRACTED)
    assert array.units == EXTRACTED_UNITS
    assert [capacitor.devices for capacitor in array.switched] == list(EXTRACTED_UNITS)
    assert [capacitor.mult for capacitor in array.switched] == pytest.approx(EXTRACTED_UNITS)
    assert [capacitor.plate for capacitor in array.switched] == [f"plate{index}" for index in range(10, -1, -1)]
    assert {(capacitor.w, capacitor.l) for capacitor in array.switched + array.fixed} == {(2.5, 2.5)}
    # one unit and one dummy on VSS; the four edge dummies with both plates on VSS are left out
    assert [capacitor.units for capacitor in array.fixed] == [1, 1]


def test_extraction_coupling_from_top_per_net():
    array = read_array(EXTRACTED)
    coupling = array.top_coupling()
    assert set(coupling) == {"ctrl3", "ctrl9", "a_1020_n88#"}
    assert coupling["ctrl3"] == pytest.approx(0.13e-15, rel=1e-9)
    assert coupling["ctrl9"] == pytest.approx(0.11e-15, rel=1e-9)
    net, value = array.largest_top_coupling()
    assert net == "ctrl3" and value == pytest.approx(0.13e-15, rel=1e-9)
    assert array.plate_capacitance == pytest.approx(7.5e-15, rel=1e-9)


@pytest.mark.parametrize("ctrl9", ["1.5e-16", "1.1e-16"])
def test_largest_coupling_does_not_depend_on_order(ctrl9):
    text = EXTRACTED.replace("Cw5 CTRL9 TOP 1.1e-16", f"Cw5 CTRL9 TOP {ctrl9}")
    lines = text.splitlines()
    body = lines[3:-1]
    for ordered in (body, body[::-1]):
        net, value = read_array("\n".join(lines[:3] + ordered + lines[-1:])).largest_top_coupling()
        if ctrl9 == "1.5e-16":
            assert net == "ctrl9" and value == pytest.approx(0.15e-15, rel=1e-9)
        else:
            assert net == "ctrl3" and value == pytest.approx(0.13e-15, rel=1e-9)


def _extracted_without(pattern):
    return _dropped(pattern, EXTRACTED)


@pytest.mark.parametrize("text, message", [
    (_extracted_without(r"X\d+ \S+ CTRL5 "), "plate5 has no driver"),
    (EXTRACTED.replace("CTRL4 PLATE4", "CTRL4 PLATE5").replace("PLATE4 CTRL4", "PLATE5 CTRL4"),
     "plate5 is driven from CTRL5 and CTRL4"),
    (EXTRACTED.replace("VSS CTRL2 PLATE2", "VSS CTRL2 PLATE1").replace("PLATE2 CTRL2 VREF", "PLATE1 CTRL2 VREF"),
     "plate1 is driven from CTRL2 and CTRL1"),
    (EXTRACTED.replace("PLATE2 CTRL2 VREF", "PLATE2X CTRL2 VREF"), "plate2x is driven from CTRL2|CTRL2 drives two"),
    (EXTRACTED.replace("Cw4 TOP CTRL3 9.0e-17", "Cw4 TOP CTRL3 9.0e-1.7"), "cw4: '9.0e-1.7' is not a number"),
    (EXTRACTED.replace("Cw4 TOP CTRL3 9.0e-17", "Cw4 TOP CTRL3"), "cw4: no nodes or no model|two nodes"),
    (EXTRACTED.replace("Cw4 TOP CTRL3 9.0e-17", "Cw4 TOP TOP 9.0e-17"), "both nodes on TOP"),
    (EXTRACTED.replace("PLATE8 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5", "PLATE8 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=3", 1),
     "plate8 holds"),
    (EXTRACTED.replace("VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2.5", "PLATE6 VSS sky130_fd_pr__cap_mim_m3_1 l=2.5", 1),
     "between plate6 and vss, not on TOP"),
    (EXTRACTED.replace("VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2.5", "VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2,5", 1),
     "'2,5' is not a number"),
])
def test_broken_extraction_fails(text, message):
    with pytest.raises(ValueError, match=message):
        read_array(text)


def test_mistyped_weight_is_read_as_entered():
    array = read_array(_replaced("mult=148 m=148", "mult=147 m=147"))
    assert array.units[2] == 147 and array.switched[2].mult == 147
    array = read_array(_replaced("mult=148 m=148", "mult=148 m=147"))
    assert array.units[2] == 147 and array.switched[2].mult == 148


def test_defaults_of_m_and_mult():
    array = read_array(_replaced("mult=2 m=2", ""))
    assert array.units[-1] == 1 and array.switched[-1].mult == 1


@pytest.mark.parametrize("text, message", [
    (_replaced(".subckt sar_cdac ", ".subckt sar_cdac_old "), "sar_cdac not found"),
    (_replaced(".ends", ""), "not closed"),
    (CELL + "\n" + CELL, "defined 2 times"),
    (_replaced("VREF VSS TOP CTRL10", "VREF VSS TOPP CTRL10"), "no port TOP"),
    (_replaced("CTRL1 CTRL0\n", "CTRL1\n"), "CTRL10 to CTRL0"),
    (_dropped(r"XC5 "), "plate5 of CTRL5 has no capacitor"),
    (_dropped(r"XM[PN]5 "), "plate5 has no driver"),
    (_replaced("XMN4 PLATE4 CTRL4", "XMN4 PLATE4 CTRL5"), "plate4 is driven from CTRL5 and CTRL4"),
    (_replaced("XMP4 PLATE4 CTRL4", "XMP4 PLATE4 CTRL5").replace("XMN4 PLATE4 CTRL4", "XMN4 PLATE4 CTRL5"),
     "CTRL5 drives two plates"),
    (_replaced("XC5 TOP PLATE5", "XC5 TOP TOP"), "both terminals"),
    (_replaced("mult=84 m=84", "mult=84 m=8x4"), "'8x4' is not a number"),
    (_replaced("mult=84 m=84", "mult=8.4.1 m=84"), "not a number"),
    (_replaced("mult=84 m=84", "mult=84 m=84.5"), "whole count"),
    (_replaced("mult=84 m=84", "mult=84 m=84 m=84"), "given twice"),
    (_replaced("mult=84 m=84", "m=84 mult="), "garbled parameter"),
    (_replaced("XC7 TOP PLATE7 sky130_fd_pr__cap_mim_m3_1 w=2.5 ", "XC7 TOP PLATE7 sky130_fd_pr__cap_mim_m3_1 "),
     "xc7: no w"),
    (_replaced("mult=84 m=84", "mult=0 m=84"), "positive"),
    (_replaced("XC7 TOP PLATE7 sky130_fd_pr__cap_mim_m3_1 w=2.5", "XC7 TOP PLATE7 sky130_fd_pr__cap_mim_m3_1 w=2.5 2.5"),
     "follows the parameters"),
    (_replaced("XMN3 PLATE3 CTRL3 VSS VSS", "XMN3 PLATE3 CTRL3 VSS"), "four terminals"),
    ("+ w=1\n" + CELL, "nothing to continue"),
    (FLAT.replace("CROUTE top vss 250f", "CROUTE top vss 250ff2"), "croute: '250ff2' is not a number"),
])
def test_broken_netlist_fails(text, message):
    with pytest.raises(ValueError, match=message):
        read_array(text)


@pytest.mark.parametrize("text, value", [
    ("2.5", 2.5), ("5f", 5e-15), ("5fF", 5e-15), ("0.25p", 0.25e-12), ("1meg", 1e6), ("3m", 3e-3), ("1e-3", 1e-3),
])
def test_spice_numbers(text, value):
    assert spice_number(text, "here") == pytest.approx(value, rel=1e-12)


# The controller

def test_rtl_weights():
    assert read_rtl_weights(RTL) == WEIGHTS


def test_rtl_literal_forms():
    text = _replaced("10'd423", "10'h1a7", RTL).replace("4'd1:", "1:").replace("10'd256", "'d2_56")
    assert read_rtl_weights(text) == WEIGHTS


@pytest.mark.parametrize("text, message", [
    (_replaced("10'd148", "10'd1x8", RTL), "'10'd1x8' is not a number"),
    (_replaced("10'd148", "10'h1g", RTL), "not a number"),
    (_replaced("10'd148", "4'd148", RTL), "does not fit"),
    (_replaced("4'd5:", "4'd6:", RTL), "index 6 is given twice"),
    (_dropped(r"\s*4'd5:", RTL), r"missing \[5\]"),
    (_replaced("4'd10:", "4'd11:", RTL), r"missing \[10\], unexpected \[11\]"),
    (_replaced("10'd2;", "10'd0;", RTL), "zero"),
    (_replaced("function automatic logic [9:0] weight(", "function automatic logic [9:0] weights(", RTL),
     "one function weight"),
    (_replaced("4'd7:    weight = 10'd9;", "4'd7:    weight == 10'd9;", RTL), "not a number"),
])
def test_broken_rtl_fails(text, message):
    with pytest.raises(ValueError, match=message):
        read_rtl_weights(text)


# Kit mismatch

def test_unit_mismatch_of_the_kit():
    terms = mim_mismatch(PDK_ROOT, "nom")
    assert terms.coefficient == pytest.approx(4.7e-3, rel=1e-9)
    assert terms.edge == pytest.approx(0.15e-6, rel=1e-9)
    unit = terms.relative_sigma(2.5, 2.5)
    assert unit == pytest.approx(4.7e-3 / 2.65, rel=1e-9)
    assert 0.0017 < unit < 0.0019
    assert terms.area(2.5, 2.5) == pytest.approx(2.65 ** 2)


def test_mult_scales_the_sigma_of_a_weight():
    terms = mim_mismatch(PDK_ROOT, "nom")
    assert terms.relative_sigma(2.5, 2.5, 423) == pytest.approx(terms.relative_sigma(2.5, 2.5) / math.sqrt(423))
    assert terms.relative_sigma(5.0, 2.5) == pytest.approx(4.7e-3 / math.sqrt(5.15 * 2.65))


def test_capacitor_corners_move_the_edge():
    high, low = mim_mismatch(PDK_ROOT, "high"), mim_mismatch(PDK_ROOT, "low")
    assert high.edge == pytest.approx(0.245e-6, rel=1e-9)
    assert low.edge == pytest.approx(0.055e-6, rel=1e-9)
    assert high.relative_sigma(2.5, 2.5) < low.relative_sigma(2.5, 2.5)


def _fake_kit(root, global_line, cap_line):
    models = root / "sky130A" / "libs.tech" / "combined" / "continuous"
    models.mkdir(parents=True)
    (models / "models_global.spice").write_text(f".param\n+ sw_mm_cvpp = 9.000e-03\n{global_line}\n")
    (models / "parameters_cap_nom.spice").write_text(f"* nominal\n{cap_line}\n")
    return root


GOOD_GLOBAL = "+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor"
GOOD_CAP = ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)"


def test_fake_kit_is_read(tmp_path):
    terms = mim_mismatch(_fake_kit(tmp_path, GOOD_GLOBAL, GOOD_CAP), "nom")
    assert terms == MimMismatch(4.7e-3, 1.5e-7)


@pytest.mark.parametrize("global_line, cap_line, message", [
    ("+ sw_mm_cvpp2 = 1", GOOD_CAP, "sw_mm_cmim defined 0 times"),
    ("+ sw_mm_cmim = 4.7e-03x", GOOD_CAP, "sw_mm_cmim is not in the expected form"),
    (GOOD_GLOBAL + "\n" + GOOD_GLOBAL, GOOD_CAP, "defined 2 times"),
    (GOOD_GLOBAL, ".param sw_cap_mim_dw = {1.5e-07*corner_factor}", "sw_cap_mim_dw is not in the expected form"),
    (GOOD_GLOBAL, "* sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}", "sw_cap_mim_dw defined 0 times"),
])
def test_broken_kit_fails(tmp_path, global_line, cap_line, message):
    with pytest.raises(ValueError, match=message):
        mim_mismatch(_fake_kit(tmp_path, global_line, cap_line), "nom")


def test_missing_kit_or_corner_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mim_mismatch(tmp_path, "nom")
    with pytest.raises(ValueError, match="nom, high, low"):
        mim_mismatch(PDK_ROOT, "typical")


def test_spice_values_and_capacitors_on_a_node():
    assert spice_number("250f", "here") == pytest.approx(250e-15)
    assert spice_number("7.3726e-16", "here") == pytest.approx(7.3726e-16)
    assert spice_number("1.5p", "here") == pytest.approx(1.5e-12)
    with pytest.raises(ValueError, match="not a number"):
        spice_number("ten", "here")
    netlist = (".subckt cell A B TOP\nC1 TOP B 10f\nC2 A TOP\n+ 5f\nC3 A B 1p\nX1 TOP B cap w=1\n.ends cell\n")
    assert capacitors_on(netlist, "cell", "top") == pytest.approx(15e-15)
    with pytest.raises(ValueError, match="subcircuit other"):
        capacitors_on(netlist, "other", "TOP")
