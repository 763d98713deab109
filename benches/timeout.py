#!/usr/bin/env python3
"""Timeout bench of the self-timed mode: the comparator held undecided at comparisons 1, 11 and 12."""

import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import logic  # noqa: E402
import model_parameters  # noqa: E402
from sarmeas import LSB_V, blocks, logs, timeout  # noqa: E402
from sarmodel import netlist  # noqa: E402

ROOT = blocks.ROOT
TEMPLATE = blocks.BENCHES / "timeout.sp"
CONTROLLER = ("rtl/sar_ctrl.sv", "rtl/sar_ctrl_cosim.sv")
FIXTURE = "benches/logic/timeout_fixture.sv"

HELD = (1, 11, 12)
POLARITIES = (1, -1)
RELEASES_NS = (0.5, 1.5)
OFFSET_LSB = 0.25
COMPARISONS = 12
# where each held comparison's threshold is looked for, as a differential input
CENTRES_V = {1: 0.0, 11: 0.3, 12: -0.3}
# A timeout registers the SR latch's previous state, the decision before the held one, so the
# late steps are placed after a 1 and after a 0 to force both values. At comparison 1 it is the
# last decision of the frame before.
PREVIOUS = {1: None, 11: 1, 12: 0}
# the warm-up frame converts an input far from every threshold
WARM_UP_V = 0.48

# internal nets of sar_core brought out to the testbench
PORTS = ("OUTP", "OUTN", "TIMEOUT", "CLK_CMP")

# HOLD's path after TIMEOUT: the 10 ps bridge, the release buffer, two 1 ps gates and half of
# HOLD's 50 ps edge (benches/timeout.sp). Each release buffer waits its release less the rest.
PATH_NS = 0.01 + 0.001 + 0.001 + 0.025
RELEASE_TOLERANCE_NS = 0.05

# converter_async.sp timing: frame n ends sampling at 2.75 us + n*frame, its input is applied
# at 3 us + (n - 1)*frame with a 20 ns ramp, and its code is registered at 2.25 us + (n + 1)*frame.
CLOCK_S = 125e-9
SAMPLE_END_S = 2.75e-6
INPUT_AT_S = 3e-6
INPUT_RAMP_S = 20e-9


def frame_clocks():
    text = (ROOT / "rtl" / "sar_ctrl.sv").read_text()
    match = re.search(r"\bFRAME_ASYNC\s*=\s*(\d+)\s*;", text)
    if not match:
        raise logs.RunError("rtl/sar_ctrl.sv sets no FRAME_ASYNC")
    return int(match.group(1))


def measured_weights(folder, settings):
    """Both sides' weight steps (V) and VREF at the arrays, from the model's weights deck on this netlist."""
    deck = blocks.write_deck(blocks.BENCHES / "model_weights.sp", folder / "model_weights",
                             settings["header"], settings["netlist"])
    _, restarted = blocks.run_decks([deck])
    waveform = logs.read_waveform(folder / "model_weights" / "model_weights.txt",
                                  ["time", "v(xcore.topp)", "v(xcore.topn)", "v(vref)"], least_rows=100)
    return blocks.weight_steps(waveform, float(settings["vcm"]), float(settings["vref"])), restarted


def plan_cases(parameters):
    """The twelve cases in frame order, each with its threshold, input and ideal code."""
    cases = []
    for comparison in HELD:
        found = timeout.threshold(parameters, comparison, CENTRES_V[comparison], previous=PREVIOUS[comparison])
        for polarity in POLARITIES:
            applied = found.input_v + polarity * OFFSET_LSB * LSB_V
            for release in RELEASES_NS:
                cases.append({"comparison": comparison, "polarity": polarity, "release_ns": release,
                              "threshold_v": found.input_v, "margin_lsb": found.margin_lsb, "input_v": applied,
                              "ideal": timeout.ideal_code(parameters, applied)})
    return cases


def compile_image(folder, frames):
    """The controller's d_cosim shell and the fixture in one Icarus image, in folder."""
    image = folder / "timeout_cosim.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", "timeout_cosim", "-o", str(image),
               f"-Ptimeout_cosim.FRAMES={frames}", *CONTROLLER, FIXTURE, *logic.kit_models()]
    compiled = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "timeout_cosim.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise logs.RunError(f"the fixture's image did not compile (iverilog exit {compiled.returncode}):\n"
                            f"{compiled.stdout}{compiled.stderr}")
    return image


def write_schedule(folder, cases):
    lines = ["// held comparison and release path, one frame a line", "0 0  // warm-up"]
    for number, case in enumerate(cases, start=1):
        path = RELEASES_NS.index(case["release_ns"])
        lines.append(f"{case['comparison']:x} {path:x}  // frame {number}: comparison {case['comparison']}, "
                     f"{case['polarity'] * OFFSET_LSB:+.2f} LSB, release {case['release_ns']} ns")
    (folder / "timeout_schedule.mem").write_text("\n".join(lines) + "\n")


def release_paths():
    """HOLD falls through the armed path's buffer once TIMEOUT has risen."""
    lines = ["* release paths"]
    for path, release in enumerate(RELEASES_NS):
        wait_ps = round((release - PATH_NS) * 1000)
        lines += [f".model release{path} d_buffer rise_delay={wait_ps}p fall_delay={wait_ps}p",
                  f"ARELEASE{path} timeout_d timeout{path}_d release{path}",
                  f"AHOLD{path} [arm{path}_d ~timeout{path}_d] hold{path}_d hold_gate"]
    lines.append(f"AHOLD [{' '.join(f'hold{path}_d' for path in range(len(RELEASES_NS)))}] hold_d hold_join")
    return "\n".join(lines) + "\n"


def stimulus(cases, frame_s):
    """Inputs, run and held inputs: frame n's input is applied during frame n - 1's conversion."""
    inputs = [WARM_UP_V] + [case["input_v"] for case in cases]
    sources = []
    for name, sign in (("VINPSRC vinp_src", 1), ("VINNSRC vinn_src", -1)):
        points = [f"0 {{vcm{sign * inputs[0] / 2:+.9e}}}"]
        for frame in range(1, len(inputs)):
            start = INPUT_AT_S + (frame - 1) * frame_s
            points.append(f"{start:.6e} {{vcm{sign * inputs[frame - 1] / 2:+.9e}}} "
                          f"{start + INPUT_RAMP_S:.6e} {{vcm{sign * inputs[frame] / 2:+.9e}}}")
        sources.append(f"{name} 0 pwl({points[0]}\n" + "\n".join(f"+ {point}" for point in points[1:]) + ")")
    # one more frame's LOOP rise, when the fixture reports the last case's frame
    stop = SAMPLE_END_S + len(inputs) * frame_s + 20e-9
    held = [f".meas tran vin_s{frame} find par('v(vinp)-v(vinn)') at={SAMPLE_END_S - 10e-9 + frame * frame_s:.6e}"
            for frame in range(len(inputs))]
    return "\n".join(["* cases", *sources, "", f".tran 1n {stop:.6e}", "", "* held inputs", *held, ""])


def write_deck(folder, settings, cases, frame_s):
    """The converter deck with the core's internal nets brought out and the fixture in the controller's image."""
    netlist_copy = folder / "cells.spice"
    netlist_copy.write_text(timeout.add_subckt_ports(Path(settings["netlist"]).read_text(), "sar_core", PORTS))
    image = compile_image(folder, len(cases) + 1)
    write_schedule(folder, cases)

    # the harness, its controller's image and vectors widened, its delay kept
    text = blocks.inline(TEMPLATE.read_text(), TEMPLATE.parent)
    text = timeout.add_instance_nodes(text, "XCORE", [port.lower() for port in PORTS])
    delay_ns = timeout.model_delay_ns(timeout.model_statement(text, "sar_ctrl_model"))
    text = timeout.replace_model(
        text, "sar_ctrl_model",
        f'.model sar_ctrl_model d_cosim simulation="ivlng" sim_args=["{image}"] delay={delay_ns:g}n')
    arms = [f"arm{path}_d" for path in reversed(range(len(RELEASES_NS)))]
    text = timeout.add_vector_nodes(text, "ACTRL", ["loop_seen_d", "clk_cmp_d", "timeout_d", "hold_seen_d"], arms)

    end = list(re.finditer(r"(?im)^\.end\s*$", text))
    if not end:
        raise logs.RunError(f"{TEMPLATE} has no .end")
    text = text[:end[-1].start()] + release_paths() + "\n" + stimulus(cases, frame_s) + "\n" + text[end[-1].start():]
    bench = folder / "timeout.sp"
    bench.write_text(text)
    return blocks.write_deck(bench, folder, settings["header"], netlist_copy)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    started = time.process_time()
    settings = model_parameters.environment()
    folder = Path(settings["dir"])
    vref, vcm = float(settings["vref"]), float(settings["vcm"])

    # measured weights and alpha
    weights, restarted = measured_weights(folder, settings)
    digital = netlist.read_rtl_weights((ROOT / "rtl" / "sar_ctrl.sv").read_text()) + (1,)
    parameters = timeout.quiet_parameters(weights["step_p"], weights["step_n"], weights["reference"],
                                          digital, vref, vcm)
    cases = plan_cases(parameters)

    # converter run
    frame_s = frame_clocks() * CLOCK_S
    run_folder = folder / "timeout"
    run_folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(run_folder, settings, cases, frame_s)
    (text,), converter_restarts = blocks.run_decks([deck])
    restarted += converter_restarts

    if not re.search(r"(?m)^(Override|Reducing) trtol to 1 for xspice", text):
        raise logs.RunError("the converter run did not take trtol 1 around its XSPICE devices")

    frames = timeout.read_frames(text)
    codes = logs.codes(text)
    sampled = logs.values(text, [f"vin_s{frame}" for frame in range(len(cases) + 1)])
    if len(frames) != len(cases) + 1:
        raise logs.RunError(f"the fixture reported {len(frames)} frames, {len(cases) + 1} expected")
    if len(codes) != len(cases) + 1:
        raise logs.RunError(f"{len(codes)} codes in the log, {len(cases) + 1} expected")

    # figures
    registration_errors = sum(frame.strobes != COMPARISONS for frame in frames)
    errors, forced = [], 0
    rows = []
    for number, (case, frame, code) in enumerate(zip(cases, frames[1:], codes[1:]), start=1):
        case = dict(case, sampled_v=sampled[number])
        if frame.comparison != case["comparison"]:
            raise logs.RunError(f"frame {number} held comparison {frame.comparison}, not {case['comparison']}")
        if not frame.held_at_fire:
            raise logs.RunError(f"frame {number}: HOLD was not yet high when comparison {frame.comparison} fired")
        if frame.held_again:
            raise logs.RunError(f"frame {number}: HOLD rose again after its release")
        release = None
        if frame.forced:
            forced += 1
            # both edges are sensed through the same bridge
            release = frame.released_ns - frame.timeout_ns
            if abs(release - case["release_ns"]) > RELEASE_TOLERANCE_NS:
                raise logs.RunError(f"frame {number}: HOLD fell {release:.3f} ns after TIMEOUT, "
                                    f"not {case['release_ns']} ns")
        error = code - case["ideal"]
        errors.append(abs(error))
        rows.append((number, case, frame, code, error, release))

    # alpha over the whole array, the dummy unit included
    for side in ("p", "n"):
        print(f"timeout_alpha_{side} = {getattr(parameters, side).step_per_unit * (sum(digital) + 1):.6f}")
    for comparison in HELD:
        case = next(case for case in cases if case["comparison"] == comparison)
        margin = case["margin_lsb"]
        print(f"timeout_threshold_{comparison}_mv = {case['threshold_v'] * 1e3:.4f}  "
              f"earlier residues at least {'n/a' if np.isinf(margin) else f'{margin:.2f} LSB'}")
    print(f"timeout_warm_up_strobes = {frames[0].strobes}")
    for number, case, frame, code, error, release in rows:
        print(f"timeout_case_{number}_error_lsb = {error:+d}  comparison {case['comparison']}, "
              f"input {case['polarity'] * OFFSET_LSB:+.2f} LSB ({case['input_v'] * 1e3:+.4f} mV, "
              f"sampled {case['sampled_v'] * 1e3:+.4f}), "
              f"release {case['release_ns']} ns (measured {'none' if release is None else f'{release:.3f}'}), "
              f"strobes {frame.strobes}, forced {int(frame.forced)}, held at fire {int(frame.held_at_fire)}, "
              f"code {code}, ideal {case['ideal']}, decisions {frame.decisions}")
    print(f"deadlock_restarts = {restarted}")
    print(f"bench_cpu_s = {time.process_time() - started + children_cpu():.0f}")
    print(f"timeout_registration_errors = {registration_errors}")
    print(f"timeout_code_error_lsb = {max(errors)}")
    print(f"timeout_forced = {forced}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, logic.BenchError) as error:
        raise SystemExit(f"timeout: {error}")
