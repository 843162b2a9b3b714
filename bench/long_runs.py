#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# long_runs.py  figures of the long searches and datasheet runs
# ------------------------------------------------------------------------------
"""Post step of the benches in datasheet/datasheet.toml. Prints "name = value"
figures from the vectors that each deck wrote into its run folder. A missing
column, a short record or an absent event is an error (exit status 1)."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import CYCLE, RANGE_CYCLES, MeasureError  # noqa: E402


# ------------------------------------------------------------------------------
# Cost in time points
# ------------------------------------------------------------------------------

def integrations(table):
    """(start, stop, range) of every whole integrate phase, F1 open while f1n is high.

    The range follows from the phase's length in clock cycles, so that a
    strapped or searched run needs no range code at that moment."""
    times = measure.scale(table)
    rises = measure.edges_of(table, "f1n", "rise")
    falls = measure.edges_of(table, "f1n", "fall")
    found = []
    for start in rises:
        stop = next((time for time in falls if time > start), None)
        if stop is None:
            break
        cycles = (stop - start) / CYCLE
        nearest = min(range(4), key=lambda index: abs(RANGE_CYCLES[index] - cycles))
        if abs(RANGE_CYCLES[nearest] - cycles) > 0.5:
            raise MeasureError(f"an integrate phase of {cycles:.2f} cycles at {start:.4g} s matches no range")
        found.append((start, stop, nearest + 1))
    if not found:
        raise MeasureError(f"no whole integrate phase in the record ({times[0]:.4g} to {times[-1]:.4g} s)")
    return found


def points_between(times, start, stop):
    return sum(1 for time in times if start <= time < stop)


def cost(table):
    """Accepted time points a microsecond of each range's integration, and the
    points of each conversion outside its integration (isolate to reconnect).
    An integration still open at the end of the record is counted apart,
    because its range cannot be told from its length."""
    times = measure.scale(table)
    phases = integrations(table)
    figures = {"points": len(times), "simulated_us": (times[-1] - times[0]) * 1e6}
    seen = {}
    for index, (start, stop, number) in enumerate(phases):
        inside = points_between(times, start, stop)
        following = phases[index + 1][0] if index + 1 < len(phases) else None
        outside = points_between(times, stop, following) if following is not None else None
        seen.setdefault(number, []).append((inside, (stop - start) * 1e6, outside))
    last = measure.edges_of(table, "f1n", "rise")[-1]
    if last > phases[-1][1] and times[-1] > last:
        figures["open_points_per_us"] = points_between(times, last, times[-1] + 1) / ((times[-1] - last) * 1e6)
        figures["open_us"] = (times[-1] - last) * 1e6
    for number, entries in sorted(seen.items()):
        inside = sum(entry[0] for entry in entries)
        length = sum(entry[1] for entry in entries)
        figures[f"r{number}_points_per_us"] = inside / length
        gaps = [entry[2] for entry in entries if entry[2] is not None]
        if gaps:
            figures[f"r{number}_gap_points"] = sum(gaps) / len(gaps)
    return figures


# ------------------------------------------------------------------------------
# Range search
# ------------------------------------------------------------------------------

def search_end(table):
    """Range on which the search ends, read two cycles after search_done first rises,
    with the run's cost in time points."""
    done = measure.first(measure.edges_of(table, "search_done", "rise"), "end of the search")
    figures = {"range": measure.range_at(table, done + 2 * CYCLE), "done_us": done * 1e6}
    figures.update(cost(table))
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

FILES = {"cost": "search_cost.txt", "search": "search_long.txt"}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(FILES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(arguments)
    try:
        table = measure.read_table(os.path.join(options.folder, FILES[options.bench]))
        figures = {"cost": cost, "search": search_end}[options.bench](table)
        figures.update(measure.reset_state(table))
    except MeasureError as error:
        print(f"error: {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
