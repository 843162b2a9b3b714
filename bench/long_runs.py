#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# long_runs.py  figures of the long searches and datasheet runs
# ------------------------------------------------------------------------------
"""Post step of the benches in datasheet/datasheet.toml. Prints "name = value"
figures from the vectors that each deck wrote into its run folder. A missing
column, a short record or an absent event is an error (exit status 1)."""

import argparse
import math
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
# Held-value error against current
# ------------------------------------------------------------------------------

def held_sweep(table, cdl, per_level=3):
    """Held-value error of the last conversion at each current, as held() judges one."""
    times = measure.scale(table)
    gate = measure.column(table, "f1gn")
    openings = measure.crossings(times, gate, max(gate) / 2, "fall")
    current = measure.column(table, "icell")
    levels = {}
    for index in range(len(openings)):
        try:
            figures = measure.held(table, cdl, index)
        except MeasureError:
            if index == len(openings) - 1:
                break
            raise
        level = measure.value_at(times, current, openings[index] + 100e-9)
        levels.setdefault(round(level * 1e9), []).append(figures["error_mv"])
    short = [level for level, errors in levels.items() if len(errors) < per_level]
    if short or len(levels) < 2:
        raise MeasureError(f"{len(levels)} current levels, those of {short} nA with fewer than {per_level} conversions")
    figures = {}
    for level, errors in sorted(levels.items()):
        figures[f"error_{level}na_mv"] = errors[-1]
    return figures


# ------------------------------------------------------------------------------
# Transfer error once the cell has settled
# ------------------------------------------------------------------------------

RS, RCT = 1e3, 10e6                 # the Randles cell of the benches
SETTLE_SPAN = 8                     # conversions between the two errors that show settling


def window(table, index):
    """(F1 opening, F2b opening, next F1 opening) of conversion index, from the gate nodes."""
    times = measure.scale(table)
    gate = measure.column(table, "f1gn")
    openings = measure.crossings(times, gate, max(gate) / 2, "fall")
    if len(openings) < 2:
        raise MeasureError(f"{len(openings)} openings of F1; a period needs two")
    index = index % (len(openings) - 1)
    start, following = openings[index], openings[index + 1]
    stop = measure.first(measure.crossings(times, measure.column(table, "f2bgn"), max(gate) / 2, "fall", start),
                         "opening of F2b")
    if not start < stop < following:
        raise MeasureError("F2b does not open inside the period")
    return start, stop, following


def settled(table, wiring=0.0, cdl=None):
    """Error of every range-1 conversion against vref - I*T/C, in % of full scale.

    error_pct_fs is the last conversion's, and drift_pct_fs its change over the
    last SETTLE_SPAN conversions. we_step_mv is the electrode's step as F1
    opens (the integration's early ramp, extrapolated to the opening, less we
    just before it) and we_drift_mv its rise over the integration, both in the
    last whole period. With cdl given, dl_share_pct_fs is the held value's
    share of the charge that the double layer took over the integration."""
    times = measure.scale(table)
    integrating = measure.capacitance(table, "ic1", "c1") + measure.capacitance(table, "ic2", "c2") + wiring
    errors = []
    for fall in measure.edges_of(table, "hold_valid", "fall"):
        sample = fall - measure.SETTLE
        if measure.range_at(table, sample) != 1:
            raise MeasureError(f"a hold at {sample:.4g} s is not on range 1")
        current = measure.value_at(times, measure.column(table, "icell"), sample)
        ideal = measure.VREF - current * RANGE_CYCLES[0] * CYCLE / integrating
        errors.append(100 * (measure.value_at(times, measure.column(table, "hold"), sample) - ideal)
                      / measure.FULL_SCALE)
    if len(errors) <= SETTLE_SPAN:
        raise MeasureError(f"{len(errors)} conversions; settling is judged over {SETTLE_SPAN}")

    start, stop, _ = window(table, -1)
    electrode = [we - ref for we, ref in zip(measure.column(table, "we"), measure.column(table, "ref"))]
    before = measure.value_at(times, electrode, start - measure.SETTLE)
    early = measure.ramp_value(times, electrode, start, start + measure.FIT_NEAR, start + measure.FIT_FAR)
    late = measure.ramp_value(times, electrode, stop, stop - measure.FIT_FAR, stop - measure.FIT_NEAR)
    figures = {"error_pct_fs": errors[-1], "drift_pct_fs": errors[-1] - errors[-1 - SETTLE_SPAN],
               "conversions": len(errors), "cint_pf": integrating * 1e12,
               "we_step_mv": (early - before) * 1e3, "we_drift_mv": (late - early) * 1e3}
    if cdl is not None:
        layer = [dl - ref for dl, ref in zip(measure.column(table, "dl"), measure.column(table, "ref"))]
        taken = cdl * (measure.value_at(times, layer, stop) - measure.value_at(times, layer, start))
        taken += measure.average(times, layer, start, stop) * (stop - start) / RCT
        figures["dl_share_pct_fs"] = 100 * taken / integrating / measure.FULL_SCALE
    return figures


def periodic_layer(times, drive, cdl, rs=RS, rct=RCT):
    """Double-layer voltage in periodic steady state when we follows drive.

    Cdl dv/dt = (drive - v)/Rs - v/Rct, solved exactly for a drive that is
    linear between samples, over one period that repeats. A constant cell
    current only shifts v by a constant, so it is left out."""
    if len(times) != len(drive) or len(times) < 2:
        raise MeasureError("the drive needs two samples or more, one for each time")
    tau = rs * cdl
    leak = 1 / (1 / tau + 1 / (rct * cdl))
    gain = leak / tau

    def sweep(start):
        values = [start]
        for (t0, u0), (t1, u1) in zip(zip(times, drive), zip(times[1:], drive[1:])):
            step = t1 - t0
            slope = (u1 - u0) / step if step > 0 else 0.0
            decay = math.exp(-step / leak)
            forced0 = gain * (u0 - slope * leak)
            forced1 = gain * (u1 - slope * leak)
            values.append(forced1 + (values[-1] - forced0) * decay)
        return values

    free = sweep(0.0)
    decay = math.exp(-(times[-1] - times[0]) / leak)
    return sweep(free[-1] / (1 - decay))


def layer_parts(table, cdl, wiring=0.0, index=-1):
    """Split the double layer's share of the held error by the electrode's motion.

    One whole period of we - vref, from one F1 opening to the next, is taken
    as the drive of the cell's own linear network, and split into three parts
    that add up to it: the step as F1 opens (held through the integration),
    the drift over the integration (the OTA's finite DC gain), and the
    excursion from F2b's opening to the next F1 opening (F1's charge sharing as
    it closes, and the reset phases). The level just before F1 opens is the
    reference of all three. Each part's charge into the double layer over the
    integration, in periodic steady state, is given as its share of the held
    value in % of full scale. replay_pct_fs is their sum, and direct_pct_fs the
    same from the whole drive, which the cell's own voltage in the run must
    match (dl_share_pct_fs of settled())."""
    times = measure.scale(table)
    integrating = measure.capacitance(table, "ic1", "c1") + measure.capacitance(table, "ic2", "c2") + wiring
    start, stop, following = window(table, index)
    electrode = [we - ref for we, ref in zip(measure.column(table, "we"), measure.column(table, "ref"))]
    before = measure.value_at(times, electrode, start - measure.SETTLE)
    early = measure.ramp_value(times, electrode, start, start + measure.FIT_NEAR, start + measure.FIT_FAR)

    grid = [start] + [time for time in times if start < time < following] + [following]
    drive = [measure.value_at(times, electrode, time) - before for time in grid]
    integrating_phase = [start <= time < stop for time in grid]
    parts = {
        "step": [early - before if inside else 0.0 for inside in integrating_phase],
        "drift": [value - (early - before) if inside else 0.0 for value, inside in zip(drive, integrating_phase)],
        "reset": [0.0 if inside else value for value, inside in zip(drive, integrating_phase)],
    }

    def share(values):
        layer = periodic_layer(grid, values, cdl)
        at_start = measure.value_at(grid, layer, start)
        at_stop = measure.value_at(grid, layer, stop)
        leak = measure.average(grid, layer, start, stop) * (stop - start) / RCT
        return 100 * (cdl * (at_stop - at_start) + leak) / integrating / measure.FULL_SCALE

    figures = {f"part_{name}_pct_fs": share(values) for name, values in parts.items()}
    figures["replay_pct_fs"] = sum(figures.values())
    figures["direct_pct_fs"] = share(drive)
    return figures


# ------------------------------------------------------------------------------
# Power by block
# ------------------------------------------------------------------------------

def block_power(table, skip=2, count=4):
    """Mean power of each metered supply port and of the whole channel, over the
    power deck's window. The rest of the vdda power (the bias input) is what
    the metered ports do not account for."""
    times = measure.scale(table)
    starts = measure.edges_of(table, "f1n", "rise")
    if len(starts) < skip + count + 1:
        raise MeasureError(f"{len(starts)} conversions; {skip + count + 1} integrate starts are needed")
    begin, end = starts[skip], starts[skip + count]
    ports = [name for name in table if name.startswith(("vdda_", "vddd_"))]
    if not ports:
        raise MeasureError("no metered supply port in the record")
    figures = {}
    for port in ports:
        supply = measure.column(table, port.split("_")[0])
        drawn = [volts * amperes for volts, amperes in zip(supply, measure.column(table, port))]
        figures[f"{port}_uw"] = measure.average(times, drawn, begin, end) * 1e6
    total = measure.power(table, skip, count)["total_uw"]
    analog = [-volts * amperes for volts, amperes in zip(measure.column(table, "vdda"), measure.column(table, "i(vdda)"))]
    metered_analog = sum(value for name, value in figures.items() if name.startswith("vdda_"))
    figures["bias_input_uw"] = measure.average(times, analog, begin, end) * 1e6 - metered_analog
    figures["total_uw"] = total
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

FILES = {"cost": "search_cost.txt", "search": "search_long.txt", "held": "held_sweep.txt",
         "transfer": "transfer_settled.txt", "power": "power_blocks.txt"}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(FILES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--cdl", type=float, help="double-layer capacitance of the deck's cell, none if left out")
    options = parser.parse_args(arguments)
    netlist = os.path.join(options.folder, "cells.spice")
    try:
        table = measure.read_table(os.path.join(options.folder, FILES[options.bench]))
        if options.bench == "held":
            figures = held_sweep(table, options.cdl if options.cdl is not None else 1e-9)
        elif options.bench == "transfer":
            wiring = measure.plate_wiring(netlist)
            figures = settled(table, wiring, options.cdl)
            if options.cdl is not None:
                figures.update(layer_parts(table, options.cdl, wiring))
        else:
            figures = {"cost": cost, "search": search_end, "power": block_power}[options.bench](table)
        figures.update(measure.reset_state(table))
    except MeasureError as error:
        print(f"error: {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
