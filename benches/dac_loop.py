#!/usr/bin/env python3
"""Phase margin of the test DAC master's loop, which holds the master's drain at xref.

The loop is internal to test_dac, so the bench opens it in a copy of spice/test_dac.sp: the
cascode's gate is taken off the OTA's output and the break's sources go between them. The
bench's cell is mirror_array, so that the drawn array comes extracted from signoff
($SIGNOFF_NETLIST); the other leaves come from spice/.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import leaf_netlist  # noqa: E402
import rhiqcol_measure as measure  # noqa: E402

CASCODE = "XMcd"        # master cascode, gate on the OTA's output
OTA_OUTPUT = "vc"
BREAK_NODE = "vcg"
# test pin, DAC code: normal conversion, and test mode at mid code
CASES = ((0, 0), (1, 64))
FIGURES = ("phase_margin_deg", "unity_gain_mhz", "dc_loop_gain_db")
FIGURE = re.compile(r"^\s*(" + "|".join(FIGURES) + r")\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# LEAF WITH THE LOOP OPEN
def opened_test_dac(text):
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(r"(?i)^\s*\.subckt\s+test_dac\s", line)]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} definitions of subckt test_dac, expected 1")
    ends = [i for i in range(starts[0], len(lines)) if re.match(r"(?i)^\s*\.ends\b", lines[i])]
    if not ends:
        raise BenchError("subckt test_dac has no .ends")
    found = []
    for i in range(starts[0], ends[0]):
        tokens = lines[i].split()
        if tokens and tokens[0].lower() == CASCODE.lower():
            if len(tokens) < 5 or tokens[2].lower() != OTA_OUTPUT:
                raise BenchError(f"{CASCODE} has its gate on {tokens[2] if len(tokens) > 2 else '?'}, not {OTA_OUTPUT}")
            tokens[2] = BREAK_NODE
            lines[i] = " ".join(tokens)
            found.append(i)
    if len(found) != 1:
        raise BenchError(f"subckt test_dac holds {len(found)} devices named {CASCODE}, expected 1")
    lines[found[0] + 1:found[0] + 1] = [
        f"Vbreak {BREAK_NODE} {OTA_OUTPUT} DC 0 AC 1",
        f"Ibreak 0 {OTA_OUTPUT} DC 0 AC 0",
    ]
    return "\n".join(lines) + "\n"



# DECK
def deck(env, folder, test, code):
    pins = "".join(f"Rdac{bit} dac{bit} {'vddd' if code >> bit & 1 else '0'} 1k\n" for bit in range(6, -1, -1))
    probe = "xq.xdac"
    return f"""rhiqcol dac_loop: test DAC master loop, test {test}, code {code}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {folder / 'test_dac_open.spice'}
.include {folder / 'other_leaves.spice'}
.include {folder / 'rhiqcol_top.spice'}

Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Iref 0 iref 16u

* COLUMN AT MID-SCALE, CLOCK LOW (LATCHES IN RESET)
Ipix 0 pix DC 16u
Cpix pix 0 2p
Rcol pix col 250
Rclk clk 0 1k

* PINS: trim 16
Rt4 trim4 vddd 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k
Rtest test {'vddd' if test else '0'} 1k
{pins}
Xq vdda vddd 0 col iref clk trim4 trim3 trim2 trim1 trim0 test dac6 dac5 dac4 dac3 dac2 dac1 dac0 d3 d2 d1 d0 rhiqcol

* LOOP GAIN, Middlebrook's double injection as in the gate_loop bench
.control
set num_threads=1
save v({probe}.{OTA_OUTPUT}) v({probe}.{BREAK_NODE}) i(v.{probe}.vbreak)
ac dec 20 1 10g
alter @v.{probe}.vbreak[acmag] = 0
alter @i.{probe}.ibreak[acmag] = 1
ac dec 20 1 10g

let tv = -ac1.v({probe}.{OTA_OUTPUT}) / ac1.v({probe}.{BREAK_NODE})
let ib = -i(v.{probe}.vbreak)
let ti = (1 - ib) / ib
let tloop = (tv * ti - 1) / (tv + ti + 2)
let tmag = mag(tloop)
let tphase = cph(tloop) * 180 / pi
let dc_gain_db = db(tmag[0])
let dc_phase = tphase[0]
if abs(dc_phase) > 90
  echo "loop gain phase at the lowest frequency is $&dc_phase deg, not near 0"
  quit 1
end
let above = tmag gt 1
let points = length(above)
let changes = abs(above[1,points-1] - above[0,points-2])
let crossings = mean(changes) * length(changes)
if above[0] = 0
  echo "loop gain starts below 1"
  quit 1
end
if crossings ne 1
  echo "loop gain crosses 1 $&crossings times"
  quit 1
end
let unity_hz = 0
let phase_unity = 1e9
meas ac unity_hz when tmag=1 fall=1
meas ac phase_unity find tphase at=unity_hz
if unity_hz <= 0
  echo "unity crossing not measured"
  quit 1
end
if phase_unity > 1e8
  echo "phase at the unity crossing not measured"
  quit 1
end
let pm = 180 + phase_unity
let ugf_mhz = unity_hz / 1e6
echo "phase_margin_deg = $&pm"
echo "unity_gain_mhz = $&ugf_mhz"
echo "dc_loop_gain_db = $&dc_gain_db"
quit 0
.endc
.end
"""


# RUN
def run_case(folder, name, text):
    output = leaf_netlist.run_deck(folder, name, text)
    return measure.read_figures(output, FIGURE, FIGURES, folder / f"{name}.log")


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        print("dac_loop: not set: " + ", ".join(missing), file=sys.stderr)
        return 1
    env = {name: os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        netlist = Path(env["SIGNOFF_NETLIST"])
        if "test_dac" in leaf_netlist.defined_cells(netlist.read_text()):
            raise BenchError(f"{netlist} holds test_dac; the bench opens spice/test_dac.sp and takes only the others from signoff")
        leaf = ROOT / "spice" / "test_dac.sp"
        (folder / "test_dac_open.spice").write_text(opened_test_dac(leaf.read_text()))
        others = [line for line in leaf_netlist.other_leaves(netlist, ROOT).splitlines()
                  if not line.endswith(f"/{leaf.name}")]
        (folder / "other_leaves.spice").write_text("\n".join(others) + "\n")
        (folder / "rhiqcol_top.spice").write_text(leaf_netlist.top_cell((ROOT / "spice" / "rhiqcol.sp").read_text()))
        for test, code in CASES:
            figures = run_case(folder, f"dac_loop_test{test}_code{code}", deck(env, folder, test, code))
            print(f"test {test}, DAC code {code}:")
            for name, value in figures.items():
                print(f"{name} = {value}", flush=True)
    except (BenchError, leaf_netlist.NetlistError, measure.MeasureError, OSError) as error:
        print(f"dac_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
