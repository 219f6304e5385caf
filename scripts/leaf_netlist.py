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


# WHOLE CIRCUIT ON A PIECEWISE-LINEAR COLUMN CURRENT
def pwl(points, unit):
    return "PWL(" + " ".join(f"{t:.3f}n {value:.4f}{unit}" for t, value in points) + ")"


def ramp_deck(title, header, netlist, others, top, code, points, stop, output):
    """The whole circuit at trim code, its column current on points (ns, uA), written from
    time zero to output as the ramp bench writes it."""
    trims = "".join(f"Rtrim{bit} trim{bit} {'vddd' if code >> bit & 1 else '0'} 1k\n" for bit in range(4, -1, -1))
    dacs = "".join(f"Rdac{bit} dac{bit} 0 1k\n" for bit in range(6, -1, -1))
    loads = "".join(f"Cd{bit} d{bit} 0 50f\n" for bit in range(3, -1, -1))
    return f"""{title}
.include {header}
.include {netlist}
{others}
{top}

* SUPPLIES AND BIAS
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Iref 0 iref 16u

* COLUMN, with the input in uA as volts
Ipix 0 pix {pwl(points, "u")}
Cpix pix 0 2p
Rcol pix col 250
Vmon mon 0 {pwl(points, "")}

* CLOCK
Vclk clks 0 PULSE(0 {{vdd}} 10n 0.5n 0.5n 12n 25n)
Rclk clks clk 1k

* STATIC PINS, trim {code}
{trims}Rtest test 0 1k
{dacs}
Xq vdda vddd 0 col iref clk trim4 trim3 trim2 trim1 trim0 test dac6 dac5 dac4 dac3 dac2 dac1 dac0 d3 d2 d1 d0 rhiqcol

* OUTPUT LOADS
{loads}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk d3 d2 d1 d0 mon
tran 0.1n {stop:.3f}n 0 1n
wrdata {output} v(clk) v(d3) v(d2) v(d1) v(d0) v(mon)
.endc
.end
"""
