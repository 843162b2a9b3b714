#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure.py  figures of the benches from their written waveforms
# ------------------------------------------------------------------------------
"""Each bench's deck writes its vectors with wrdata into its run folder, and
this script, run as the bench's post step, prints the bench's figures as
"name = value". Any missing column, short record or absent event is an error
(exit status 1), never a zero."""

import argparse
import glob
import math
import os
import re
import sys

CYCLE = 250e-9                      # 4 MHz logic clock
RANGE_CYCLES = (8, 64, 512, 4096)   # integrate cycles of ranges 1 to 4
VREF = 1.65
FULL_SCALE = 1.0                    # volts below vref
SETTLE = 5e-9                       # a sample is taken this long before its edge
OVERLAP = 5e-3                      # trip decisions may disagree this close to the threshold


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


# ------------------------------------------------------------------------------
# Integrator figures
# ------------------------------------------------------------------------------

def held(table, cdl, judged=2):
    """Held value against the ideal of the judged conversion (0 is the first).

    The ideal window runs from F1's actual opening (its NMOS gate through half
    the supply) until F2's current stops (F2b's NMOS gate likewise). The ideal
    is vref less the charge through C1 and C2 in that window over their
    capacitance, which for equal capacitors is the mean change of their
    voltages. The held value is taken at the end of re-reference cycle 3, and
    without re-referencing just before F3 closes."""
    times = scale(table)
    supply = max(column(table, "f1gn"))
    opens = crossings(times, column(table, "f1gn"), supply / 2, "fall")
    if len(opens) <= judged:
        raise MeasureError(f"{len(opens)} openings of F1, the judged conversion is number {judged + 1}")
    start = opens[judged]
    stop = first(crossings(times, column(table, "f2bgn"), supply / 2, "fall", start), "opening of F2b")
    reref = first(edges_of(table, "f3", "rise", stop), "closing of F3")
    release = first(edges_of(table, "f4", "rise", reref), "closing of F4")

    def across(time):
        at = lambda name: value_at(times, column(table, name), time)
        return at("out") - at("we"), at("hold") - at("x")

    c1_start, c2_start = across(start)
    c1_stop, c2_stop = across(stop)
    ideal = VREF + (c1_stop - c1_start + c2_stop - c2_start) / 2
    hold = column(table, "hold")
    valid = value_at(times, hold, release - CYCLE - SETTLE)
    before = value_at(times, hold, reref - SETTLE)
    layer = lambda time: value_at(times, column(table, "dl"), time) - value_at(times, column(table, "ref"), time)
    return {
        "error_mv": (valid - ideal) * 1e3,
        "error_noreref_mv": (before - ideal) * 1e3,
        "dl_charge_pc": (layer(start) - layer(opens[0])) * cdl * 1e12,
        "held_v": valid,
        "ideal_v": ideal,
    }


def conversions(table):
    """(current, held value) of every conversion, held at the end of re-reference cycle 3."""
    times, hold, current = scale(table), column(table, "hold"), column(table, "icell")
    found = []
    for release in edges_of(table, "f4", "rise"):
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
    falls = edges_of(table, "f1", "fall")
    if len(falls) <= judged:
        raise MeasureError(f"{len(falls)} integrate phases, the judged one is number {judged + 1}")
    start = falls[judged]
    stop = first(edges_of(table, "f1", "rise", start), "end of the integrate phase")
    difference = [we - ref for we, ref in zip(column(table, "we"), column(table, "ref"))]
    return {"we_mv": average(times, difference, start, stop) * 1e3}


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

def trip(table):
    """Trip point from a slow ramp of the input with one decision per strobe.

    The input is read at each strobe's rising edge and the decision just before
    the strobe falls. The trip point lies midway between the highest input
    decided low and the lowest input decided high."""
    times = scale(table)
    rises = edges_of(table, "strobe", "rise")
    falls = edges_of(table, "strobe", "fall")
    decisions = column(table, "decision")
    level = max(column(table, "vddd")) / 2
    below, above = [], []
    for rise in rises:
        fall = next((time for time in falls if time > rise), None)
        if fall is None:
            break
        given = value_at(times, column(table, "in"), rise)
        (above if value_at(times, decisions, fall - SETTLE) > level else below).append(given)
    if not below or not above:
        raise MeasureError(f"the decision never changed over {len(below) + len(above)} strobes")
    if max(below) > min(above) + OVERLAP:
        raise MeasureError(f"decisions overlap by {(max(below) - min(above)) * 1e3:.1f} mV, so the output "
                           "does not follow the input's sign")
    point = (max(below) + min(above)) / 2
    reference = value_at(times, column(table, "ref"), rises[0])
    threshold = (point - reference) * 1e3
    return {"threshold_mv": threshold, "offset_mv": threshold + 100, "ambiguity_mv": (max(below) - min(above)) * 1e3}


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
    at = crossing[-1]
    margin = 180 + value_at(logs, phase, at)
    margin = (margin + 180) % 360 - 180
    return margin, 10 ** at


def loop(folder):
    """Worst phase margins over the cases that the deck wrote, and how far the operating points missed."""
    pattern = re.compile(r"loop\.(\d)\.([\w.]+?)\.([\w.]+?)\.([\d.]+)\.txt$")
    cases = sorted(path for path in glob.glob(os.path.join(folder, "loop.*.txt")) if pattern.search(path))
    if not cases:
        raise MeasureError(f"{folder}: no loop cases written")
    margins, tenfold, missed = [], [], []
    for path in cases:
        phase, cap, res, level = pattern.search(path).groups()
        margin, crossover = phase_margin(read_table(path))
        print(f"case integrate {phase} cdl {cap} rs {res} out {level}: margin {margin:.1f} deg at {crossover:.4g} Hz")
        margins.append(margin)
        if cap == "10n" and res == "1k":
            tenfold.append(margin)
        if phase == "1":
            missed.append(abs(operating_point(os.path.join(os.path.dirname(path), "op." + os.path.basename(path)[5:]),
                                              "v(hold)") - float(level)) * 1e3)
    if not tenfold:
        raise MeasureError("no case with 10 nF and 1 kohm")
    if not missed:
        raise MeasureError("no integrate-phase case")
    return {"pm_10n_deg": min(tenfold), "pm_worst_deg": min(margins), "op_miss_mv": max(missed)}


def window_weight(frequency, window):
    """Power gain of a mean over window seconds, with the sinc's lobes beyond the first averaged."""
    x = math.pi * frequency * window
    if x == 0:
        return 1.0
    return (math.sin(x) / x) ** 2 if x < math.pi else 0.5 / x ** 2


def noise(table, cycles=RANGE_CYCLES[3]):
    """Input-referred rms current of a mean over the range's integration window, from .noise's spectrum."""
    frequency, density = column(table, "frequency"), column(table, "inoise_spectrum")
    window = cycles * CYCLE
    weighted = [value ** 2 * window_weight(f, window) for f, value in zip(frequency, density)]
    area = sum((f1 - f0) * (w0 + w1) / 2 for f0, f1, w0, w1 in zip(frequency, frequency[1:], weighted, weighted[1:]))
    return {"irn_pa": math.sqrt(area) * 1e12}


# ------------------------------------------------------------------------------
# Channel with its logic
# ------------------------------------------------------------------------------

def power(table, skip=2, count=4):
    """Mean power from vdda and vddd over whole conversions after the first few."""
    times = scale(table)
    starts = edges_of(table, "f1", "fall")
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


def strapped(table, judged, ranges):
    """Error of the judged conversion on each strapped range against vref - I*T/C, in % of full scale."""
    times = scale(table)
    integrating = capacitance(table, "ic1", "c1") + capacitance(table, "ic2", "c2")
    seen = {}
    for fall in edges_of(table, "hold_valid", "fall"):
        sample = fall - SETTLE
        seen.setdefault(range_at(table, sample), []).append(sample)
    figures = {"cint_pf": integrating * 1e12}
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


def search(table):
    """Range on which the search ends, before and after the reset pulse that separates the two cases."""
    reset, _ = split_cases(table)
    ended = edges_of(table, "search_done", "rise")
    first_case = [time for time in ended if time < reset]
    second_case = [time for time in ended if time > reset]
    return {"range_3u": range_at(table, first(first_case, "end of the first search") + 2 * CYCLE),
            "range_400n": range_at(table, first(second_case, "end of the second search") + 2 * CYCLE)}


def split_cases(table):
    """Times of the one reset pulse that separates a deck's two cases."""
    resets = edges_of(table, "rst_n", "fall", scale(table)[0] + CYCLE)
    if len(resets) != 1:
        raise MeasureError(f"{len(resets)} reset pulses between the cases; the deck gives one")
    return resets[0], first(edges_of(table, "rst_n", "rise", resets[0]), "release of the second reset")


def overrange(table):
    """Current step on range 4 (first case) and reversed current (second case).

    The step case reports the peak of |we - vref| from the step to the reset,
    whether overrange was flagged, and the range on which the restarted search
    ends (without a flag, the range of the last hold before the reset). The reversed case reports the peak from its first hold onward,
    whether reversed was flagged, and the longest range converted on."""
    times = scale(table)
    reset, release = split_cases(table)
    level = max(column(table, "vddd")) / 2
    current = [value for time, value in zip(times, column(table, "icell")) if time < reset]
    step = first(crossings(times, column(table, "icell"), half_swing(current), "rise"), "current step")
    if step > reset:
        raise MeasureError("the current step comes after the reset")
    excursion = [abs(we - vref) for we, vref in zip(column(table, "we"), column(table, "vref"))]

    def peak(start, stop):
        inside = [value for time, value in zip(times, excursion) if start <= time <= stop]
        if not inside:
            raise MeasureError(f"no samples from {start:.4g} to {stop:.4g} s")
        return max(inside) * 1e3

    def flagged(name, start, stop):
        return int(any(value > level for time, value in zip(times, column(table, name)) if start <= time <= stop))

    flags = [time for time in edges_of(table, "overrange", "rise", step) if time < reset]
    if flags:
        ended = first([time for time in edges_of(table, "search_done", "rise", flags[0]) if time < reset],
                      "end of the search restarted by the step") + 2 * CYCLE
    else:
        ended = first([fall - SETTLE for fall in edges_of(table, "hold_valid", "fall", step) if fall < reset][-1:],
                      "hold after the step")
    holds = [fall - SETTLE for fall in edges_of(table, "hold_valid", "fall", release)]
    if not holds:
        raise MeasureError("no hold in the reversed case")
    return {
        "step_we_peak_mv": peak(step, reset),
        "step_overrange": int(bool(flags)),
        "step_range": range_at(table, ended),
        "reversed_we_peak_mv": peak(holds[0], times[-1]),
        "reversed_flag": flagged("reversed", release, times[-1]),
        "reversed_range_max": max(range_at(table, time) for time in holds),
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["held", "inl", "offset", "comparator", "loop", "noise", "power",
                                          "ranges", "transfer", "search", "overrange"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--cdl", type=float, default=1e-9, help="double-layer capacitance of the bench's cell")
    options = parser.parse_args(arguments)
    path = os.path.join(options.folder, f"{options.bench}.txt")
    try:
        if options.bench == "loop":
            figures = loop(options.folder)
        elif options.bench == "held":
            figures = held(read_table(path), options.cdl)
        elif options.bench == "comparator":
            figures = trip(read_table(path))
        elif options.bench == "ranges":
            figures = strapped(read_table(path), 1, (1, 2, 3, 4))
        elif options.bench == "transfer":
            figures = strapped(read_table(path), 2, (1, 2))
        else:
            figures = {"inl": inl, "offset": offset, "noise": noise, "power": power, "search": search,
                       "overrange": overrange}[options.bench](read_table(path))
    except MeasureError as error:
        print(f"error: {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
