import os
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_parameters  # noqa: E402
from sarmeas import blocks, logs  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"

UNITS = np.array([423, 256, 148, 84, 48, 28, 16, 9, 5, 3, 2])
PORTS = ("VDD VSS VREF VINP VINN CLK SAMPLE " + " ".join(f"CTRLP{index}" for index in range(10, -1, -1)) + " "
         + " ".join(f"CTRLN{index}" for index in range(10, -1, -1)) + " COMP")


def flat_core(units_p=UNITS, units_n=UNITS, extra=""):
    """A flat sar_core with one MIM of m copies per weight, and 45 fF of wiring on each top plate.

    The wiring is 20 fF to VSS, 20 fF to the switch's gate and 5 fF to the comparator, all of
    it on nets that the coupling check passes over.
    """
    lines = [f".subckt sar_core {PORTS}"]
    for side, units in (("p", units_p), ("n", units_n)):
        top = f"top{side}"
        for index, count in zip(range(10, -1, -1), units):
            plate, gate = f"xdac{side}_plate{index}", f"ctrl{side}{index}_buf"
            lines += [f"XC{side}{index} {top} {plate} sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult={count} m={count}",
                      f"XMP{side}{index} {plate} {gate} VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35",
                      f"XMN{side}{index} {plate} {gate} VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
        lines += [f"XU{side} {top} VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5",
                  f"XD{side} VSS {top} sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5",
                  f"CW{side}1 {top} VSS 20f", f"CW{side}2 {top} xs{side}_gate 20f",
                  f"CW{side}3 xcmp_int_{side} {top} 5f"]
    return "\n".join(lines) + "\n" + extra + ".ends sar_core\n"


def settings(tmp_path, core_text=None):
    header = tmp_path / "header.spice"
    header.write_text(f".include {KIT}/parameters_cap_nom.spice\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells/sar_cdac.spice").read_text() + (core_text or flat_core()))
    return {"dir": str(tmp_path), "header": str(header), "netlist": str(netlist), "temp": "27",
            "vref": "1.2", "vcm": "0.6"}


def measured(step_per_unit=0.98 / 1024, weights_p=UNITS, weights_n=UNITS, alpha_n=0.98):
    inputs = np.array([0.03, 0.315, 0.6, 0.885, 1.17])
    core = {}
    for side in ("p", "n"):
        core.update({f"input_{side}": inputs, f"held_{side}": inputs + 0.001, f"step_per_unit_{side}": step_per_unit,
                     f"step_spread_{side}": 0.001, f"coupling_{side}": 0.0007, f"droop_rate_{side}": 1.0})
    weights = {"step_p": 1.19 * 0.98 / 1024 * np.asarray(weights_p, float),
               "step_n": 1.19 * alpha_n / 1024 * np.asarray(weights_n, float), "reference": 1.19}
    return {"comparator_cm_v": np.array([0.6, 1.18]), "comparator_noise_v": np.array([1.2e-4, 1.3e-4]),
            "comparator_offset_v": np.array([0.0, 1e-5]), "core": core, "weights": weights}


def test_parameters_follow_the_netlist_and_the_measured_attenuation(tmp_path):
    parameters, report, tables = model_parameters.build(settings(tmp_path), measured())
    assert parameters.p.units == pytest.approx((423, 256, 148, 84, 48, 28, 16, 9, 5, 3, 2, 1), rel=1e-12)
    assert parameters.n.units == parameters.p.units
    assert report["alpha_weights_p"] == pytest.approx(0.98) and report["alpha_mismatch_pct"] == pytest.approx(0.0)
    assert report["weights_dnl_lsb"] < 1e-6
    assert report["top_coupling_ff"] == 0.0 and tables["top_coupling_net"] is None
    assert report["top_coupling_p_ff"] == 0.0 and report["top_coupling_n_ff"] == 0.0
    assert tables["weights"][0] == ("weight_p_423", pytest.approx(423.0), 423)
    assert tables["weights"][-1] == ("weight_n_2", pytest.approx(2.0), 2)
    assert parameters.digital_weights == (423, 256, 148, 84, 48, 28, 16, 9, 5, 3, 2, 1)
    assert report["weight_disagreements"] == 0
    assert report["alpha_p"] == pytest.approx(0.98)
    assert report["unit_capacitance_ff"] == pytest.approx(14.045, rel=1e-3)
    # 20 fF to VSS, 20 fF to the switch's gate and 5 fF to the comparator on TOPP
    assert report["top_plate_elements_ff"] == pytest.approx(45.0)
    assert report["alpha_element_sum"] == pytest.approx(1024 * 14.045 / (1024 * 14.045 + 45), rel=1e-4)
    assert parameters.p.total_capacitance == pytest.approx(14.045e-15 * 1024 / 0.98, rel=1e-3)
    assert parameters.p.held_error[0] == pytest.approx(0.001, abs=1e-9)


def test_the_element_sum_takes_every_plain_capacitor_on_topp(tmp_path):
    extra = "CX1 topp topn 1f\nCX2 sample_buf topp 0.5f\nCX3 topp xdacp_plate3 2f\nCX4 topn VSS 7f\n"
    _, report, _ = model_parameters.build(settings(tmp_path, flat_core(extra=extra)), measured())
    # the plate's 2 fF belongs to the array, and TOPN's own wiring to the other side
    assert report["top_plate_elements_ff"] == pytest.approx(46.5)


def test_a_weight_short_in_the_netlist_counts_as_a_disagreement(tmp_path):
    short = UNITS.copy()
    short[2] = 147
    parameters, report, tables = model_parameters.build(settings(tmp_path, flat_core(short, short)),
                                                        measured(weights_p=short, weights_n=short))
    assert parameters.p.units[2] == pytest.approx(147) and parameters.digital_weights[2] == 148
    # one weight in each array
    assert report["weight_disagreements"] == 2
    assert report["weights_dnl_lsb"] == pytest.approx(1.0, abs=0.01)
    assert tables["weights"][2] == ("weight_p_148", pytest.approx(147.0), 147)
    assert tables["weights"][13] == ("weight_n_148", pytest.approx(147.0), 147)


def test_each_side_keeps_its_own_unit_counts(tmp_path):
    short = UNITS.copy()
    short[2] = 147
    parameters, report, tables = model_parameters.build(settings(tmp_path, flat_core(units_n=short)),
                                                        measured(weights_n=short))
    assert parameters.p.units[2] == pytest.approx(148) and parameters.n.units[2] == pytest.approx(147)
    assert report["weight_disagreements"] == 1
    assert tables["weights"][2][2] == 148 and tables["weights"][13][2] == 147
    assert report["alpha_n"] == pytest.approx(0.98 / 1024 * 1023)


def test_measured_weights_take_the_place_of_unit_counts(tmp_path):
    # 1.5 fF from TOPP to CTRLP3's buffered wire at 1.8/1.2 takes 0.16 unit of 14 fF from the 9-unit weight
    steps = UNITS.astype(float)
    steps[7] -= 0.16
    text = flat_core(extra="CC3 ctrlp3_buf topp 1.5f\n")
    parameters, report, tables = model_parameters.build(settings(tmp_path, text), measured(weights_p=steps,
                                                                                           alpha_n=0.979))
    expected = steps / steps.sum() * UNITS.sum()
    assert parameters.p.units[:11] == pytest.approx(expected, rel=1e-12)
    assert parameters.n.units[:11] == pytest.approx(UNITS, rel=1e-12)
    assert parameters.p.units[11] == 1.0 and parameters.digital_weights[7] == 9
    assert report["weight_disagreements"] == 0
    assert report["alpha_mismatch_pct"] == pytest.approx((0.98 * steps.sum() / UNITS.sum() / 0.979 - 1) * 100)
    assert report["top_coupling_ff"] == pytest.approx(1.5)
    assert (tables["top_coupling_plate"], tables["top_coupling_net"]) == ("topp", "ctrlp3_buf")
    assert 0.05 < report["weights_dnl_lsb"] < 0.3


@pytest.mark.parametrize("sample_p, ctrl_n, expected", [
    ("0.3f", "0.2f", ("topp", "sample_buf", 0.3)),
    ("0.1f", "0.2f", ("topn", "ctrln10_buf", 0.2)),
])
def test_the_larger_coupling_of_the_two_sides_is_reported(tmp_path, sample_p, ctrl_n, expected):
    extra = f"CS1 topp sample_buf {sample_p}\nCS2 ctrln10_buf topn {ctrl_n}\nCS3 topn xcmp_int_n 3f\n"
    _, report, tables = model_parameters.build(settings(tmp_path, flat_core(extra=extra)), measured())
    assert (tables["top_coupling_plate"], tables["top_coupling_net"]) == expected[:2]
    assert report["top_coupling_ff"] == pytest.approx(expected[2])
    assert report["top_coupling_p_ff"] == pytest.approx(float(sample_p[:-1]))
    assert report["top_coupling_n_ff"] == pytest.approx(0.2)


def test_plain_capacitance_to_the_plates_belongs_to_the_array(tmp_path):
    text = flat_core(extra="CF10 topp xdacp_plate10 10.24f\n")
    parameters, report, tables = model_parameters.build(settings(tmp_path, text), measured())
    assert report["top_plate_elements_ff"] == pytest.approx(45.0)
    assert report["mean_unit_ff"] == pytest.approx(report["unit_capacitance_ff"] + 0.01)
    assert report["mean_unit_n_ff"] == pytest.approx(report["unit_capacitance_ff"])
    assert parameters.p.total_capacitance == pytest.approx(report["mean_unit_ff"] * 1e-15 * 1024 / 0.98)
    assert parameters.n.total_capacitance == pytest.approx(report["unit_capacitance_ff"] * 1e-15 * 1024 / 0.98)
    assert report["top_coupling_ff"] == 0.0


def test_a_netlist_without_the_core_fails(tmp_path):
    with pytest.raises(ValueError, match="sar_core not found"):
        model_parameters.build(settings(tmp_path, "* no core\n"), measured())


def test_missing_block_results_fail_with_a_message(tmp_path):
    with pytest.raises(logs.RunError, match="no run log"):
        model_parameters.read_runs(tmp_path, {"comparator_offset": "offset_mv = 0.01\n"},
                                   {"vcm": "0.6", "vref": "1.2"})
    header = tmp_path / "bare.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(logs.RunError, match="no capacitor corner"):
        model_parameters.capacitor_corner(header)


def test_garbled_offset_figure_fails(tmp_path):
    noise = tmp_path / "comparator_noise"
    noise.mkdir()
    (noise / "run.log").write_text("garbage\n")
    with pytest.raises(logs.RunError, match="comparator_noise_post"):
        model_parameters.read_runs(tmp_path, {"comparator_offset": "offset_mv = nan\n"},
                                   {"vcm": "0.6", "vref": "1.2"})


def test_environment_names_what_is_missing(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(logs.RunError, match="SIGNOFF_DIR"):
        model_parameters.environment()


def test_a_block_run_that_fails_is_reported(tmp_path):
    deck = tmp_path / "broken" / "run.sp"
    deck.parent.mkdir()
    deck.write_text("broken\nXBAD a b nosuchcell\n.tran 1n 2n\n.end\n")
    with pytest.raises(logs.RunError, match="block run failed: broken"):
        blocks.run_decks([deck])


def fake_ngspice(folder, body):
    """An ngspice stand-in on PATH that runs body in place of a simulation."""
    program = folder / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(0o755)
    return f"{program.parent}:{os.environ['PATH']}"


def test_a_deadlocked_block_run_is_restarted_and_then_fails(tmp_path, monkeypatch):
    deck = tmp_path / "stuck" / "run.sp"
    deck.parent.mkdir()
    deck.write_text("stuck\n.end\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo started; exec sleep 60"))
    monkeypatch.setattr(blocks, "STALL_S", 0.5)
    monkeypatch.setattr(blocks, "POLL_S", 0.1)
    with pytest.raises(logs.RunError, match="stuck deadlocked 3 times"):
        blocks.run_decks([deck])


def test_a_finished_block_run_counts_no_restart(tmp_path, monkeypatch):
    deck = tmp_path / "quick" / "run.sp"
    deck.parent.mkdir()
    deck.write_text("quick\n.end\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo figure = 1"))
    monkeypatch.setattr(blocks, "POLL_S", 0.1)
    texts, restarted = blocks.run_decks([deck])
    assert texts == ["figure = 1\n"] and restarted == 0


def shared_deck(folder, name, header):
    """A deck in its own folder that includes a header file, as the block decks do."""
    deck = folder / name / "run.sp"
    deck.parent.mkdir(parents=True)
    deck.write_text(f"block\n.include {header}\n.end\n")
    return deck


def shared_setup(tmp_path, monkeypatch, header_text=".temp 27\n"):
    """A header for the decks and the shared runs' folder, with a short poll."""
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    monkeypatch.setattr(blocks, "POLL_S", 0.1)
    return header, blocks.SharedRuns(tmp_path / "shared")


def test_a_shared_block_run_is_run_once_and_copied(tmp_path, monkeypatch):
    header, shared = shared_setup(tmp_path, monkeypatch, "* header of one bench\n.temp 27\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo figure = $$; echo $$ > wave.txt"))
    first, _ = blocks.run_decks([shared_deck(tmp_path, "model", header)], shared)
    header.write_text("* header of the other bench\n.temp 27\n")
    second, _ = blocks.run_decks([shared_deck(tmp_path, "agreement", header)], shared)
    assert first == second
    assert (tmp_path / "agreement" / "wave.txt").read_text() == (tmp_path / "model" / "wave.txt").read_text()
    assert shared.copied == ["agreement"]


def test_a_block_run_of_another_circuit_is_not_shared(tmp_path, monkeypatch):
    header, shared = shared_setup(tmp_path, monkeypatch)
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo figure = $$"))
    first, _ = blocks.run_decks([shared_deck(tmp_path, "tt", header)], shared)
    header.write_text(".temp 125\n")
    second, _ = blocks.run_decks([shared_deck(tmp_path, "hot", header)], shared)
    assert first != second and shared.copied == []


def test_a_bench_waits_for_a_shared_run_in_progress(tmp_path, monkeypatch):
    header, shared = shared_setup(tmp_path, monkeypatch)
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo figure = $$"))
    owner = shared_deck(tmp_path, "model", header)
    (owner.parent / "run.log").write_text("figure = 7\n")
    lock = shared.take(owner)
    waiter = shared_deck(tmp_path, "agreement", header)

    def finish():
        time.sleep(0.5)
        shared.record(owner).write_text(str(owner.parent))
        lock.close()
    threading.Thread(target=finish).start()
    texts, _ = blocks.run_decks([waiter], blocks.SharedRuns(tmp_path / "shared"))
    assert texts == ["figure = 7\n"]


def test_a_failed_shared_run_is_run_again_by_the_next_bench(tmp_path, monkeypatch):
    header, shared = shared_setup(tmp_path, monkeypatch)
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exit 3"))
    with pytest.raises(logs.RunError, match="exit 3"):
        blocks.run_decks([shared_deck(tmp_path, "model", header)], shared)
    (tmp_path / "again").mkdir()
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "again", "echo figure = 2"))
    texts, _ = blocks.run_decks([shared_deck(tmp_path, "agreement", header)], shared)
    assert texts == ["figure = 2\n"] and shared.copied == []
