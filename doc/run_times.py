#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_times.py  run time of each bench in a sign-off run folder
# ------------------------------------------------------------------------------
"""Prints the README's table of run times from a `signoff run` folder
(build/signoff/NAME). A run is a folder spec/BENCH/RUN that holds a run.log or
a command.log. Its time runs from its oldest file (the netlist and deck,
written as the run starts) to its newest (the log or the post step's output,
written as it ends), by modification time. Benches are listed by their sum of
runs, the longest first."""

import argparse
import os
import sys


class RunTimeError(Exception):
    pass


def run_seconds(folder):
    """Seconds from the oldest to the newest regular file in a run folder."""
    times = [os.lstat(os.path.join(folder, name)).st_mtime for name in os.listdir(folder)
             if os.path.isfile(os.path.join(folder, name)) and not os.path.islink(os.path.join(folder, name))]
    if len(times) < 2:
        raise RunTimeError(f"run folder {folder} holds fewer than two files")
    return max(times) - min(times)


def bench_times(root):
    """{bench: [seconds of each run]} under root/spec."""
    spec = os.path.join(root, "spec")
    if not os.path.isdir(spec):
        raise RunTimeError(f"no spec folder under {root}")
    benches = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for run in sorted(os.listdir(path)):
            folder = os.path.join(path, run)
            if not os.path.isdir(folder):
                continue
            if not any(os.path.isfile(os.path.join(folder, log)) for log in ("run.log", "command.log")):
                raise RunTimeError(f"run folder {folder} has no run.log or command.log")
            benches.setdefault(bench, []).append(run_seconds(folder))
    if not benches:
        raise RunTimeError(f"no runs under {spec}")
    return benches


def table(root):
    benches = bench_times(root)
    lines = ["| Bench | Runs | Longest run (min) | Sum of runs (min) |", "|---|---|---|---|"]
    for bench in sorted(benches, key=lambda name: -sum(benches[name])):
        runs = benches[bench]
        lines.append(f"| `{bench}` | {len(runs)} | {max(runs) / 60:.1f} | {sum(runs) / 60:.1f} |")
    total = sum(sum(runs) for runs in benches.values())
    lines.append(f"| all | {sum(len(runs) for runs in benches.values())} | | {total / 60:.1f} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run's folder, build/signoff/NAME")
    options = parser.parse_args(arguments)
    try:
        print(table(options.folder))
    except RunTimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
