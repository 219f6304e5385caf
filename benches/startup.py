#!/usr/bin/env python3
"""Power-up of the input path from zero supplies and zero iref.

Each power-up run ends beside a reference run that starts with the supplies and iref
already on, at the same column current. A level counts as wrong when it differs from the
reference by more than its tolerance, or when x and d sit away from xref and dref in
either run. The clock is held low, so the latches stay in reset and the runs can take
long steps; the input path has no clocked part.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import leaf_netlist  # noqa: E402
import rhiqcol_measure as measure  # noqa: E402

# TIMING, ns
RAMP_NS = 2000          # supplies, iref and the pixel current rise linearly over this
LATE_NS = 2000          # iref's delay in the late case
STOP_NS = 8000
REFERENCE_NS = 2000
AVERAGE_NS = 200        # levels are averaged over the last part of each run

# CASES: name, column current (uA), iref delay (ns), pixel current on before the supplies
CASES = (("together_0ua", 0.0, 0, False), ("together_32ua", 32.0, 0, False),
         ("iref_late_32ua", 32.0, LATE_NS, False), ("column_first_32ua", 32.0, 0, True))

# LEVELS: name, probe, tolerance against the reference (V, or a share of the current)
LEVELS = (("x", "v(xq.x)", 0.010), ("d", "v(xq.d)", 0.010), ("gn", "v(xq.gn)", 0.005),
          ("supply_current", "i(vdda)", 0.02))
# x and d against their references, in every run (V)
REFERENCE_TOLERANCE = {"x": ("xref", 0.020), "d": ("dref", 0.030)}
PROBES = LEVELS + (("xref", "v(xq.xref)", None), ("dref", "v(xq.dref)", None))

FIGURE = re.compile(r"^\s*level_(\w+)\s*=\s*(\S+)")


# DECKS
def deck(env, folder, name, column_ua, iref_delay_ns, powered, column_first=False):
    vdd = env["vdd"]
    if powered:
        supply = f"DC {vdd:g}"
        iref = "DC 16u"
        pixel = f"DC {column_ua:g}u"
        stop = REFERENCE_NS
    else:
        supply = f"PWL(0 0 {RAMP_NS}n {vdd:g})"
        iref = f"PWL(0 0 {iref_delay_ns}n 0 {iref_delay_ns + RAMP_NS}n 16u)"
        pixel = f"DC {column_ua:g}u" if column_first else f"PWL(0 0 {RAMP_NS}n {column_ua:g}u)"
        stop = STOP_NS
    measures = "\n".join(f"meas tran level_{level} avg {probe} from={stop - AVERAGE_NS}n to={stop}n"
                         for level, probe, _ in PROBES)
    return f"""rhiqcol startup {name}: column {column_ua:g} uA, {'powered at the start' if powered else 'power-up from zero'}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {folder / 'other_leaves.spice'}
.include {folder / 'rhiqcol_top.spice'}

Vdda vdda 0 {supply}
Vddd vddd 0 {supply}
Iref 0 iref {iref}

* COLUMN
Ipix 0 pix {pixel}
Cpix pix 0 2p
Rcol pix col 250

* PINS: clock low, trim 16, test off, DAC 0
Rclk clk 0 1k
Rt4 trim4 vddd 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k
Rtest test 0 1k
""" + "".join(f"Rdac{bit} dac{bit} 0 1k\n" for bit in range(6, -1, -1)) + f"""
Xq vdda vddd 0 col iref clk trim4 trim3 trim2 trim1 trim0 test dac6 dac5 dac4 dac3 dac2 dac1 dac0 d3 d2 d1 d0 rhiqcol

.control
set num_threads=1
save vdda i(vdda) xq.x xq.d xq.gn xq.xref xq.dref
tran 1n {stop}n 0 10n
{measures}
.endc
.end
"""


def run_deck(folder, name, text):
    output = leaf_netlist.run_deck(folder, name, text)
    levels = measure.read_figures(output, FIGURE, [level for level, _, _ in PROBES], folder / f"{name}.log")
    return {level: float(value) for level, value in levels.items()}


# JUDGEMENT
def wrong_levels(powered, started):
    """Names of the levels of a power-up run that are off, against its reference run."""
    wrong = []
    for level, _, tolerance in LEVELS:
        reference = powered[level]
        if level == "supply_current":
            off = abs(started[level] - reference) > tolerance * abs(reference)
        else:
            off = abs(started[level] - reference) > tolerance
        if off:
            wrong.append(level)
    for run, label in ((powered, "reference"), (started, "power-up")):
        for level, (target, tolerance) in REFERENCE_TOLERANCE.items():
            if abs(run[level] - run[target]) > tolerance and level not in wrong:
                wrong.append(f"{level} ({label} run, against {target})")
    return wrong


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print("startup: not set: " + ", ".join(missing), file=sys.stderr)
        return 1
    env = {name: os.environ[name] for name in names}
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        env["vdd"] = float(env["SIGNOFF_VDD"])
        (folder / "other_leaves.spice").write_text(leaf_netlist.other_leaves(env["SIGNOFF_NETLIST"], ROOT))
        (folder / "rhiqcol_top.spice").write_text(leaf_netlist.top_cell((ROOT / "spice" / "rhiqcol.sp").read_text()))
        references = {}
        count = 0
        for name, column_ua, delay_ns, column_first in CASES:
            if column_ua not in references:
                references[column_ua] = run_deck(folder, f"reference_{column_ua:g}ua",
                                                 deck(env, folder, "reference", column_ua, 0, True))
            started = run_deck(folder, name, deck(env, folder, name, column_ua, delay_ns, False, column_first))
            wrong = wrong_levels(references[column_ua], started)
            count += len(wrong)
            print(f"{name}: " + ", ".join(f"{level} {started[level]:.4g} (reference {references[column_ua][level]:.4g})"
                                          for level, _, _ in LEVELS)
                  + (f"; off: {', '.join(wrong)}" if wrong else ""), flush=True)
        print(f"wrong_levels = {count}", flush=True)
    except ValueError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    except (leaf_netlist.NetlistError, measure.MeasureError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
