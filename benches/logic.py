#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = "rtl/rhiqcol_sequencer.sv"
MODEL = "model/rhiqcol_model.sv"
CASE_FOLDER = "tests/cases/logic"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELL_FILES = ("primitives.v", "sky130_fd_sc_hd.v")    # the clock gate's functional model

# CASES: parameter file, how test mode ends, trim code
CASES = (
    ("ideal", "ideal.params", "full", 16),
    ("uneven, threshold 1 under zero", "uneven.params", "full", 16),
    ("two equal thresholds", "equal.params", "reset_sweep", 16),
    ("threshold 15 never reached", "top_unreached.params", "full", 16),
    ("DAC gain and offset error", "dac_error.params", "start_early", 16),
    ("trim 0", "ideal.params", "full", 0),
    ("trim 31", "ideal.params", "reset_shift", 31),
)

BENCHES = {
    "bench": {"sources": (SEQUENCER, MODEL, "tests/logic_tb.sv"), "figure": "failures"},
    "reset": {"sources": (SEQUENCER, "tests/logic_reset_tb.sv"), "figure": "unknown_outputs"},
}
FIGURE = re.compile(r"^(\w+) = (\d+)$")
SIMULATOR_FAULTS = re.compile(r"FATAL|ERROR|error:|warning:", re.IGNORECASE)
REPORTS = ("FAIL ", "UNKNOWN ")    # the benches' own mismatch lines


class BenchError(Exception):
    pass


def run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out")
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}: {output.strip()[-400:]}")
    return output


def compile_bench(name, folder):
    program = folder / f"logic_{name}.vvp"
    sources = [str(ROOT / source) for source in BENCHES[name]["sources"]]
    library = ["-DFUNCTIONAL", "-DUNIT_DELAY="]
    for cell_file in CELL_FILES:
        if not (CELL_MODELS / cell_file).is_file():
            raise BenchError(f"{CELL_MODELS / cell_file} is missing (set PDK_ROOT)")
        library += ["-l", str(CELL_MODELS / cell_file)]
    output = run(["iverilog", "-g2012", "-Wall", "-o", str(program)] + library + sources, folder)
    if output.strip():
        raise BenchError("iverilog: " + output.strip().splitlines()[0])
    return program


def read_figures(output, names, log_name):
    """The named figures of one run's output, which must hold each once and no simulator fault."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise BenchError(f"{log_name}: {match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
        elif SIMULATOR_FAULTS.search(line) and not line.startswith(REPORTS):
            raise BenchError(f"{log_name}: {line.strip()}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{log_name}: no " + ", ".join(missing))
    if figures["checks"] == 0:
        raise BenchError(f"{log_name}: no checks ran")
    return figures


def simulate(program, folder, arguments, names, log_name):
    output = run(["vvp", "-n", str(program)] + arguments, folder)
    (folder / log_name).write_text(output)
    return read_figures(output, names, log_name)


def logic_bench(folder):
    program = compile_bench("bench", folder)
    failures = checks = 0
    for number, (title, parameters, scenario, trim) in enumerate(CASES, start=1):
        parameter_file = ROOT / CASE_FOLDER / parameters
        if not parameter_file.is_file():
            raise BenchError(f"{CASE_FOLDER}/{parameters} is missing")
        log_name = f"case{number}.log"
        arguments = [f"+rhiqcol_model={parameter_file}", f"+scenario={scenario}", f"+trim={trim}"]
        figures = simulate(program, folder, arguments, ("failures", "checks"), log_name)
        print(f"case {number} ({title}, {scenario}, trim {trim}): "
              f"{figures['failures']} failures in {figures['checks']} checks", file=sys.stderr)
        failures += figures["failures"]
        checks += figures["checks"]
    return {"failures": failures, "checks": checks, "cases": len(CASES)}


def logic_reset(folder):
    program = compile_bench("reset", folder)
    figures = simulate(program, folder, [], ("unknown_outputs", "checks"), "reset.log")
    return {"unknown_outputs": figures["unknown_outputs"], "checks": figures["checks"]}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print("usage: logic.py bench|reset", file=sys.stderr)
        return 2
    name = sys.argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = logic_bench(folder) if name == "bench" else logic_reset(folder)
    except BenchError as error:
        print(f"logic {name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
