#!/usr/bin/env python3
import argparse
import bisect
import math
import os
import sys

# CONVERTER
LSB_UA = 2.0
CODES = 16
IDEAL_THRESHOLDS_UA = [(k - 0.5) * LSB_UA for k in range(1, CODES)]
BAND_LSB = 0.3  # off-by-one codes are accepted only this close to a threshold

# FILE AND LOGIC
COLUMNS = ("time", "clk", "d3", "d2", "d1", "d0", "mon")
BITS = ("d3", "d2", "d1", "d0")
RAIL_LOW = 0.2
RAIL_HIGH = 0.8
CLOCK_SWING_MIN_V = 0.5  # below this the clock column is treated as dead

# ARRAY SWEEP: the swept column current, then copy k less leg k at each comparator input
ARRAY_COLUMNS = ("sweep",) + tuple(f"in{k}" for k in range(1, CODES))

# APERTURE SEARCH
APERTURE_STEP_NS = 0.05
APERTURE_STEPS = 200  # 0 to 10 ns
HOLD_GUARD_NS = 0.5
HOLD_TOLERANCE_UA = 0.001


class MeasureError(Exception):
    pass


# PARSING
def parse_file(path, columns=COLUMNS, scale="time", exact=False):
    """Columns of a wrdata file by name. With exact set, the header must name the
    columns as given, as wrdata writes bare vector names."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0].split()
    if exact and tuple(header) != tuple(columns):
        raise MeasureError(f"{path}: header is '{lines[0].strip()}', expected '{' '.join(columns)}'")
    if len(header) != len(columns):
        raise MeasureError(
            f"{path}: bad header line, the header has {len(header)} columns, expected {len(columns)} "
            f"({' '.join(columns)}) as written by wrdata with wr_singlescale set")
    if header[0] != scale or any(_is_number(name) for name in header):
        raise MeasureError(f"{path}: bad header line: {lines[0].strip()}")

    wave = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} values, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds a non-finite value")
        first = wave[columns[0]]
        if first and (values[0] < first[-1] or (scale != "time" and values[0] == first[-1])):
            raise MeasureError(f"{path}: {scale} goes backwards at line {number}")
        for name, value in zip(columns, values):
            wave[name].append(value)

    if len(wave[columns[0]]) < 2:
        raise MeasureError(f"{path}: fewer than 2 data rows")
    return wave


def read_figures(text, pattern, names, where):
    """Each of names printed once as name = value (the two groups of pattern), with a
    finite value, kept as printed."""
    found = {name: [] for name in names}
    for match in map(pattern.match, text.splitlines()):
        if match and match[1] in found:
            found[match[1]].append(match[2])

    figures = {}
    for name, values in found.items():
        if len(values) != 1:
            raise MeasureError(f"{where}: expected one {name} line, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise MeasureError(f"{where}: {name} is not a number: {values[0]}")
        if not math.isfinite(value):
            raise MeasureError(f"{where}: {name} is not finite")
        figures[name] = values[0]
    return figures


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# WAVEFORM HELPERS
def interpolate(times, values, t):
    if t > times[-1]:
        raise MeasureError(f"time {t:.4e} s is past the end of the file")
    if t < times[0]:
        # SPICE sources sit at their time-zero value before time zero, so the
        # first row can stand in for them. A file that starts later cannot.
        if times[0] == 0.0:
            return values[0]
        raise MeasureError(f"time {t:.4e} s is before the start of the file")
    i = bisect.bisect_right(times, t)
    if i >= len(times):
        return values[-1]
    t0, t1 = times[i - 1], times[i]
    if t1 == t0:
        return values[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0)


def logic_level(wave):
    low, high = min(wave["clk"]), max(wave["clk"])
    return low, high - low


def edges(times, clk, level):
    found = []
    for i in range(1, len(times)):
        if clk[i - 1] < level <= clk[i]:
            t0, t1 = times[i - 1], times[i]
            found.append(t0 + (t1 - t0) * (level - clk[i - 1]) / (clk[i] - clk[i - 1]))
    return found


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return ordered[middle]
    return 0.5 * (ordered[middle - 1] + ordered[middle])


# CONVERSIONS
def read_codes(wave):
    """Sampling edges and output codes of every conversion that fits in the file."""
    low, swing = logic_level(wave)
    times = wave["time"]
    if swing < CLOCK_SWING_MIN_V:
        raise MeasureError(f"clock swings only {swing:.3f} V")
    rising = edges(times, wave["clk"], low + 0.5 * swing)
    if len(rising) < 2:
        raise MeasureError(f"found {len(rising)} rising clock edges, need at least 2")
    period = median([b - a for a, b in zip(rising, rising[1:])])

    sample_edges, codes = [], []
    for n in range(len(rising) - 1):
        read_at = rising[n + 1] + 0.5 * period
        if read_at > times[-1]:
            break
        code = 0
        for name in BITS:
            level = (interpolate(times, wave[name], read_at) - low) / swing
            if RAIL_LOW < level < RAIL_HIGH:
                raise MeasureError(
                    f"conversion {n}: {name} is at {100 * level:.0f}% of the swing "
                    f"at {read_at * 1e9:.3f} ns, not near a rail")
            code = 2 * code + (1 if level >= RAIL_HIGH else 0)
        sample_edges.append(rising[n])
        codes.append(code)
    return sample_edges, codes


def inputs_at(wave, sample_edges, aperture_ns):
    aperture = aperture_ns * 1e-9
    return [interpolate(wave["time"], wave["mon"], edge - aperture) for edge in sample_edges]


def held_inputs(wave, sample_edges):
    """Inputs of a stepped source, which must hold still from HOLD_GUARD_NS before each
    sampling edge to HOLD_GUARD_NS after it."""
    guard = HOLD_GUARD_NS * 1e-9
    times, mon = wave["time"], wave["mon"]
    inputs = []
    for n, edge in enumerate(sample_edges):
        if edge - guard < times[0] or edge + guard > times[-1]:
            raise MeasureError(f"conversion {n}: the file does not reach around its sampling edge")
        at = interpolate(times, mon, edge)
        moved = max(abs(interpolate(times, mon, edge + side * guard) - at) for side in (-1, 1))
        if moved > HOLD_TOLERANCE_UA:
            raise MeasureError(
                f"conversion {n}: input moves by {moved:.4f} uA around its sampling edge "
                f"at {edge * 1e9:.3f} ns, not held")
        inputs.append(at)
    return inputs


def conversions(wave, aperture_ns=0.0):
    sample_edges, codes = read_codes(wave)
    return inputs_at(wave, sample_edges, aperture_ns), codes


# CODE CHECKS
def ideal_code(input_ua):
    return sum(1 for threshold in IDEAL_THRESHOLDS_UA if threshold < input_ua)


def code_is_wrong(input_ua, code):
    """Off the ideal code, unless the input lies within the band of threshold k and the
    code is one of the two that meet there (k - 1 or k)."""
    if code == ideal_code(input_ua):
        return False
    for k, threshold in enumerate(IDEAL_THRESHOLDS_UA, start=1):
        if abs(input_ua - threshold) <= BAND_LSB * LSB_UA and code in (k - 1, k):
            return False
    return True


def code_errors(inputs, codes):
    if len(inputs) != len(codes):
        raise MeasureError(f"{len(inputs)} inputs against {len(codes)} codes")
    return sum(1 for x, code in zip(inputs, codes) if code_is_wrong(x, code))


def missing_codes(codes):
    seen = set(codes)
    return sum(1 for code in range(CODES) if code not in seen)


# THRESHOLDS AND DNL
def thresholds(inputs, codes):
    """Transition levels k = 1..15 in uA, None where the ramp never crosses."""
    ordered = sorted(zip(inputs, codes))
    found = []
    for k in range(1, CODES):
        above = next((x for x, code in ordered if code >= k), None)
        below = [x for x, code in ordered if above is not None and x < above and code < k]
        found.append(None if above is None or not below else 0.5 * (above + max(below)))
    return found


def require_all(levels):
    missing = [k for k, level in enumerate(levels, start=1) if level is None]
    if missing:
        raise MeasureError(
            "thresholds " + ", ".join(str(k) for k in missing) + " not found, no DNL")


def dnl(levels):
    require_all(levels)
    return [(levels[k + 1] - levels[k]) / LSB_UA - 1.0 for k in range(len(levels) - 1)]


def dnl_max(levels):
    return max(abs(value) for value in dnl(levels))


def threshold_error_max(levels):
    require_all(levels)
    return max(abs(level - ideal) / LSB_UA for level, ideal in zip(levels, IDEAL_THRESHOLDS_UA))


def array_thresholds(wave):
    """Column current in uA at which each difference current changes sign, None where it
    never does. The sweep is in amperes."""
    sweep = wave["sweep"]
    found = []
    for k in range(1, CODES):
        current = wave[f"in{k}"]
        changes = [i for i in range(1, len(sweep)) if (current[i - 1] > 0) != (current[i] > 0)]
        if len(changes) > 1:
            raise MeasureError(f"difference current {k} changes sign {len(changes)} times")
        if not changes:
            found.append(None)
            continue
        i = changes[0]
        x0, x1, c0, c1 = sweep[i - 1], sweep[i], current[i - 1], current[i]
        found.append(1e6 * (x0 + (x1 - x0) * c0 / (c0 - c1)))
    return found


# APERTURE FIT
def best_run_middle(scores):
    """Index in the middle of the longest run of the lowest score."""
    best = min(scores)
    run_start, run_length, start = 0, 0, None
    for i, score in enumerate(list(scores) + [None]):
        if score == best and start is None:
            start = i
        elif score != best and start is not None:
            if i - start > run_length:
                run_start, run_length = start, i - start
            start = None

    # Equal runs go to the earliest, and an even run takes its lower middle
    # step so the reported aperture is one that was scored.
    return run_start + (run_length - 1) // 2


def fit_aperture(wave):
    """Aperture delay in ns with the fewest code errors, and those errors."""
    sample_edges, codes = read_codes(wave)
    errors = [code_errors(inputs_at(wave, sample_edges, i * APERTURE_STEP_NS), codes)
              for i in range(APERTURE_STEPS + 1)]
    middle = best_run_middle(errors)
    return middle * APERTURE_STEP_NS, errors[middle], codes


# COMMAND LINE
def check_count(found, expected, what="conversions"):
    if found != expected:
        raise MeasureError(f"found {found} {what}, expected {expected}")


def ramp_figures(wave, expected, report):
    inputs, codes = conversions(wave)
    check_count(len(inputs), expected)
    report("conversions", len(inputs))
    report("code_errors", code_errors(inputs, codes))
    report("missing_codes", missing_codes(codes))
    levels = thresholds(inputs, codes)
    report("dnl_max_lsb", dnl_max(levels))
    for k, level in enumerate(levels, start=1):
        report(f"threshold_{k:02d}_ua", level)
    report("threshold_error_max_lsb", threshold_error_max(levels))


def sine_figures(wave, expected, report):
    aperture_ns, errors, codes = fit_aperture(wave)
    check_count(len(codes), expected)
    report("conversions", len(codes))
    report("code_errors", errors)
    report("aperture_delay_ns", aperture_ns)
    report("missing_codes", missing_codes(codes))


def array_figures(wave, expected, report):
    check_count(len(wave["sweep"]), expected, "sweep points")
    levels = array_thresholds(wave)
    report("dnl_max_lsb", dnl_max(levels))
    for k, level in enumerate(levels, start=1):
        report(f"threshold_{k:02d}_ua", level)
    report("threshold_error_max_lsb", threshold_error_max(levels))


def random_figures(wave, expected, report):
    sample_edges, codes = read_codes(wave)
    inputs = held_inputs(wave, sample_edges)
    check_count(len(inputs), expected)
    report("conversions", len(inputs))
    report("code_errors", code_errors(inputs, codes))


def default_file(path, name):
    """The file given, or name in the run folder that signoff passes as $SIGNOFF_DIR."""
    if path is not None:
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no FILE given and SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def emit(name, value):
    text = str(value) if isinstance(value, int) else f"{value:.4f}"
    print(f"{name} = {text}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="rhiqcol conversion figures from a wrdata file")
    parser.add_argument("bench", choices=("ramp", "sine", "random", "array"))
    parser.add_argument("file", nargs="?", help="wrdata file, default $SIGNOFF_DIR/<bench>.txt")
    parser.add_argument("--expect", type=int, required=True,
                        help="number of conversions, or of sweep points for array")
    args = parser.parse_args(argv)

    try:
        path = default_file(args.file, f"{args.bench}.txt")
        if args.bench == "array":
            array_figures(parse_file(path, ARRAY_COLUMNS, "i-sweep"), args.expect, emit)
        else:
            figures = {"ramp": ramp_figures, "sine": sine_figures, "random": random_figures}[args.bench]
            figures(parse_file(path), args.expect, emit)
    except MeasureError as error:
        print(f"rhiqcol_measure: {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
