#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure.py  figures of the benches from their written waveforms
# ------------------------------------------------------------------------------
"""Each bench's deck writes its vectors with wrdata into its run folder, and
this script, run as the bench's post step, prints the bench's figures as
"name = value". Any missing column, short record or absent event is an error
(exit status 1), never a zero."""

import argparse
import math
import os
import sys

CYCLE = 250e-9                      # 4 MHz logic clock
RANGE_CYCLES = (8, 64, 512, 4096)   # integrate cycles of ranges 1 to 4
VREF = 1.65
FULL_SCALE = 1.0                    # volts below vref
SETTLE = 5e-9                       # a sample is taken this long before its edge
OVERLAP = 5e-3                      # trip decisions may disagree this close to the threshold
RESET_LIMIT = 20e-3                 # we from vref at the end of reset


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform tables
# ------------------------------------------------------------------------------

def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as {name: values}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path}: a column name is repeated")
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    scale = columns[names[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: {names[0]} does not ascend")
    return columns


def operating_point(path, name):
    """One value from a wrdata file written after an operating point: a header and one row."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != 2 or name not in lines[0] or len(lines[1]) != len(lines[0]):
        raise MeasureError(f"{path}: not a header with {name!r} and one row")
    try:
        value = float(lines[1][lines[0].index(name)])
    except ValueError:
        raise MeasureError(f"{path}: {name} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is not finite")
    return value


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name!r} among {', '.join(table)}")
    return table[name]


def scale(table):
    return next(iter(table.values()))


# ------------------------------------------------------------------------------
# Events and values
# ------------------------------------------------------------------------------

def crossings(times, values, level, edge, after=-math.inf):
    """Times at which values cross level upward (edge 'rise') or downward ('fall'), by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge {edge!r} is neither rise nor fall")
    sign = 1 if edge == "rise" else -1
    found = []
    for index in range(1, len(times)):
        before, now = sign * (values[index - 1] - level), sign * (values[index] - level)
        if before < 0 <= now:
            share = before / (before - now)
            time = times[index - 1] + share * (times[index] - times[index - 1])
            if time > after:
                found.append(time)
    return found


def first(events, what):
    if not events:
        raise MeasureError(f"no {what} in the record")
    return events[0]


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"time {time:.4g} s lies outside the record ({times[0]:.4g} to {times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (time - times[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def average(times, values, start, stop):
    """Time average over [start, stop], by the trapezoid rule."""
    if not stop > start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g} s")
    points = [(start, value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def half_swing(values):
    return (max(values) + min(values)) / 2


def edges_of(table, name, edge, after=-math.inf):
    values = column(table, name)
    return crossings(scale(table), values, half_swing(values), edge, after)


def reset_state(table):
    """we less vref at the end of reset (the first release of rst_n).

    A run that starts from a false state, for example with the cell current
    charging the double layer before the switches reach the reset state, shows
    here and fails."""
    times = scale(table)
    release = first(edges_of(table, "rst_n", "rise"), "release of reset")
    error = value_at(times, column(table, "we"), release - SETTLE) - value_at(times, column(table, "ref"), release - SETTLE)
    if abs(error) > RESET_LIMIT:
        raise MeasureError(f"false start: we is {error * 1e3:.1f} mV from vref at the end of reset "
                           f"(at most {RESET_LIMIT * 1e3:.0f} mV)")
    return {"reset_we_mv": error * 1e3}


# ------------------------------------------------------------------------------
# Integrator figures
# ------------------------------------------------------------------------------

def ramp_value(times, values, time, start, stop):
    """Value at time of the straight line fitted to values over [start, stop]."""
    inside = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(inside) < 3:
        raise MeasureError(f"{len(inside)} samples from {start:.4g} to {stop:.4g} s; a line needs three")
    count = len(inside)
    mean_t = sum(t for t, _ in inside) / count
    mean_v = sum(v for _, v in inside) / count
    spread = sum((t - mean_t) ** 2 for t, _ in inside)
    slope = sum((t - mean_t) * (v - mean_v) for t, v in inside) / spread
    return mean_v + slope * (time - mean_t)


FIT_NEAR, FIT_FAR = 20e-9, 80e-9    # ramp fitted this far from an edge
C2A_SHARE = 8 / 12                  # C2a's units of C2's twelve; C2b has the rest


def integration(table, judged):
    """Window, ideal and double-layer change of the judged conversion (0 is the first).

    The ideal window runs from F1's opening (its NMOS gate through half the
    supply) until F2's current stops (F2b's NMOS gate likewise). Over it the
    ideal is vref less the charge through C1 and C2 over their capacitance,
    which for equal capacitors is the mean change of their voltages, C2's
    being the unit-weighted mean of C2a's (hold to x) and C2b's (hold to xb),
    so that a lag of xb behind x through F5 counts. Each
    capacitor's voltage at either end of the window is read on its ramp,
    fitted from 20 to 80 ns inside the window, so that the edges' own charge
    (F1's injection, the first nanoseconds of C2's lag, F2b's injection)
    counts against the channel and not as signal."""
    times = scale(table)
    gate = column(table, "f1gn")
    supply = max(gate)
    opens = crossings(times, gate, supply / 2, "fall")
    if len(opens) <= judged:
        raise MeasureError(f"{len(opens)} openings of F1, the judged conversion is number {judged + 1}")
    start = opens[judged]
    stop = first(crossings(times, column(table, "f2bgn"), supply / 2, "fall", start), "opening of F2b")
    if stop - start < 2 * FIT_FAR:
        raise MeasureError(f"the integrate phase lasts {(stop - start) * 1e9:.0f} ns, too short for the ramp fits")
    reref = first(edges_of(table, "f3n", "fall", stop), "closing of F3")

    c1 = [out - we for out, we in zip(column(table, "out"), column(table, "we"))]
    c2a = [hold - x for hold, x in zip(column(table, "hold"), column(table, "x"))]
    c2b = [hold - xb for hold, xb in zip(column(table, "hold"), column(table, "xb"))]
    change = [ramp_value(times, across, stop, stop - FIT_FAR, stop - FIT_NEAR)
              - ramp_value(times, across, start, start + FIT_NEAR, start + FIT_FAR) for across in (c1, c2a, c2b)]
    ideal = VREF + (change[0] + C2A_SHARE * change[1] + (1 - C2A_SHARE) * change[2]) / 2
    layer = [dl - ref for dl, ref in zip(column(table, "dl"), column(table, "ref"))]
    return {
        "start": start,
        "stop": stop,
        "reref": reref,
        "ideal": ideal,
        "layer_change": value_at(times, layer, stop) - value_at(times, layer, start),
    }


def held(table, cdl, judged=2):
    """Held value against the ideal of the judged conversion, with the switch phases of phases.inc.

    The held value is taken at the end of re-reference cycle 3, and without
    re-referencing just before F3 closes. dl_charge_pc is the charge that the
    double layer took over the window."""
    window = integration(table, judged)
    times, hold = scale(table), column(table, "hold")
    release = first(edges_of(table, "f4n", "fall", window["reref"]), "closing of F4")
    valid = value_at(times, hold, release - CYCLE - SETTLE)
    unreferenced = value_at(times, hold, window["reref"] - SETTLE)
    return {
        "error_mv": (valid - window["ideal"]) * 1e3,
        "error_noreref_mv": (unreferenced - window["ideal"]) * 1e3,
        "dl_charge_pc": window["layer_change"] * cdl * 1e12,
        "held_v": valid,
        "ideal_v": window["ideal"],
    }


def held_window(table, cdl, judged=3):
    """Held value against the ideal of the judged conversion over its whole hold_valid, with the sequencer.

    hold_valid is the buffered status output, and its window runs between
    its crossings of half its swing. error_mv is the hold 5 ns before the
    window closes, rise_error_mv the hold as it opens, and window_error_mv
    the error of largest magnitude inside it, with its sign."""
    window = integration(table, judged)
    times, hold = scale(table), column(table, "hold")
    opened = first(edges_of(table, "hold_valid", "rise", window["stop"]), "rise of hold_valid after the integration")
    closed = first(edges_of(table, "hold_valid", "fall", opened), "fall of hold_valid")
    if opened < window["reref"]:
        raise MeasureError("hold_valid rises before F3 closes")
    inside = [value_at(times, hold, opened)]
    inside += [value for time, value in zip(times, hold) if opened < time < closed]
    inside.append(value_at(times, hold, closed))
    worst = max((value - window["ideal"] for value in inside), key=abs)
    valid = value_at(times, hold, closed - SETTLE)
    unreferenced = value_at(times, hold, window["reref"] - SETTLE)
    return {
        "error_mv": (valid - window["ideal"]) * 1e3,
        "error_noreref_mv": (unreferenced - window["ideal"]) * 1e3,
        "rise_error_mv": (inside[0] - window["ideal"]) * 1e3,
        "window_error_mv": worst * 1e3,
        "window_ns": (closed - opened) * 1e9,
        "dl_charge_pc": window["layer_change"] * cdl * 1e12,
        "held_v": valid,
        "ideal_v": window["ideal"],
    }


def conversions(table):
    """(current, held value) of every conversion, held at the end of re-reference cycle 3."""
    times, hold, current = scale(table), column(table, "hold"), column(table, "icell")
    found = []
    for release in edges_of(table, "f4n", "fall"):
        sample = release - CYCLE - SETTLE
        if sample > times[0]:
            found.append((value_at(times, current, sample), value_at(times, hold, sample)))
    return found


def inl(table, least=3):
    """Integral nonlinearity against the end-point line, over the last conversion of each current level."""
    levels = []
    for current, value in conversions(table):
        if levels and math.isclose(levels[-1][0], current, rel_tol=1e-3, abs_tol=1e-12):
            levels[-1] = (current, value, levels[-1][2] + 1)
        else:
            levels.append((current, value, 1))
    if len(levels) < 3:
        raise MeasureError(f"{len(levels)} current levels; the line needs its two ends and one point between")
    if short := [current for current, _, count in levels if count < least]:
        raise MeasureError(f"levels {short} have fewer than {least} conversions")
    (low_current, low_value, _), (high_current, high_value, _) = min(levels), max(levels)
    slope = (high_value - low_value) / (high_current - low_current)
    worst = max(abs(value - low_value - slope * (current - low_current)) for current, value, _ in levels)
    return {"inl_pct_fs": 100 * worst / FULL_SCALE, "gain_v_per_ua": slope * 1e-6}


def offset(table, judged=1):
    """Mean of we less vref over the judged conversion's integrate phase."""
    times = scale(table)
    opens = edges_of(table, "f1n", "rise")
    if len(opens) <= judged:
        raise MeasureError(f"{len(opens)} integrate phases, the judged one is number {judged + 1}")
    start = opens[judged]
    stop = first(edges_of(table, "f1n", "fall", start), "end of the integrate phase")
    difference = [we - ref for we, ref in zip(column(table, "we"), column(table, "ref"))]
    return {"we_mv": average(times, difference, start, stop) * 1e3}


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

TAPS = {(0, 0, 0): "thr", (0, 1, 1): "thr", (0, 0, 1): "low", (0, 1, 0): "high",
        (1, 0, 0): "thr", (1, 1, 1): "thr", (1, 0, 1): "cv_low", (1, 1, 0): "cv_high"}


def strobed(table):
    """Each strobe's tap, input and decision, with the time the decision took.

    The input and the tap word (sel2, sel1, sel0) are read at each strobe's
    rising edge, and the decision just before the strobe falls, where the logic
    samples it. A high decision means the input lies above the tap. The time is
    that of the decision's first crossing after the rising edge, where it
    changes, and None where it keeps its level up to the next strobe."""
    times = scale(table)
    rises = edges_of(table, "strobe", "rise")
    falls = edges_of(table, "strobe", "fall")
    inputs, decisions = column(table, "in"), column(table, "decision")
    words = column(table, "sel2"), column(table, "sel1"), column(table, "sel0")
    level = max(column(table, "vddd")) / 2
    changes = crossings(times, decisions, level, "rise") + crossings(times, decisions, level, "fall")
    found = []
    for rise, later in zip(rises, rises[1:] + [math.inf]):
        fall = next((time for time in falls if time > rise), None)
        if fall is None:
            break
        tap = TAPS[tuple(int(value_at(times, bit, rise) > level) for bit in words)]
        above = value_at(times, decisions, fall - SETTLE) > level
        delay = min((time - rise for time in changes if rise < time < later), default=None)
        found.append((tap, value_at(times, inputs, rise), above, delay))
    if not found:
        raise MeasureError("no complete strobe in the record")
    return found


def tap_points(table, names):
    """Trip points of the named taps less vref, in volts, and the worst decision time.

    Each tap's trip point lies midway between the highest input decided low and
    the lowest input decided high."""
    found = strobed(table)
    below = {name: [] for name in names}
    above = {name: [] for name in names}
    for tap, given, high, _ in found:
        if tap in names:
            (above if high else below)[tap].append(given)

    points = {}
    for tap in names:
        if not below[tap] or not above[tap]:
            raise MeasureError(f"the decision on the {tap} tap never changed over "
                               f"{len(below[tap]) + len(above[tap])} strobes")
        if max(below[tap]) > min(above[tap]) + OVERLAP:
            raise MeasureError(f"decisions on the {tap} tap overlap by "
                               f"{(max(below[tap]) - min(above[tap])) * 1e3:.1f} mV, so the output "
                               "does not follow the input's sign")
        points[tap] = (max(below[tap]) + min(above[tap])) / 2

    delays = [delay for _, _, _, delay in found if delay is not None]
    if not delays:
        raise MeasureError("the decision never changed after a strobe")
    reference = value_at(scale(table), column(table, "ref"), edges_of(table, "strobe", "rise")[0])
    points = {tap: point - reference for tap, point in points.items()}
    return points, {tap: (min(above[tap]) - max(below[tap])) for tap in names}, max(delays)


def trip(table):
    """Trip points of the thr, low and high taps from slow ramps of the input, in mV less vref."""
    points, brackets, delay = tap_points(table, ("thr", "low", "high"))
    threshold = points["thr"] * 1e3
    return {"threshold_mv": threshold, "offset_mv": threshold + 100,
            "low_mv": points["low"] * 1e3, "high_mv": points["high"] * 1e3,
            "bracket_mv": brackets["thr"] * 1e3, "decision_ns": delay * 1e9}


def cv_trip(table):
    """Trip points of the cv_low and cv_high taps, in mV less vref."""
    points, brackets, delay = tap_points(table, ("cv_low", "cv_high"))
    return {"cv_low_mv": points["cv_low"] * 1e3, "cv_high_mv": points["cv_high"] * 1e3,
            "cv_bracket_mv": max(brackets.values()) * 1e3, "decision_ns": delay * 1e9}


# ------------------------------------------------------------------------------
# Loop and noise
# ------------------------------------------------------------------------------

def phase_margin(table):
    """Phase margin at the last downward 0 dB crossing of the loop gain."""
    frequency, gain, phase = column(table, "frequency"), column(table, "gaindb"), column(table, "phasedeg")
    logs = [math.log10(value) for value in frequency]
    crossing = crossings(logs, gain, 0.0, "fall")
    if not crossing:
        raise MeasureError("the loop gain never falls through 0 dB")
    if gain[-1] >= 0:
        raise MeasureError(f"the loop gain is still {gain[-1]:.1f} dB at {frequency[-1]:.4g} Hz, the top of the sweep")
    at = crossing[-1]
    margin = 180 + value_at(logs, phase, at)
    margin = (margin + 180) % 360 - 180
    return margin, 10 ** at


LOOP_LEVELS = {"integrate": ("1.6", "1.15", "0.6"), "reset": ("vref",)}   # out targets; reset has none
LOOP_CDL = ("100p", "1n", "10n")
LOOP_RS = ("100", "1k")
WE_LIMIT = 50e-3                    # we further from vref marks a false operating point


def loop(folder):
    """Worst phase margins over every case of the deck, and the largest miss of out from its integrate target.

    Each case's files are loop.PHASE.CDL.RS.LEVEL.txt (gain and phase) and
    op.PHASE.CDL.RS.LEVEL.txt (the operating point of that case's own ac run)."""
    margins, tenfold, missed = [], [], []
    for phase, levels in LOOP_LEVELS.items():
        for level in levels:
            for cdl in LOOP_CDL:
                for rs in LOOP_RS:
                    case = f"{phase}.{cdl}.{rs}.{level}"
                    margin, crossover = phase_margin(read_table(os.path.join(folder, f"loop.{case}.txt")))
                    point = os.path.join(folder, f"op.{case}.txt")
                    out, we = operating_point(point, "out"), operating_point(point, "we")
                    print(f"case {phase} cdl {cdl} rs {rs} out {level}: margin {margin:.1f} deg at {crossover:.4g} Hz,"
                          f" operating point out {out:.4f} V we {we:.4f} V")
                    if abs(we - VREF) > WE_LIMIT:
                        raise MeasureError(f"{point}: we at {we:.4f} V, off vref, so a false operating point")
                    margins.append(margin)
                    if cdl == "10n" and rs == "1k":
                        tenfold.append(margin)
                    if phase == "integrate":
                        missed.append(abs(out - float(level)) * 1e3)
    return {"pm_10n_deg": min(tenfold), "pm_worst_deg": min(margins), "op_miss_mv": max(missed)}


GM_FLOOR = 0.55e-3                  # the crossing runs' floor on the OTA's gm
GAIN_FLOOR_DB = 60.0                # the OTA's local DC gain at the edge of its reach
BALANCE_SPAN = 1e-3                 # gm is the slope fitted this far either side of the balance


def balance(inputs, sinks):
    """Input at which the sunk current passes zero, and the slope there, or None if it never does."""
    for index in range(1, len(inputs)):
        low, high = sinks[index - 1], sinks[index]
        if (low <= 0 < high) or (low >= 0 > high):
            point = inputs[index - 1] + (inputs[index] - inputs[index - 1]) * low / (low - high)
            near = [(x, y) for x, y in zip(inputs, sinks) if abs(x - point) <= BALANCE_SPAN]
            if len(near) < 3:
                raise MeasureError(f"{len(near)} input steps within {BALANCE_SPAN * 1e3:g} mV of the balance")
            mean_x = sum(x for x, _ in near) / len(near)
            mean_y = sum(y for _, y in near) / len(near)
            slope = (sum((x - mean_x) * (y - mean_y) for x, y in near)
                     / sum((x - mean_x) ** 2 for x, _ in near))
            return point, slope
    return None


def reach(table):
    """How far above vref the OTA's output holds its gm and DC gain.

    The deck holds out at each level and sweeps the input. At each level the
    balance is the input at which the OTA sinks nothing, and gm the slope
    there. The local DC gain between two neighbouring levels is their
    difference over the move of the balance. The reach is the first level,
    counted upwards from vref, at which gm falls under GM_FLOOR or the gain
    under GAIN_FLOOR_DB, read on a straight line between the levels. A level
    without a balance has neither. The figure is a lower bound when nothing
    falls within the sweep."""
    levels, inputs, sinks = column(table, "level"), column(table, "input"), column(table, "sink")
    sweeps = {}
    for level, value, sink in zip(levels, inputs, sinks):
        sweeps.setdefault(round(level, 6), []).append((value, sink))
    order = sorted(sweeps)
    if len(order) < 3:
        raise MeasureError(f"{len(order)} output levels, the reach needs three")
    if abs(order[0] - VREF) > 1e-3:
        raise MeasureError(f"the levels start at {order[0]:.4f} V, not at vref")
    points = []
    for level in order:
        sweep = sorted(sweeps[level])
        if len(sweep) < 5:
            raise MeasureError(f"{len(sweep)} input steps at out = {level:.4f} V")
        found = balance([x for x, _ in sweep], [y for _, y in sweep])
        points.append((level,) + (found if found else (None, 0.0)))
    if points[0][1] is None:
        raise MeasureError("no balance at out = vref within the input sweep")

    gm_levels = [level for level, _, _ in points]
    gm_values = [gm for _, _, gm in points]
    gain_levels, gain_values = [], []
    for (below, first, _), (above, second, _) in zip(points, points[1:]):
        gain_levels.append((below + above) / 2)
        if first is None or second is None:
            gain_values.append(0.0)
        else:
            gain_values.append(20 * math.log10((above - below) / max(abs(second - first), 1e-12)))

    def falls(positions, values, floor):
        for index, value in enumerate(values):
            if value < floor:
                if index == 0:
                    return positions[0]
                share = (values[index - 1] - floor) / (values[index - 1] - value)
                return positions[index - 1] + share * (positions[index] - positions[index - 1])
        return positions[-1]

    edge = min(falls(gm_levels, gm_values, GM_FLOOR), falls(gain_levels, gain_values, GAIN_FLOOR_DB))
    target = VREF + 0.65
    return {
        "reach_v": edge - VREF,
        "gm_mid_ms": gm_values[0] * 1e3,
        "gain_mid_db": gain_values[0],
        "gm_2v30_ms": value_at(gm_levels, gm_values, target) * 1e3,
        "gain_2v30_db": value_at(gain_levels, gain_values, target),
    }
TAP_GAIN = 45 / 33                  # cv_high over vref
TAP_LIMIT = 30e-3                   # cv_high further from its ratio marks a false operating point


def tap_amplifier(folder):
    """Phase margin of the cv_high tap amplifier's loop, with the operating point of its ac run."""
    point = os.path.join(folder, "tap_amplifier_op.txt")
    out, vref = operating_point(point, "out"), operating_point(point, "vref")
    if abs(out - TAP_GAIN * vref) > TAP_LIMIT:
        raise MeasureError(f"{point}: cv_high at {out:.4f} V, off {TAP_GAIN:.4f} vref, so a false operating point")
    table = read_table(os.path.join(folder, "tap_amplifier.txt"))
    margin, crossover = phase_margin(table)
    return {"pm_deg": margin, "crossover_khz": crossover / 1e3, "dc_gain_db": column(table, "gaindb")[0],
            "out_mv": (out - vref) * 1e3}


def window_weight(frequency, window):
    """Power gain of a mean over window seconds, with the sinc's lobes beyond the first averaged."""
    x = math.pi * frequency * window
    if x == 0:
        return 1.0
    return (math.sin(x) / x) ** 2 if x < math.pi else 0.5 / x ** 2


NOISE_TARGET = 1.15                 # out during the noise estimate


def noise(table, cycles=RANGE_CYCLES[3]):
    """Input-referred rms current of a mean over the range's integration window, from the noise at hold.

    The output noise is referred to the input through the ideal integrator,
    1/(2 pi f C) with C = C1 + C2 of the corner, and not through the simulated
    transfer from the faradaic source: that one falls faster once Cdl shunts
    the source, and would turn wideband output noise into a large input."""
    frequency, density = column(table, "frequency"), column(table, "onoise_spectrum")

    def constant(name):
        values = column(table, name)
        if max(values) != min(values):
            raise MeasureError(f"{name} is not one value over the spectrum")
        return values[0]

    capacitance, out, we = constant("capacitance"), constant("out"), constant("we")
    if not 1e-12 < capacitance < 1e-9:
        raise MeasureError(f"integrating capacitance {capacitance:.4g} F is not plausible")
    if abs(out - NOISE_TARGET) > WE_LIMIT or abs(we - VREF) > WE_LIMIT:
        raise MeasureError(f"operating point out {out:.4f} V we {we:.4f} V, not out {NOISE_TARGET} V with we at vref")
    window = cycles * CYCLE
    if frequency[0] > 0.1 / window or frequency[-1] < 1000 / window:
        raise MeasureError(f"the spectrum ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz) does not cover"
                           f" 0.1 to 1000 times 1/{window:.4g} s")

    weighted = [(value * 2 * math.pi * f * capacitance) ** 2 * window_weight(f, window)
                for f, value in zip(frequency, density)]
    parts = [(f0, (f1 - f0) * (w0 + w1) / 2)
             for f0, f1, w0, w1 in zip(frequency, frequency[1:], weighted, weighted[1:])]
    area = sum(part for _, part in parts)
    if not area > 0:
        raise MeasureError("the weighted noise power is not positive")
    decades = {}
    for f, part in parts:
        decades[math.floor(math.log10(f))] = decades.get(math.floor(math.log10(f)), 0.0) + part
    print("noise power by decade: " + ", ".join(f"1e{decade} Hz {100 * part / area:.1f} %"
                                                  for decade, part in sorted(decades.items())))
    return {"irn_pa": math.sqrt(area) * 1e12}


# ------------------------------------------------------------------------------
# Channel with its logic
# ------------------------------------------------------------------------------

def power(table, skip=2, count=4):
    """Mean power from vdda and vddd over whole conversions after the first few."""
    times = scale(table)
    starts = edges_of(table, "f1n", "rise")
    if len(starts) < skip + count + 1:
        raise MeasureError(f"{len(starts)} conversions; {skip + count + 1} integrate starts are needed")
    drawn = [-(va * ia + vd * id_) for va, ia, vd, id_ in
             zip(column(table, "vdda"), column(table, "i(vdda)"), column(table, "vddd"), column(table, "i(vddd)"))]
    return {"total_uw": average(times, drawn, starts[skip], starts[skip + count]) * 1e6}


def range_at(table, time):
    """Range 1 to 4 from the logic's range code."""
    level = max(column(table, "vddd")) / 2
    bits = [value_at(scale(table), column(table, name), time) > level for name in ("range1", "range0")]
    return 1 + 2 * bits[0] + bits[1]


def capacitance(table, current, voltage):
    """A capacitor charged from a current source: charge over the change of voltage while the current flows."""
    times, flow, volts = scale(table), column(table, current), column(table, voltage)
    peak = max(flow, key=abs)
    if peak == 0:
        raise MeasureError(f"no current in {current}")
    on = [index for index, value in enumerate(flow) if abs(value) > 0.5 * abs(peak)]
    first_index, last_index = on[0], on[-1]
    if last_index - first_index < 2:
        raise MeasureError(f"{current} flows over too few points")
    charge = average(times, flow, times[first_index], times[last_index]) * (times[last_index] - times[first_index])
    change = volts[last_index] - volts[first_index]
    if change == 0:
        raise MeasureError(f"{voltage} never moved")
    return charge / change


SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
PLATES = ({"out", "we"}, {"hold", "x"}, {"hold", "xb"})   # C1's, C2a's and C2b's nets in the core


def spice_number(text):
    """A SPICE value such as 1.5f, 2e-15, 1k or 3meg."""
    lowered = text.lower()
    for suffix in ("meg", "a", "f", "p", "n", "u", "m", "k", "g", "t"):
        if lowered.endswith(suffix):
            try:
                return float(lowered[: -len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise MeasureError(f"{text!r} is not a SPICE value") from None


def plate_wiring(path, cell="integrator_core", plates=PLATES):
    """Wiring capacitance in parallel with C1 and C2 in the netlist that ran.

    The drawn core's extraction adds capacitors between each capacitor's own
    two nets, which the integrating capacitance must include. A schematic core
    has none, so its figure is zero; a netlist without the core is an error.
    plates narrows the sum to some of the pairs."""
    if not os.path.isfile(path):
        raise MeasureError(f"no netlist {path}")
    inside, found, total = False, False, 0.0
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                inside = len(words) > 1 and words[1] == cell
                found = found or inside
            elif keyword == ".ends":
                inside = False
            elif inside and keyword.startswith("c") and len(words) >= 4:
                if {words[1], words[2]} in plates:
                    total += spice_number(words[3])
    if not found:
        raise MeasureError(f"no subcircuit {cell} in {path}")
    return total


def strapped(table, judged, ranges, wiring=0.0):
    """Error of the judged conversion on each strapped range against vref - I*T/C, in % of full scale.

    C is the capacitor pair measured at the corner plus the wiring that the
    netlist puts in parallel with it."""
    times = scale(table)
    integrating = capacitance(table, "ic1", "c1") + capacitance(table, "ic2", "c2") + wiring
    seen = {}
    for fall in edges_of(table, "hold_valid", "fall"):
        sample = fall - SETTLE
        seen.setdefault(range_at(table, sample), []).append(sample)
    figures = {"cint_pf": integrating * 1e12, "wiring_ff": wiring * 1e15}
    for number in ranges:
        samples = seen.get(number, [])
        if len(samples) <= judged:
            raise MeasureError(f"range {number}: {len(samples)} conversions, the judged one is number {judged + 1}")
        sample = samples[judged]
        current = value_at(times, column(table, "icell"), sample)
        ideal = VREF - current * RANGE_CYCLES[number - 1] * CYCLE / integrating
        figures[f"error_r{number}_pct_fs"] = 100 * (value_at(times, column(table, "hold"), sample) - ideal) / FULL_SCALE
    figures["error_pct_fs"] = max(abs(figures[f"error_r{number}_pct_fs"]) for number in ranges)
    return figures


def case_windows(table, count):
    """(start, end) of each of a deck's cases: a case starts where rst_n rises and ends where it next falls."""
    times = scale(table)
    rises = edges_of(table, "rst_n", "rise")
    falls = edges_of(table, "rst_n", "fall", rises[0]) if rises else []
    if len(rises) != count or len(falls) != count - 1:
        raise MeasureError(f"{len(rises)} releases of reset and {len(falls)} resets between them; "
                           f"the deck gives {count} cases")
    windows = list(zip(rises, falls + [times[-1]]))
    if any(end <= start for start, end in windows):
        raise MeasureError("a reset falls before the case that it ends has started")
    return windows


def search(table):
    """Range on which the search ends in each of the two cases, read two cycles after search_done rises."""
    ended = edges_of(table, "search_done", "rise")
    figures = {}
    for name, (start, end) in zip(("range_3u", "range_400n"), case_windows(table, 2)):
        done = first([time for time in ended if start < time < end], f"end of the search for {name[6:]}")
        figures[name] = range_at(table, done + 2 * CYCLE)
    return figures


def overrange(table):
    """Current step on range 4, then reversed currents of -1 uA and -1.5 uA, one case each.

    The electrode's own potential is the double layer's, v(dl) - v(ref), and
    its peak is reported from the step (first case) or from the release of
    reset (reversed cases) to the end of the case. The pin's peak |we - vref|
    is reported beside it, because F1 closing shares charge between out and
    we for about a nanosecond. The step case reports whether overrange was
    flagged and the range of its last hold, which must come from a finished
    search. Each reversed case reports whether reversed was flagged and the
    longest range that it converted on. reversed is read over the whole case,
    because a reversal found in re-reference shows only after hold_valid."""
    times = scale(table)
    level = max(column(table, "vddd")) / 2
    (step_start, step_end), *reversed_cases = case_windows(table, 3)
    current = column(table, "icell")
    inside = [value for time, value in zip(times, current) if step_start <= time <= step_end]
    step = first([time for time in crossings(times, current, half_swing(inside), "rise")
                  if step_start < time < step_end], "current step")
    reference = column(table, "ref")
    electrode = [abs(dl - ref) for dl, ref in zip(column(table, "dl"), reference)]
    pin = [abs(we - ref) for we, ref in zip(column(table, "we"), reference)]

    def peak(values, start, stop):
        window = [value for time, value in zip(times, values) if start <= time <= stop]
        if not window:
            raise MeasureError(f"no samples from {start:.4g} to {stop:.4g} s")
        return max(window) * 1e3

    def high(name, time):
        return value_at(times, column(table, name), time) > level

    def flagged(name, start, stop):
        return any(value > level for time, value in zip(times, column(table, name)) if start <= time <= stop)

    def holds(start, stop):
        found = [fall - SETTLE for fall in edges_of(table, "hold_valid", "fall", start) if fall < stop]
        if not found:
            raise MeasureError(f"no hold from {start:.4g} to {stop:.4g} s")
        return found

    last = holds(step, step_end)[-1]
    if not high("search_done", last):
        raise MeasureError("the search restarted by the step has not ended by the last hold of the case")
    figures = {
        "step_we_peak_mv": peak(electrode, step, step_end),
        "step_pin_peak_mv": peak(pin, step, step_end),
        "step_overrange": int(flagged("overrange", step, step_end)),
        "step_range": range_at(table, last),
    }
    for prefix, (start, end) in zip(("reversed", "reversed15"), reversed_cases):
        converted = holds(start, end)
        figures.update({
            f"{prefix}_we_peak_mv": peak(electrode, start, end),
            f"{prefix}_pin_peak_mv": peak(pin, start, end),
            f"{prefix}_flag": int(flagged("reversed", start, end)),
            f"{prefix}_range_max": max(range_at(table, time) for time in converted),
        })
    return figures


# ------------------------------------------------------------------------------
# Power-up
# ------------------------------------------------------------------------------

POWERED = 1.0                       # vdda above which F1 must be held closed
RAIL_SHARE = 0.1                    # a rail is read within this share of its supply


def startup(table, wiring=0.0):
    """F1's drive through the power-up, the comparator's output pair after its first strobe, and the first hold.

    f1_open_mv is the worst of vdda - v(f1_gn) and v(f1_gp) while vdda is above
    1 V and before reset is first released, so 0 means that F1 was driven
    closed throughout. latch_stuck is 1 unless q and qn sit at opposite rails
    and the decision at a rail of vddd, each within 10 % of its supply, both
    where the logic samples the first strobe (just before its fall) and a
    quarter cycle after it. first_error_pct is the first conversion's held
    value less vref - I*T/C, C the corner's integrating capacitance, in % of
    full scale, and its magnitude is what the row judges."""
    times = scale(table)
    vdda, vddd = column(table, "vdda"), column(table, "vddd")
    release = first(edges_of(table, "rst_n", "rise"), "release of reset")

    strays = [(max(supply - on, off), time) for time, supply, on, off
              in zip(times, vdda, column(table, "f1gn"), column(table, "f1gp"))
              if supply > POWERED and time < release]
    if not strays:
        raise MeasureError(f"vdda never exceeds {POWERED} V before reset is released")
    stray, worst_time = max(strays)

    strobe = first(edges_of(table, "strobe", "rise", release), "strobe after the release of reset")
    fall = first(edges_of(table, "strobe", "fall", strobe), "end of the first strobe")

    def valid(time):
        analog, logic = value_at(times, vdda, time), value_at(times, vddd, time)
        q, qn = (value_at(times, column(table, name), time) for name in ("q", "qn"))
        decision = value_at(times, column(table, "decision"), time)
        low = lambda value, supply: value < RAIL_SHARE * supply
        high = lambda value, supply: value > (1 - RAIL_SHARE) * supply
        pair = (low(q, analog) and high(qn, analog)) or (high(q, analog) and low(qn, analog))
        return pair and (low(decision, logic) or high(decision, logic))

    stuck = not (valid(fall - SETTLE) and valid(fall + CYCLE / 4))

    integrating = capacitance(table, "ic1", "c1") + capacitance(table, "ic2", "c2") + wiring
    sample = first(edges_of(table, "hold_valid", "fall", release), "first hold") - SETTLE
    number = range_at(table, sample)
    current = value_at(times, column(table, "icell"), sample)
    ideal = VREF - current * RANGE_CYCLES[number - 1] * CYCLE / integrating
    error = 100 * (value_at(times, column(table, "hold"), sample) - ideal) / FULL_SCALE
    return {
        "f1_open_mv": max(stray, 0.0) * 1e3,
        "f1_worst_us": worst_time * 1e6,
        "latch_stuck": int(stuck),
        "first_range": number,
        "first_error_pct": abs(error),
        "first_error_signed_pct": error,
        "cint_pf": integrating * 1e12,
        "wiring_ff": wiring * 1e15,
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

GUARDED = ("held", "inl", "offset", "power", "ranges", "transfer", "search", "overrange", "startup")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["held", "inl", "offset", "comparator", "comparator_cv", "tap_amplifier",
                                          "loop", "noise", "power", "ranges", "transfer", "search", "overrange",
                                          "startup", "ota_reach"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--cdl", type=float, default=1e-9, help="double-layer capacitance of the bench's cell")
    options = parser.parse_args(arguments)
    path = os.path.join(options.folder, f"{options.bench}.txt")
    netlist = os.path.join(options.folder, "cells.spice")
    try:
        if options.bench == "loop":
            figures = loop(options.folder)
        elif options.bench == "tap_amplifier":
            figures = tap_amplifier(options.folder)
        else:
            table = read_table(path)
            if options.bench == "held":
                figures = held_window(table, options.cdl)
            elif options.bench == "comparator":
                figures = trip(table)
            elif options.bench == "comparator_cv":
                figures = cv_trip(table)
            elif options.bench == "ranges":
                figures = strapped(table, 1, (1, 2, 3, 4), plate_wiring(netlist))
            elif options.bench == "transfer":
                figures = strapped(table, 2, (1, 2), plate_wiring(netlist))
            elif options.bench == "startup":
                figures = startup(table, plate_wiring(netlist))
            else:
                figures = {"inl": inl, "offset": offset, "noise": noise, "power": power, "search": search,
                           "overrange": overrange, "ota_reach": reach}[options.bench](table)
            if options.bench in GUARDED:
                figures.update(reset_state(table))
    except MeasureError as error:
        print(f"error: {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
