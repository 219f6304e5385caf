#!/usr/bin/env python3
import argparse
import math
import os
import sys

COLUMNS = ("time", "clk", "t", "mon")
CLOCK_SWING_MIN_V = 0.5
RAIL_LOW = 0.2
RAIL_HIGH = 0.8
READ_AT_PERIOD = 0.45  # t is read this far into the cycle, before the clock falls


class TripError(Exception):
    pass


# PARSING
def parse_file(path):
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise TripError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise TripError(f"{path}: empty file")

    header = lines[0].split()
    if len(header) != len(COLUMNS) or header[0] != "time":
        raise TripError(f"{path}: bad header line: {lines[0].strip()}")

    wave = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise TripError(f"{path}: line {number} has {len(fields)} values, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TripError(f"{path}: line {number} is not numeric: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise TripError(f"{path}: line {number} holds a non-finite value")
        if wave["time"] and values[0] < wave["time"][-1]:
            raise TripError(f"{path}: time goes backwards at line {number}")
        for name, value in zip(COLUMNS, values):
            wave[name].append(value)
    if len(wave["time"]) < 2:
        raise TripError(f"{path}: fewer than 2 data rows")
    return wave


def interpolate(times, values, t):
    if not times[0] <= t <= times[-1]:
        raise TripError(f"time {t:.4e} s is outside the file")
    for i in range(1, len(times)):
        if times[i] >= t:
            t0, t1 = times[i - 1], times[i]
            if t1 == t0:
                return values[i]
            return values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0)
    return values[-1]


def rising_edges(times, clk, level):
    found = []
    for i in range(1, len(times)):
        if clk[i - 1] < level <= clk[i]:
            t0, t1 = times[i - 1], times[i]
            found.append(t0 + (t1 - t0) * (level - clk[i - 1]) / (clk[i] - clk[i - 1]))
    return found


# DECISIONS
def decisions(wave):
    low, high = min(wave["clk"]), max(wave["clk"])
    swing = high - low
    if swing < CLOCK_SWING_MIN_V:
        raise TripError(f"clock swings only {swing:.3f} V")
    times = wave["time"]
    edges = rising_edges(times, wave["clk"], low + 0.5 * swing)
    if len(edges) < 3:
        raise TripError(f"found {len(edges)} rising clock edges, need at least 3")
    period = sorted(b - a for a, b in zip(edges, edges[1:]))[len(edges) // 2 - 1]

    inputs, bits = [], []
    for edge in edges:
        read_at = edge + READ_AT_PERIOD * period
        if read_at > times[-1]:
            break
        level = (interpolate(times, wave["t"], read_at) - low) / swing
        inputs.append(interpolate(times, wave["mon"], edge))
        if level <= RAIL_LOW:
            bits.append(0)
        elif level >= RAIL_HIGH:
            bits.append(1)
        else:
            bits.append(None)
    return inputs, bits


def trip_point(inputs, bits, skip=0):
    """Midpoint between the last input decided low and the first decided high.

    A conversion still undecided at the read instant (None) is allowed only between
    those two, where the input sits on the trip point itself.
    """
    inputs, bits = inputs[skip:], bits[skip:]
    if 1 not in bits or 0 not in bits:
        raise TripError("the ramp never crosses the trip point: decisions are all "
                        f"{bits[0] if bits else 'missing'}")
    if any(b > a for a, b in zip(inputs, inputs[1:])) and any(b < a for a, b in zip(inputs, inputs[1:])):
        raise TripError("the input is not monotonic")
    rising = inputs[-1] > inputs[0]
    order = bits if rising else bits[::-1]
    values = inputs if rising else inputs[::-1]
    first_high = order.index(1)
    last_low = len(order) - 1 - order[::-1].index(0)
    if last_low > first_high:
        raise TripError(f"decisions are not monotonic: low at {values[last_low]:.4f}, "
                        f"high at {values[first_high]:.4f}")
    undecided = [n for n, bit in enumerate(order) if bit is None]
    if any(not last_low < n < first_high for n in undecided):
        raise TripError(f"t is between the rails away from the trip point, at {len(undecided)} conversions")
    return 0.5 * (values[last_low] + values[first_high]), len(undecided)


def main(argv=None):
    parser = argparse.ArgumentParser(description="trip point of one comparator from a slow ramp")
    parser.add_argument("file", nargs="?", help="wrdata file, default $SIGNOFF_DIR/comparator_trip.txt")
    parser.add_argument("--threshold", type=float, required=True, help="ideal threshold in uA")
    parser.add_argument("--skip", type=int, default=0, help="warm-up conversions left out")
    args = parser.parse_args(argv)

    try:
        path = args.file
        if path is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise TripError("no FILE given and SIGNOFF_DIR is not set")
            path = os.path.join(folder, "comparator_trip.txt")
        inputs, bits = decisions(parse_file(path))
        trip, undecided = trip_point(inputs, bits, args.skip)
    except TripError as error:
        print(f"trip_point: {error}", file=sys.stderr)
        return 1
    print(f"trip_ua = {trip:.4f}")
    print(f"offset_ua = {trip - args.threshold:.4f}")
    print(f"undecided = {undecided}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
