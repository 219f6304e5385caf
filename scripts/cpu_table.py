#!/usr/bin/env python3
"""CPU time of each bench at each corner, from a log of timed ngspice runs.

Each line of the log is "USER SYSTEM WALL COMMAND... :: FOLDER", as GNU time writes it with
-f "%U %S %e %C :: $PWD" around every ngspice call (scripts/timing/ngspice). The folder
names the bench and the corner or sample, as signoff lays out its runs.
"""
import argparse
import re
import sys
from collections import defaultdict

LINE = re.compile(r"^\s*(\d+(?:\.\d+)?)\s+(\d+(?:\.\d+)?)\s+(\d+(?:\.\d+)?)\s+(.*?)\s+::\s+(\S+)\s*$")
# GNU time's own line before the figures of a run that failed
STATUS = re.compile(r"^(Command exited with non-zero status \d+|Command terminated by signal \d+)\s*$")
# .../<config>.<sim|run>.../spec/<bench>/<corner or sample>[/...], or a fault's copy
RUN = re.compile(r"/spec/([^/]+)/([^/]+)")


OUTSIDE = "outside a bench"


class TableError(Exception):
    pass


def read_log(lines):
    """(bench, run, cpu seconds) for every ngspice call."""
    runs = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or STATUS.match(line):
            continue
        match = LINE.match(line)
        if not match:
            raise TableError(f"line {number} is not a timed run: {line.strip()[:80]}")
        user, system, _, _, folder = match.groups()
        where = RUN.search(folder)
        if where:
            bench, run = where.groups()
        else:
            # signoff's own calls (operating-point checks, set-up) run outside a bench folder
            bench, run = OUTSIDE, folder
        if "/faults/" in folder or "fault" in folder.split("/spec/")[0].rsplit("/", 1)[-1]:
            bench = f"{bench} (fault)"
        runs.append((bench, run, float(user) + float(system)))
    if not runs:
        raise TableError("the log holds no runs")
    return runs


def table(runs):
    by_bench = defaultdict(list)
    for bench, run, seconds in runs:
        by_bench[bench].append((run, seconds))
    total = sum(seconds for _, _, seconds in runs)
    rows = []
    for bench, items in sorted(by_bench.items(), key=lambda item: -sum(s for _, s in item[1])):
        minutes = sum(s for _, s in items) / 60
        if bench == OUTSIDE:
            detail = f"{len(items)} calls"
        else:
            # literal, since a run name such as ss_n40C_1v71_temp_-40 reads as a link in rst
            detail = ", ".join(f"``{run}`` {seconds / 60:.1f}" for run, seconds in sorted(items))
        rows.append((bench, len(items), minutes, detail))
    return rows, total / 60


def rst(rows, total):
    out = [".. list-table::", "   :header-rows: 1", "   :widths: 14 6 8 72", "",
           "   * - Bench", "     - Runs", "     - CPU min", "     - Each run (CPU min)"]
    for bench, count, minutes, detail in rows:
        out += [f"   * - {bench}", f"     - {count}", f"     - {minutes:.1f}", f"     - {detail}"]
    out += ["   * - total", f"     - {sum(r[1] for r in rows)}", f"     - {total:.1f}", "     -"]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log")
    args = parser.parse_args(argv)
    try:
        with open(args.log) as handle:
            rows, total = table(read_log(handle.read().splitlines()))
    except (OSError, TableError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(rst(rows, total))
    return 0


if __name__ == "__main__":
    sys.exit(main())
