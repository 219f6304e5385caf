#!/usr/bin/env python3
"""Plots a ramp run's transfer curve and DNL into small PNGs."""
import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import rhiqcol_measure as measure


def draw_transfer(axes, inputs, codes, label):
    axes.step(inputs, codes, where="post", color="tab:blue", label=label)
    ideal = [measure.ideal_code(x) for x in inputs]
    axes.step(inputs, ideal, where="post", color="0.6", linestyle="--", label="ideal")
    axes.set_xlabel("column current (uA)")
    axes.set_ylabel("code")
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3)


def draw_dnl(axes, dnl):
    axes.bar(range(1, len(dnl) + 1), dnl, color="tab:orange")
    axes.axhline(0.5, color="0.5", linewidth=0.8)
    axes.axhline(-0.5, color="0.5", linewidth=0.8)
    axes.set_ylim(-0.6, 0.6)
    axes.set_xlabel("step k (threshold k to k+1)")
    axes.set_ylabel("DNL (LSB)")
    axes.grid(alpha=0.3)


def main(argv):
    parser = argparse.ArgumentParser(description="transfer curve and DNL of a ramp run")
    parser.add_argument("ramp", help="ramp.txt written by benches/ramp.sp")
    parser.add_argument("output", help="PNG of both, or of the transfer curve alone with --dnl")
    parser.add_argument("--dnl", metavar="PNG", help="write the DNL to its own PNG")
    parser.add_argument("--label", default="simulated", help="legend of the simulated curve")
    args = parser.parse_args(argv[1:])

    try:
        wave = measure.parse_file(args.ramp)
        inputs, codes = measure.conversions(wave)
        levels = measure.thresholds(inputs, codes)
        dnl = measure.dnl(levels)
    except measure.MeasureError as error:
        print(f"plot_ramp: {error}", file=sys.stderr)
        return 1

    if args.dnl is None:
        figure, (transfer, steps) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
        draw_transfer(transfer, inputs, codes, args.label)
        draw_dnl(steps, dnl)
        figure.tight_layout()
        figure.savefig(args.output)
        return 0

    figure, transfer = plt.subplots(figsize=(5, 3.4), dpi=100)
    draw_transfer(transfer, inputs, codes, args.label)
    figure.tight_layout()
    figure.savefig(args.output)

    figure, steps = plt.subplots(figsize=(5, 2.6), dpi=100)
    draw_dnl(steps, dnl)
    figure.tight_layout()
    figure.savefig(args.dnl)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
