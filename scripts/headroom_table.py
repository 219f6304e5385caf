#!/usr/bin/env python3
"""Headroom table for doc/headroom.rst from the headroom bench's run logs.

Usage: headroom_table.py LABEL=RUN_LOG ...   (in the order the rows are wanted)
Each log holds the bench's figures twice, at 0 uA and then at 32 uA column current.
"""
import re
import sys

FIGURES = [
    ("vdd_minus_x_mv", "VDD - x (mV)", "{:.0f}"),
    ("m1_gate_v", "M1 gate (V)", "{:.3f}"),
    ("x_minus_d_v", "x - d (V)", "{:.3f}"),
    ("d_v", "d (V)", "{:.3f}"),
    ("in_min_v", "in[k] lowest (V)", "{:.3f}"),
    ("in_max_v", "in[k] highest (V)", "{:.3f}"),
    ("dac_units_vsd_v", "DAC units VSD (V)", "{:.3f}"),
    ("dac_master_vsd_v", "DAC master VSD (V)", "{:.3f}"),
    ("col_v", "col (V)", "{:.3f}"),
    ("master_ua", "master (uA)", "{:.3f}"),
    ("master_offset_ua", "master - I_B - I_col (uA)", "{:.3f}"),
    ("m1_vsd_minus_vdsat_v", "M1 VSD - VDSAT (V)", "{:.3f}"),
]
CURRENTS_UA = (0, 32)
LINE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")


class TableError(Exception):
    pass


def read_log(path):
    """{name: [value at 0 uA, value at 32 uA]} from one run log."""
    values = {}
    with open(path) as log:
        for line in log:
            match = LINE.match(line.strip())
            if match and match.group(1) in dict((f[0], f) for f in FIGURES):
                try:
                    number = float(match.group(2))
                except ValueError:
                    raise TableError(f"{path}: '{line.strip()}' is not a number")
                values.setdefault(match.group(1), []).append(number)
    for name, _, _ in FIGURES:
        if len(values.get(name, [])) != len(CURRENTS_UA):
            raise TableError(f"{path}: {name} printed {len(values.get(name, []))} times, "
                             f"expected {len(CURRENTS_UA)}")
    return values


def table(runs):
    head = ["Condition", "I_col (uA)"] + [title for _, title, _ in FIGURES]
    rows = []
    for label, values in runs:
        for i, current in enumerate(CURRENTS_UA):
            rows.append([label if i == 0 else "", str(current)]
                        + [form.format(values[name][i]) for name, _, form in FIGURES])
    widths = [max(len(row[c]) for row in rows + [head]) for c in range(len(head))]
    rule = "  ".join("=" * w for w in widths)
    out = [rule, "  ".join(h.ljust(w) for h, w in zip(head, widths)), rule]
    out += ["  ".join(cell.ljust(w) for cell, w in zip(row, widths)).rstrip() for row in rows]
    out.append(rule)
    return "\n".join(out) + "\n"


def main(argv):
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    runs = []
    try:
        for item in argv:
            if "=" not in item:
                raise TableError(f"'{item}' is not LABEL=RUN_LOG")
            label, path = item.split("=", 1)
            runs.append((label, read_log(path)))
    except (OSError, TableError) as error:
        print(f"headroom_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
