#!/usr/bin/env python3
"""Clock-to-output delay of d[3:0] in a ramp run, from the clock pin's rising edge."""
import argparse
import sys

import rhiqcol_measure as measure


def bit_edges(times, values, level):
    found = []
    for i in range(1, len(times)):
        a, b = values[i - 1], values[i]
        if (a < level <= b) or (a >= level > b):
            found.append(times[i - 1] + (times[i] - times[i - 1]) * (level - a) / (b - a))
    return found


def output_delays(wave):
    """Delay of every d[3:0] transition after the last rising clock edge before it, in s."""
    low, swing = measure.logic_level(wave)
    if swing < measure.CLOCK_SWING_MIN_V:
        raise measure.MeasureError(f"clock swings only {swing:.3f} V")
    level = low + 0.5 * swing
    times = wave["time"]
    rising = measure.edges(times, wave["clk"], level)
    if len(rising) < 2:
        raise measure.MeasureError(f"found {len(rising)} rising clock edges, need at least 2")
    period = measure.median([b - a for a, b in zip(rising, rising[1:])])

    delays = []
    for name in measure.BITS:
        for t in bit_edges(times, wave[name], level):
            before = [edge for edge in rising if edge <= t]
            if not before:
                raise measure.MeasureError(f"{name} changes at {t * 1e9:.3f} ns with no clock edge before it")
            delay = t - before[-1]
            if delay >= period:
                raise measure.MeasureError(
                    f"{name} changes at {t * 1e9:.3f} ns, {delay * 1e9:.3f} ns after the last rising clock edge")
            delays.append(delay)
    if not delays:
        raise measure.MeasureError("d[3:0] never changes")
    return delays, period


def main(argv=None):
    parser = argparse.ArgumentParser(description="clock-to-output delay of d[3:0] in a ramp run")
    parser.add_argument("ramp", help="ramp.txt written by benches/ramp.sp")
    args = parser.parse_args(argv)
    try:
        delays, period = output_delays(measure.parse_file(args.ramp))
    except measure.MeasureError as error:
        print(f"output_timing: {error}", file=sys.stderr)
        return 1
    measure.emit("transitions", len(delays))
    measure.emit("period_ns", period * 1e9)
    measure.emit("clock_to_output_min_ns", min(delays) * 1e9)
    measure.emit("clock_to_output_max_ns", max(delays) * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
