#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results.py  results table of a sign-off run for the README
# ------------------------------------------------------------------------------
"""Prints the README's results table from the values that `signoff run` left in
build/signoff/NAME/spec/values.csv, with each row's limits from the
configuration. The margin is the distance from the worst figure to the nearer
limit, so a negative margin is a miss. The netlist column says whether the
row's runs held the integrator core as drawn and extracted: the kit marks a
device read from layout with pre_layout=0."""

import argparse
import csv
import glob
import os
import sys
import tomllib

CORNERS = ("typical", "slow_cold", "fast_hot")


class ResultsError(Exception):
    pass


def limits(config):
    """{row: (min, max, unit, stretch)} of a configuration and the files it includes."""
    rows = {}
    pending = [config]
    while pending:
        path = pending.pop()
        if not os.path.isfile(path):
            raise ResultsError(f"no configuration {path}")
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else list(include)
        for row in data.get("spec", []):
            rows[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""), row.get("stretch", False),
                                 row.get("figure", ""))
    return rows


def values(path):
    """{row: [(where, value, netlist)]} from a values.csv."""
    if not os.path.isfile(path):
        raise ResultsError(f"no values file {path}")
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} lacks the columns row, where, value and netlist")
        for record in reader:
            if record["value"] == "":
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise ResultsError(f"{path}: {record['value']!r} is not a number") from None
            table.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    return table


CORE = "integrator_core"


def core_label(folder, bench):
    """How the runs of a bench held the integrator core: "extracted core",
    "schematic" (core from its netlist, or no core in the bench at all).
    A bench with no run netlist, or whose runs differ, is an error."""
    paths = sorted(glob.glob(os.path.join(folder, "spec", bench, "*", "cells.spice")))
    if not paths:
        raise ResultsError(f"no run netlist of bench {bench} under {folder}")
    labels = set()
    for path in paths:
        inside, drawn = False, False
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if not words:
                    continue
                if words[0].lower() == ".subckt":
                    inside = len(words) > 1 and words[1] == CORE
                elif words[0].lower() == ".ends":
                    inside = False
                elif inside and "pre_layout=0" in words:
                    drawn = True
        labels.add("extracted core" if drawn else "schematic")
    if len(labels) > 1:
        raise ResultsError(f"the runs of bench {bench} differ in their core: {', '.join(sorted(labels))}")
    return labels.pop()


def margin(value, low, high):
    """Distance to the nearer limit, negative outside."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    if not distances:
        raise ResultsError("a row with no limit")
    return min(distances)


def limit_text(low, high, unit):
    if low is not None and low == high:
        return f"exactly {low:g} {unit}".strip()
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    return (f"at least {low:g} {unit}" if low is not None else f"at most {high:g} {unit}").strip()


def table(config, folder):
    rows = limits(config)
    found = values(os.path.join(folder, "spec", "values.csv"))
    lines = ["| Row | Limit | typical | slow_cold | fast_hot | Worst at | Margin | Netlist |",
             "|---|---|---|---|---|---|---|---|"]
    for name, (low, high, unit, stretch, figure) in rows.items():
        if name not in found:
            continue
        entries = found[name]
        worst = min(entries, key=lambda entry: margin(entry[1], low, high))
        cells = []
        for corner in CORNERS:
            at = [value for where, value, _ in entries if where.split(",")[0].split(" ")[0] == corner]
            cells.append(f"{min(at, key=lambda value: margin(value, low, high)):.4g}" if at else "")
        label = f"`{name}` (stretch)" if stretch else f"`{name}`"
        if "." not in figure:
            raise ResultsError(f"row {name} names no bench in its figure")
        netlists = core_label(folder, figure.split(".")[0])
        distance = margin(worst[1], low, high)
        if unit == "" and distance == 0:
            shown = "met"
        else:
            shown = f"{distance:.4g}" if distance >= 0 else f"missed by {-distance:.4g}"
        lines.append(f"| {label} | {limit_text(low, high, unit)} | " + " | ".join(cells)
                     + f" | {worst[0]} | {shown} | {netlists} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("folder", help="the run's folder, build/signoff/NAME")
    options = parser.parse_args(arguments)
    try:
        print(table(options.config, options.folder))
    except ResultsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
