#!/usr/bin/env python3
import argparse
import bisect
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import rhiqcol_measure as measure  # noqa: E402
import leaf_netlist  # noqa: E402

# CONVERTER
LSB_UA = 2.0
FULL_SCALE_UA = 29.0  # ideal T_15
ZERO_SCALE_UA = 1.0  # ideal T_1
TRIM_BASE = 100  # feed units at n = 0
TRIM_UNITS = 116  # feed units at n = 16
TRIM_MID = 16
TRIM_MAX = 31

# SEARCH CONDITIONS
SEARCH_TEMP = 25.0
SEARCH_VDD = 1.8

# CHECK: the trimmed deck runs at each temperature at the corner's process and supply. The
# production procedure reads T_15 from the sequencer's table in 0.5 uA steps, two trim
# steps, so it may pick a code up to two steps from the best one.
CHECK_TEMPS = (-40.0, 25.0, 105.0)
PICK_SPREAD = 2

# RAMP, 0.1 LSB per conversion, windows as (center, half width) in uA
PERIOD_NS = 25.0
FIRST_EDGE_NS = 10.25
STEP_UA = 0.2
HALF_WINDOW_UA = 3.0
WARMUP = 6  # conversions before the first window
SETTLE = 4  # conversions held after the jump to the next window

# Untrimmed, both thresholds are searched over 1.5 LSB either side. Trimmed, T_15 lies
# within one trim step of the ideal at 25 C, and its drift over temperature is what the row
# judges against 0.75 LSB, so 1 LSB either side still gives the figure of every passing die.
UNTRIMMED = {1: (ZERO_SCALE_UA, HALF_WINDOW_UA), 15: (FULL_SCALE_UA, HALF_WINDOW_UA)}
TRIMMED = {1: (ZERO_SCALE_UA, HALF_WINDOW_UA), 15: (FULL_SCALE_UA, 2.0)}

# Every deck takes its operating point at the low end of the T_1 window, near zero input
# as in the ramp bench, so that the search and the check start from the same state.
START_UA = ZERO_SCALE_UA - HALF_WINDOW_UA

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
               "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")
LOG_FAULTS = re.compile(
    r"^\s*(error|fatal)\b|error:|timestep too small|aborted|unable to open|no such file|"
    r"mismatched|too (few|many) parameters|undefined parameter|unknown subckt",
    re.IGNORECASE)


class TrimError(Exception):
    pass


# TRIM CHOICE AND ERRORS
def trim_code(t15_ua):
    """The n in 0..31 that brings T_15, measured at n = 16, nearest the ideal."""
    if not isinstance(t15_ua, (int, float)) or not math.isfinite(t15_ua) or t15_ua <= 0:
        raise TrimError(f"T_15 at n = {TRIM_MID} is {t15_ua!r} uA, no trim code")
    return min(range(TRIM_MAX + 1),
               key=lambda n: abs(t15_ua * (TRIM_BASE + n) / TRIM_UNITS - FULL_SCALE_UA))


def scale_error_lsb(level_ua, ideal_ua):
    if not isinstance(level_ua, (int, float)) or not math.isfinite(level_ua):
        raise TrimError(f"threshold is {level_ua!r} uA, no error figure")
    return (level_ua - ideal_ua) / LSB_UA


def temp_label(temp):
    """-40 -> m40, 25 -> 25, for file and figure names."""
    return f"{temp:g}".replace("-", "m")


def picked_codes(code):
    """The codes that the production procedure can apply when code is the best one."""
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= TRIM_MAX:
        raise TrimError(f"trim code is {code!r}, expected an integer from 0 to {TRIM_MAX}")
    return range(max(0, code - PICK_SPREAD), min(TRIM_MAX, code + PICK_SPREAD) + 1)


def t15_at(t15_ua, code, other):
    """T_15 at code other from T_15 measured at code, by the trim law (100 + n) / 116."""
    return t15_ua * (TRIM_BASE + other) / (TRIM_BASE + code)


def level(thresholds, k, where):
    try:
        return thresholds[k]
    except (KeyError, TypeError, IndexError):
        raise TrimError(f"no threshold {k} {where}")


def figures(before, afters, code):
    """before maps threshold index (1, 15) to uA at the search conditions; afters maps each
    temperature of CHECK_TEMPS to the same at code. fs_error_after_lsb is the worst
    |full-scale error| over the temperatures and the codes the procedure can pick."""
    if not isinstance(afters, dict) or set(afters) != set(CHECK_TEMPS):
        got = sorted(afters) if isinstance(afters, dict) else afters
        raise TrimError(f"trimmed thresholds at {got!r}, expected {list(CHECK_TEMPS)} C")
    codes = picked_codes(code)
    fs = {temp: scale_error_lsb(level(afters[temp], 15, f"{temp:g} C"), FULL_SCALE_UA) for temp in CHECK_TEMPS}
    zs = {temp: scale_error_lsb(level(afters[temp], 1, f"{temp:g} C"), ZERO_SCALE_UA) for temp in CHECK_TEMPS}
    worst = max(abs(scale_error_lsb(t15_at(afters[temp][15], code, other), FULL_SCALE_UA))
                for temp in CHECK_TEMPS for other in codes)
    return ([
        ("fs_error_after_lsb", worst),
        ("fs_error_after_best_code_lsb", max(abs(value) for value in fs.values())),
        ("fs_error_before_lsb", scale_error_lsb(level(before, 15, "before trim"), FULL_SCALE_UA)),
        ("zs_error_before_lsb", scale_error_lsb(level(before, 1, "before trim"), ZERO_SCALE_UA)),
        ("zs_error_after_lsb", max(abs(value) for value in zs.values())),
        ("trim_code", code),
        ("trim_code_low", codes[0]),
        ("trim_code_high", codes[-1]),
    ] + [(f"fs_error_after_{temp_label(temp)}_lsb", fs[temp]) for temp in CHECK_TEMPS]
      + [(f"zs_error_after_{temp_label(temp)}_lsb", zs[temp]) for temp in CHECK_TEMPS])


# NETLIST PIECES
def header_at(text, temp, vdd):
    temps = re.findall(r"(?im)^\.temp\s+\S+[ \t]*$", text)
    supplies = re.findall(r"(?im)^\.param\s+vdd\s*=\s*\S+[ \t]*$", text)
    if len(temps) != 1 or len(supplies) != 1:
        raise TrimError(f"header has {len(temps)} .temp and {len(supplies)} .param vdd lines, expected 1 each")
    text = re.sub(r"(?im)^\.temp\s+\S+[ \t]*$", f".temp {temp:g}", text)
    return re.sub(r"(?im)^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd:g}", text)


def header_copy(name, text, temp, vdd, purpose):
    """The header at temp and vdd, less signoff's comment lines, which name the run's own
    conditions."""
    body = "".join(line for line in text.splitlines(keepends=True) if not line.lstrip().startswith("*"))
    return f"* Copy of {name} at {temp:g} C and {vdd:g} V {purpose}\n" + header_at(body, temp, vdd)


def header_conditions(text):
    temp = re.search(r"(?im)^\.temp\s+(\S+)[ \t]*$", text)
    vdd = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)[ \t]*$", text)
    try:
        return float(temp[1]), float(vdd[1])
    except (TypeError, ValueError):
        raise TrimError("header has no readable .temp and .param vdd")


def top_subckt(text):
    """The rhiqcol subcircuit alone, since the leaves come from the netlist signoff gives."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(r"(?i)^\s*\.subckt\s+rhiqcol\s", line)]
    if len(starts) != 1:
        raise TrimError(f"spice/rhiqcol.sp holds {len(starts)} definitions of subckt rhiqcol, expected 1")
    ends = [i for i in range(starts[0], len(lines)) if re.match(r"(?i)^\s*\.ends\b", lines[i])]
    if not ends:
        raise TrimError("spice/rhiqcol.sp: subckt rhiqcol has no .ends")
    block = [line for line in lines[starts[0]:ends[0] + 1]
             if not re.match(r"(?i)^\s*\.inc(lude)?\b", line)]
    return "\n".join(block)


# RAMP SCHEDULE
def edge_ns(m):
    return FIRST_EDGE_NS + m * PERIOD_NS


def span(window):
    return window if isinstance(window, tuple) else (window, HALF_WINDOW_UA)


def steps(half_ua):
    return round(2 * half_ua / STEP_UA)


def schedule(centers):
    """Sampling edges and current breakpoints for one ramp window per center, each a
    center in uA or a (center, half width) pair."""
    windows, points, m = [], [(0.0, START_UA)], WARMUP
    for center, half in map(span, centers):
        low, high = center - half, center + half
        if points[-1][1] != low:
            # Jump on the falling edge, while the latches are in reset
            jump = edge_ns(m - SETTLE) + PERIOD_NS / 2
            points += [(jump, points[-1][1]), (jump + 1.0, low)]
        points += [(edge_ns(m), low), (edge_ns(m + steps(half)), high)]
        windows.append((m, m + steps(half)))
        m += steps(half) + SETTLE
    stop = edge_ns(windows[-1][1] + 1) + PERIOD_NS / 2 + 2.5
    return windows, points, stop


def deck(title, header, netlist, top, code, centers, output, others=""):
    windows, points, stop = schedule(centers)
    return leaf_netlist.ramp_deck(title, header, netlist, others, top, code, points, stop, output), windows, stop


# THRESHOLDS
def window_wave(wave, first, last):
    """Rows from just before sampling edge first to the read of edge last."""
    times = wave["time"]
    start = (edge_ns(first) - 5.0) * 1e-9
    end = (edge_ns(last + 1) + PERIOD_NS / 2 + 1.0) * 1e-9
    if times[0] > start or times[-1] < end:
        raise TrimError(f"waveform covers {times[0] * 1e9:.1f} to {times[-1] * 1e9:.1f} ns, "
                        f"window needs {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    lo, hi = bisect.bisect_left(times, start), bisect.bisect_right(times, end)
    return {name: values[lo:hi] for name, values in wave.items()}


def window_threshold(wave, window, k, center, half=HALF_WINDOW_UA):
    first, last = window
    try:
        inputs, codes = measure.conversions(window_wave(wave, first, last))
        levels = measure.thresholds(inputs, codes)
    except measure.MeasureError as error:
        raise TrimError(f"threshold {k}: {error}")
    if len(inputs) != last - first + 1:
        raise TrimError(f"threshold {k}: window holds {len(inputs)} conversions, expected {last - first + 1}")
    low, high = center - half, center + half
    level = levels[k - 1]
    if level is None or not low <= level <= high:
        seen = sorted(set(codes))
        raise TrimError(f"threshold {k} not found between {low:g} and {high:g} uA "
                        f"(codes seen: {' '.join(map(str, seen))})")
    return level


def read_thresholds(path, windows, ks, spans=UNTRIMMED):
    try:
        wave = measure.parse_file(str(path))
        return {k: window_threshold(wave, window, k, *spans[k]) for k, window in zip(ks, windows)}
    except measure.MeasureError as error:
        raise TrimError(str(error))
    except TrimError as error:
        raise TrimError(f"{Path(path).name}: {error}")


# NGSPICE
def log_fault(text):
    faults = [line.strip() for line in text.splitlines() if LOG_FAULTS.search(line)]
    return faults[0] if faults else None


def start_ngspice(path):
    with open(path.with_suffix(".log"), "w") as log:
        return subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent,
                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)


def finish_ngspice(process, path, output):
    code = process.wait()
    log = path.with_suffix(".log")
    if code != 0:
        raise TrimError(f"ngspice exited with {code} on {path.name}, see {log}")
    fault = log_fault(log.read_text(errors="replace"))
    if fault:
        raise TrimError(f"{log}: {fault}")
    if not output.is_file():
        raise TrimError(f"ngspice wrote no {output.name}, see {log}")


def run_decks(runs, jobs):
    """Run (deck, output) pairs, at most jobs at once, and report every failure."""
    failures = []
    for start in range(0, len(runs), jobs):
        batch = [(start_ngspice(path), path, output) for path, output in runs[start:start + jobs]]
        for process, path, output in batch:
            try:
                finish_ngspice(process, path, output)
            except TrimError as error:
                failures.append(str(error))
    if failures:
        raise TrimError("; ".join(failures))


# BENCH
def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if "SIGNOFF_SEED" not in os.environ:
        missing.append("SIGNOFF_SEED")
    if missing:
        raise TrimError("environment incomplete, not set: " + ", ".join(missing))
    env = {name: os.environ[name] for name in ENVIRONMENT}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            env[name] = float(env[name])
        except ValueError:
            raise TrimError(f"{name} is '{env[name]}', not a number")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = Path(env[name]).resolve()
        if not path.is_file():
            raise TrimError(f"{name} names {path}, which does not exist")
        env[name] = path
    return env


def run(jobs):
    env = environment()
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    top_path = ROOT / "spice" / "rhiqcol.sp"
    if not top_path.is_file():
        raise TrimError(f"{top_path} is missing")
    top = top_subckt(top_path.read_text())

    header = env["SIGNOFF_HEADER"]
    header_text = header.read_text()
    temp, vdd = header_conditions(header_text)
    if temp != env["SIGNOFF_TEMP"] or vdd != env["SIGNOFF_VDD"]:
        raise TrimError(f"header is at {temp:g} C and {vdd:g} V, the environment says "
                        f"{env['SIGNOFF_TEMP']:g} C and {env['SIGNOFF_VDD']:g} V")

    name = env["SIGNOFF_CORNER"]
    netlist = env["SIGNOFF_NETLIST"]
    # signoff's netlist holds mirror_array alone; the other leaves are the project's own
    try:
        others = leaf_netlist.other_leaves(netlist, ROOT)
    except leaf_netlist.NetlistError as error:
        raise TrimError(str(error))
    windows = {}

    def header_file(label, at_temp, at_vdd, purpose):
        path = folder / f"header_{label}.spice"
        path.write_text(header_copy(header.name, header_text, at_temp, at_vdd, purpose))
        return path

    def prepare(label, used, code, spans):
        ks = sorted(spans)
        title = f"rhiqcol trim {label}: {name}, trim {code}, thresholds {' '.join(map(str, ks))}"
        text, windows[label], _ = deck(title, used, netlist, top, code, [spans[k] for k in ks], f"{label}.txt", others)
        (folder / f"{label}.sp").write_text(text)
        return folder / f"{label}.sp", folder / f"{label}.txt"

    # Untrimmed at 25 C and 1.8 V on this corner's process and sample, which sets the code
    # and gives the errors before trim: the code is chosen once, at 25 C and 1.8 V.
    search = header_file("before", SEARCH_TEMP, SEARCH_VDD, "for the trim search")
    run_decks([prepare("before", search, TRIM_MID, UNTRIMMED)], jobs)
    before = read_thresholds(folder / "before.txt", windows["before"], (1, 15), UNTRIMMED)
    code = trim_code(before[15])

    # Trimmed at each temperature, at this corner's process, sample and supply
    labels = {at_temp: f"after_{temp_label(at_temp)}" for at_temp in CHECK_TEMPS}
    run_decks([prepare(label, header_file(label, at_temp, vdd, f"for the trim check at {name}"), code, TRIMMED)
               for at_temp, label in labels.items()], jobs)
    afters = {at_temp: read_thresholds(folder / f"{label}.txt", windows[label], (1, 15), TRIMMED)
              for at_temp, label in labels.items()}
    results = figures(before, afters, code)

    # A transient fallback for the operating point is noted, not failed, as signoff does for decks
    fallback = [path.name for path in sorted(folder.glob("*.log"))
                if path.name != "command.log" and "Transient op finished" in path.read_text(errors="replace")]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    codes = picked_codes(code)
    (folder / "trim_summary.txt").write_text(
        f"corner {name}, process {env['SIGNOFF_PROCESS']}, {temp:g} C, {vdd:g} V, seed '{os.environ['SIGNOFF_SEED']}'\n"
        f"before, {SEARCH_TEMP:g} C, {SEARCH_VDD:g} V, trim {TRIM_MID}: T_1 {before[1]:.4f} uA, T_15 {before[15]:.4f} uA\n"
        + "".join(f"after, {at_temp:g} C, {vdd:g} V, trim {code}: T_1 {after[1]:.4f} uA, T_15 {after[15]:.4f} uA; "
                  f"T_15 at trim {codes[0]} to {codes[-1]} by the trim law: "
                  + ", ".join(f"{t15_at(after[15], code, other):.4f}" for other in codes) + " uA\n"
                  for at_temp, after in afters.items())
        + f"ngspice CPU {usage.ru_utime + usage.ru_stime:.1f} s, {len(labels) + 1} decks, {jobs} at once\n"
        + "".join(f"note: {log} reached its operating point only by the transient fallback\n" for log in fallback))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="rhiqcol full-scale trim: the search at 25 C, the check at -40, 25 and 105 C")
    parser.add_argument("--jobs", type=int, choices=(1, 2, 3, 4), default=1,
                        help="ngspice runs at once, each on one thread")
    args = parser.parse_args(argv)
    try:
        results = run(args.jobs)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        measure.emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
