#!/usr/bin/env python3
"""Draws the test-mode sequence of a testmode run as a timing diagram (whole and zoomed)."""
import argparse
import importlib.util
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import rhiqcol_measure as measure

BENCH = Path(__file__).resolve().parent.parent / "benches" / "testmode.py"
DRIVE_COLUMNS = ("time", "start") + tuple(f"dac{bit}" for bit in range(6, -1, -1))
ZOOM_ENTRIES = 2  # entries of the table shown in the zoom
ROW_HEIGHT = 0.7


def load_bench():
    spec = importlib.util.spec_from_file_location("testmode_bench", BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def digital(values, level):
    return [1 if value >= level else 0 for value in values]


def dac_code(drive, level):
    code = [0] * len(drive["time"])
    for bit in range(7):
        for i, value in enumerate(drive[f"dac{bit}"]):
            if value >= level:
                code[i] += 1 << bit
    return code


# ROWS
def draw_bit(axes, times, bits, row, color="black"):
    axes.step(times, [row + ROW_HEIGHT * bit for bit in bits], where="post", color=color, linewidth=0.9)


def draw_bus(axes, times, codes, row, top):
    axes.step(times, [row + ROW_HEIGHT * code / top for code in codes], where="post",
              color="tab:blue", linewidth=0.9)


def label_codes(axes, times, codes, row):
    """Names the code of every stretch that holds for over a tenth of the window."""
    width = times[-1] - times[0]
    begin = 0
    for i in range(1, len(codes) + 1):
        if i == len(codes) or codes[i] != codes[begin]:
            if times[i - 1] - times[begin] > 0.1 * width:
                axes.text(0.5 * (times[begin] + times[i - 1]), row + 0.12 + ROW_HEIGHT * (codes[begin] > 0),
                          f"code {codes[begin]}", fontsize=7, ha="center")
            begin = i


def draw_rows(axes, rows, times, scale, span):
    first, last = span
    keep = [i for i, t in enumerate(times) if first <= t <= last]
    window = [times[i] * scale for i in keep]
    names = []
    for row, (name, values, kind) in enumerate(reversed(rows)):
        part = [values[i] for i in keep]
        if kind == "bus":
            draw_bus(axes, window, part, row, max(max(values), 1))
            label_codes(axes, window, part, row)
        else:
            draw_bit(axes, window, part, row, "0.4" if name == "clk" else "black")
        names.append(name)
    axes.set_yticks([row + ROW_HEIGHT / 2 for row in range(len(names))])
    axes.set_yticklabels(names)
    axes.set_ylim(-0.3, len(names))
    axes.set_xlim(first * scale, last * scale)
    for side in ("top", "right", "left"):
        axes.spines[side].set_visible(False)
    axes.tick_params(axis="y", length=0)


def main(argv):
    parser = argparse.ArgumentParser(description="timing diagram of a testmode run")
    parser.add_argument("folder", help="run folder holding testmode.txt and testmode_drive.txt")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args(argv[1:])
    folder = Path(args.folder)

    bench = load_bench()
    try:
        wave = measure.parse_file(str(folder / "testmode.txt"), bench.WAVE_NAMES)
        drive = measure.parse_file(str(folder / "testmode_drive.txt"), DRIVE_COLUMNS)
        if drive["time"] != wave["time"]:
            raise measure.MeasureError("testmode.txt and testmode_drive.txt have different time points")
        low, swing = measure.logic_level(wave)
        vdd = low + swing
        codes = bench.decode_tdo(wave, vdd)
        level = 0.5 * vdd
        edges = bench.clock_edges(wave, vdd)
        start_rise = bench.crossings(drive["time"], drive["start"], level, True)
        done_rise = bench.crossings(wave["time"], wave["done"], level, True)
        test_fall = bench.crossings(wave["time"], wave["test"], level, False)
        if not start_rise or not done_rise or not test_fall:
            raise measure.MeasureError("start, done or test does not switch in the run")
    except (measure.MeasureError, bench.BenchError) as error:
        print(f"plot_testmode: {error}", file=sys.stderr)
        return 1

    times = wave["time"]
    rows = [("start", digital(drive["start"], level), "bit"),
            ("test", digital(wave["test"], level), "bit"),
            ("dac[6:0]", dac_code(drive, level), "bus"),
            ("tdo", digital(wave["tdo"], level), "bit"),
            ("done", digital(wave["done"], level), "bit")]
    period = measure.median([b - a for a, b in zip(edges, edges[1:])])
    done_edge = max(i for i, edge in enumerate(edges) if edge < done_rise[0])
    first_bit = done_edge - bench.LEVELS * bench.WIDTH
    entry_edge = min(i for i, edge in enumerate(edges) if edge > start_rise[0])

    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(8, 6.2), dpi=90,
                                         gridspec_kw={"height_ratios": [5, 6]})

    # WHOLE SEQUENCE
    draw_rows(whole, rows, times, 1e6, (times[0], times[-1]))
    whole.set_xlabel("time (us)")
    marks = [(edges[entry_edge], "entry", "center"), (edges[entry_edge + 16], "sweep", "center"),
             (edges[first_bit], "shift", "center"), (done_rise[0], "done ", "right"),
             (test_fall[-1], " exit", "left")]
    for t, name, align in marks:
        whole.axvline(t * 1e6, color="tab:red", linewidth=0.6, linestyle=":")
        whole.text(t * 1e6, len(rows) - 0.05, name, fontsize=7, color="tab:red", ha=align, va="bottom")

    # FIRST SHIFTED ENTRIES
    span = (edges[first_bit] - 6 * period, edges[first_bit] + (ZOOM_ENTRIES * bench.WIDTH + 2) * period)
    zoom_rows = [("clk", digital(wave["clk"], level), "bit")] + rows
    draw_rows(zoom, zoom_rows, times, 1e9, span)
    zoom.set_xlabel("time (ns)")
    tdo_row = 2
    for entry in range(ZOOM_ENTRIES):
        begin = edges[first_bit + entry * bench.WIDTH]
        end = edges[first_bit + (entry + 1) * bench.WIDTH]
        zoom.axvline(begin * 1e9, color="tab:red", linewidth=0.6, linestyle=":")
        zoom.text(0.5 * (begin + end) * 1e9, tdo_row + ROW_HEIGHT + 0.12,
                  f"threshold {entry + 1}: code {codes[entry]}, MSB first", fontsize=7, ha="center")
    zoom.axvline(edges[first_bit + ZOOM_ENTRIES * bench.WIDTH] * 1e9, color="tab:red", linewidth=0.6,
                 linestyle=":")
    zoom.text(edges[first_bit] * 1e9, len(zoom_rows) - 0.05, f"edge {first_bit - entry_edge}",
              fontsize=7, color="tab:red", ha="center", va="bottom")

    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
