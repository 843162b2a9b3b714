#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure_cv.py  figures of the voltammetry and overload benches
# ------------------------------------------------------------------------------
"""Post step of the cv, cv_scan, cv_overrange and overload benches. It reads the deck's
wrdata record and prints the figures as "name = value". A missing column, a
short record or an absent event ends with exit status 1, never a zero."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import (CYCLE, FULL_SCALE, RANGE_CYCLES, SETTLE, VREF, MeasureError,  # noqa: E402
                     average, capacitance, case_windows, column, crossings, edges_of, first,
                     plate_wiring, range_at, read_table, reset_state, scale, value_at)

C_ADC = 0.5e-12                     # the ADC's load on hold, whose plate the decks step
RCT = 10e6                          # the Randles cell's charge-transfer resistance
RS = 1e3                            # the Randles cell's solution resistance
C1_PLATES = ({"out", "we"},)
C2_PLATES = ({"hold", "x"}, {"hold", "xb"})
C2B_PLATES = ({"hold", "xb"},)
LEVEL_TOLERANCE = 1e-3              # a current level holds within this share of its value
PLATE_STEP = 0.5                    # each step of the ADC load's far plate, V
STEP_SETTLE = 100e-9                # hold read this long after the ADC plate's step
CASE_RESET = 8e-6                   # each over-range case starts with a reset this long


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------

def conversions(table):
    """Every conversion as (start, stop, sample).

    The window runs from F1's opening (its NMOS gate through half the
    supply) to F2's opening, and the held value is sampled just before
    hold_valid falls. A conversion whose hold the record does not reach
    before F1 opens again (one cut short by a reset) is left out."""
    times = scale(table)
    f1, f2 = column(table, "f1gn"), column(table, "f2gn")
    supply = max(f1)
    starts = crossings(times, f1, supply / 2, "fall")
    found = []
    for start, following in zip(starts, starts[1:] + [math.inf]):
        stops = crossings(times, f2, supply / 2, "fall", start)
        ends = edges_of(table, "hold_valid", "fall", stops[0]) if stops else []
        if not ends or ends[0] > following:
            continue
        found.append((start, stops[0], ends[0] - SETTLE))
    if not found:
        raise MeasureError("no whole conversion in the record")
    return found


def faradaic_charge(table, start, stop, rct=RCT):
    """Charge that the faradaic branch delivers over [start, stop]: the source's, less Rct's."""
    times = scale(table)
    leak = [(dl - ref) / rct for dl, ref in zip(column(table, "dl"), column(table, "ref"))]
    return (average(times, column(table, "icell"), start, stop)
            - average(times, leak, start, stop)) * (stop - start)


def electrode_charge(table, start, stop, rs=RS):
    """Charge that the electrode passes to the channel over [start, stop], the current through Rs."""
    times = scale(table)
    flow = [(dl - we) / rs for dl, we in zip(column(table, "dl"), column(table, "we"))]
    return average(times, flow, start, stop) * (stop - start)


def status(table, name, time):
    return value_at(scale(table), column(table, name), time) > max(column(table, "vddd")) / 2


# ------------------------------------------------------------------------------
# Zero of the offset-binary hold
# ------------------------------------------------------------------------------

def hold_capacitance(table, c_adc=C_ADC):
    """Whole capacitance on hold while it is isolated, from steps of the ADC load's far plate.

    The deck steps the plate by 0.5 V at a time, and each step moves hold by
    c_adc*dV/C. It must fall where F3 holds x on
    vref and F4 is open, from 20 ns before it until hold is read after it.
    The hold's capacitance is not linear, so a deck may step once at each
    end of C2b's shift, one step without the shift and one with it, and the
    mean of the two then serves the shift as a whole (the trapezoid rule).
    A deck that steps once, with the shift, uses that one."""
    times, plate = scale(table), column(table, "adc")
    logic = max(column(table, "vddd")) / 2
    steps = []
    level = PLATE_STEP / 2
    while level < max(plate):
        steps += crossings(times, plate, level, "rise")
        level += PLATE_STEP
    steps.sort()
    if not 1 <= len(steps) <= 2:
        raise MeasureError(f"{len(steps)} steps of the ADC plate, the deck gives one or two")

    def steady(name, high, start, stop):
        values = [value for time, value in zip(times, column(table, name)) if start <= time <= stop]
        return bool(values) and all((value > logic) == high for value in values)

    found = {}
    for step in steps:
        before, after = step - 20e-9, step + STEP_SETTLE
        if not (steady("f3n", False, before, after) and steady("f4n", True, before, after)):
            raise MeasureError(f"the ADC plate steps at {step:.4g} s, where hold is not isolated with x on vref")
        shifted = steady("f6", True, before, after)
        if not shifted and not steady("f6", False, before, after):
            raise MeasureError(f"F6 switches during the ADC plate's step at {step:.4g} s")
        if shifted in found:
            raise MeasureError("two steps of the ADC plate on the same side of the shift")
        rise = value_at(times, plate, after) - value_at(times, plate, before)
        moved = value_at(times, column(table, "hold"), after) - value_at(times, column(table, "hold"), before)
        if not moved > 0 or not rise > 0:
            raise MeasureError(f"hold moved {moved * 1e3:.3f} mV for a plate step of {rise:.3f} V")
        found[shifted] = c_adc * rise / moved
    if True not in found:
        raise MeasureError("no step of the ADC plate with C2b shifted")
    return sum(found.values()) / len(found)


def capacitors(table, netlist):
    """C1 + C2 and C2b of the corner: the spare pair's capacitors with the plate wiring of the netlist."""
    return {
        "cint": capacitance(table, "ic1", "c1") + capacitance(table, "ic2", "c2")
        + plate_wiring(netlist, plates=C1_PLATES) + plate_wiring(netlist, plates=C2_PLATES),
        "c2b": capacitance(table, "ic2b", "c2") + plate_wiring(netlist, plates=C2B_PLATES),
    }


def zero(vref, c2b, c_hold):
    """Held value at zero current: vref less the shift of C2b's plate from vref to vssa."""
    if not 0 < c2b < c_hold:
        raise MeasureError(f"C2b {c2b:.4g} F against {c_hold:.4g} F on hold is not plausible")
    return vref * (1 - c2b / c_hold)


def ideal_holds(table, netlist):
    """Each conversion with its held value, its ideal and the corner's capacitances.

    The ideal of a CV conversion is the zero less the faradaic charge of its
    window over C1 + C2, and that of a normal conversion vref less it."""
    caps = capacitors(table, netlist)
    c_hold = hold_capacitance(table)
    times = scale(table)
    rows = []
    for start, stop, sample in conversions(table):
        vref = value_at(times, column(table, "vref"), sample)
        reference = zero(vref, caps["c2b"], c_hold)
        charge = faradaic_charge(table, start, stop)
        cv = status(table, "cv", sample)
        rows.append({
            "start": start, "stop": stop, "sample": sample,
            "held": value_at(times, column(table, "hold"), sample),
            "ideal": (reference if cv else vref) - charge / caps["cint"],
            "zero": reference,
            "current": charge / (stop - start),
            "cv": cv,
            "overrange": status(table, "overrange", sample),
        })
    return rows, caps, c_hold


# ------------------------------------------------------------------------------
# Voltammetry benches
# ------------------------------------------------------------------------------

def levels(rows):
    """Runs of conversions at one current, in order, as lists of rows."""
    runs = []
    for row in rows:
        if runs and math.isclose(runs[-1][-1]["current"], row["current"], rel_tol=LEVEL_TOLERANCE,
                                 abs_tol=1e-10):
            runs[-1].append(row)
        else:
            runs.append([row])
    return runs


def cv_steps(table, netlist, judged=2):
    """Zero, transfer and change-of-mode figures of the cv deck.

    The deck converts in normal mode, then in CV mode at zero current, at +1/2
    and at -1/2 of the half scale, each level for at least three
    conversions, and the third of each is judged. A fourth CV level, at a
    positive current, leads into normal mode again at that current. The
    first conversion after each change of mode is judged against its own
    ideal, and the double layer's peak |v(dl) - vref| is taken from the end
    of the integration before each change to the hold after it."""
    rows, caps, c_hold = ideal_holds(table, netlist)
    modes = [row["cv"] for row in rows]
    if True not in modes:
        raise MeasureError("no CV conversion in the record")
    first_cv = modes.index(True)
    last_cv = len(modes) - 1 - modes[::-1].index(True)
    if first_cv == 0 or last_cv == len(rows) - 1:
        raise MeasureError("the record needs a normal conversion before CV mode and one after it")
    if not all(modes[first_cv:last_cv + 1]):
        raise MeasureError("CV mode is left and taken again inside the record")
    runs = levels(rows[first_cv:last_cv + 1])
    if len(runs) != 4:
        raise MeasureError(f"{len(runs)} current levels in CV mode, the deck gives four")
    judged_rows = []
    for run in runs[:3]:
        if len(run) <= judged:
            raise MeasureError(f"a level has {len(run)} conversions, the judged one is number {judged + 1}")
        judged_rows.append(run[judged])
    nil, positive, negative = judged_rows
    if not (abs(nil["current"]) < 1e-9 and positive["current"] > 0 > negative["current"]
            and runs[3][0]["current"] > 0):
        raise MeasureError("the levels are not zero, positive, negative and positive in that order")
    if any(row["overrange"] for row in judged_rows):
        raise MeasureError("a judged conversion is flagged over-range")

    # changes of mode, each at a current held across it
    changes = []
    for before, after in ((rows[first_cv - 1], rows[first_cv]), (rows[last_cv], rows[last_cv + 1])):
        if not math.isclose(before["current"], after["current"], rel_tol=LEVEL_TOLERANCE, abs_tol=1e-10):
            raise MeasureError("the current changes with the mode; the deck holds it across each change")
        if after["overrange"]:
            raise MeasureError("the first conversion after a change of mode is flagged over-range")
        changes.append((before, after))
    change_errors = [(after["held"] - after["ideal"]) / FULL_SCALE * 100 for _, after in changes]
    times = scale(table)
    layer = [abs(dl - ref) for dl, ref in zip(column(table, "dl"), column(table, "ref"))]
    change_layer = max(value for time, value in zip(times, layer)
                       for before, after in changes if before["stop"] <= time <= after["sample"])

    errors = [(row["held"] - row["ideal"]) / FULL_SCALE * 100 for row in (positive, negative)]
    return {
        "zero_error_mv": (nil["held"] - nil["zero"]) * 1e3,
        "zero_v": nil["zero"],
        "transfer_pos_pct_fs": errors[0],
        "transfer_neg_pct_fs": errors[1],
        "transfer_pct_fs": max(abs(error) for error in errors),
        "mode_change_into_pct_fs": change_errors[0],
        "mode_change_out_pct_fs": change_errors[1],
        "mode_change_pct_fs": max(abs(error) for error in change_errors),
        "mode_change_dl_mv": change_layer * 1e3,
        "cint_pf": caps["cint"] * 1e12,
        "c2b_pf": caps["c2b"] * 1e12,
        "chold_pf": c_hold * 1e12,
    }


def cv_overrange(table, netlist=None, cases=4):
    """Over-range cases in CV mode, each from the release of a reset.

    Every conversion of every case must be flagged as a CV conversion over
    range, and the double layer's peak |v(dl) - vref| is taken over the
    cases with the 8 us reset that leads each one. The lowest hold is
    printed, because an over-ranged conversion must not be shifted below
    vssa."""
    times = scale(table)
    rows = conversions(table)
    layer = [abs(dl - ref) for dl, ref in zip(column(table, "dl"), column(table, "ref"))]
    missed, peaks, lowest = 0, [], []
    for start, end in case_windows(table, cases):
        inside = [sample for first_edge, _, sample in rows if start < first_edge < end]
        if not inside:
            raise MeasureError(f"no conversion in the over-range case from {start:.4g} s")
        missed += sum(not (status(table, "overrange", sample) and status(table, "cv", sample))
                      for sample in inside)
        peaks.append(max(value for time, value in zip(times, layer) if start - CASE_RESET <= time <= end))
        lowest.append(min(value for time, value in zip(times, column(table, "hold")) if start <= time <= end))
    return {
        "missed": missed,
        "dl_peak_mv": max(peaks) * 1e3,
        "hold_min_v": min(lowest),
    }


def cv_scan(table, netlist, lead=2):
    """Scan figures: the worst held value against its ideal, and the INL against the end-point line.

    The scan is compressed into microseconds, so the double layer's own
    potential, which follows I*(Rs + 1/gm), moves fast enough to take
    Cdl*(Rs + 1/gm)*dI/dt from each window, about 70 mV at the steepest
    conversion with 1 nF. That charge never reaches the channel, and at a
    real scan rate it is a million times smaller. The ideal of a scan
    conversion is therefore the zero less the charge that the electrode
    passed through Rs in its window over C1 + C2. The worst error against the
    source's charge is printed beside it. The first lead conversions bring
    the double layer into the scan and are not judged. The end points of the
    INL are the scan's conversions of least and most charge."""
    rows, caps, c_hold = ideal_holds(table, netlist)
    scan = rows[lead:]
    if len(scan) < 10:
        raise MeasureError(f"{len(scan)} conversions in the scan; at least ten are needed")
    if not all(row["cv"] and not row["overrange"] for row in scan):
        raise MeasureError("a scan conversion is not a CV conversion, or is flagged over-range")
    for row in scan:
        row["source_ideal"] = row["ideal"]
        row["ideal"] = row["zero"] - electrode_charge(table, row["start"], row["stop"]) / caps["cint"]
    errors = [(row["held"] - row["ideal"]) / FULL_SCALE * 100 for row in scan]
    worst = max(range(len(scan)), key=lambda index: abs(errors[index]))
    source = max(((row["held"] - row["source_ideal"]) / FULL_SCALE * 100 for row in scan), key=abs)

    low, high = min(scan, key=lambda row: row["ideal"]), max(scan, key=lambda row: row["ideal"])
    slope = (high["held"] - low["held"]) / (high["ideal"] - low["ideal"])
    bow = [row["held"] - low["held"] - slope * (row["ideal"] - low["ideal"]) for row in scan]
    half_scale = min(scan[0]["zero"] - (VREF - FULL_SCALE), VREF - scan[0]["zero"])
    reach = [(row["zero"] - row["ideal"]) / half_scale for row in scan]
    return {
        "scan_pct_fs": abs(errors[worst]),
        "scan_signed_pct_fs": errors[worst],
        "scan_worst_current_ua": scan[worst]["current"] * 1e6,
        "scan_source_pct_fs": source,
        "inl_pct_fs": max(abs(value) for value in bow) / FULL_SCALE * 100,
        "inl_reach_low_hs": min(reach),
        "inl_reach_high_hs": max(reach),
        "inl_reach_hs": min(-min(reach), max(reach)),
        "conversions": len(scan),
        "cint_pf": caps["cint"] * 1e12,
        "c2b_pf": caps["c2b"] * 1e12,
        "chold_pf": c_hold * 1e12,
    }


# ------------------------------------------------------------------------------
# Overload bench
# ------------------------------------------------------------------------------

def overload(table, netlist):
    """A lasting overload on range 1, then a small reversed current in a search.

    First case: range 1 strapped, an overload current from the release of
    reset until the deck drops it to an in-range current. Every conversion
    that starts under the overload must be flagged, and the first one that
    starts after the drop is judged against vref - Q/C, Q its window's
    charge. Second case: the search at a small reversed current, which must
    end with search_done and reversed set; both are read at the first hold
    after search_done rises, with the range."""
    times = scale(table)
    (first_start, first_end), (second_start, second_end) = case_windows(table, 2)
    current = column(table, "icell")
    inside = [value for time, value in zip(times, current) if first_start <= time <= first_end]
    drop = first([time for time in crossings(times, current, (max(inside) + min(inside)) / 2, "fall")
                  if first_start < time < first_end], "drop of the overload current")
    integrating = capacitance(table, "ic1", "c1") + capacitance(table, "ic2", "c2") \
        + plate_wiring(netlist, plates=C1_PLATES) + plate_wiring(netlist, plates=C2_PLATES)

    rows = [row for row in conversions(table) if first_start < row[0] < first_end]
    under = [row for row in rows if row[0] < drop]
    after = [row for row in rows if row[0] > drop]
    if not under or not after:
        raise MeasureError(f"{len(under)} conversions under the overload and {len(after)} after it")
    missed = sum(not status(table, "overrange", sample) for _, _, sample in under)
    start, stop, sample = after[0]
    if status(table, "overrange", sample) or range_at(table, sample) != 1:
        raise MeasureError("the first conversion after the overload is flagged, or not on range 1")
    ideal = VREF - faradaic_charge(table, start, stop) / integrating
    error = (value_at(times, column(table, "hold"), sample) - ideal) / FULL_SCALE * 100

    ended = [time for time in edges_of(table, "search_done", "rise") if second_start < time < second_end]
    done = first(ended, "end of the reversed search")
    hold = first([fall - SETTLE for fall in edges_of(table, "hold_valid", "fall", done) if fall < second_end],
                 "hold after the reversed search ended")
    flags = int(status(table, "search_done", hold)) + int(status(table, "reversed", hold))
    return {
        "range1_conversions": len(under),
        "range1_missed": missed,
        "range1_recovery_pct_fs": abs(error),
        "range1_recovery_signed_pct_fs": error,
        "reversed_small_flags": flags,
        "reversed_small_range": range_at(table, hold),
        "reversed_small_done_us": (done - second_start) * 1e6,
        "cint_pf": integrating * 1e12,
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["cv", "cv_scan", "cv_overrange", "overload"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(arguments)
    netlist = os.path.join(options.folder, "cells.spice")
    try:
        table = read_table(os.path.join(options.folder, f"{options.bench}.txt"))
        figures = {"cv": cv_steps, "cv_scan": cv_scan, "cv_overrange": cv_overrange,
                   "overload": overload}[options.bench](table, netlist)
        figures.update(reset_state(table))
    except MeasureError as error:
        print(f"error: {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
