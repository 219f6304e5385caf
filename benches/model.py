#!/usr/bin/env python3
"""Model agreement: the real-number model against the transistors at signoff's corner.

Block runs set the model's parameters: the array's fifteen thresholds at two trim codes
(DC sweep of the array with the real input path and reference, as benches/array.sp), the
test DAC's step (the same deck in test mode), the comparator's own trip offset
(benches/comparator_trip.sp) and the input path's delay against current
(benches/input_step.sp). The bench writes the parameter file, finds the model's thresholds
at a third trim code in Icarus, and runs the whole circuit on short ramp windows, 0.1 LSB a
conversion, around each of them. threshold_error_lsb is the largest gap, and enob_bits the
model's ENOB on a near-Nyquist sine. The bench's cell is mirror_array, so the drawn array
comes extracted from signoff ($SIGNOFF_NETLIST); the other leaves come from spice/.

`model.py params` runs the block runs alone (no input path, no model, no whole circuit)
and prints the parameters that are rows of the project's own: the trim step, the step at
the trim's major carry (codes 15 to 16, from a third array run at trim 15), the test DAC's
gain error and the comparator's offset.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import leaf_netlist  # noqa: E402
import model_sim  # noqa: E402
import rhiqcol_measure as measure  # noqa: E402
import trip_point  # noqa: E402

# CONVERTER
LEVELS = 15
LSB_UA = 2.0
IDEAL_UA = [2.0 * k - 1.0 for k in range(1, LEVELS + 1)]  # at trim 16, (2k - 1) uA
TRIM_MID = 16

# BLOCK RUNS
TRIM_FIT = 31                   # second trim code of the array runs
TRIM_CARRY = 15                 # params only: one code under the major carry at 16
DAC_CODES = (0, 64)             # 0 and 32 uA, inside the array deck's column sweep
DAC_NOMINAL_UA = 0.5
COMPARATOR_IDEAL_UA = 15.0      # comparator 8 of comparator_trip.sp
COMPARATOR_SKIP = 10
DITHER_BAND_UA = 0.1            # 0.05 LSB
DELAY_CURRENTS_UA = (2.0, 8.0, 16.0, 24.0, 30.0)  # input_step's small steps
SWEEP_POINTS = 23               # array.sp: -6 to 38 uA in 2 uA steps

# WHOLE CIRCUIT: windows of 0.1 LSB steps around the model's thresholds at TRIM_CHECK
TRIM_CHECK = 8
PERIOD_NS = 25.0
FIRST_EDGE_NS = 10.25
STEP_UA = 0.2
WINDOW_STEPS = 6                # 0.3 LSB either side of the model's threshold
WARMUP = 6                      # conversions before the first window
PASSAGE = 2                     # conversions from one window to the next, not read
WINDOWS_PER_DECK = 5
FINE_STEP_UA = 0.01             # the model's own ramp for its thresholds

# MODEL SINE: near Nyquist, inside the input range, and up to the top of code 15's bin
# (31 uA) but not past it, so the fit sees no clipping
SINE_LOW_UA = 0.0
SINE_HIGH_UA = 31.0

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
SPICE_INCLUDE = re.compile(r"(?im)^\s*\.include\s+\.\./spice/(\S+)\.sp\s*$")
FIGURE = re.compile(r"^\s*(delay_(\d+)ua_ns)\s*=\s*(\S+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


# DECKS FROM THE PROJECT'S PLAIN BENCHES
def retarget(text, header, netlist, others, top):
    """A plain bench with its ../spice includes swapped for signoff's header and netlist,
    the project's other leaves and, where the bench took the top level, rhiqcol itself."""
    leaves = SPICE_INCLUDE.findall(text)
    if not leaves:
        raise BenchError("the bench includes nothing from spice/")
    lines = text.splitlines()
    first = next(i for i, line in enumerate(lines) if SPICE_INCLUDE.match(line))
    body = [line for line in lines if not SPICE_INCLUDE.match(line)]
    inserted = [f".include {header}", f".include {netlist}", others.rstrip("\n")]
    if "rhiqcol" in leaves:
        inserted.append(top.rstrip("\n"))
    return "\n".join(body[:first] + inserted + body[first:]) + "\n"


def pins(text, trim=TRIM_MID, test=0, dac=0):
    """The static pins of array.sp's deck set to a trim code, test and DAC code."""
    for bit in range(5):
        text = set_pin(text, f"Rt{bit}", f"trim{bit}", trim >> bit & 1)
    text = set_pin(text, "Rte", "test", test)
    for bit in range(7):
        text = set_pin(text, f"Rd{bit}", f"dac{bit}", dac >> bit & 1)
    return text


def set_pin(text, name, node, high):
    line = re.compile(rf"(?m)^{name}\s+(hi\s+{node}|{node}\s+0)\s+1k\s*$")
    if len(line.findall(text)) != 1:
        raise BenchError(f"array.sp has no single pin resistor {name} on {node}")
    return line.sub(f"{name} hi {node} 1k" if high else f"{name} {node} 0 1k", text)


def operating_point(text, probe):
    """The DC sweep replaced by one operating point that prints the probe's current."""
    control = re.compile(r"(?ms)^dc Ipix .*?^wrdata .*?$")
    if len(control.findall(text)) != 1:
        raise BenchError("array.sp has no single dc sweep to replace")
    return control.sub(f"op\nprint i({probe})", text)


def run_parallel(folder, decks, jobs=2):
    """Runs (name, text) decks, at most jobs at a time, one ngspice each, and returns their
    outputs. A whole-circuit deck holds about 1.9 GB, and signoff runs eight benches at once
    in 24 GB, so a command bench keeps to one or two runs of its own."""
    outputs, failures = {}, []
    pending = list(decks)
    while pending:
        batch, pending = pending[:jobs], pending[jobs:]
        processes = []
        for name, text in batch:
            (folder / f"{name}.sp").write_text(text)
            log = open(folder / f"{name}.log", "w")
            processes.append((name, log, subprocess.Popen(
                ["ngspice", "-b", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                stdout=log, stderr=subprocess.STDOUT)))
        for name, log, process in processes:
            code = process.wait()
            log.close()
            output = (folder / f"{name}.log").read_text(errors="replace")
            faults = [line.strip() for line in output.splitlines() if leaf_netlist.LOG_FAULTS.search(line)]
            if code != 0:
                failures.append(f"ngspice exited with {code} on {name}.sp")
            elif faults:
                failures.append(f"{name}.log: {faults[0]}")
            outputs[name] = output
        if failures:
            raise BenchError("; ".join(failures))
    return outputs


# PARAMETERS FROM THE BLOCK RUNS
def array_levels(path):
    try:
        wave = measure.parse_file(str(path), measure.ARRAY_COLUMNS, "i-sweep")
        measure.check_count(len(wave["sweep"]), SWEEP_POINTS, "sweep points")
        levels = measure.array_thresholds(wave)
        measure.require_all(levels)
    except measure.MeasureError as error:
        raise BenchError(f"{Path(path).name}: {error}")
    return levels, wave


def printed_current(output, probe):
    found = re.findall(rf"(?im)^\s*i\({probe}\)\s*=\s*(\S+)\s*$", output)
    if len(found) != 1:
        raise BenchError(f"the operating point printed i({probe}) {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"i({probe}) is '{found[0]}'")


def equivalent_column_ua(wave, probe, current):
    """Column current that gives the same difference current at the probe, from the sweep."""
    sweep, values = wave["sweep"], wave[probe]
    for i in range(1, len(sweep)):
        a, b = values[i - 1], values[i]
        if (a - current) * (b - current) <= 0 and a != b:
            return 1e6 * (sweep[i - 1] + (sweep[i] - sweep[i - 1]) * (current - a) / (b - a))
    raise BenchError(f"{probe} current {current:.4g} A lies outside the column sweep")


def comparator_trip(inputs, bits, skip=COMPARATOR_SKIP, band_ua=DITHER_BAND_UA):
    """Trip point of the slow ramp, in uA. Near the trip point the comparator may go back and
    forth over a few conversions (at ss, -40 C it did over 0.02 uA); within band_ua the
    middle of that band is taken."""
    inputs, bits = inputs[skip:], bits[skip:]
    if any(bit is None for bit in bits):
        raise BenchError("comparator_trip: t is between the rails at a read")
    if 1 not in bits or 0 not in bits:
        raise BenchError("comparator_trip: the ramp never crosses the trip point")
    if any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise BenchError("comparator_trip: the input does not rise at every conversion")
    first_high = inputs[bits.index(1)]
    last_low = inputs[len(bits) - 1 - bits[::-1].index(0)]
    if last_low - first_high > band_ua:
        raise BenchError(f"comparator_trip: decisions go back and forth from {first_high:.4f} "
                         f"to {last_low:.4f} uA, wider than {band_ua:g} uA")
    return 0.5 * (first_high + last_low)


def trim_step(levels_mid, levels_fit, code=TRIM_FIT):
    """Least-squares s of T_k(n) - T_k(16) = (2k - 1) uA x s x (n - 16)."""
    weights = [2 * k - 1 for k in range(1, LEVELS + 1)]
    moved = [b - a for a, b in zip(levels_mid, levels_fit)]
    return sum(w * m for w, m in zip(weights, moved)) / ((code - TRIM_MID) * sum(w * w for w in weights))


def carry_step(levels_mid, levels_carry, levels_fit):
    """The trim's step from code 15 to 16 (bit 4 on, bits 0 to 3 off) in units of the mean
    step over codes 16 to 31 (bits 0 to 3): 1 for a trim law that is linear through its
    major carry, 0 or below for one that is not monotonic there."""
    mean = trim_step(levels_mid, levels_fit)
    if mean == 0:
        raise BenchError(f"trim codes {TRIM_MID} and {TRIM_FIT} give the same thresholds")
    return trim_step(levels_mid, levels_carry, TRIM_CARRY) / mean


def parameters(levels_mid, comparator_offset_ua, step, delays, dac):
    """Model parameters: offset and errors from trim 16, the comparator's offset added."""
    errors = [level - ideal for level, ideal in zip(levels_mid, IDEAL_UA)]
    offset = sum(errors) / LEVELS
    dac_step = (dac[1] - dac[0]) / (DAC_CODES[1] - DAC_CODES[0])
    return {
        "offset_ua": [offset + comparator_offset_ua],
        "error_ua": [error - offset for error in errors],
        "trim_step": [step],
        "delay_ns": delays,
        "dac_step_ua": [DAC_NOMINAL_UA],
        "dac_gain_error": [dac_step / DAC_NOMINAL_UA - 1.0],
        "dac_offset_ua": [dac[0] - dac_step * DAC_CODES[0]],
    }


def parameter_text(values, corner):
    lines = [f"# rhiqcol model parameters from the block runs of benches/model.py at {corner}"]
    for key, value in values.items():
        if key == "delay_ns":
            lines += [f"delay_ns {current:g} {delay:.4f}" for current, delay in value]
        else:
            lines.append(key + " " + " ".join(f"{number:.6f}" for number in value))
    return "\n".join(lines) + "\n"


def delay_table(output):
    table = sorted((float(current), float(value)) for _, current, value in FIGURE.findall(output))
    if len(table) != len(DELAY_CURRENTS_UA) or [current for current, _ in table] != list(DELAY_CURRENTS_UA):
        raise BenchError(f"input_step printed delays at {[current for current, _ in table]} uA, "
                         f"expected {list(DELAY_CURRENTS_UA)}")
    return table


# WHOLE-CIRCUIT WINDOWS
def edge_ns(m):
    return FIRST_EDGE_NS + m * PERIOD_NS


def schedule(centers):
    """The (first, last) conversion of each window and the current's breakpoints (ns, uA). The
    input ramps at 0.1 LSB a conversion inside a window, and moves to the next window's start
    over PASSAGE conversions, which are not read."""
    half = WINDOW_STEPS // 2 * STEP_UA
    start = centers[0] - half
    points, windows, m = [(0.0, start), (edge_ns(WARMUP), start)], [], WARMUP
    for center in centers:
        low = center - half
        if m > WARMUP:
            m += PASSAGE
            points.append((edge_ns(m), low))
        high = low + WINDOW_STEPS * STEP_UA
        points.append((edge_ns(m + WINDOW_STEPS), high))
        windows.append((m, m + WINDOW_STEPS))
        m += WINDOW_STEPS
    stop = edge_ns(m + 1) + PERIOD_NS / 2 + 2.5
    return windows, points, stop


def window_deck(header, netlist, others, top, code, points, stop, name="windows"):
    title = f"rhiqcol model windows: trim {code}, one window around each threshold of the model"
    return leaf_netlist.ramp_deck(title, header, netlist, others, top, code, points, stop, f"{name}.txt")


def window_levels(path, windows, centers, first_k=1, outside_ok=False):
    """Transistor threshold k from window k, each the midpoint of its code transition. With
    outside_ok, a threshold that its window does not hold comes back as +1 or -1, the side of
    the window it lies on, instead of failing the bench."""
    # The flip-flops' outputs settle only during the warm-up, so the read starts after it
    try:
        wave = measure.parse_file(str(path))
        start = (edge_ns(WARMUP) - 5.0) * 1e-9
        if wave["time"][0] > start:
            raise measure.MeasureError(f"the waveform starts at {wave['time'][0] * 1e9:.1f} ns")
        cut = next(i for i, t in enumerate(wave["time"]) if t >= start)
        inputs, codes = measure.conversions({name: values[cut:] for name, values in wave.items()})
    except measure.MeasureError as error:
        raise BenchError(f"{Path(path).name}: {error}")
    last = windows[-1][1] - WARMUP
    if len(codes) <= last:
        raise BenchError(f"{Path(path).name}: {len(codes)} conversions after the warm-up, the windows need {last + 1}")
    found = []
    for k, ((first, end), center) in enumerate(zip(windows, centers), start=first_k):
        first, end = first - WARMUP, end - WARMUP
        level = measure.thresholds(inputs[first:end + 1], codes[first:end + 1])[k - 1]
        if level is None:
            seen = sorted(set(codes[first:end + 1]))
            if outside_ok and seen and (max(seen) < k or min(seen) >= k):
                found.append(1 if max(seen) < k else -1)
                continue
            seen = " ".join(map(str, seen))
            raise BenchError(f"threshold {k} lies more than {WINDOW_STEPS // 2 * STEP_UA / LSB_UA:.1f} LSB "
                             f"from the model's {center:.3f} uA (codes seen: {seen})")
        found.append(level)
    return found


def outside_gap_lsb():
    """The least gap of a threshold that lies outside its window: past the window's last
    input by at least half a step, as a midpoint would be."""
    return (WINDOW_STEPS // 2 * STEP_UA + STEP_UA / 2) / LSB_UA


def worst_gap_lsb(model, transistor):
    """Largest gap in LSB, and the number of thresholds that lay outside their windows, which
    count with the least gap they can have."""
    gaps, outside = [], 0
    for a, b in zip(model, transistor):
        if isinstance(b, int):
            gaps.append(outside_gap_lsb())
            outside += 1
        else:
            gaps.append(abs(b - a) / LSB_UA)
    if len(gaps) != LEVELS:
        raise BenchError(f"{len(gaps)} thresholds, expected {LEVELS}")
    return max(gaps), outside


def model_levels(parameter_file, trim, folder):
    """The model's thresholds from a fine ramp, 0.005 LSB a conversion, over full scale."""
    conversions = int(round(36.0 / FINE_STEP_UA))
    stimulus = model_sim.ramp_stimulus(trim, -2.0, FINE_STEP_UA, conversions)
    return model_sim.ramp_thresholds(stimulus.inputs, model_sim.run_model(parameter_file, stimulus, folder))


# BENCH
def measure_corner(env, params_only=False):
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    try:
        others = leaf_netlist.other_leaves(netlist, ROOT)
        top = leaf_netlist.top_cell((ROOT / "spice" / "rhiqcol.sp").read_text())
    except (leaf_netlist.NetlistError, OSError) as error:
        raise BenchError(str(error))

    def plain(name):
        return retarget((ROOT / "benches" / name).read_text(), header, netlist, others, top)

    array = plain("array.sp")
    codes = [TRIM_MID, TRIM_FIT] + ([TRIM_CARRY] if params_only else [])
    decks = [(f"array_trim{code}", pins(array, code).replace("wrdata array.txt", f"wrdata array_trim{code}.txt"))
             for code in codes]
    decks += [] if params_only else [("input_step", plain("input_step.sp"))]
    decks += [("comparator_trip", plain("comparator_trip.sp"))]
    decks += [(f"dac{code}", operating_point(pins(array, TRIM_MID, 1, code), "vin8")) for code in DAC_CODES]
    outputs = run_parallel(folder, decks)

    levels_mid, sweep = array_levels(folder / f"array_trim{TRIM_MID}.txt")
    levels_fit, _ = array_levels(folder / f"array_trim{TRIM_FIT}.txt")
    try:
        inputs, bits = trip_point.decisions(measure.parse_file(str(folder / "comparator_trip.txt"), trip_point.COLUMNS))
    except (trip_point.TripError, measure.MeasureError) as error:
        raise BenchError(f"comparator_trip: {error}")
    trip = comparator_trip(inputs, bits)
    dac = [equivalent_column_ua(sweep, "in8", printed_current(outputs[f"dac{code}"], "vin8")) for code in DAC_CODES]
    delays = [] if params_only else delay_table(outputs["input_step"])
    values = parameters(levels_mid, trip - COMPARATOR_IDEAL_UA, trim_step(levels_mid, levels_fit), delays, dac)
    if params_only:
        levels_carry, _ = array_levels(folder / f"array_trim{TRIM_CARRY}.txt")
        return [("trim_step", values["trim_step"][0]),
                ("trim_carry_step", carry_step(levels_mid, levels_carry, levels_fit)),
                ("dac_gain_error", values["dac_gain_error"][0]),
                ("comparator_offset_ua", trip - COMPARATOR_IDEAL_UA),
                ("offset_ua", values["offset_ua"][0])]
    parameter_file = folder / "rhiqcol_model.params"
    parameter_file.write_text(parameter_text(values, env["SIGNOFF_CORNER"]))

    try:
        model = model_levels(parameter_file, TRIM_CHECK, folder / "model_ramp")
        enob = model_sim.model_enob(parameter_file, folder=folder / "model_sine",
                                    low_ua=SINE_LOW_UA, high_ua=SINE_HIGH_UA)
    except model_sim.ModelError as error:
        raise BenchError(f"model: {error}")

    # Three decks of five windows, each with its own warm-up, one after the other
    parts = [list(range(start, min(start + WINDOWS_PER_DECK, LEVELS))) for start in range(0, LEVELS, WINDOWS_PER_DECK)]
    decks, schedules = [], []
    for number, ks in enumerate(parts, start=1):
        windows, points, stop = schedule([model[k] for k in ks])
        decks.append((f"windows_{number}", window_deck(header, netlist, others, top, TRIM_CHECK, points, stop,
                                                       f"windows_{number}")))
        schedules.append((windows, ks))
    run_parallel(folder, decks, jobs=1)
    transistor = []
    for (name, _), (windows, ks) in zip(decks, schedules):
        transistor += window_levels(folder / f"{name}.txt", windows, [model[k] for k in ks], ks[0] + 1,
                                    outside_ok=True)
    worst, outside = worst_gap_lsb(model, transistor)

    with open(folder / "model_summary.txt", "w") as out:
        out.write(f"trim {TRIM_CHECK}: k, model uA, transistors uA, gap LSB\n")
        for k, (a, b) in enumerate(zip(model, transistor), start=1):
            if isinstance(b, int):
                side = "above" if b > 0 else "below"
                out.write(f"{k:2d} {a:8.4f} outside its window, at least {outside_gap_lsb():.2f} LSB {side}\n")
            else:
                out.write(f"{k:2d} {a:8.4f} {b:8.4f} {(b - a) / LSB_UA:+.4f}\n")
    # A threshold outside its window counts with the least gap it can have, so the figure
    # is then a lower bound, and thresholds_outside says so
    return [("threshold_error_lsb", worst),
            ("thresholds_outside", outside),
            ("enob_bits", enob),
            ("comparator_offset_ua", trip - COMPARATOR_IDEAL_UA),
            ("trim_step", values["trim_step"][0]),
            ("dac_gain_error", values["dac_gain_error"][0]),
            ("offset_ua", values["offset_ua"][0])]


def main(argv):
    if argv not in ([], ["params"]):
        print("usage: model.py [params]", file=sys.stderr)
        return 2
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print("model: not set: " + ", ".join(missing), file=sys.stderr)
        return 1
    try:
        figures = measure_corner({name: os.environ[name] for name in ENVIRONMENT}, params_only=argv == ["params"])
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
