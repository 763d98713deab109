"""The model's parameters at one corner, from short block simulations of the netlists signoff hands over."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sarmeas import blocks, logs  # noqa: E402
from sarmodel import model, netlist  # noqa: E402

ROOT = blocks.ROOT
NOISE_POST = blocks.BENCHES / "comparator_noise_post.py"

# comparator benches' two common modes
LOW_CM_V, HIGH_CM_V = 0.6, 1.18


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VREF", "SIGNOFF_VCM"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise logs.RunError("not set: " + ", ".join(missing))
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}


def block_decks(folder, header, netlist, extra=()):
    """Decks of the comparator noise, comparator offset, core and weights block runs, plus any extra benches."""
    decks = {}
    for name in ("comparator_noise", "comparator_offset", "model_blocks", "model_weights", *extra):
        decks[name] = blocks.write_deck(blocks.BENCHES / f"{name}.sp", Path(folder) / name, header, netlist)
    return decks


def read_runs(folder, texts, settings):
    """Every block figure the model needs, from the finished runs in folder."""
    folder = Path(folder)
    vcm, vref = float(settings["vcm"]), float(settings["vref"])

    noise_text = blocks.run_post(NOISE_POST, folder / "comparator_noise")
    noise_low, noise_high = logs.values(noise_text, ["noise_low_cm_mv", "noise_high_cm_mv"])
    offset_high, offset_low = logs.values(texts["comparator_offset"], ["offset_mv", "offset_low_cm_mv"])

    waveform = logs.read_waveform(folder / "model_blocks" / "model_blocks.txt",
                                  ["time", "v(xcore.topp)", "v(xcore.topn)", "v(vinp_src)", "v(vinn_src)", "v(vref)"],
                                  least_rows=1000)
    core = blocks.core_parameters(waveform, vcm, vref)
    waveform = logs.read_waveform(folder / "model_weights" / "model_weights.txt",
                                  ["time", "v(xcore.topp)", "v(xcore.topn)", "v(vref)"], least_rows=100)
    weights = blocks.weight_steps(waveform, vcm, vref)
    return {
        "comparator_cm_v": np.array([LOW_CM_V, HIGH_CM_V]),
        "comparator_noise_v": np.array([noise_low, noise_high]) * 1e-3,
        # the benches give the input at which the decision flips, so the offset is its negative
        "comparator_offset_v": -np.array([offset_low, offset_high]) * 1e-3,
        "core": core,
        "weights": weights,
    }


def capacitor_corner(header):
    match = re.search(r"(?m)^\.include\s+(\S*parameters_cap_(\w+)\.spice)\s*$", Path(header).read_text())
    if not match:
        raise logs.RunError(f"{header} includes no capacitor corner file")
    return match.group(1), match.group(2)


def build(settings, measured):
    """The model's parameters, the figures printed beside them, and the weights table and coupled net.

    The analog weights are measured on the top plates of the netlist that the block runs
    simulated, and the digital ones come from the controller's RTL, so a weight mistyped in
    either shows in the conversion. The unit counts read from the netlist are the cross-check.
    """
    netlist_text = Path(settings["netlist"]).read_text()
    array = netlist.read_array(netlist_text)
    digital = netlist.read_rtl_weights((ROOT / "rtl" / "sar_ctrl.sv").read_text()) + (1,)
    corner_file, cap_corner = capacitor_corner(settings["header"])
    mismatch = netlist.mim_mismatch(os.environ.get("PDK_ROOT", "/opt/pdk"), cap_corner)

    unit = array.fixed[0]
    unit_capacitance = blocks.kit_parameter(corner_file, "sw_cap_mim_ca") * mismatch.area(unit.w, unit.l)
    array_units = sum(array.units) + sum(capacitor.units for capacitor in array.fixed)
    # An extraction adds plain capacitance from TOP to the plates, which belongs to the array.
    array_capacitance = array_units * unit_capacitance + array.plate_capacitance
    mean_unit = array_capacitance / array_units
    analog = array.units + (unit.units,)
    disagreements = sum(a != d for a, d in zip(analog, digital))

    core = measured["core"]
    sides, report, table = {}, {}, []
    for side in ("p", "n"):
        held_error, residual = blocks.fit_held_error(core[f"input_{side}"], core[f"held_{side}"])
        step = core[f"step_per_unit_{side}"]
        steps = measured["weights"][f"step_{side}"]
        weights = model.measured_weights(steps, array.units)
        table += [(f"weight_{side}_{label}", value, units)
                  for label, value, units in zip(digital, weights, array.units)]
        reference = measured["weights"]["reference"]
        report[f"alpha_weights_{side}"] = steps.sum() / (reference * sum(array.units)) * array_units
        sides[side] = model.side_from_array(
            array, mismatch, weights,
            step_per_unit=step,
            total_capacitance=mean_unit / step,
            held_error=tuple(held_error[::-1]),
            droop_rate=core[f"droop_rate_{side}"],
            coupling=core[f"coupling_{side}"])
        report[f"alpha_{side}"] = step * array_units
        report[f"held_fit_residual_{side}_mv"] = residual * 1e3
        report[f"held_error_mid_{side}_mv"] = np.polyval(held_error, float(settings["vcm"])) * 1e3
        report[f"droop_rate_{side}_v_per_s"] = core[f"droop_rate_{side}"]
        report[f"coupling_{side}"] = core[f"coupling_{side}"]
        report[f"step_spread_{side}_pct"] = core[f"step_spread_{side}"] * 100

    # Cross-check only: the capacitor elements on the top plate miss the devices' own capacitance.
    elements = (netlist.capacitors_on((ROOT / "cells" / "sar_core.spice").read_text(), "sar_core", "TOPP")
                + netlist.capacitors_on(netlist_text, "sar_bootstrap", "VTOP")
                + netlist.capacitors_on(netlist_text, "sar_comparator", "INP")
                + array.other_capacitance - array.plate_capacitance)
    report["alpha_element_sum"] = array_capacitance / (array_capacitance + elements)
    report["top_plate_elements_ff"] = elements * 1e15
    report["top_plate_parasitic_ff"] = (mean_unit / sides["p"].step_per_unit - array_capacitance) * 1e15
    report["unit_capacitance_ff"] = unit_capacitance * 1e15
    report["mean_unit_ff"] = mean_unit * 1e15
    report["weight_disagreements"] = disagreements
    report["alpha_mismatch_pct"] = abs(report["alpha_weights_p"] / report["alpha_weights_n"] - 1) * 100
    net, coupling = array.largest_top_coupling()
    report["top_coupling_ff"] = coupling * 1e15

    comparator = model.Comparator(common_mode=tuple(measured["comparator_cm_v"]),
                                  offset=tuple(measured["comparator_offset_v"]),
                                  noise=tuple(measured["comparator_noise_v"]))
    zero = np.zeros(model.COMPARISONS)
    parameters = model.Parameters(p=sides["p"], n=sides["n"], comparator=comparator, digital_weights=digital,
                                  temperature=float(settings["temp"]) + 273.15, vref=float(settings["vref"]),
                                  vcm=float(settings["vcm"]))
    alone = model.weights_alone(parameters)
    report["weights_dnl_lsb"] = model.linearity(model.code_edges(alone, zero, zero)).worst_dnl
    return parameters, report, {"weights": table, "top_coupling_net": net}
