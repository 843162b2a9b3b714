# ------------------------------------------------------------------------------
# model_fit.py  parameters of the real-number model from block runs
# ------------------------------------------------------------------------------

import math
import os
import re

import numpy

from measure import MeasureError, column, edges_of, scale, spice_number, value_at

VREF = 1.65
CYCLE = 250e-9
SETTLE = 5e-9

# ------------------------------------------------------------------------------
# Physical ranges
# ------------------------------------------------------------------------------
# A fitted value outside its range means a broken circuit or a broken fit, and
# the model bench fails on it.

PHYSICAL = {
    "gm":       (0.3e-3, 1.5e-3),
    "gain":     (1e3, 1e6),
    "offset":   (-10e-3, 10e-3),
    "out_low":  (0.05, 0.6),
    "out_high": (2.0, 3.6),
    "c1":       (8e-12, 12e-12),
    "c2":       (8e-12, 12e-12),
    "c2b":      (2.5e-12, 4.5e-12),
    "c_we":     (0.05e-12, 3e-12),
    "c_out":    (0.02e-12, 2e-12),
    "c_hold":   (0.5e-12, 2e-12),
    "c_hold_high": (0.5e-12, 2e-12),
    "c_x":      (0.01e-12, 2e-12),
    "r_f1":     (5.0, 500.0),
    "r_f2":     (5.0, 1000.0),
    "r_f34":    (50.0, 5000.0),
    "q_f1_we":  (-100e-15, 100e-15),
    "q_f1_out": (-100e-15, 100e-15),
    "q_f2a":    (-100e-15, 100e-15),
    "q_f2b":    (-100e-15, 100e-15),
    "q_f3":     (-100e-15, 100e-15),
    "q_f4":     (-100e-15, 100e-15),
    "tap_thr":  (VREF - 0.15, VREF - 0.05),
    "tap_low":  (VREF - 1.30, VREF - 1.10),
    "tap_high": (VREF + 0.03, VREF + 0.20),
    "tap_cv_low":  (VREF - 0.70, VREF - 0.50),
    "tap_cv_high": (VREF + 0.50, VREF + 0.70),
}


def check_physical(parameters):
    """Every parameter of PHYSICAL present, finite and inside its range."""
    outside = []
    for name, (low, high) in PHYSICAL.items():
        if name not in parameters:
            raise MeasureError(f"no fitted value of {name}")
        value = parameters[name]
        if not math.isfinite(value) or not low <= value <= high:
            outside.append(f"{name} = {value:.4g} (physical {low:.4g} to {high:.4g})")
    if outside:
        raise MeasureError("fitted outside the physical range: " + ", ".join(outside))


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read_values(path):
    """Lines of 'name value', as written by the block deck's echo lines."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise MeasureError(f"{path}:{number}: not a name and one value: {line.strip()!r}")
            name, text = words
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {name} is not a number ({text!r})") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is not finite")
            if name in values:
                raise MeasureError(f"{path}:{number}: {name} given twice")
            values[name] = value
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"no value of {', '.join(missing)}")
    return [values[name] for name in names]


def deck_parameters(path):
    """Plain numeric values of the .param lines of a deck; expressions are left out."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for line in handle:
            if not line.lower().startswith(".param"):
                continue
            for name, text in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line[len(".param"):]):
                try:
                    found[name.lower()] = spice_number(text)
                except MeasureError:
                    pass
    return found


def randles(path):
    """Default rs, cdl and rct of the bench's Randles cell subcircuit."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == "randles":
                given = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
                try:
                    return {name: spice_number(given[name]) for name in ("rs", "cdl", "rct")}
                except KeyError as missing:
                    raise MeasureError(f"{path}: the randles cell gives no {missing.args[0]}") from None
    raise MeasureError(f"{path}: no randles subcircuit")


# ------------------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------------------

def ota(table, span=1.0, departure=1e-3):
    """gm, DC gain, offset and output swing from the OTA's sink current.

    The table holds the current that the OTA sinks from out (sink) over a
    sweep of we (wev) at each fixed out (outv). At each out level a line
    through sink against we gives gm and the input at which the OTA sinks
    nothing. Over the range's swing, vref - span to vref, that input is fitted
    as vref + offset + (vref - out)/A. The swing ends where the input departs
    from that line by more than departure."""
    sweep, sink, outputs = column(table, "wev"), column(table, "sink"), column(table, "outv")
    levels = {}
    for we, current, out in zip(sweep, sink, outputs):
        levels.setdefault(round(out, 6), []).append((we, current))
    rows = []
    for out in sorted(levels):
        points = levels[out]
        if len(points) < 3:
            raise MeasureError(f"out = {out} V: {len(points)} points of the input sweep, a line needs three")
        slope, intercept = numpy.polyfit([we for we, _ in points], [current for _, current in points], 1)
        if not slope > 0:
            raise MeasureError(f"out = {out} V: the OTA sinks less as we rises (slope {slope:.3g} S)")
        rows.append((out, slope, -intercept / slope))

    inside = [(out, slope, balance) for out, slope, balance in rows if VREF - span - 1e-9 <= out <= VREF + 1e-9]
    if len(inside) < 3:
        raise MeasureError(f"{len(inside)} out levels from {VREF - span} to {VREF} V; the fit needs three")
    gm = sum(slope for _, slope, _ in inside) / len(inside)
    slope, intercept = numpy.polyfit([VREF - out for out, _, _ in inside], [balance for _, _, balance in inside], 1)
    if not slope > 0:
        raise MeasureError(f"the OTA's input falls as out falls ({slope * 1e3:.3g} mV/V), so it has no positive gain")

    line = lambda out: intercept + slope * (VREF - out)
    within = [abs(balance - line(out)) <= departure for out, _, balance in rows]
    index = min(range(len(rows)), key=lambda k: abs(rows[k][0] - (VREF - span / 2)))
    if not within[index]:
        raise MeasureError("the OTA is off its line in the middle of the swing")
    low, high = index, index
    while low > 0 and within[low - 1]:
        low -= 1
    while high < len(rows) - 1 and within[high + 1]:
        high += 1
    if low == 0 or high == len(rows) - 1:
        raise MeasureError("the out sweep does not reach both ends of the OTA's swing")
    return {"gm": gm, "gain": 1 / slope, "offset": intercept - VREF,
            "out_low": rows[low][0], "out_high": rows[high][0]}


# ------------------------------------------------------------------------------
# Capacitances, switches and taps
# ------------------------------------------------------------------------------

def capacitances(values, wiring_c1, wiring_c2, wiring_c2b=0.0, tolerance=0.03):
    """Node capacitances of the core with its hold load, from admittances at 100 kHz.

    With x held by F3, the we-out coupling is C1 and the rest of each row is
    that node's own capacitance. C2 is the spare C2a and C2b plus the wiring
    between their plates (x, xb) and hold in the netlist, and C2b is its own
    share; the same sum for C1 must agree with the measured C1 within
    tolerance. With F3 open, the hold sees C2 in series with the capacitance of
    x and xb, which F5 joins. The hold's own capacitance is taken at 1.15 V
    and again at 1.65 V."""
    (we_we, we_out, out_out, hold_hold, hold_high, free_hold, spare_c1, spare_c2a,
     spare_c2b) = need(values, "x_fixed_we_we", "x_fixed_we_out", "x_fixed_out_out", "x_fixed_hold_hold",
                       "x_fixed_hold_high", "x_free_hold_hold", "spare_c1", "spare_c2a", "spare_c2b")
    c1 = -we_out
    if not c1 > 0:
        raise MeasureError(f"we and out are coupled by {c1:.4g} F, not by C1")
    expected = spare_c1 + wiring_c1
    if abs(c1 - expected) > tolerance * expected:
        raise MeasureError(f"C1 of the core, {c1 * 1e12:.3f} pF, differs from the cap_cmim pair with its wiring, "
                           f"{expected * 1e12:.3f} pF, by more than {tolerance:.0%}")
    c2b = spare_c2b + wiring_c2b
    if not 0 < c2b < spare_c2a:
        raise MeasureError(f"C2b of {c2b * 1e12:.3f} pF is not the smaller part of C2 "
                           f"(C2a {spare_c2a * 1e12:.3f} pF)")
    c2 = spare_c2a + wiring_c2 + c2b
    c_hold = hold_hold - c2
    series = free_hold - c_hold
    if not 0 < series < c2:
        raise MeasureError(f"the hold with x free ({free_hold:.4g} F) does not lie between its own "
                           f"capacitance and that with x held ({hold_hold:.4g} F)")
    return {"c1": c1, "c2": c2, "c2b": c2b, "c_we": we_we - c1, "c_out": out_out - c1, "c_hold": c_hold,
            "c_hold_high": hold_high - c2,
            "c_x": series * c2 / (c2 - series)}


def switches(values):
    r_f1, r_f2, r_f4 = need(values, "r_f1", "r_f2", "r_f4")
    return {"r_f1": r_f1, "r_f2": r_f2, "r_f34": r_f4}


def taps(values):
    thr, low, high = need(values, "tap_thr", "tap_low", "tap_high")
    if not low < thr < high:
        raise MeasureError(f"taps out of order: low {low} V, thr {thr} V, high {high} V")
    return {"tap_thr": thr, "tap_low": low, "tap_high": high}


def cv_taps(values, least=0.5, most=0.7):
    """The comparator's CV over-range taps, each from least to most volts from vref."""
    low, high = need(values, "tap_cv_low", "tap_cv_high")
    if not least <= VREF - low <= most or not least <= high - VREF <= most:
        raise MeasureError(f"CV taps at {low} and {high} V, not {least} to {most} V either side of vref")
    return {"tap_cv_low": low, "tap_cv_high": high}


HOLD_KNEES = (1.15, 1.65)


def hold_charge(parameters, volts):
    """Charge of the hold's own capacitance at volts, linear in capacitance between the knees and flat beyond."""
    low, high = HOLD_KNEES
    c_low, c_high = parameters["c_hold"], parameters["c_hold_high"]
    charge = c_low * min(volts, low) + c_high * max(volts - high, 0.0)
    span = min(max(volts, low), high) - low
    return charge + c_low * span + (c_high - c_low) / (high - low) * span * span / 2


def cv_zero(parameters, iterations=4):
    """Held value of a CV conversion at no current: vref less the shift of C2b's plate.

    The shift sees C2 and the hold's chord capacitance from vref to the zero."""
    zero = VREF - VREF * parameters["c2b"] / (parameters["c2"] + parameters["c_hold"])
    for _ in range(iterations):
        chord = (hold_charge(parameters, VREF) - hold_charge(parameters, zero)) / (VREF - zero)
        zero = VREF - VREF * parameters["c2b"] / (parameters["c2"] + chord)
    return zero


# ------------------------------------------------------------------------------
# Switch charges
# ------------------------------------------------------------------------------

NODES = ("we", "out", "hold", "x", "dl")
BEFORE, AFTER = 12.5e-9, 112.5e-9   # samples about each edge
CHARGES = ("q_f1_we", "q_f1_out", "q_f2a", "q_f2b", "q_f3", "q_f4")


def edge_times(start, cycles=8):
    """Switch edges of the conversion that starts (release) at start, in the phases of phases.inc."""
    return [start + count * CYCLE for count in (2, 3, 5, 5 + cycles, 6 + cycles)]


def edge_steps(table, edges, reference=None):
    """Change of each node over every edge, from BEFORE ahead of it to AFTER it.

    we and dl are taken less the reference column, or less vref without one."""
    times = scale(table)
    offset = (lambda time: value_at(times, column(table, reference), time)) if reference else (lambda time: VREF)
    steps = []
    for edge in edges:
        for node in NODES:
            values = column(table, node)
            shift = (lambda time: offset(time)) if node in ("we", "dl") else (lambda time: 0.0)
            steps.append(value_at(times, values, edge + AFTER) - shift(edge + AFTER)
                         - value_at(times, values, edge - BEFORE) + shift(edge - BEFORE))
    return numpy.array(steps)


def node_weights(parameters, cdl, count):
    """Capacitance that turns each node's step into charge, for every edge."""
    c1, c2 = parameters["c1"], parameters["c2"]
    per_node = {"we": parameters["c_we"], "out": c1 + c2, "hold": c2 + parameters["c_hold"],
                "x": c2 + parameters["c_x"], "dl": cdl}
    return numpy.array([per_node[node] for node in NODES] * count)


def fit_charges(measured, base, responses, weights, unit=1e-15, worst=0.5):
    """Switch charges by least squares over the edge steps, in charge units.

    measured and base are the steps of the transistors and of the model with
    no switch charge, and responses[name] those of the model with unit charge
    on that switch alone; the model is linear in the charges. The fit fails
    when the residual keeps more than worst of the charge that it explains."""
    if set(responses) != set(CHARGES):
        raise MeasureError(f"model responses for {sorted(responses)}, expected {sorted(CHARGES)}")
    target = weights * (measured - base)
    matrix = numpy.column_stack([weights * (responses[name] - base) for name in CHARGES])
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, target, rcond=None)
    if rank < len(CHARGES):
        raise MeasureError(f"the edge steps fix {rank} of the {len(CHARGES)} switch charges")
    residual = target - matrix @ solution
    explained = numpy.linalg.norm(target)
    if not explained > 0:
        raise MeasureError("the transistors' edges move no node")
    share = numpy.linalg.norm(residual) / explained
    if share > worst:
        raise MeasureError(f"the switch charges leave {share:.0%} of the edge charge unexplained")
    charges = {name: value * unit for name, value in zip(CHARGES, solution)}
    charges["charge_residual"] = share
    return charges


# ------------------------------------------------------------------------------
# Held values
# ------------------------------------------------------------------------------

def held_values(table):
    """Held value of each conversion, read at the end of re-reference cycle 2 (a cycle before F4 closes)."""
    times, hold = scale(table), column(table, "hold")
    found = []
    for release in edges_of(table, "f4n", "fall"):
        sample = release - CYCLE - SETTLE
        if sample > times[0]:
            found.append(value_at(times, hold, sample))
    return found


def split_at_sign(rows):
    """Held values of the model's CV rows, those at a positive current and those at a negative one."""
    positive = [value for _, _, current, value in rows if current > 0]
    negative = [value for _, _, current, value in rows if current < 0]
    if not positive or not negative or len(positive) + len(negative) != len(rows):
        raise MeasureError(f"the CV rows hold {len(positive)} positive and {len(negative)} negative currents "
                           f"of {len(rows)}")
    return positive, negative


def larger(*values):
    """The value of larger magnitude, sign kept; the first of equals."""
    if not values:
        raise MeasureError("no value to compare")
    return max(values, key=abs)


def settled(held, least=4, tolerance=0.1e-3):
    """The last held value, once the last two differ by at most tolerance."""
    if len(held) < least:
        raise MeasureError(f"{len(held)} conversions, at least {least} are needed")
    if abs(held[-1] - held[-2]) > tolerance:
        raise MeasureError(f"not settled: the last two held values differ by {(held[-1] - held[-2]) * 1e3:.3f} mV")
    return held[-1]


def model_lines(text):
    """Figures and conversion rows printed by the model bench."""
    figures, rows = {}, []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                raise MeasureError(f"model printed {line!r}") from None
        elif words and words[0] == "conversion":
            if len(words) != 8:
                raise MeasureError(f"model printed {line!r}")
            rows.append((int(words[1]), int(words[3]), float(words[5]), float(words[7])))
        elif words and words[0] == "error:":
            raise MeasureError(f"model: {line}")
    return figures, rows
