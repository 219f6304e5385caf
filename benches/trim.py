#!/usr/bin/env python3
import argparse
import bisect
import fcntl
import hashlib
import math
import os
import re
import resource
import shutil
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


# SHARED UNTRIMMED RUN
# The store sits beside the run folders because signoff empties its output folder at the
# start of every run, so no result of an earlier run can be read.
SHARED_FOLDER = "shared_untrimmed"
SHARED_FILES = ("before.txt", "before.log")
INCLUDE = re.compile(r"""(?i)^\s*\.(include|inc|lib)\s+("[^"]*"|'[^']*'|\S+)(\s+\S+)?\s*$""")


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


def figures(before, after, code):
    """before and after map threshold index (1, 15) to uA."""
    return [
        ("fs_error_after_lsb", abs(scale_error_lsb(after[15], FULL_SCALE_UA))),
        ("fs_error_before_lsb", scale_error_lsb(before[15], FULL_SCALE_UA)),
        ("zs_error_before_lsb", scale_error_lsb(before[1], ZERO_SCALE_UA)),
        ("zs_error_after_lsb", scale_error_lsb(after[1], ZERO_SCALE_UA)),
        ("trim_code", code),
    ]


# NETLIST PIECES
def header_at(text, temp, vdd):
    temps = re.findall(r"(?im)^\.temp\s+\S+[ \t]*$", text)
    supplies = re.findall(r"(?im)^\.param\s+vdd\s*=\s*\S+[ \t]*$", text)
    if len(temps) != 1 or len(supplies) != 1:
        raise TrimError(f"header has {len(temps)} .temp and {len(supplies)} .param vdd lines, expected 1 each")
    text = re.sub(r"(?im)^\.temp\s+\S+[ \t]*$", f".temp {temp:g}", text)
    return re.sub(r"(?im)^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd:g}", text)


def search_header(name, text):
    """The header at the search conditions, less signoff's comment line that names this
    run's temperature, so every temperature of one corner writes the same copy."""
    body = "".join(line for line in text.splitlines(keepends=True) if not line.lstrip().startswith("*"))
    return (f"* Copy of {name} at {SEARCH_TEMP:g} C and {SEARCH_VDD:g} V for the trim search\n"
            + header_at(body, SEARCH_TEMP, SEARCH_VDD))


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


# RUN KEY
def included(line, folder):
    """The file that an .include or .lib line reads, or None for any other line."""
    match = INCLUDE.match(line)
    if not match or (match[1].lower() == "lib" and not match[3]):
        return None
    name = match[2].strip("\"'")
    path = Path(name)
    if not path.is_absolute():
        path = next((place / name for place in (folder, ROOT) if (place / name).is_file()), folder / name)
    return path


def content_digest(path, known=None, chain=()):
    """sha256 of a file's text with every include replaced by the digest of what it reads,
    so the same contents give the same digest from any folder."""
    known = {} if known is None else known
    path = Path(path).resolve()
    if path in known:
        return known[path]
    if path in chain:
        raise TrimError(f"{path} includes itself")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise TrimError(f"cannot read {path} for the run key: {error.strerror}")
    digest = hashlib.sha256()
    for line in data.decode("latin-1").splitlines():
        target = included(line, path.parent)
        if target is not None:
            if not target.is_file():
                raise TrimError(f"{path} includes {target}, which does not exist")
            section = INCLUDE.match(line)[3] or ""
            line = f".include sha256:{content_digest(target, known, chain + (path,))}{section}"
        digest.update(line.encode("latin-1") + b"\n")
    known[path] = digest.hexdigest()
    return known[path]


def run_key(deck_path, startup=None):
    """The deck with everything it includes, and ngspice's start-up file when there is one."""
    digest = hashlib.sha256(content_digest(deck_path).encode())
    if startup is not None:
        digest.update(b"spiceinit " + content_digest(startup).encode())
    return digest.hexdigest()


# SHARING
def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def publish(place, key, folder):
    """Copies the run's result into place and writes done.txt last, through a rename."""
    lines = [f"key {key}", f"source {folder}"]
    for name in SHARED_FILES + ("before.sp",):
        shutil.copyfile(folder / name, place / name)
        lines.append(f"{name} {file_digest(place / name)}")
    (place / "done.tmp").write_text("\n".join(lines) + "\n")
    os.replace(place / "done.tmp", place / "done.txt")


def fetch(place, key, folder):
    """Copies a finished result into folder after checking it whole; returns its source folder."""
    try:
        fields = dict(line.split(" ", 1) for line in (place / "done.txt").read_text().splitlines())
    except (OSError, ValueError) as error:
        raise TrimError(f"{place}/done.txt cannot be read: {error}")
    if fields.get("key") != key or "source" not in fields:
        raise TrimError(f"{place}/done.txt does not hold key {key} and its source")
    for name in SHARED_FILES:
        if name not in fields:
            raise TrimError(f"{place}/done.txt lists no {name}")
        if not (place / name).is_file() or file_digest(place / name) != fields[name]:
            raise TrimError(f"shared {place / name} is missing or differs from the digest in done.txt")
        shutil.copyfile(place / name, folder / name)
    return fields["source"]


def share_untrimmed(store, key, folder, simulate):
    """The first caller for a key runs simulate(), which writes before.txt and before.log in
    folder, and shares them. Others wait on the lock and copy them. Returns (place, source
    folder, simulated here)."""
    place = Path(store) / key
    place.mkdir(parents=True, exist_ok=True)
    with open(place / "lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (place / "done.txt").exists():
            return place, fetch(place, key, folder), False
        if (place / "failed.txt").exists():
            raise TrimError(f"the shared untrimmed run {place} failed: {(place / 'failed.txt').read_text().strip()}")
        if (place / "owner.txt").exists():
            raise TrimError(f"the shared untrimmed run {place}, started by {(place / 'owner.txt').read_text().strip()}, "
                            "ended without a result")

        (place / "owner.txt").write_text(f"{folder}, process {os.getpid()}\n")
        try:
            simulate()
            publish(place, key, folder)
        except BaseException as error:
            (place / "failed.txt").write_text(f"{folder}: {str(error) or type(error).__name__}\n")
            raise
        return place, str(folder), True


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

    # The search runs on this corner's process and sample, with only .temp and vdd
    # changed, because the code is chosen once at 25 C and 1.8 V.
    search = folder / "header_search.spice"
    search.write_text(search_header(header.name, header_text))

    name = env["SIGNOFF_CORNER"]
    netlist = env["SIGNOFF_NETLIST"]
    # signoff's netlist holds mirror_array alone; the other leaves are the project's own
    try:
        others = leaf_netlist.other_leaves(netlist, ROOT)
    except leaf_netlist.NetlistError as error:
        raise TrimError(str(error))
    windows = {}

    def prepare(label, used, code, spans):
        ks = sorted(spans)
        title = f"rhiqcol trim {label}: {name}, trim {code}, thresholds {' '.join(map(str, ks))}"
        text, windows[label], _ = deck(title, used, netlist, top, code, [spans[k] for k in ks], f"{label}.txt", others)
        (folder / f"{label}.sp").write_text(text)
        return folder / f"{label}.sp", folder / f"{label}.txt"

    # Untrimmed at 25 C and 1.8 V, which sets the code and gives the errors before trim.
    # The three temperatures of a corner write the same deck, so the first run of it is
    # shared through the key of its whole text.
    untrimmed = prepare("before", search, TRIM_MID, UNTRIMMED)
    startup = os.environ.get("SPICE_USERINIT_DIR")
    key = run_key(untrimmed[0], Path(startup) / ".spiceinit" if startup else None)
    place, source, simulated = share_untrimmed(folder.parent / SHARED_FOLDER, key, folder,
                                               lambda: run_decks([untrimmed], jobs))
    before = read_thresholds(folder / "before.txt", windows["before"], (1, 15), UNTRIMMED)
    code = trim_code(before[15])

    # Trimmed, at this run's temperature and supply
    run_decks([prepare("after", header, code, TRIMMED)], jobs)
    after = read_thresholds(folder / "after.txt", windows["after"], (1, 15), TRIMMED)

    # A transient fallback for the operating point is noted, not failed, as signoff does for decks
    fallback = [path.name for path in sorted(folder.glob("*.log"))
                if path.name != "command.log" and "Transient op finished" in path.read_text(errors="replace")]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "trim_summary.txt").write_text(
        f"corner {name}, process {env['SIGNOFF_PROCESS']}, {temp:g} C, {vdd:g} V, seed '{os.environ['SIGNOFF_SEED']}'\n"
        f"before, {SEARCH_TEMP:g} C, {SEARCH_VDD:g} V, trim {TRIM_MID}: T_1 {before[1]:.4f} uA, T_15 {before[15]:.4f} uA\n"
        + (f"before: simulated here, shared as {place}\n" if simulated else
           f"before: read from {place}, simulated in {source}\n")
        + f"after, trim {code}: T_1 {after[1]:.4f} uA, T_15 {after[15]:.4f} uA\n"
        f"ngspice CPU {usage.ru_utime + usage.ru_stime:.1f} s\n"
        + "".join(f"note: {name} reached its operating point only by the transient fallback\n" for name in fallback))
    return figures(before, after, code)


def emit(name, value):
    text = str(value) if isinstance(value, int) else f"{value:.4f}"
    print(f"{name} = {text}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="rhiqcol full-scale trim search and check")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        results = run(args.jobs)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
