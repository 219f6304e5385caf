#!/usr/bin/env python3
import argparse
import sys

import rhiqcol_measure as measure

COLUMNS = ("time", "clk", "t", "mon")
CLOCK_SWING_MIN_V = 0.5
RAIL_LOW = 0.2
RAIL_HIGH = 0.8
READ_AT_PERIOD = 0.45  # t is read this far into the cycle, before the clock falls


class TripError(Exception):
    pass


# DECISIONS
def decisions(wave):
    low, high = min(wave["clk"]), max(wave["clk"])
    swing = high - low
    if swing < CLOCK_SWING_MIN_V:
        raise TripError(f"clock swings only {swing:.3f} V")
    times = wave["time"]
    edges = measure.edges(times, wave["clk"], low + 0.5 * swing)
    if len(edges) < 3:
        raise TripError(f"found {len(edges)} rising clock edges, need at least 3")
    period = sorted(b - a for a, b in zip(edges, edges[1:]))[len(edges) // 2 - 1]

    inputs, bits = [], []
    for edge in edges:
        read_at = edge + READ_AT_PERIOD * period
        if read_at > times[-1]:
            break
        level = (measure.interpolate(times, wave["t"], read_at) - low) / swing
        inputs.append(measure.interpolate(times, wave["mon"], edge))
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
        path = measure.default_file(args.file, "comparator_trip.txt")
        inputs, bits = decisions(measure.parse_file(path, COLUMNS))
        trip, undecided = trip_point(inputs, bits, args.skip)
    except (TripError, measure.MeasureError) as error:
        print(f"trip_point: {error}", file=sys.stderr)
        return 1
    print(f"trip_ua = {trip:.4f}")
    print(f"offset_ua = {trip - args.threshold:.4f}")
    print(f"undecided = {undecided}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
