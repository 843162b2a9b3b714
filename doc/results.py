#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results.py  results tables of sign-off runs for README and datasheet
# ------------------------------------------------------------------------------
"""Prints the README's results table from the values that `signoff run` left in
build/signoff/NAME/spec/values.csv, with each row's limits from the
configuration, or with --rst the datasheet's table of every row from one or
more such folders (signoff sim leaves the same files). The margin is the distance from the worst figure to the nearer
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
LOGIC_BENCHES = {"model": "model", "rtl": "logic", "flow": "logic"}   # labels of the command benches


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
        bench = figure.split(".")[0]
        netlists = LOGIC_BENCHES.get(bench) or core_label(folder, bench)
        distance = margin(worst[1], low, high)
        if unit == "" and distance == 0:
            shown = "met"
        else:
            shown = f"{distance:.4g}" if distance >= 0 else f"missed by {-distance:.4g}"
        lines.append(f"| {label} | {limit_text(low, high, unit)} | " + " | ".join(cells)
                     + f" | {worst[0]} | {shown} | {netlists} |")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Datasheet table
# ------------------------------------------------------------------------------

BEGIN, END = ".. results:begin", ".. results:end"     # markers of the default table


def pending_reasons(path):
    """{row: reason} of the spec rows in a pending list (NAME:spec:ROW reason)."""
    if not os.path.isfile(path):
        raise ResultsError(f"no pending list {path}")
    reasons = {}
    with open(path) as handle:
        for line in handle:
            words = line.split(None, 1)
            if not words:
                continue
            parts = words[0].split(":")
            if len(parts) == 3 and parts[1] == "spec":
                reasons[parts[2]] = words[1].strip() if len(words) > 1 else ""
    return reasons


def gathered(folders):
    """{row: [(where, value, folder)]} over several run folders. A row found in
    two folders is an error, so that no figure silently hides another."""
    table, source = {}, {}
    for folder in folders:
        for row, entries in values(os.path.join(folder, "spec", "values.csv")).items():
            if row in source:
                raise ResultsError(f"row {row} is in both {source[row]} and {folder}")
            source[row] = folder
            table[row] = [(where, value, folder) for where, value, _ in entries]
    return table


def figure_text(value, unit):
    return f"{value:.4g} {unit}".strip()


def rst_table(config, folders, pending_path):
    """The datasheet's list-table of every row, the included (locked) rows
    first: worst figure, limit, margin, where, netlist label and run folder.
    A row with no figure in the folders says so, and whether it is pending."""
    rows = limits(config)
    with open(config, "rb") as handle:
        own = {row["name"] for row in tomllib.load(handle).get("spec", [])}
    rows = {name: rows[name] for name in sorted(rows, key=lambda name: name in own)}
    found = gathered(folders)
    reasons = pending_reasons(pending_path)
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 22 15 12 12 15 12 12", "",
             "   * - Row", "     - Limit", "     - Figure", "     - Margin", "     - Worst at", "     - Netlist",
             "     - Run"]
    for name, (low, high, unit, stretch, figure) in rows.items():
        label = f"``{name}`` (stretch)" if stretch else f"``{name}``"
        if "." not in figure:
            raise ResultsError(f"row {name} names no bench in its figure")
        bench = figure.split(".")[0]
        if name not in found:
            note = "no figure, pending" if name in reasons else "no figure in these runs"
            lines += [f"   * - {label}", f"     - {limit_text(low, high, unit)}", "     -", "     -",
                      f"     - {note}", "     -", "     -"]
            continue
        entries = found[name]
        where, value, folder = min(entries, key=lambda entry: margin(entry[1], low, high))
        distance = margin(value, low, high)
        if unit == "" and distance == 0:
            shown = "met"
        else:
            shown = f"{distance:.4g}" if distance >= 0 else f"missed by {-distance:.4g}"
        netlist = LOGIC_BENCHES.get(bench) or core_label(folder, bench)
        lines += [f"   * - {label}", f"     - {limit_text(low, high, unit)}", f"     - {figure_text(value, unit)}",
                  f"     - {shown}", f"     - {where}", f"     - {netlist}", f"     - ``{folder}``"]
    return "\n".join(lines)


HELD_FIGURES = ("error_mv", "window_error_mv", "error_noreref_mv", "dl_charge_pc")


def post_figures(path, names):
    """{name: value} of the named figures in a post step's output."""
    if not os.path.isfile(path):
        raise ResultsError(f"no post-step output {path}")
    found = {}
    with open(path) as handle:
        for line in handle:
            words = line.split("=")
            if len(words) == 2 and words[0].strip() in names:
                try:
                    found[words[0].strip()] = float(words[1])
                except ValueError:
                    raise ResultsError(f"{path}: {line.strip()!r} is not a number") from None
    if missing := [name for name in names if name not in found]:
        raise ResultsError(f"{path} lacks {', '.join(missing)}")
    return found


def held_table(folders):
    """The datasheet's list-table of the held bench's figures at each corner
    that ran, from the one folder of those given that holds the held bench."""
    holding = [folder for folder in folders if os.path.isdir(os.path.join(folder, "spec", "held"))]
    if len(holding) != 1:
        raise ResultsError(f"{len(holding)} of the folders hold runs of the held bench; the table needs one")
    folder = holding[0]
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 16 21 21 21 21", "",
             "   * - Corner", "     - Error at the end of hold_valid (mV)",
             "     - Worst error inside hold_valid (mV)", "     - Error, not re-referenced (mV)",
             "     - Double-layer charge (pC)"]
    corners = [corner for corner in CORNERS if os.path.isdir(os.path.join(folder, "spec", "held", corner))]
    if not corners:
        raise ResultsError(f"no run of the held bench under {folder}")
    for corner in corners:
        figures = post_figures(os.path.join(folder, "spec", "held", corner, "post.log"), HELD_FIGURES)
        lines += [f"   * - {corner}"] + [f"     - {figures[name]:.2f}" if name != "dl_charge_pc"
                                         else f"     - {figures[name]:.3f}" for name in HELD_FIGURES]
    return "\n".join(lines)


def corner_table(config, folder, names):
    """A list-table of the named rows from one run folder: limit, the worst
    figure at each corner, the margin of the worst of them and the netlist
    label. A named row that the configuration lacks, or that has no figure in
    the folder, is an error."""
    rows = limits(config)
    found = values(os.path.join(folder, "spec", "values.csv"))
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 22 16 11 11 11 11 18", "",
             "   * - Row", "     - Limit"] + [f"     - {corner}" for corner in CORNERS] + ["     - Margin",
                                                                                     "     - Netlist"]
    for name in names:
        if name not in rows:
            raise ResultsError(f"the configuration has no row {name}")
        if name not in found:
            raise ResultsError(f"row {name} has no figure in {folder}")
        low, high, unit, stretch, figure = rows[name]
        entries = found[name]
        cells = []
        for corner in CORNERS:
            at = [value for where, value, _ in entries if where.split(",")[0].split(" ")[0] == corner]
            cells.append(f"{min(at, key=lambda value: margin(value, low, high)):.4g}" if at else "not run")
        distance = min(margin(value, low, high) for _, value, _ in entries)
        if unit == "" and distance == 0:
            shown = "met"
        else:
            shown = f"{distance:.4g}" if distance >= 0 else f"missed by {-distance:.4g}"
        bench = figure.split(".")[0]
        netlist = LOGIC_BENCHES.get(bench) or core_label(folder, bench)
        lines += [f"   * - ``{name}``", f"     - {limit_text(low, high, unit)}"] + [f"     - {cell}" for cell in cells]
        lines += [f"     - {shown}", f"     - {netlist}"]
    return "\n".join(lines)


def update(document, text, marker="results"):
    """Replace what lies between the results markers of a document."""
    begin, end = f".. {marker}:begin", f".. {marker}:end"
    if not os.path.isfile(document):
        raise ResultsError(f"no document {document}")
    with open(document) as handle:
        content = handle.read()
    if content.count(begin) != 1 or content.count(end) != 1 or content.index(begin) > content.index(end):
        raise ResultsError(f"{document} needs one {begin!r} line before one {end!r} line")
    head, rest = content.split(begin, 1)
    _, tail = rest.split(end, 1)
    with open(document, "w") as handle:
        handle.write(head + begin + "\n\n" + text + "\n\n" + end + tail)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("folder", nargs="+", help="the run's folder, build/signoff/NAME; for --rst one or more")
    parser.add_argument("--rst", action="store_true", help="the datasheet's list-table of every row")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--update", metavar="DOCUMENT", help="write the list-table between the results markers")
    parser.add_argument("--held", action="store_true",
                        help="the held bench's figures from one folder, between the held markers with --update")
    parser.add_argument("--corners", metavar="ROW,ROW", help="the named rows by corner, from one folder")
    parser.add_argument("--marker", default="results", help="the markers that --update writes between with --corners")
    options = parser.parse_args(arguments)
    try:
        if options.corners:
            if len(options.folder) != 1:
                raise ResultsError("the table by corner is printed from one run folder")
            text = corner_table(options.config, options.folder[0],
                                [name.strip() for name in options.corners.split(",") if name.strip()])
            if options.update:
                update(options.update, text, options.marker)
            else:
                print(text)
        elif options.held:
            text = held_table(options.folder)
            if options.update:
                update(options.update, text, "held")
            else:
                print(text)
        elif options.rst or options.update:
            text = rst_table(options.config, options.folder, options.pending)
            if options.update:
                update(options.update, text)
            else:
                print(text)
        else:
            if len(options.folder) != 1:
                raise ResultsError("the README's table is printed from one run folder")
            print(table(options.config, options.folder[0]))
    except ResultsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
