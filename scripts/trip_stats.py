#!/usr/bin/env python3
import argparse
import math
import re
import sys

import rhiqcol_measure as measure

OFFSET = re.compile(r"^(offset_ua) = (\S+)$")


class StatsError(Exception):
    pass


def read_offset(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise StatsError(f"cannot read {path}: {error.strerror}")
    return float(measure.read_figures(text, OFFSET, ("offset_ua",), path)["offset_ua"])


def mean_sigma(values):
    if len(values) < 2:
        raise StatsError(f"need at least 2 samples, got {len(values)}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def main(argv=None):
    parser = argparse.ArgumentParser(description="mean and sigma of the comparator offset over mismatch samples")
    parser.add_argument("logs", nargs="+", help="post.log of each sample")
    args = parser.parse_args(argv)
    try:
        values = [read_offset(path) for path in args.logs]
        mean, sigma = mean_sigma(values)
    except (StatsError, measure.MeasureError) as error:
        print(f"trip_stats: {error}", file=sys.stderr)
        return 1
    print(f"samples = {len(values)}")
    print(f"offset_mean_ua = {mean:.4f}")
    print(f"offset_sigma_ua = {sigma:.4f}")
    print(f"offset_min_ua = {min(values):.4f}")
    print(f"offset_max_ua = {max(values):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
