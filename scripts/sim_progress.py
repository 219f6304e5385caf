#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import time

CLOCK_TICKS = os.sysconf("SC_CLK_TCK")


def process_table(proc="/proc"):
    """{pid: (parent pid, name, CPU seconds)} of every process that can be read."""
    table = {}
    for entry in os.listdir(proc):
        if not entry.isdigit():
            continue
        try:
            with open(os.path.join(proc, entry, "stat")) as stat:
                text = stat.read()
        except OSError:
            continue

        # the name may hold spaces and parentheses, so split after its last ')'
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        table[int(entry)] = (int(fields[1]), name, (int(fields[11]) + int(fields[12])) / CLOCK_TICKS)
    return table


def simulator_seconds(root, table, name="ngspice"):
    """CPU seconds of the named processes below root, or None while there are none."""
    children = {}
    for pid, (parent, _, _) in table.items():
        children.setdefault(parent, []).append(pid)

    total = None
    pending = [root]
    while pending:
        for child in children.get(pending.pop(), []):
            pending.append(child)
            if table[child][1] == name:
                total = (total or 0.0) + table[child][2]
    return total


def report(label, elapsed, seconds):
    line = f"{label}: {elapsed / 60:.0f} min elapsed"
    if seconds is None:
        return line + ", ngspice not running yet"
    return line + f", ngspice at {seconds / 60:.1f} CPU-min"


def main():
    parser = argparse.ArgumentParser(description="Runs a command and prints its elapsed time "
                                     "and ngspice's CPU time while it is alive.")
    parser.add_argument("--label", required=True)
    parser.add_argument("--every", type=float, default=60, help="seconds between lines")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args()
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command given")

    start = time.monotonic()
    child = subprocess.Popen(command)
    try:
        while True:
            try:
                return child.wait(timeout=args.every)
            except subprocess.TimeoutExpired:
                seconds = simulator_seconds(child.pid, process_table())
                print(report(args.label, time.monotonic() - start, seconds), flush=True)
    except KeyboardInterrupt:
        # the terminal's interrupt reaches the child too; wait so that make sees it end
        child.wait()
        return 130


if __name__ == "__main__":
    sys.exit(main())
