"""Leaf netlists for the command benches.

signoff hands a command bench the netlist of one cell ($SIGNOFF_NETLIST: the bench's own
cell, schematic now and extracted once drawn). The other leaves of the top level come
from spice/ as written. This returns the .include lines for those others.
"""
import re
from pathlib import Path

LEAVES = ("ref_bias", "rgc_input", "mirror_array", "comparator", "clock_driver", "encoder", "test_dac")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class NetlistError(Exception):
    pass


def defined_cells(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def other_leaves(netlist_path, root):
    """.include lines for every leaf that the given netlist does not define."""
    try:
        given = defined_cells(Path(netlist_path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read the netlist {netlist_path}: {error}")
    if not given & set(LEAVES):
        raise NetlistError(f"{netlist_path} defines none of the leaves ({' '.join(LEAVES)})")
    lines = []
    for leaf in LEAVES:
        if leaf in given:
            continue
        path = Path(root) / "spice" / f"{leaf}.sp"
        if not path.is_file():
            raise NetlistError(f"{path} is missing")
        if leaf not in defined_cells(path.read_text()):
            raise NetlistError(f"{path} does not define subckt {leaf}")
        lines.append(f".include {path.resolve()}")
    return "\n".join(lines) + "\n"


# TOP LEVEL AND RUNS FOR THE COMMAND BENCHES
LOG_FAULTS = re.compile(
    r"^\s*(error|fatal)\b|error:|timestep too small|aborted|unable to open|no such file|"
    r"mismatched|too (few|many) parameters|undefined parameter|unknown subckt|singular",
    re.IGNORECASE)


def top_cell(source):
    """spice/rhiqcol.sp less its .include lines: the leaves come from the bench's own includes."""
    lines = [line for line in source.splitlines() if not re.match(r"(?i)^\s*\.inc(lude)?\s", line)]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    """Writes and runs one deck in folder; returns ngspice's output, or raises NetlistError."""
    import subprocess
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=handle, stderr=subprocess.STDOUT).returncode
    output = log.read_text(errors="replace")
    if code != 0:
        raise NetlistError(f"ngspice exited with {code} on {path.name}, see {log}")
    faults = [line.strip() for line in output.splitlines() if LOG_FAULTS.search(line)]
    if faults:
        raise NetlistError(f"{log}: {faults[0]}")
    return output
