#!/usr/bin/env python3
"""The controller's Icarus benches: the self-checking bench and the reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"

BENCHES = {
    "sar_ctrl_tb": ["benches/logic/sar_ctrl_tb.sv", "benches/logic/sar_analog_model.sv", "rtl/sar_ctrl.sv"],
    "sar_ctrl_reset_tb": ["benches/logic/sar_ctrl_reset_tb.sv", "rtl/sar_ctrl.sv"],
}

LOGIC_FIELDS = ["conversions", "failures", "codes_seen"]
RESET_FIELDS = ["unknown_outputs"]

# The controller bench also prints its counts for each mode, under these prefixes
MODES = {"synchronous": "logic_synchronous", "self-timed": "logic_self_timed"}


class BenchError(RuntimeError):
    """A bench that did not compile, did not finish or printed no readable summary."""


def kit_models():
    """iverilog arguments for the kit's cell models, which the controller's clock gates and the
    routed netlist use. They are read as library files, so that only the cells instantiated are
    elaborated, with the kit's functional views and a unit delay on its flip-flops."""
    files = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"the kit's cell models are missing: no {path}")
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", *(arg for path in files for arg in ("-l", str(path)))]


def parse_summary(text, prefix, fields):
    """The counts on the one line 'PREFIX: field=N field=N ...' of a bench's output."""
    lines = [line.strip() for line in text.splitlines() if line.startswith(prefix + ":")]
    if not lines:
        raise BenchError(f"no '{prefix}:' summary line in the bench output")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{prefix}:' summary lines in the bench output, one expected")
    line = lines[0]

    counts = {}
    for item in line[len(prefix) + 1:].split():
        name, equals, value = item.partition("=")
        if not equals or name not in fields:
            raise BenchError(f"unexpected '{item}' in '{line}'")
        if name in counts:
            raise BenchError(f"{name} twice in '{line}'")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name}={value} is not a count in '{line}'")
        counts[name] = int(value)

    missing = [name for name in fields if name not in counts]
    if missing:
        raise BenchError(f"'{line}' lacks {', '.join(missing)}")
    return counts


def check_logic(counts, mode=None):
    if counts["conversions"] == 0:
        raise BenchError(f"the controller bench finished no {mode + ' ' if mode else ''}conversion")
    if counts["failures"] > counts["conversions"]:
        raise BenchError(f"{counts['failures']} failures in {counts['conversions']} conversions")
    if counts["codes_seen"] > 1024:
        raise BenchError(f"{counts['codes_seen']} distinct codes of a 10-bit converter")
    return counts


def mode_counts(text):
    """The controller bench's counts of each mode, every mode with at least one conversion."""
    return {mode: check_logic(parse_summary(text, prefix, LOGIC_FIELDS), mode) for mode, prefix in MODES.items()}


def run_bench(name, folder, sources=None, parameters=None):
    """Compiles one bench with the kit's cell models and runs it in folder, and returns what it
    printed. Its sources are BENCHES[name] unless given, relative to the project's root, and
    parameters maps a top-level parameter ('module.NAME') to the value it is given."""
    sources = [ROOT / source for source in (sources or BENCHES[name])]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)

    overrides = [f"-P{parameter}={value}" for parameter, value in (parameters or {}).items()]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", *overrides, "-o", str(image), *map(str, sources),
                               *kit_models()],
                              cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"{name} did not compile (iverilog exit {compiled.returncode}):\n"
                         f"{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    (folder / f"{name}.log").write_text(output)
    if ran.returncode != 0 or "FATAL" in output:
        tail = "\n".join(output.splitlines()[-20:])
        raise BenchError(f"{name} stopped (vvp exit {ran.returncode}):\n{tail}")
    return output


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    output = run_bench("sar_ctrl_tb", folder)
    logic = check_logic(parse_summary(output, "logic", LOGIC_FIELDS))
    for mode, counts in mode_counts(output).items():
        print(f"logic: {mode} " + " ".join(f"{name}={counts[name]}" for name in LOGIC_FIELDS), file=sys.stderr)
    if logic["failures"]:
        failed = [line for line in output.splitlines() if line.startswith("fail:")]
        print("\n".join(failed), file=sys.stderr)

    output = run_bench("sar_ctrl_reset_tb", folder)
    reset = parse_summary(output, "reset", RESET_FIELDS)
    if reset["unknown_outputs"]:
        unknown = [line for line in output.splitlines() if line.startswith("unknown:")]
        print("\n".join(unknown), file=sys.stderr)

    print(f"failures = {logic['failures']}")
    print(f"codes_seen = {logic['codes_seen']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
