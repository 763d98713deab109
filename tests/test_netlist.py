import math
import os
import re
from pathlib import Path

import pytest

from sarmodel.netlist import (SIDES, MimMismatch, capacitors_on, mim_mismatch, read_array, read_core,
                              read_rtl_weights, spice_number)

ROOT = Path(__file__).resolve().parent.parent
CELL = (ROOT / "cells" / "sar_cdac.spice").read_text()
RTL = (ROOT / "rtl" / "sar_ctrl.sv").read_text()
FLAT = (ROOT / "tests" / "cases" / "sar_cdac_flat.spice").read_text()
EXTRACTED = (ROOT / "tests" / "cases" / "sar_cdac_extracted.spice").read_text()
CORE = (ROOT / "tests" / "cases" / "sar_core_flat.spice").read_text()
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


# The flat core

CORE_UNITS = {"p": (6, 4, 3, 2, 2, 1, 1, 1, 1, 1, 1), "n": (5, 4, 3, 2, 2, 1, 1, 1, 1, 1, 1)}


def _core_body(text=CORE):
    """The core's header, its element lines and its .ends line."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if not line.startswith(("*", ".subckt", "+")))
    return lines[:start], lines[start:-1], lines[-1:]


def test_core_weights_of_each_side():
    core = read_core(CORE)
    for side in SIDES:
        array = core.side(side)
        assert array.top == f"top{side}"
        assert array.units == CORE_UNITS[side]
        assert [capacitor.control for capacitor in array.switched] == list(range(10, -1, -1))
        assert [capacitor.plate for capacitor in array.switched] == [f"xdac{side}_plate{index}"
                                                                     for index in range(10, -1, -1)]
        assert [capacitor.mult for capacitor in array.switched] == pytest.approx(CORE_UNITS[side])
        # edge dummies, the bootstrap capacitors and the comparator's loads are left out
        assert [capacitor.units for capacitor in array.fixed] == [1, 1]
    assert core.p.plate_capacitance == pytest.approx(7.5e-15, rel=1e-9)
    assert core.n.plate_capacitance == pytest.approx(4.5e-15, rel=1e-9)
    # everything on TOPP but its plates: supplies, input, switch, comparator, TOPN and the counted nets
    elements = (210 + 0.14 + 3.2 + 0.34 + 1.2 + 1.6 + 0.84 + 0.13 + 0.11 + 0.034 + 0.014 + 0.02) * 1e-15
    assert core.p.other_capacitance - core.p.plate_capacitance == pytest.approx(elements, rel=1e-9)


def test_core_coupling_counts_the_nets_that_switch():
    core = read_core(CORE)
    expected_p = {"ctrlp3_buf": 0.13, "ctrlp9": 0.11, "sample_buf": 0.034, "xcmp_clk_n": 0.014, "xdacn_plate10": 0.02}
    expected_n = {"ctrln9_buf": 0.09, "xsp_gate": 0.05, "vinp": 0.04, "sample_buf": 0.034, "clk_cmp": 0.002}
    for array, expected in ((core.p, expected_p), (core.n, expected_n)):
        coupling = array.top_coupling()
        assert set(coupling) == set(expected)
        for net, value in expected.items():
            assert coupling[net] == pytest.approx(value * 1e-15, rel=1e-9)
    assert core.p.largest_top_coupling() == ("ctrlp3_buf", pytest.approx(0.13e-15, rel=1e-9))
    assert core.n.largest_top_coupling() == ("ctrln9_buf", pytest.approx(0.09e-15, rel=1e-9))
    assert core.largest_top_coupling() == ("topp", "ctrlp3_buf", pytest.approx(0.13e-15, rel=1e-9))


def test_core_sides_are_read_apart():
    reference = read_core(CORE)
    # one unit off N's weight 8 and a larger coupling on TOPN leave P as it was
    header, body, end = _core_body()
    body = [line for line in body if not line.startswith("X25 topn xdacn_plate8 ")]
    body = [line.replace("topn ctrln9_buf 9.0e-17", "topn ctrln9_buf 9.0e-16") for line in body]
    core = read_core("\n".join(header + body + end))
    assert core.p == reference.p
    assert core.n.units == (5, 4, 2, 2, 2, 1, 1, 1, 1, 1, 1)
    assert core.n.largest_top_coupling() == ("ctrln9_buf", pytest.approx(0.9e-15, rel=1e-9))


def test_quiet_nets_only_count_on_their_own_side():
    # TOPP's own switch gate is quiet for P, while the same net on TOPN counts
    core = read_core(CORE)
    assert "xsp_gate" not in core.p.top_coupling() and "xsp_gate" in core.n.top_coupling()
    assert "vinp" not in core.p.top_coupling() and "vinp" in core.n.top_coupling()
    # with every counted net but sample_buf gone, sample_buf is the largest on both sides
    header, body, end = _core_body()
    counted = ("ctrlp3_buf 1", "CTRLP9 topp", "xcmp_clk_n", "xdacn_plate10 2", "ctrln9_buf 9", "xsp_gate 5",
               "VINP topn", "clk_cmp 2")
    body = [line for line in body if not (line.startswith("Cw") and any(net in line for net in counted))]
    core = read_core("\n".join(header + body + end))
    assert core.largest_top_coupling() == ("topp", "sample_buf", pytest.approx(0.034e-15, rel=1e-9))
    assert core.n.largest_top_coupling() == ("sample_buf", pytest.approx(0.034e-15, rel=1e-9))


@pytest.mark.parametrize("ctrlp9, ctrln9, expected", [
    ("1.1e-16", "9.0e-17", ("topp", "ctrlp3_buf", 0.13e-15)),
    ("1.5e-16", "9.0e-17", ("topp", "ctrlp9", 0.15e-15)),
    ("1.1e-16", "1.6e-16", ("topn", "ctrln9_buf", 0.16e-15)),
    ("1.7e-16", "1.6e-16", ("topp", "ctrlp9", 0.17e-15)),
])
def test_largest_core_coupling_does_not_depend_on_order(ctrlp9, ctrln9, expected):
    text = (CORE.replace("Cw10 CTRLP9 topp 1.1e-16", f"Cw10 CTRLP9 topp {ctrlp9}")
            .replace("Cw22 topn ctrln9_buf 9.0e-17", f"Cw22 topn ctrln9_buf {ctrln9}"))
    header, body, end = _core_body(text)
    for ordered in (body, body[::-1]):
        top, net, value = read_core("\n".join(header + ordered + end)).largest_top_coupling()
        assert (top, net) == expected[:2] and value == pytest.approx(expected[2], rel=1e-9)


def _core_without(pattern):
    return _dropped(pattern, CORE)


@pytest.mark.parametrize("text, message", [
    ("", "sar_core not found"),
    (CORE.replace(".subckt sar_core", ".subckt sar_core_old"), "sar_core not found"),
    (CORE.replace(".ends sar_core", ""), "not closed"),
    (CORE.replace("topn", "top_n"), "no net TOPN"),
    (CORE.replace("Cw9 topp ctrlp3_buf 1.3e-16", "Cw9 topp ctrlp3_buf 1.3e-1.6"), "cw9: '1.3e-1.6' is not a number"),
    (CORE.replace("Cw22 topn ctrln9_buf 9.0e-17", "Cw22 topn ctrln9_buf"), "cw22: no nodes or no model|two nodes"),
    (CORE.replace("X121 topp xsp_gate VINP VSS", "X121 topp xsp_gate VINP"), "x121: a transistor has four"),
    (CORE.replace("X101 xdacn_plate5 ctrln5_buf", "X101 xdacn_plate5 ctrlp5_buf"), "CTRLP5_BUF drives two plates"),
    (CORE.replace("X0 topp xdacp_plate7", "X0 topp xdacn_plate7"), "x0: plate xdacn_plate7 has no driver"),
    (CORE.replace("X13 topp xdacp_plate5", "X13 xdacp_plate5 VSS"),
     "x13: a capacitor between xdacp_plate5 and vss, not on TOPP"),
    (CORE.replace("X55 xcmp_int_p VDD", "X55 a_1020_n88# VDD"), "x55: a capacitor between a_1020_n88# and vdd"),
    (CORE.replace("xsp_bottom sky130_fd_pr__cap_mim_m3_1 l=2.5", "xsp_bottom sky130_fd_pr__cap_mim_m3_1 l=2,5"),
     "x53 l: '2,5' is not a number"),
    (_core_without(r"X\d+ \S+ ctrln9_buf "), "plate xdacn_plate9 has no driver"),
    (_core_without(r".*xdacn_plate2"), "CTRLN2_BUF drives no plate"),
    (CORE.replace("X12 xdacp_plate8 topp sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5",
                  "X12 xdacp_plate8 topp sky130_fd_pr__cap_mim_m3_1 l=2.5 w=3"), "plate xdacp_plate8 holds"),
])
def test_broken_core_fails(text, message):
    with pytest.raises(ValueError, match=message):
        read_core(text)


def test_the_array_reader_places_no_foreign_capacitor():
    # the core's other blocks are only known in the core, so a stray MIM in the array still fails
    text = _replaced("XCDUMMY TOP VSS",
                     "XBOOT XSP_BOOT XSP_BOTTOM sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5\nXCDUMMY TOP VSS")
    with pytest.raises(ValueError, match="xboot: a capacitor between xsp_boot and xsp_bottom, not on TOP"):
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
