# ------------------------------------------------------------------------------
# test_measure_cv.py  known answers for the voltammetry and overload figures
# ------------------------------------------------------------------------------
import contextlib
import io
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import measure_cv  # noqa: E402
from measure import MeasureError  # noqa: E402

NS, US, PF = 1e-9, 1e-6, 1e-12
VDDA, VDDD, VREF = 3.3, 1.2, 1.65
C1, C2, C2B = 10 * PF, 10 * PF, 3.33 * PF
C_HOLD = 10.75 * PF                 # C2 and everything else on hold
STEP = 10 * NS


# ------------------------------------------------------------------------------
# Synthetic channel
# ------------------------------------------------------------------------------

class Channel:
    """A record of conversions built from their windows, currents and held values.

    A conversion integrates for 2 us, isolates for 250 ns, and holds
    hold_valid over cycles 2 and 3 of re-reference, from 750 to 1250 ns after
    its window, which is also where its held value sits. Status (cv,
    overrange, range) changes at the end of each window."""

    def __init__(self, stop):
        self.stop = stop
        self.conversions = []
        self.current = []               # (from, amps)
        self.resets = [(0.0, 1 * US)]   # (fall, rise) of rst_n
        self.adc_steps = []             # times of 0.5 V steps of the ADC plate
        self.c_normal = C_HOLD          # hold's capacitance without the shift
        self.layer = []                 # (from, to, volts above ref)
        self.search_done = []           # (from, to)
        self.reversed = []

    def convert(self, start, held, cv=True, overrange=False, code=0, window=2 * US):
        start = round(start / STEP) * STEP + STEP / 2
        self.conversions.append(dict(start=start, stop=start + round(window / STEP) * STEP, held=held, cv=cv,
                                     overrange=overrange, code=code))

    def value(self, name, time):
        stops = [c for c in self.conversions if c["stop"] <= time]
        last = stops[-1] if stops else None
        inside = lambda pairs: any(a <= time < b for a, b in pairs)
        if name == "f1gn":
            return 0.0 if any(c["start"] <= time < c["stop"] for c in self.conversions) else VDDA
        if name == "f2gn":
            return VDDA if any(c["start"] - 250 * NS <= time < c["stop"] for c in self.conversions) else 0.0
        if name == "hold_valid":
            return VDDD if any(c["stop"] + 750 * NS <= time < c["stop"] + 1250 * NS
                               for c in self.conversions) else 0.0
        if name == "f6":
            return VDDD if any(c["cv"] and not c["overrange"] and c["stop"] + 500 * NS <= time < c["stop"] + 1250 * NS
                               for c in self.conversions) else 0.0
        if name == "f3n":
            return 0.0 if any(c["stop"] + 250 * NS <= time < c["stop"] + 1750 * NS
                              for c in self.conversions) else VDDD
        if name == "f4n":
            return 0.0 if any(c["stop"] + 1250 * NS <= time < c["stop"] + 1750 * NS
                              for c in self.conversions) else VDDD
        if name == "hold":
            for c in self.conversions:
                if c["stop"] + 500 * NS <= time < c["stop"] + 1500 * NS:
                    total = C_HOLD if c["cv"] else self.c_normal
                    moved = sum(0.5 * 0.5 * PF / total for step in self.adc_steps
                                if c["stop"] + 500 * NS <= step <= time)
                    return c["held"] + moved
            return VREF
        if name == "adc":
            return 0.5 * sum(time >= step for step in self.adc_steps)
        if name in ("cv", "overrange"):
            return VDDD if last and last[name] else 0.0
        if name in ("range1", "range0"):
            bit = 1 if name == "range1" else 0
            return VDDD if last and (last["code"] >> bit) & 1 else 0.0
        if name == "icell":
            amps = 0.0
            for since, value in self.current:
                if time >= since:
                    amps = value
            return amps
        if name == "rst_n":
            return 0.0 if any(fall <= time < rise for fall, rise in self.resets) else VDDD
        if name == "dl":
            return VREF + sum(volts for a, b, volts in self.layer if a <= time < b)
        if name == "search_done":
            return VDDD if inside(self.search_done) else 0.0
        if name == "reversed":
            return VDDD if inside(self.reversed) else 0.0
        ramp = 0.1 * US <= time < 1.1 * US
        fixed = {"vddd": VDDD, "we": VREF, "ref": VREF, "vref": VREF,
                 "c1": -min(max(time - 0.1 * US, 0.0), 1 * US) / US,
                 "ic1": -C1 / US if ramp else 0.0, "ic2": -C2 / US if ramp else 0.0,
                 "ic2b": -C2B / US if ramp else 0.0}
        fixed["c2"] = fixed["c1"]
        return fixed[name]

    def table(self, names):
        count = int(round(self.stop / STEP)) + 1
        times = [index * STEP for index in range(count)]
        table = {"time": times}
        for name in names:
            table[name] = [self.value(name, time) for time in times]
        return table


CV_COLUMNS = ("hold", "hold_valid", "range1", "range0", "cv", "overrange", "icell", "vddd", "rst_n",
              "we", "ref", "vref", "dl", "f3n", "f4n", "f6", "adc", "f1gn", "f2gn", "ic1", "c1", "ic2", "c2",
              "ic2b")
ZERO = VREF * (1 - C2B / C_HOLD)
SCHEMATIC = "* no extraction\n.subckt integrator_core a b\n.ends integrator_core\n"


def netlist(folder):
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as handle:
        handle.write(SCHEMATIC)
    return path


def ideal(current, zero=ZERO):
    return zero - current * 2 * US / (C1 + C2)


def cv_record(zero_error=0.0, positive_error=0.0, negative_error=0.0, half=2.45e-6, steps=None,
              c_normal=C_HOLD, into_error=0.0, out_error=0.0, layers=(), last_half=None, last_cv=False):
    """The cv deck's pattern: a normal conversion, three CV levels of three
    conversions, three CV conversions at +half and a normal one at +half.
    into_error is added to the first CV conversion and out_error to the last,
    normal one; layers are (conversion, volts) of the double layer from the
    end of that conversion's integration to the start of the next one's."""
    channel = Channel(66 * US)
    channel.c_normal = c_normal
    last_half = half if last_half is None else last_half
    starts = [2.6 * US + 4.5 * US * index for index in range(14)]
    channel.current = [(0.0, 0.0), (starts[4] - 1 * US, half), (starts[7] - 1 * US, -half),
                       (starts[10] - 1 * US, half), (starts[13] - 1 * US, last_half)]
    for index, start in enumerate(starts):
        current = 0.0 if index < 4 else half if index < 7 else -half if index < 10 else half
        current = last_half if index == 13 else current
        error = zero_error if index < 4 else positive_error if index < 7 else negative_error if index < 10 else 0
        error += into_error if index == 1 else out_error if index == 13 else 0.0
        cv = 0 < index < 13 or last_cv
        channel.convert(start, ideal(current, ZERO if cv else VREF) + error, cv=cv)
    channel.layer = [(starts[index] + 2 * US, starts[index + 1], volts) for index, volts in layers]
    channel.adc_steps = steps if steps is not None else [start + 2 * US + 1060 * NS for start in starts[:2]]
    return channel.table(CV_COLUMNS)


OVERRANGE_COLUMNS = ("hold", "hold_valid", "range1", "range0", "cv", "overrange", "icell", "vddd", "rst_n",
                     "we", "ref", "dl", "f1gn", "f2gn")


def overrange_record(flagged=(True, True, True, True), layer=0.02, cv=True):
    """The cv_overrange deck's pattern: four cases, each an 8 us reset and one flagged conversion."""
    channel = Channel(100 * US)
    channel.resets = []
    for case, amps in enumerate((8.5e-6, -8.5e-6, 12.5e-6, -12.5e-6)):
        base = 25 * US * case
        channel.resets.append((base, base + 8 * US))
        channel.current += [(base + 0.5 * US, amps), (base + 25.2 * US, 0.0)]
        channel.convert(base + 9.6 * US, VREF - 0.6, cv=cv, overrange=flagged[case], window=1.5 * US)
        channel.layer.append((base + 1 * US, base + 8 * US, layer if case == 2 else layer / 2))
    return channel.table(OVERRANGE_COLUMNS)


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

class ConversionTest(unittest.TestCase):

    def test_windows_and_samples(self):
        channel = Channel(12 * US)
        channel.convert(2 * US, VREF)
        channel.convert(6.5 * US, VREF)
        found = measure_cv.conversions(channel.table(("f1gn", "f2gn", "hold_valid")))
        self.assertEqual(len(found), 2)
        start, stop, sample = found[1]
        self.assertAlmostEqual(start, 6.5 * US, delta=STEP)
        self.assertAlmostEqual(stop, 8.5 * US, delta=STEP)
        self.assertAlmostEqual(sample, 8.5 * US + 1245 * NS, delta=STEP)

    def test_conversion_cut_by_the_next_window_is_left_out(self):
        channel = Channel(12 * US)
        channel.convert(2 * US, VREF)
        channel.convert(4.5 * US, VREF)
        table = channel.table(("f1gn", "f2gn", "hold_valid"))
        found = measure_cv.conversions(table)
        self.assertEqual([round(start / US, 2) for start, _, _ in found], [4.5])

    def test_no_conversion_fails(self):
        channel = Channel(5 * US)
        with self.assertRaises(MeasureError):
            measure_cv.conversions(channel.table(("f1gn", "f2gn", "hold_valid")))

    def test_faradaic_charge_counts_rct_against_the_source(self):
        channel = Channel(5 * US)
        channel.current = [(0.0, 2e-6)]
        channel.layer = [(0.0, 5 * US, 0.1)]
        table = channel.table(("icell", "dl", "ref"))
        charge = measure_cv.faradaic_charge(table, 1 * US, 3 * US)
        self.assertAlmostEqual(charge, (2e-6 - 0.1 / measure_cv.RCT) * 2 * US, delta=1e-17)


class ZeroTest(unittest.TestCase):

    def test_hold_capacitance_known_answer(self):
        table = cv_record()
        self.assertAlmostEqual(measure_cv.hold_capacitance(table) / PF, C_HOLD / PF, places=3)

    def test_mean_of_the_two_ends(self):
        table = cv_record(c_normal=C_HOLD + 0.4 * PF)
        self.assertAlmostEqual(measure_cv.hold_capacitance(table) / PF, C_HOLD / PF + 0.2, places=3)

    def test_half_the_plate_is_twice_the_capacitance(self):
        table = cv_record()
        self.assertAlmostEqual(measure_cv.hold_capacitance(table, c_adc=1e-12) / PF, 2 * C_HOLD / PF, places=3)

    def test_one_step_with_the_shift_serves(self):
        table = cv_record(steps=[2.6 * US + 4.5 * US + 2 * US + 1060 * NS])
        self.assertAlmostEqual(measure_cv.hold_capacitance(table) / PF, C_HOLD / PF, places=3)

    def test_step_without_the_shift_alone_fails(self):
        table = cv_record(steps=[2.6 * US + 2 * US + 1060 * NS])
        with self.assertRaises(MeasureError):
            measure_cv.hold_capacitance(table)

    def test_step_outside_re_reference_fails(self):
        table = cv_record(steps=[20 * US, 2.6 * US + 4.5 * US + 2 * US + 1060 * NS])
        with self.assertRaises(MeasureError):
            measure_cv.hold_capacitance(table)

    def test_no_step_fails(self):
        table = cv_record()
        table["adc"] = [0.0] * len(table["adc"])
        with self.assertRaises(MeasureError):
            measure_cv.hold_capacitance(table)

    def test_zero_known_answer(self):
        self.assertAlmostEqual(measure_cv.zero(1.65, 3.3e-12, 11e-12), 1.65 * 0.7, places=9)

    def test_implausible_capacitances_fail(self):
        for c2b, c_hold in ((0.0, 11e-12), (12e-12, 11e-12), (-1e-12, 11e-12)):
            with self.assertRaises(MeasureError):
                measure_cv.zero(1.65, c2b, c_hold)


# ADC plate steps in conversions 0 and 2, clear of the first CV conversion's
# sample, which the synthetic record's steps would otherwise move
CHANGE_STEPS = [2.6 * US + 4.5 * US * index + 2 * US + 1060 * NS for index in (0, 2)]


class StepsTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.netlist = netlist(self.folder)

    def test_known_figures(self):
        figures = measure_cv.cv_steps(cv_record(zero_error=3e-3, positive_error=-12e-3, negative_error=5e-3),
                                      self.netlist)
        self.assertAlmostEqual(figures["zero_error_mv"], 3.0, places=2)
        self.assertAlmostEqual(figures["zero_v"], ZERO, places=4)
        self.assertAlmostEqual(figures["transfer_pos_pct_fs"], -1.2, places=2)
        self.assertAlmostEqual(figures["transfer_neg_pct_fs"], 0.5, places=2)
        self.assertAlmostEqual(figures["transfer_pct_fs"], 1.2, places=2)
        self.assertAlmostEqual(figures["c2b_pf"], C2B / PF, places=3)

    def test_worst_transfer_in_both_orders(self):
        figures = measure_cv.cv_steps(cv_record(positive_error=4e-3, negative_error=-9e-3), self.netlist)
        self.assertAlmostEqual(figures["transfer_pct_fs"], 0.9, places=2)
        figures = measure_cv.cv_steps(cv_record(positive_error=-9e-3, negative_error=4e-3), self.netlist)
        self.assertAlmostEqual(figures["transfer_pct_fs"], 0.9, places=2)

    def test_zero_follows_the_mean_capacitance(self):
        figures = measure_cv.cv_steps(cv_record(c_normal=C_HOLD + 0.4 * PF), self.netlist)
        expected = VREF * (1 - C2B / (C_HOLD + 0.2 * PF))
        self.assertAlmostEqual(figures["zero_v"], expected, places=5)

    def test_swapped_levels_fail(self):
        with self.assertRaises(MeasureError):
            measure_cv.cv_steps(cv_record(half=-2.45e-6), self.netlist)

    def test_mode_changes_known_figures(self):
        figures = measure_cv.cv_steps(cv_record(into_error=-6e-3, out_error=15e-3, layers=((0, 0.012), (12, 0.031)),
                                                steps=CHANGE_STEPS),
                                      self.netlist)
        self.assertAlmostEqual(figures["mode_change_into_pct_fs"], -0.6, places=2)
        self.assertAlmostEqual(figures["mode_change_out_pct_fs"], 1.5, places=2)
        self.assertAlmostEqual(figures["mode_change_pct_fs"], 1.5, places=2)
        self.assertAlmostEqual(figures["mode_change_dl_mv"], 31.0, places=3)

    def test_mode_change_worst_in_both_orders(self):
        figures = measure_cv.cv_steps(cv_record(into_error=-20e-3, out_error=7e-3, layers=((0, 0.04), (12, 0.01)),
                                                steps=CHANGE_STEPS),
                                      self.netlist)
        self.assertAlmostEqual(figures["mode_change_pct_fs"], 2.0, places=2)
        self.assertAlmostEqual(figures["mode_change_dl_mv"], 40.0, places=3)

    def test_normal_ideal_has_no_shift(self):
        # a normal conversion judged against the CV zero would be 0.5 V off
        figures = measure_cv.cv_steps(cv_record(), self.netlist)
        self.assertLess(abs(figures["mode_change_out_pct_fs"]), 0.01)

    def test_layer_outside_the_changes_is_not_counted(self):
        figures = measure_cv.cv_steps(cv_record(layers=((5, 0.08),)), self.netlist)
        self.assertLess(figures["mode_change_dl_mv"], 1e-6)

    def test_current_changed_with_the_mode_fails(self):
        with self.assertRaises(MeasureError):
            measure_cv.cv_steps(cv_record(last_half=1e-6), self.netlist)

    def test_no_normal_conversion_after_cv_fails(self):
        with self.assertRaises(MeasureError):
            measure_cv.cv_steps(cv_record(last_cv=True), self.netlist)

    def test_missing_netlist_fails(self):
        with self.assertRaises(MeasureError):
            measure_cv.cv_steps(cv_record(), os.path.join(self.folder, "none.spice"))

    def test_command_line_and_garbled_record(self):
        table = cv_record(zero_error=-2e-3)
        path = os.path.join(self.folder, "cv.txt")
        with open(path, "w") as handle:
            handle.write(" ".join(table) + "\n")
            for row in zip(*table.values()):
                handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            status = measure_cv.main(["cv", "--folder", self.folder])
        self.assertEqual(status, 0)
        self.assertIn("zero_error_mv = -2", printed.getvalue())
        with open(path, "a") as handle:
            handle.write("1e-3 garbled\n")
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(measure_cv.main(["cv", "--folder", self.folder]), 1)


class OverrangeCaseTest(unittest.TestCase):

    def test_known_figures(self):
        figures = measure_cv.cv_overrange(overrange_record())
        self.assertEqual(figures["missed"], 0)
        self.assertAlmostEqual(figures["dl_peak_mv"], 20.0, places=3)
        self.assertAlmostEqual(figures["hold_min_v"], VREF - 0.6, places=3)

    def test_peak_in_any_case(self):
        table = overrange_record(layer=0.06)
        self.assertAlmostEqual(measure_cv.cv_overrange(table)["dl_peak_mv"], 60.0, places=3)

    def test_unflagged_case_counts(self):
        self.assertEqual(measure_cv.cv_overrange(overrange_record(flagged=(True, False, True, False)))["missed"], 2)

    def test_normal_conversions_count_as_missed(self):
        self.assertEqual(measure_cv.cv_overrange(overrange_record(cv=False))["missed"], 4)

    def test_missing_case_fails(self):
        table = overrange_record()
        table["rst_n"] = [VDDD if time > 8 * US else 0.0 for time in table["time"]]
        with self.assertRaises(MeasureError):
            measure_cv.cv_overrange(table)


def scan_record(bow=0.0, worst=None, errors=None, lag=1.0, offset=0.0):
    """A scan of twelve conversions with a parabolic bow of the given height at mid-scale.

    The electrode passes lag times the source's current through Rs, as the
    double layer's potential ahead of we shows."""
    channel = Channel(60 * US)
    currents = [-4.4e-6, -4.4e-6] + [-4.4e-6 + offset + 0.8e-6 * index for index in range(12)]
    channel.current = []
    for index, current in enumerate(currents):
        start = 2.6 * US + 4 * US * index
        channel.current.append((start - 0.5 * US, current))
        channel.layer.append((start - 0.5 * US, start + 3.5 * US, current * measure_cv.RS * lag))
        share = (current + 4.4e-6) / 8.8e-6 if index >= 2 else 0.0
        held = ideal(current) + bow * 4 * share * (1 - share)
        if errors and index in errors:
            held += errors[index]
        channel.convert(start, held)
    channel.adc_steps = [2.6 * US + 4 * US + 2 * US + 1060 * NS]
    return channel.table(CV_COLUMNS)


class ScanTest(unittest.TestCase):

    def setUp(self):
        self.netlist = netlist(tempfile.mkdtemp())

    def test_bow_is_the_inl(self):
        figures = measure_cv.cv_scan(scan_record(bow=4e-3), self.netlist)
        self.assertAlmostEqual(figures["inl_pct_fs"], 0.4 * 4 * (5 / 11) * (6 / 11), places=4)
        self.assertEqual(figures["conversions"], 12)

    def test_worst_error_in_both_orders(self):
        figures = measure_cv.cv_scan(scan_record(errors={4: 10e-3, 9: -20e-3}), self.netlist)
        self.assertAlmostEqual(figures["scan_signed_pct_fs"], -2.0, places=2)
        figures = measure_cv.cv_scan(scan_record(errors={4: -20e-3, 9: 10e-3}), self.netlist)
        self.assertAlmostEqual(figures["scan_signed_pct_fs"], -2.0, places=2)
        self.assertAlmostEqual(figures["scan_pct_fs"], 2.0, places=2)

    def test_reach_in_half_scales(self):
        figures = measure_cv.cv_scan(scan_record(), self.netlist)
        half_scale = min(ZERO - (VREF - 1), VREF - ZERO)
        self.assertAlmostEqual(figures["inl_reach_low_hs"], -4.4e-6 * 2 * US / (C1 + C2) / half_scale, places=3)
        self.assertLess(figures["inl_reach_low_hs"], 0)

    def test_reach_is_the_shorter_side_in_both_orders(self):
        half_scale = min(ZERO - (VREF - 1), VREF - ZERO) * (C1 + C2) / (2 * US)
        for offset, shorter in ((0.4e-6, 4.0e-6), (-0.4e-6, 4.0e-6)):
            figures = measure_cv.cv_scan(scan_record(offset=offset), self.netlist)
            self.assertAlmostEqual(figures["inl_reach_hs"], shorter / half_scale, places=3)
            self.assertAlmostEqual(figures["inl_reach_hs"], min(-figures["inl_reach_low_hs"],
                                                                figures["inl_reach_high_hs"]), places=9)

    def test_ideal_is_the_electrode_charge(self):
        figures = measure_cv.cv_scan(scan_record(lag=0.9), self.netlist)
        self.assertGreater(figures["scan_pct_fs"], 4.0)
        self.assertAlmostEqual(figures["scan_pct_fs"], 0.1 * 4.4e-6 * 2 * US / (C1 + C2) * 100, places=2)
        self.assertAlmostEqual(figures["scan_source_pct_fs"], 0.0, places=2)

    def test_source_error_printed_beside(self):
        figures = measure_cv.cv_scan(scan_record(errors={6: 15e-3}), self.netlist)
        self.assertAlmostEqual(figures["scan_source_pct_fs"], 1.5, places=2)
        self.assertAlmostEqual(figures["scan_pct_fs"], 1.5, places=2)

    def test_short_scan_fails(self):
        table = scan_record()
        keep = [time < 30 * US for time in table["time"]]
        short = {name: [value for value, kept in zip(values, keep) if kept] for name, values in table.items()}
        with self.assertRaises(MeasureError):
            measure_cv.cv_scan(short, self.netlist)


OVERLOAD_COLUMNS = ("hold", "hold_valid", "range1", "range0", "overrange", "reversed", "search_done", "icell",
                    "vddd", "rst_n", "we", "ref", "dl", "f1gn", "f2gn", "ic1", "c1", "ic2", "c2")


def overload_record(recovery_error=0.0, flagged=(True, True, True), reversed_flag=True, code=0):
    channel = Channel(100 * US)
    channel.current = [(0.0, 0.0), (0.5 * US, 20e-6), (45 * US, 5e-6), (54.2 * US, 0.0), (54.5 * US, -250e-9)]
    for index, start in enumerate((2.6 * US, 18.6 * US, 34.6 * US)):
        channel.convert(start, VREF - 1.3, cv=False, overrange=flagged[index], window=1.5 * US)
    channel.convert(50.6 * US, VREF - 5e-6 * 2 * US / (C1 + C2) + recovery_error, cv=False)
    channel.resets.append((54 * US, 55 * US))
    for start in (57 * US, 62 * US, 67 * US, 72 * US):
        channel.convert(start, VREF + 0.025, cv=False)
    channel.convert(77 * US, VREF + 0.2, cv=False, overrange=True, code=1, window=10 * US)
    channel.convert(91 * US, VREF + 0.025, cv=False, code=code)
    channel.search_done = [(93 * US, 100 * US)]
    channel.reversed = [(88 * US, 100 * US)] if reversed_flag else []
    return channel.table(OVERLOAD_COLUMNS)


class OverloadTest(unittest.TestCase):

    def setUp(self):
        self.netlist = netlist(tempfile.mkdtemp())

    def test_known_figures(self):
        figures = measure_cv.overload(overload_record(recovery_error=-7e-3), self.netlist)
        self.assertEqual(figures["range1_conversions"], 3)
        self.assertEqual(figures["range1_missed"], 0)
        self.assertAlmostEqual(figures["range1_recovery_signed_pct_fs"], -0.7, places=2)
        self.assertAlmostEqual(figures["range1_recovery_pct_fs"], 0.7, places=2)
        self.assertEqual(figures["reversed_small_flags"], 2)
        self.assertEqual(figures["reversed_small_range"], 1)

    def test_unflagged_conversion_counts(self):
        figures = measure_cv.overload(overload_record(flagged=(True, False, True)), self.netlist)
        self.assertEqual(figures["range1_missed"], 1)

    def test_missing_reversed_flag(self):
        figures = measure_cv.overload(overload_record(reversed_flag=False), self.netlist)
        self.assertEqual(figures["reversed_small_flags"], 1)

    def test_range_read_from_the_code(self):
        figures = measure_cv.overload(overload_record(code=1), self.netlist)
        self.assertEqual(figures["reversed_small_range"], 2)

    def test_unfinished_search_fails(self):
        table = overload_record()
        table["search_done"] = [0.0] * len(table["search_done"])
        with self.assertRaises(MeasureError):
            measure_cv.overload(table, self.netlist)


if __name__ == "__main__":
    unittest.main()
