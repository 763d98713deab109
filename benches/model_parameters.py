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


def shared_runs(folder):
    """The block runs that the model and agreement benches of one sign-off run share.

    signoff gives each bench and corner a folder BENCH/CORNER under the run's own folder, which
    every run empties first, so the shared runs sit beside the benches and live as long as the
    run. The two benches simulate the same block decks at a corner; whichever comes first runs
    them and the other copies its results.
    """
    return blocks.SharedRuns(Path(folder).resolve().parent.parent / "shared_runs")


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
    either shows in the conversion. The unit counts read from each array of the extracted
    core are the cross-check.
    """
    arrays = netlist.read_core(Path(settings["netlist"]).read_text())
    digital = netlist.read_rtl_weights((ROOT / "rtl" / "sar_ctrl.sv").read_text()) + (1,)
    corner_file, cap_corner = capacitor_corner(settings["header"])
    mismatch = netlist.mim_mismatch(os.environ.get("PDK_ROOT", "/opt/pdk"), cap_corner)

    # Capacitance of each array
    unit_area_capacitance = blocks.kit_parameter(corner_file, "sw_cap_mim_ca")
    unit_capacitance, array_units, array_capacitance, mean_unit = {}, {}, {}, {}
    disagreements = 0
    for side in netlist.SIDES:
        array = arrays.side(side)
        if not array.fixed:
            raise ValueError(f"{array.top.upper()} has no unswitched unit capacitor")
        unit = array.fixed[0]
        unit_capacitance[side] = unit_area_capacitance * mismatch.area(unit.w, unit.l)
        array_units[side] = sum(array.units) + sum(capacitor.units for capacitor in array.fixed)
        # An extraction adds plain capacitance from the top plate to its plates, which belongs to the array.
        array_capacitance[side] = array_units[side] * unit_capacitance[side] + array.plate_capacitance
        mean_unit[side] = array_capacitance[side] / array_units[side]
        analog = array.units + (unit.units,)
        disagreements += sum(a != d for a, d in zip(analog, digital))

    # Each side from its block runs
    core = measured["core"]
    sides, report, table = {}, {}, []
    for side in netlist.SIDES:
        array = arrays.side(side)
        held_error, residual = blocks.fit_held_error(core[f"input_{side}"], core[f"held_{side}"])
        step = core[f"step_per_unit_{side}"]
        steps = measured["weights"][f"step_{side}"]
        weights = model.measured_weights(steps, array.units)
        table += [(f"weight_{side}_{label}", value, units)
                  for label, value, units in zip(digital, weights, array.units)]
        reference = measured["weights"]["reference"]
        report[f"alpha_weights_{side}"] = steps.sum() / (reference * sum(array.units)) * array_units[side]
        sides[side] = model.side_from_array(
            array, mismatch, weights,
            step_per_unit=step,
            total_capacitance=mean_unit[side] / step,
            held_error=tuple(held_error[::-1]),
            droop_rate=core[f"droop_rate_{side}"],
            coupling=core[f"coupling_{side}"])
        report[f"alpha_{side}"] = step * array_units[side]
        report[f"held_fit_residual_{side}_mv"] = residual * 1e3
        report[f"held_error_mid_{side}_mv"] = np.polyval(held_error, float(settings["vcm"])) * 1e3
        report[f"droop_rate_{side}_v_per_s"] = core[f"droop_rate_{side}"]
        report[f"coupling_{side}"] = core[f"coupling_{side}"]
        report[f"step_spread_{side}_pct"] = core[f"step_spread_{side}"] * 100

    # Cross-check only: the plain capacitors on TOPP miss the devices' own capacitance.
    elements = arrays.p.other_capacitance - arrays.p.plate_capacitance
    report["alpha_element_sum"] = array_capacitance["p"] / (array_capacitance["p"] + elements)
    report["top_plate_elements_ff"] = elements * 1e15
    report["top_plate_parasitic_ff"] = (mean_unit["p"] / sides["p"].step_per_unit - array_capacitance["p"]) * 1e15
    report["unit_capacitance_ff"] = unit_capacitance["p"] * 1e15
    report["mean_unit_ff"] = mean_unit["p"] * 1e15
    report["mean_unit_n_ff"] = mean_unit["n"] * 1e15
    report["weight_disagreements"] = disagreements
    report["alpha_mismatch_pct"] = abs(report["alpha_weights_p"] / report["alpha_weights_n"] - 1) * 100

    # Coupling of each top plate to the nets that switch
    for side in netlist.SIDES:
        _, coupling = arrays.side(side).largest_top_coupling()
        report[f"top_coupling_{side}_ff"] = coupling * 1e15
    top, net, coupling = arrays.largest_top_coupling()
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
    return parameters, report, {"weights": table, "top_coupling_net": net, "top_coupling_plate": top}
