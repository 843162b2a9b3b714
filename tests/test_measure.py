# ------------------------------------------------------------------------------
# test_measure.py  known answers for the bench measurements
# ------------------------------------------------------------------------------
import bisect
import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

TC = measure.CYCLE
VDDA = 3.3
VDDD = 1.2


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def sampled(stop, step, functions, shift=0.0):
    """A table of the given functions of time, sampled every step seconds from shift."""
    count = int(round(stop / step)) + 1
    times = [shift + index * step for index in range(count)]
    table = {"time": times}
    for name, function in functions.items():
        table[name] = [function(time) for time in times]
    return table


def write_table(folder, name, table):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(" ".join(table) + "\n")
        for row in zip(*table.values()):
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")
    return path


def run_main(arguments):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
        status = measure.main(arguments)
    figures = {}
    for line in printed.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return status, figures


def pulse(time, start, stop, high, low=0.0):
    return high if start <= time < stop else low


# Range-1 conversion of the phase table, 18 cycles from the start of release
def conversion_phase(time):
    number, offset = divmod(time, 18 * TC)
    return int(number), offset / TC


def integrating(cycle):
    """Cycles since F1 opened, held at 8 once F2 has opened."""
    return min(max(cycle - 5, 0), 8)


def held_record(slope, held_error, noreref_error, layer_step, spike=0.0, xb_rise=0.0):
    """Four range-1 conversions after 1 us of reset; out - we and hold - x fall at slope volts a cycle while F1 is open.

    spike is a step on out - we at F1's opening that decays in 3 ns, as F1's
    charge injection does. The double layer moves by layer_step over each
    integrate phase, and xb rises by xb_rise over it while x stays at vref."""
    reset = 1e-6

    def phase(time):
        return conversion_phase(time - reset) if time >= reset else (-1, -1.0)

    def across(time):
        number, cycle = phase(time)
        ramp = -slope * integrating(cycle)
        if 5 <= cycle < 13:
            ramp += spike * math.exp(-(cycle - 5) * TC / 3e-9)
        return ramp

    def hold(time):
        number, cycle = phase(time)
        ideal = measure.VREF - 8 * slope
        if cycle < 13:
            return measure.VREF + across(time)
        if cycle < 13.5:
            return ideal
        return ideal + (noreref_error if cycle < 14 else held_error)

    def closed_low(closed):
        return lambda t: 0.0 if t < reset or closed(phase(t)[1]) else VDDD

    functions = {
        "f1gn": lambda t: VDDA if not 5 <= phase(t)[1] < 13 else 0.0,
        "f2bgn": lambda t: VDDA if 3 <= phase(t)[1] < 13 else 0.0,
        "f3n": closed_low(lambda cycle: cycle < 2 or cycle >= 14),
        "f4n": closed_low(lambda cycle: cycle < 2),
        "rst_n": lambda t: VDDD if t >= reset else 0.0,
        "out": lambda t: measure.VREF + across(t),
        "we": lambda t: measure.VREF,
        "hold": hold,
        "x": lambda t: measure.VREF,
        "xb": lambda t: measure.VREF + xb_rise * integrating(phase(t)[1]) / 8,
        "dl": lambda t: measure.VREF + layer_step * (phase(t)[0] + integrating(phase(t)[1]) / 8),
        "ref": lambda t: measure.VREF,
    }
    # samples fall between the cycle edges, so that no edge is a tie
    return sampled(reset + 4 * 18 * TC + 10e-9, 1e-9, functions, shift=0.25e-9)


# ------------------------------------------------------------------------------
# Tables and events
# ------------------------------------------------------------------------------

class TableTest(unittest.TestCase):

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(os.path.join(HERE, "cases", "absent.txt"))

    def test_garbled_file_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(os.path.join(HERE, "cases", "garbled_held.txt"))

    def test_truncated_file_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(os.path.join(HERE, "cases", "truncated_comparator.txt"))

    def test_missing_column_fails(self):
        with self.assertRaises(MeasureError):
            measure.column({"time": [0, 1]}, "hold")

    def test_main_fails_on_garbled_input(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(HERE, "cases", "garbled_held.txt")) as source:
                text = source.read()
            with open(os.path.join(folder, "held.txt"), "w") as copy:
                copy.write(text)
            status, figures = run_main(["held", "--folder", folder])
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_crossing_time_and_edge(self):
        times = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 2.0, 2.0, 0.0]
        self.assertEqual(measure.crossings(times, values, 1.0, "rise"), [0.5])
        self.assertEqual(measure.crossings(times, values, 1.0, "fall"), [2.5])
        with self.assertRaises(MeasureError):
            measure.crossings(times, values, 1.0, "both")

    def test_average_of_a_ramp(self):
        times = [0.0, 1.0, 2.0]
        values = [0.0, 1.0, 2.0]
        self.assertAlmostEqual(measure.average(times, values, 0.5, 2.0), 1.25)
        with self.assertRaises(MeasureError):
            measure.average(times, values, 1.0, 1.0)
        with self.assertRaises(MeasureError):
            measure.value_at(times, values, 3.0)


# ------------------------------------------------------------------------------
# Integrator figures
# ------------------------------------------------------------------------------

class HeldTest(unittest.TestCase):

    def test_known_errors(self):
        table = held_record(slope=0.1, held_error=0.003, noreref_error=-0.010, layer_step=0.005)
        figures = measure.held(table, 1e-9)
        self.assertAlmostEqual(figures["error_mv"], 3.0, delta=0.05)
        self.assertAlmostEqual(figures["error_noreref_mv"], -10.0, delta=0.05)
        self.assertAlmostEqual(figures["dl_charge_pc"], 5.0, delta=0.05)
        self.assertAlmostEqual(figures["ideal_v"], measure.VREF - 0.8, delta=1e-4)

    def test_sign_of_error(self):
        table = held_record(slope=0.1, held_error=-0.003, noreref_error=0.010, layer_step=-0.005)
        figures = measure.held(table, 1e-9)
        self.assertAlmostEqual(figures["error_mv"], -3.0, delta=0.05)
        self.assertAlmostEqual(figures["error_noreref_mv"], 10.0, delta=0.05)
        self.assertAlmostEqual(figures["dl_charge_pc"], -5.0, delta=0.05)

    def test_opening_edge_is_not_signal(self):
        # A 5 mV injection transient at F1's opening leaves the ideal alone.
        table = held_record(slope=0.1, held_error=0.003, noreref_error=0.0, layer_step=0.0, spike=0.005)
        figures = measure.held(table, 1e-9)
        self.assertAlmostEqual(figures["ideal_v"], measure.VREF - 0.8, delta=1e-4)
        self.assertAlmostEqual(figures["error_mv"], 3.0, delta=0.05)

    def test_c2b_counts_by_its_units(self):
        # hold - xb falls 30 mV more than hold - x; C2b is a third of C2, half of the pair's mean.
        table = held_record(slope=0.1, held_error=0.0, noreref_error=0.0, layer_step=0.0, xb_rise=0.030)
        figures = measure.held(table, 1e-9)
        self.assertAlmostEqual(figures["ideal_v"], measure.VREF - 0.8 - 0.005, delta=1e-4)
        self.assertAlmostEqual(figures["error_mv"], 5.0, delta=0.05)

    def test_missing_xb_fails(self):
        table = held_record(slope=0.1, held_error=0.0, noreref_error=0.0, layer_step=0.0)
        del table["xb"]
        with self.assertRaises(MeasureError):
            measure.held(table, 1e-9)

    def test_too_few_conversions_fail(self):
        table = held_record(slope=0.1, held_error=0.0, noreref_error=0.0, layer_step=0.0)
        short = {name: values[: len(values) // 2] for name, values in table.items()}
        with self.assertRaises(MeasureError):
            measure.held(short, 1e-9)



def sequenced_record(held_error, glitches=(), valid=(15, 17)):
    """held_record with hold_valid high over the given cycles of each conversion.

    Each glitch is (cycle, volts): a trapezoid on the hold, 1 ns flat and
    3 ns wide at its base, centred that far into the fourth conversion."""
    table = held_record(slope=0.1, held_error=held_error, noreref_error=0.004, layer_step=0.001)
    reset = 1e-6

    def cycle(time):
        return conversion_phase(time - reset)[1] if time >= reset else -1.0

    table["hold_valid"] = [VDDD if valid[0] <= cycle(time) < valid[1] else 0.0 for time in table["time"]]
    for at, height in glitches:
        centre = reset + (3 * 18 + at) * TC
        table["hold"] = [hold + height * min(1.0, max(0.0, 1.5 - abs(time - centre) / 1e-9))
                         for time, hold in zip(table["time"], table["hold"])]
    return table


class HeldWindowTest(unittest.TestCase):

    def test_quiet_window(self):
        figures = measure.held_window(sequenced_record(held_error=0.003), 1e-9)
        self.assertAlmostEqual(figures["error_mv"], 3.0, delta=0.05)
        self.assertAlmostEqual(figures["window_error_mv"], 3.0, delta=0.05)
        self.assertAlmostEqual(figures["rise_error_mv"], 3.0, delta=0.05)
        self.assertAlmostEqual(figures["error_noreref_mv"], 4.0, delta=0.05)
        self.assertAlmostEqual(figures["window_ns"], 2 * TC * 1e9, delta=1.0)
        self.assertAlmostEqual(figures["ideal_v"], measure.VREF - 0.8, delta=1e-4)

    def test_glitch_inside_counts_with_its_sign(self):
        figures = measure.held_window(sequenced_record(held_error=0.001, glitches=[(16.0, -0.018)]), 1e-9)
        self.assertAlmostEqual(figures["window_error_mv"], -17.0, delta=0.1)
        self.assertAlmostEqual(figures["error_mv"], 1.0, delta=0.05)

    def test_larger_glitch_wins_in_either_order(self):
        first = measure.held_window(sequenced_record(0.0, [(15.5, 0.006), (16.5, -0.009)]), 1e-9)
        second = measure.held_window(sequenced_record(0.0, [(15.5, -0.006), (16.5, 0.009)]), 1e-9)
        third = measure.held_window(sequenced_record(0.0, [(15.5, 0.009), (16.5, -0.006)]), 1e-9)
        self.assertAlmostEqual(first["window_error_mv"], -9.0, delta=0.1)
        self.assertAlmostEqual(second["window_error_mv"], 9.0, delta=0.1)
        self.assertAlmostEqual(third["window_error_mv"], 9.0, delta=0.1)

    def test_glitch_outside_is_left_out(self):
        figures = measure.held_window(sequenced_record(0.002, [(14.5, -0.05), (17.2, 0.05)]), 1e-9)
        self.assertAlmostEqual(figures["window_error_mv"], 2.0, delta=0.05)

    def test_hold_valid_before_re_reference_fails(self):
        with self.assertRaises(MeasureError):
            measure.held_window(sequenced_record(0.0, valid=(13.5, 15)), 1e-9)

    def test_missing_hold_valid_fails(self):
        table = sequenced_record(0.0)
        del table["hold_valid"]
        with self.assertRaises(MeasureError):
            measure.held_window(table, 1e-9)

    def test_no_window_fails(self):
        table = sequenced_record(0.0, valid=(30, 31))
        with self.assertRaises(MeasureError):
            measure.held_window(table, 1e-9)

    def test_through_command_line(self):
        table = sequenced_record(0.002, [(16.0, -0.012)])
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "held.txt", table)
            status, figures = run_main(["held", "--folder", folder, "--cdl", "2e-9"])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["error_mv"], 2.0, delta=0.05)
        self.assertAlmostEqual(figures["window_error_mv"], -10.0, delta=0.1)
        self.assertAlmostEqual(figures["dl_charge_pc"], 2.0, delta=0.02)
        self.assertAlmostEqual(figures["reset_we_mv"], 0.0, delta=1e-6)


class ResetTest(unittest.TestCase):

    def record(self, we_at_release):
        return sampled(2e-6, 5e-9, {
            "rst_n": lambda t: VDDD if t >= 1e-6 else 0.0,
            "we": lambda t: measure.VREF + (we_at_release if t < 1.2e-6 else 0.0),
            "ref": lambda t: measure.VREF,
        })

    def test_known_value_and_sign(self):
        self.assertAlmostEqual(measure.reset_state(self.record(0.012))["reset_we_mv"], 12.0, delta=1e-6)
        self.assertAlmostEqual(measure.reset_state(self.record(-0.012))["reset_we_mv"], -12.0, delta=1e-6)

    def test_false_start_fails(self):
        for error in (0.021, -0.021, 0.9):
            with self.assertRaises(MeasureError):
                measure.reset_state(self.record(error))

    def test_recorded_false_start_fails(self):
        # we at 2.31 V when rst_n rises, as in a run whose switches were open at the operating point
        status, figures = run_main(["offset", "--folder", os.path.join(HERE, "cases", "false_start")])
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_no_reset_fails(self):
        table = self.record(0.0)
        table["rst_n"] = [VDDD] * len(table["rst_n"])
        with self.assertRaises(MeasureError):
            measure.reset_state(table)


def inl_record(bows):
    """Three range-1 conversions at each of seven currents, held values off a straight line by bows."""
    currents = [0.5e-6, 1e-6, 2e-6, 4e-6, 6e-6, 8e-6, 10e-6]
    period = 18 * TC
    length = 3 * period

    def level(time):
        return min(int(time // length), len(currents) - 1)

    functions = {
        "hold": lambda t: measure.VREF - 0.1e6 * currents[level(t)] + bows[level(t)],
        "f4n": lambda t: 0.0 if (t % period) < 2 * TC else VDDD,
        "icell": lambda t: currents[level(t)],
    }
    return sampled(len(currents) * length + 3 * TC, 5e-9, functions)


class InlTest(unittest.TestCase):

    def test_known_bow(self):
        bows = [0.0, 0.0, 0.002, 0.0, -0.004, 0.0, 0.0]
        self.assertAlmostEqual(measure.inl(inl_record(bows))["inl_pct_fs"], 0.4, delta=1e-3)

    def test_worst_in_both_orders(self):
        bows = [0.0, 0.0, -0.004, 0.0, 0.002, 0.0, 0.0]
        self.assertAlmostEqual(measure.inl(inl_record(bows))["inl_pct_fs"], 0.4, delta=1e-3)

    def test_gain_sign(self):
        figures = measure.inl(inl_record([0.0] * 7))
        self.assertAlmostEqual(figures["inl_pct_fs"], 0.0, delta=1e-6)
        self.assertAlmostEqual(figures["gain_v_per_ua"], -0.1, delta=1e-6)


class OffsetTest(unittest.TestCase):

    def record(self, offset):
        period = 18 * TC
        return sampled(3 * period, 5e-9, {
            "we": lambda t: measure.VREF + (offset if 5 <= (t % period) / TC < 13 else 0.02),
            "ref": lambda t: measure.VREF,
            "f1n": lambda t: VDDD if 5 <= (t % period) / TC < 13 else 0.0,
        })

    def test_known_offset_and_sign(self):
        self.assertAlmostEqual(measure.offset(self.record(0.003))["we_mv"], 3.0, delta=0.05)
        self.assertAlmostEqual(measure.offset(self.record(-0.003))["we_mv"], -3.0, delta=0.05)


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

def strobe_record(cycles, polarity=1, delays=None):
    """A record of the comparator over cycles of (sel2 sel1 sel0, input, trip point, strobed).

    A strobed cycle strobes in its second half. The decision follows the input
    against the trip point a delay after the strobe rises, by the tap's entry
    in delays (25 ns for any other), and holds until the next decision. A
    polarity of -1, for all taps or by tap, inverts the decision."""
    delays = delays or {}
    events = [(0.0, 0.0)]
    for index, (word, given, point, strobed) in enumerate(cycles):
        if strobed:
            tap = measure.TAPS[word]
            sign = polarity.get(tap, 1) if isinstance(polarity, dict) else polarity
            above = (given > point) == (sign > 0)
            events.append((index * TC + TC / 2 + delays.get(tap, 25e-9), VDDD if above else 0.0))
    starts = [time for time, _ in events]

    def cycle(time):
        return cycles[min(int(time // TC), len(cycles) - 1)]

    def decision(time):
        return events[bisect.bisect_right(starts, time) - 1][1]

    # samples fall midway between the edges, so that interpolated edges are exact
    return sampled(len(cycles) * TC - 2.5e-9, 2.5e-9, {
        "in": lambda t: cycle(t)[1],
        "strobe": lambda t: VDDD if cycle(t)[3] and (t % TC) >= TC / 2 else 0.0,
        "decision": decision,
        "vddd": lambda t: VDDD,
        "ref": lambda t: measure.VREF,
        "sel2": lambda t: VDDD * cycle(t)[0][0],
        "sel1": lambda t: VDDD * cycle(t)[0][1],
        "sel0": lambda t: VDDD * cycle(t)[0][2],
    }, shift=1.25e-9)


def ramp_record(thr, low=0.4625, high=1.7475, polarity=1, segments=None, delays=None):
    """A strobe every cycle over segments of (sel2 sel1 sel0, first input, step, strobes, trip point)."""
    if segments is None:
        segments = [((0, 0, 0), 1.50, 1e-3, 100, thr), ((0, 0, 1), 0.39, 20e-3, 7, low),
                    ((0, 1, 0), 1.69, 20e-3, 7, high)]
    cycles = []
    for word, start, step, count, point in segments:
        cycles += [(word, start + step * index, point, True) for index in range(count)]
    return strobe_record(cycles, polarity, delays)


def cv_record(cv_low, cv_high, count=33, polarity=1, delays=None):
    """Two cycles on cv_low, then two on cv_high, each strobed in its second cycle.

    The input ramps 5 mV a strobe outward from 0.52 V either side of vref."""
    cycles = []
    for index in range(count):
        low = measure.VREF - 0.52 - 5e-3 * index
        high = measure.VREF + 0.52 + 5e-3 * index
        cycles += [((1, 0, 1), low, cv_low, False), ((1, 0, 1), low, cv_low, True),
                   ((1, 1, 0), high, cv_high, False), ((1, 1, 0), high, cv_high, True)]
    return strobe_record(cycles, polarity, delays)


class TripTest(unittest.TestCase):

    def test_known_threshold(self):
        figures = measure.trip(ramp_record(1.5525))
        self.assertAlmostEqual(figures["threshold_mv"], -97.5, delta=0.1)
        self.assertAlmostEqual(figures["offset_mv"], 2.5, delta=0.1)
        self.assertAlmostEqual(figures["bracket_mv"], 1.0, delta=0.01)

    def test_negative_offset(self):
        self.assertAlmostEqual(measure.trip(ramp_record(1.5405))["offset_mv"], -9.5, delta=0.1)

    def test_low_and_high_taps(self):
        figures = measure.trip(ramp_record(1.5525, low=0.4625, high=1.7475))
        self.assertAlmostEqual(figures["low_mv"], -1190.0, delta=0.1)
        self.assertAlmostEqual(figures["high_mv"], 90.0, delta=0.1)
        figures = measure.trip(ramp_record(1.5525, low=0.4225, high=1.7875))
        self.assertAlmostEqual(figures["low_mv"], -1230.0, delta=0.1)
        self.assertAlmostEqual(figures["high_mv"], 130.0, delta=0.1)

    def test_word_11_is_thr(self):
        segments = [((0, 0, 0), 1.50, 1e-3, 50, 1.5525), ((0, 1, 1), 1.55, 1e-3, 50, 1.5525),
                    ((0, 0, 1), 0.39, 20e-3, 7, 0.4625), ((0, 1, 0), 1.69, 20e-3, 7, 1.7475)]
        self.assertAlmostEqual(measure.trip(ramp_record(0, segments=segments))["threshold_mv"], -97.5, delta=0.1)

    def test_cv_words_00_and_11_are_thr(self):
        segments = [((1, 0, 0), 1.50, 1e-3, 50, 1.5525), ((1, 1, 1), 1.55, 1e-3, 50, 1.5525),
                    ((0, 0, 1), 0.39, 20e-3, 7, 0.4625), ((0, 1, 0), 1.69, 20e-3, 7, 1.7475)]
        self.assertAlmostEqual(measure.trip(ramp_record(0, segments=segments))["threshold_mv"], -97.5, delta=0.1)

    def test_decision_time(self):
        self.assertAlmostEqual(measure.trip(ramp_record(1.5525))["decision_ns"], 25.0, delta=0.1)

    def test_slowest_decision_in_both_orders(self):
        figures = measure.trip(ramp_record(1.5525, delays={"thr": 40e-9, "high": 70e-9}))
        self.assertAlmostEqual(figures["decision_ns"], 70.0, delta=0.1)
        figures = measure.trip(ramp_record(1.5525, delays={"thr": 70e-9, "high": 40e-9}))
        self.assertAlmostEqual(figures["decision_ns"], 70.0, delta=0.1)

    def test_late_decision_shows(self):
        figures = measure.trip(ramp_record(1.5525, delays={"thr": 130e-9}))
        self.assertGreater(figures["decision_ns"], 125.0)

    def test_inverted_decision_fails(self):
        with self.assertRaises(MeasureError):
            measure.trip(ramp_record(1.5525, polarity=-1))

    def test_inverted_low_tap_fails(self):
        table = ramp_record(1.5525)
        for index, time in enumerate(table["time"]):
            if 100 * TC <= time < 107 * TC:
                table["decision"][index] = VDDD - table["decision"][index]
        with self.assertRaises(MeasureError):
            measure.trip(table)

    def test_no_decision_change_fails(self):
        with self.assertRaises(MeasureError):
            measure.trip(ramp_record(1.9))

    def test_missing_tap_fails(self):
        segments = [((0, 0, 0), 1.50, 1e-3, 100, 1.5525), ((0, 0, 1), 0.39, 20e-3, 7, 0.4625)]
        with self.assertRaises(MeasureError):
            measure.trip(ramp_record(0, segments=segments))

    def test_missing_word_fails(self):
        for name in ("sel2", "sel0"):
            table = ramp_record(1.5525)
            del table[name]
            with self.assertRaises(MeasureError):
                measure.trip(table)

    def test_cv_words_are_not_low_and_high(self):
        segments = [((0, 0, 0), 1.50, 1e-3, 100, 1.5525), ((1, 0, 1), 0.39, 20e-3, 7, 0.4625),
                    ((1, 1, 0), 1.69, 20e-3, 7, 1.7475)]
        with self.assertRaises(MeasureError):
            measure.trip(ramp_record(0, segments=segments))


class CvTripTest(unittest.TestCase):

    def test_known_taps(self):
        figures = measure.cv_trip(cv_record(1.0515, 2.2535))
        self.assertAlmostEqual(figures["cv_low_mv"], -597.5, delta=0.1)
        self.assertAlmostEqual(figures["cv_high_mv"], 602.5, delta=0.1)
        self.assertAlmostEqual(figures["cv_bracket_mv"], 5.0, delta=0.01)
        self.assertAlmostEqual(figures["decision_ns"], 25.0, delta=0.1)

    def test_unequal_taps(self):
        figures = measure.cv_trip(cv_record(1.0815, 2.3135))
        self.assertAlmostEqual(figures["cv_low_mv"], -567.5, delta=0.1)
        self.assertAlmostEqual(figures["cv_high_mv"], 662.5, delta=0.1)

    def test_slowest_decision_in_both_orders(self):
        figures = measure.cv_trip(cv_record(1.0515, 2.2535, delays={"cv_low": 30e-9, "cv_high": 90e-9}))
        self.assertAlmostEqual(figures["decision_ns"], 90.0, delta=0.1)
        figures = measure.cv_trip(cv_record(1.0515, 2.2535, delays={"cv_low": 90e-9, "cv_high": 30e-9}))
        self.assertAlmostEqual(figures["decision_ns"], 90.0, delta=0.1)

    def test_wrong_sign_fails(self):
        for polarity in ({"cv_low": -1}, {"cv_high": -1}):
            with self.assertRaises(MeasureError):
                measure.cv_trip(cv_record(1.0515, 2.2535, polarity=polarity))

    def test_tap_beyond_the_ramp_fails(self):
        with self.assertRaises(MeasureError):
            measure.cv_trip(cv_record(1.0515, 2.40))

    def test_missing_sel2_fails(self):
        table = cv_record(1.0515, 2.2535)
        del table["sel2"]
        with self.assertRaises(MeasureError):
            measure.cv_trip(table)

    def test_through_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "comparator_cv.txt", cv_record(1.0515, 2.2535))
            status, figures = run_main(["comparator_cv", "--folder", folder])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["cv_low_mv"], -597.5, delta=0.1)
        self.assertAlmostEqual(figures["cv_high_mv"], 602.5, delta=0.1)

    def test_missing_or_garbled_record_fails_on_the_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            status, figures = run_main(["comparator_cv", "--folder", folder])
            self.assertEqual((status, figures), (1, {}))
            with open(os.path.join(folder, "comparator_cv.txt"), "w") as handle:
                handle.write("time in strobe decision\n0 1.1 0 0\n1e-9 1.1 nan 0\n")
            status, figures = run_main(["comparator_cv", "--folder", folder])
            self.assertEqual((status, figures), (1, {}))


# ------------------------------------------------------------------------------
# Loop and noise
# ------------------------------------------------------------------------------

def loop_table(unity, pole):
    """Loop gain (unity / f) / (1 + j f / pole) from 1 Hz to 1 GHz."""
    frequency = [10 ** (index / 20) for index in range(181)]
    gain = [20 * math.log10(unity / f) - 10 * math.log10(1 + (f / pole) ** 2) for f in frequency]
    phase = [-90 - math.degrees(math.atan(f / pole)) for f in frequency]
    return {"frequency": frequency, "gaindb": gain, "phasedeg": phase}


def expected_margin(unity, pole):
    low, high = math.log10(unity) - 2, math.log10(unity) + 2
    for _ in range(100):
        middle = (low + high) / 2
        f = 10 ** middle
        if (unity / f) / math.sqrt(1 + (f / pole) ** 2) > 1:
            low = middle
        else:
            high = middle
    return 90 - math.degrees(math.atan(10 ** low / pole))


class LoopTest(unittest.TestCase):

    def test_known_margin(self):
        margin, crossover = measure.phase_margin(loop_table(1e5, 1e5))
        self.assertAlmostEqual(margin, expected_margin(1e5, 1e5), delta=0.5)
        self.assertAlmostEqual(margin, 51.8, delta=0.5)
        self.assertAlmostEqual(crossover, 78.6e3, delta=1e3)

    def test_no_crossing_fails(self):
        with self.assertRaises(MeasureError):
            measure.phase_margin(loop_table(0.1, 1e5))

    def test_gain_above_unity_at_top_fails(self):
        table = loop_table(1e5, 1e5)
        table["gaindb"][-3:] = [3.0, 3.0, 3.0]
        with self.assertRaises(MeasureError):
            measure.phase_margin(table)

    def write_cases(self, folder, poles=None, misses=None, we=1.65):
        """Writes every case of the deck, pole 1 MHz and out on target unless given per case."""
        poles, misses = poles or {}, misses or {}
        for phase, levels in measure.LOOP_LEVELS.items():
            for level in levels:
                for cdl in measure.LOOP_CDL:
                    for rs in measure.LOOP_RS:
                        case = f"{phase}.{cdl}.{rs}.{level}"
                        write_table(folder, f"loop.{case}.txt", loop_table(1e5, poles.get(case, 1e6)))
                        out = 1.65 if level == "vref" else float(level)
                        with open(os.path.join(folder, f"op.{case}.txt"), "w") as handle:
                            handle.write(" vdda out we icell\n")
                            handle.write(f" 3.3 {out + misses.get(case, 0.0):.6f} {we:.6f} 5e-08\n")

    def figures(self, **cases):
        with tempfile.TemporaryDirectory() as folder:
            self.write_cases(folder, **cases)
            with contextlib.redirect_stdout(io.StringIO()):
                return measure.loop(folder)

    def test_worst_picked_in_both_orders(self):
        tenfold, small = "integrate.10n.1k.1.15", "reset.100p.100.vref"
        for poles in ({tenfold: 1e5, small: 3e5}, {tenfold: 3e5, small: 1e5}):
            figures = self.figures(poles=poles)
            self.assertAlmostEqual(figures["pm_worst_deg"], expected_margin(1e5, 1e5), delta=0.5)
            self.assertAlmostEqual(figures["pm_10n_deg"], expected_margin(1e5, poles[tenfold]), delta=0.5)

    def test_reset_phase_counts_for_10n(self):
        figures = self.figures(poles={"reset.10n.1k.vref": 2e5})
        self.assertAlmostEqual(figures["pm_10n_deg"], expected_margin(1e5, 2e5), delta=0.5)
        self.assertLess(figures["pm_10n_deg"], expected_margin(1e5, 1e6) - 10)

    def test_largest_miss_in_both_orders_and_signs(self):
        first, second = "integrate.1n.100.1.6", "integrate.10n.1k.0.6"
        for misses in ({first: 0.020, second: -0.035}, {first: -0.035, second: 0.020}):
            self.assertAlmostEqual(self.figures(misses=misses)["op_miss_mv"], 35.0, delta=0.01)

    def test_miss_over_limit_is_reported(self):
        self.assertAlmostEqual(self.figures(misses={"integrate.100p.1k.1.15": -0.080})["op_miss_mv"], 80.0, delta=0.01)

    def test_false_operating_point_fails(self):
        with self.assertRaises(MeasureError):
            self.figures(we=-0.5)

    def test_missing_case_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_cases(folder)
            os.remove(os.path.join(folder, "loop.reset.1n.1k.vref.txt"))
            with contextlib.redirect_stdout(io.StringIO()), self.assertRaises(MeasureError):
                measure.loop(folder)

    def test_garbled_operating_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_cases(folder)
            with open(os.path.join(folder, "op.integrate.10n.1k.1.15.txt"), "w") as handle:
                handle.write(" vdda out we icell\n 3.3 1.15 1.65\n")
            with contextlib.redirect_stdout(io.StringIO()), self.assertRaises(MeasureError):
                measure.loop(folder)

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                measure.loop(folder)


def reach_record(balance, gm, top=0.9, step=0.01):
    """The OTA bench's sweep for an OTA whose sunk current is gm(level) * (input - balance(level))."""
    table = {"point": [], "level": [], "input": [], "sink": []}
    for index in range(int(round(top / step)) + 1):
        level = measure.VREF + index * step
        for tenth in range(-600, 601, 2):
            value = tenth * 1e-4
            table["point"].append(len(table["point"]))
            table["level"].append(level)
            table["input"].append(value)
            table["sink"].append(gm(level) * (value - balance(level)))
    return table


def bowed(knee, edge, mid_gain=6000.0, edge_gain=1000.0):
    """A balance whose local DC gain falls from mid_gain to edge_gain at vref + edge, bending from vref + knee."""
    bend = (1 / edge_gain - 1 / mid_gain) / (2 * (edge - knee))
    return lambda level: (-(level - measure.VREF) / mid_gain
                          - bend * max(level - measure.VREF - knee, 0.0) ** 2)


def falling(start, edge, mid_gm=0.7e-3):
    """A gm that is mid_gm up to vref + start and falls on a line through the floor at vref + edge."""
    slope = (mid_gm - measure.GM_FLOOR) / (edge - start)
    return lambda level: mid_gm - slope * max(level - measure.VREF - start, 0.0)


class ReachTest(unittest.TestCase):

    def test_gain_limited(self):
        figures = measure.reach(reach_record(bowed(0.5, 0.70), falling(0.8, 0.85)))
        self.assertAlmostEqual(figures["reach_v"], 0.70, delta=0.002)
        self.assertAlmostEqual(figures["gain_mid_db"], 20 * math.log10(6000), delta=0.05)
        self.assertAlmostEqual(figures["gm_mid_ms"], 0.7, delta=1e-6)
        self.assertAlmostEqual(figures["gm_2v30_ms"], 0.7, delta=1e-6)

    def test_gm_limited(self):
        figures = measure.reach(reach_record(bowed(0.5, 0.80), falling(0.5, 0.62)))
        self.assertAlmostEqual(figures["reach_v"], 0.62, delta=1e-4)
        self.assertAlmostEqual(figures["gm_2v30_ms"], 0.7 - 0.15 * 0.15 / 0.12, delta=1e-4)

    def test_nearer_limit_in_both_orders(self):
        for balance, gm in ((bowed(0.4, 0.60), falling(0.6, 0.70)), (bowed(0.6, 0.70), falling(0.5, 0.60))):
            self.assertAlmostEqual(measure.reach(reach_record(balance, gm))["reach_v"], 0.60, delta=0.002)

    def test_gain_at_the_target(self):
        # A balance on a straight line of 1/3162 a volt is 70 dB at every level.
        figures = measure.reach(reach_record(lambda level: -(level - measure.VREF) / 3162.3, falling(0.8, 0.85)))
        self.assertAlmostEqual(figures["gain_2v30_db"], 70.0, delta=0.01)
        self.assertAlmostEqual(figures["reach_v"], 0.85, delta=1e-4)

    def test_level_without_a_balance_ends_the_reach(self):
        # Past vref + 0.8 V the balance leaves the input sweep.
        balance = lambda level: -(level - measure.VREF) / 6000 + (1.0 if level > measure.VREF + 0.805 else 0.0)
        figures = measure.reach(reach_record(balance, falling(0.85, 0.9)))
        self.assertGreater(figures["reach_v"], 0.78)
        self.assertLess(figures["reach_v"], 0.80)

    def test_nothing_falls_within_the_sweep(self):
        # The last gain lies between the top two levels, half a step under the top.
        figures = measure.reach(reach_record(lambda level: 0.0, lambda level: 0.7e-3, top=0.7))
        self.assertAlmostEqual(figures["reach_v"], 0.695, delta=1e-9)

    def test_sweep_short_of_the_target_fails(self):
        with self.assertRaises(MeasureError):
            measure.reach(reach_record(lambda level: 0.0, lambda level: 0.7e-3, top=0.5))

    def test_no_balance_at_vref_fails(self):
        with self.assertRaises(MeasureError):
            measure.reach(reach_record(lambda level: 0.1, lambda level: 0.7e-3))

    def test_sweep_off_vref_fails(self):
        table = reach_record(bowed(0.5, 0.7), falling(0.8, 0.85))
        table["level"] = [level + 0.1 for level in table["level"]]
        with self.assertRaises(MeasureError):
            measure.reach(table)

    def test_missing_column_fails(self):
        table = reach_record(bowed(0.5, 0.7), falling(0.8, 0.85), top=0.1)
        del table["sink"]
        with self.assertRaises(MeasureError):
            measure.reach(table)

    def test_through_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "ota_reach.txt", reach_record(bowed(0.5, 0.70), falling(0.8, 0.85)))
            status, figures = run_main(["ota_reach", "--folder", folder])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["reach_v"], 0.70, delta=0.002)

    def test_command_line_fails_without_a_record(self):
        with tempfile.TemporaryDirectory() as folder:
            status, figures = run_main(["ota_reach", "--folder", folder])
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
class TapAmplifierTest(unittest.TestCase):

    def figures(self, pole=1e6, out=2.25, vref=1.65, table=True):
        with tempfile.TemporaryDirectory() as folder:
            if table:
                write_table(folder, "tap_amplifier.txt", loop_table(5e5, pole))
            with open(os.path.join(folder, "tap_amplifier_op.txt"), "w") as handle:
                handle.write(" vdda out vref\n")
                handle.write(f" 3.3 {out:.6f} {vref:.6f}\n")
            return run_main(["tap_amplifier", "--folder", folder])

    def test_known_margin(self):
        status, figures = self.figures(pole=1e6)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["pm_deg"], expected_margin(5e5, 1e6), delta=0.5)
        self.assertAlmostEqual(figures["pm_deg"], 66.5, delta=1.0)
        self.assertAlmostEqual(figures["out_mv"], 600.0, delta=0.01)

    def test_lower_pole_lower_margin(self):
        status, figures = self.figures(pole=3e5)
        self.assertAlmostEqual(figures["pm_deg"], expected_margin(5e5, 3e5), delta=0.5)
        self.assertLess(figures["pm_deg"], 45)

    def test_output_follows_vref(self):
        status, figures = self.figures(out=2.2091, vref=1.62)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["out_mv"], 589.1, delta=0.01)

    def test_railed_output_fails(self):
        for out in (2.9983, 1.65, 0.0):
            self.assertEqual(self.figures(out=out), (1, {}))

    def test_missing_loop_fails(self):
        self.assertEqual(self.figures(table=False), (1, {}))


BOLTZMANN = 1.380649e-23


def noise_record(density, capacitance=20e-12, out=1.15, we=1.65, decades=(0, 8)):
    """Output noise at hold of an ideal integrator C fed with white current noise."""
    frequency = [10 ** (index / 50) for index in range(50 * decades[0], 50 * decades[1] + 1)]
    return {"frequency": frequency,
            "onoise_spectrum": [density / (2 * math.pi * f * capacitance) for f in frequency],
            "capacitance": [capacitance] * len(frequency), "out": [out] * len(frequency), "we": [we] * len(frequency)}


class NoiseTest(unittest.TestCase):

    # 1 kohm at 300 K: 4.07 pA per root hertz, and a mean over T has sigma S / sqrt(2 T)
    density = math.sqrt(4 * BOLTZMANN * 300 / 1e3)

    def irn(self, table):
        with contextlib.redirect_stdout(io.StringIO()):
            return measure.noise(table)["irn_pa"]

    def test_resistor_known_answer(self):
        expected = self.density / math.sqrt(2 * 4096 * TC) * 1e12
        self.assertAlmostEqual(expected, 89.9, delta=0.2)
        self.assertAlmostEqual(self.irn(noise_record(self.density)), expected, delta=0.02 * expected)

    def test_referred_through_the_capacitance(self):
        # the same voltage noise on twice the capacitance is twice the current
        table = noise_record(self.density)
        table["capacitance"] = [40e-12] * len(table["frequency"])
        self.assertAlmostEqual(self.irn(table), 2 * 89.9, delta=0.04 * 89.9)

    def test_shorter_window_is_noisier(self):
        table = noise_record(self.density, decades=(0, 10))
        expected = self.density / math.sqrt(2 * 512 * TC) * 1e12
        with contextlib.redirect_stdout(io.StringIO()):
            self.assertAlmostEqual(measure.noise(table, cycles=512)["irn_pa"], expected, delta=0.02 * expected)

    def test_off_target_operating_point_fails(self):
        for point in ({"out": 1.22}, {"out": 1.08}, {"we": 1.59}):
            with self.assertRaises(MeasureError):
                self.irn(noise_record(self.density, **point))

    def test_short_spectrum_fails(self):
        with self.assertRaises(MeasureError):
            self.irn(noise_record(self.density, decades=(3, 8)))
        with self.assertRaises(MeasureError):
            self.irn(noise_record(self.density, decades=(0, 5)))

    def test_missing_or_uneven_capacitance_fails(self):
        table = noise_record(self.density)
        del table["capacitance"]
        with self.assertRaises(MeasureError):
            self.irn(table)
        table = noise_record(self.density)
        table["capacitance"][7] = 21e-12
        with self.assertRaises(MeasureError):
            self.irn(table)

    def test_railed_record_fails_on_the_command_line(self):
        # out railed and we near -0.5 V, the false solution of a high-gain servo
        status, figures = run_main(["noise", "--folder", os.path.join(HERE, "cases", "noise_railed")])
        self.assertEqual((status, figures), (1, {}))

    def test_through_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "noise.txt", noise_record(self.density))
            status, figures = run_main(["noise", "--folder", folder])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["irn_pa"], 89.9, delta=2.0)


# ------------------------------------------------------------------------------
# Channel with its logic
# ------------------------------------------------------------------------------

class PowerTest(unittest.TestCase):

    def test_known_power(self):
        period = 18 * TC
        table = sampled(8 * period, 5e-9, {
            "vdda": lambda t: VDDA,
            "i(vdda)": lambda t: -100e-6,
            "vddd": lambda t: VDDD,
            "i(vddd)": lambda t: -10e-6 if (t % period) < period / 2 else -30e-6,
            "f1n": lambda t: VDDD if 5 <= (t % period) / TC < 13 else 0.0,
        })
        self.assertAlmostEqual(measure.power(table)["total_uw"], 330 + 24, delta=0.5)

    def test_too_short_fails(self):
        table = sampled(2 * 18 * TC, 5e-9, {
            "vdda": lambda t: VDDA, "i(vdda)": lambda t: -1e-4, "vddd": lambda t: VDDD,
            "i(vddd)": lambda t: 0.0, "f1n": lambda t: VDDD if 5 <= (t % (18 * TC)) / TC < 13 else 0.0,
        })
        with self.assertRaises(MeasureError):
            measure.power(table)


def strapped_record(errors, ranges=(1, 2, 3, 4), conversions=2, capacitance=20e-12):
    """Conversions on each range in turn, holds off the ideal by errors[range]; the capacitor pair is measured."""
    segments = []
    time = 2e-6
    for number in ranges:
        for _ in range(conversions):
            segments.append((time, number))
            time += 1e-6
    stop = time + 1e-6
    current = {number: 0.5 * measure.FULL_SCALE * capacitance / (measure.RANGE_CYCLES[number - 1] * TC)
               for number in ranges}

    def segment(t):
        chosen = None
        for start, number in segments:
            if t >= start:
                chosen = (start, number)
        return chosen

    def code_bit(bit):
        return lambda t: VDDD if segment(t) and ((segment(t)[1] - 1) >> bit) & 1 else 0.0

    def hold(t):
        if not segment(t):
            return measure.VREF
        number = segment(t)[1]
        return measure.VREF - current[number] * measure.RANGE_CYCLES[number - 1] * TC / capacitance + errors[number]

    return sampled(stop, 10e-9, {
        "ic1": lambda t: pulse(t, 0.2e-6, 1.2e-6, 1e-6),
        "c1": lambda t: min(max(t - 0.2e-6, 0), 1e-6) * 1e-6 / (capacitance / 2),
        "ic2": lambda t: pulse(t, 0.2e-6, 1.2e-6, 1e-6),
        "c2": lambda t: min(max(t - 0.2e-6, 0), 1e-6) * 1e-6 / (capacitance / 2),
        "hold_valid": lambda t: VDDD if segment(t) and 0.3e-6 <= t - segment(t)[0] < 0.8e-6 else 0.0,
        "range1": code_bit(1),
        "range0": code_bit(0),
        "icell": lambda t: current[segment(t)[1]] if segment(t) else 0.0,
        "hold": hold,
        "vddd": lambda t: VDDD,
    })


class StrappedTest(unittest.TestCase):

    def test_capacitance_of_a_charged_capacitor(self):
        table = strapped_record({1: 0, 2: 0, 3: 0, 4: 0})
        self.assertAlmostEqual(measure.capacitance(table, "ic1", "c1") * 1e12, 10.0, delta=0.1)

    def test_known_errors_in_both_orders(self):
        for errors in ({1: -0.005, 2: 0.0, 3: 0.012, 4: 0.003}, {1: 0.012, 2: 0.0, 3: -0.005, 4: 0.003}):
            figures = measure.strapped(strapped_record(errors), 1, (1, 2, 3, 4))
            self.assertAlmostEqual(figures["error_pct_fs"], 1.2, delta=0.02)
            self.assertAlmostEqual(figures["cint_pf"], 20.0, delta=0.2)
            for number, error in errors.items():
                self.assertAlmostEqual(figures[f"error_r{number}_pct_fs"], 100 * error, delta=0.02)

    def test_missing_range_fails(self):
        with self.assertRaises(MeasureError):
            measure.strapped(strapped_record({1: 0, 2: 0}, ranges=(1, 2)), 1, (1, 2, 3))

    def test_wiring_joins_the_integrating_capacitance(self):
        # 0.2 pF beside 20 pF lowers each half-scale ideal step by 0.5 V * 0.2/20.2,
        # so a hold right for 20 pF reads 0.495 % FS low.
        figures = measure.strapped(strapped_record({1: 0, 2: 0, 3: 0, 4: 0}), 1, (1, 2, 3, 4), 0.2e-12)
        self.assertAlmostEqual(figures["cint_pf"], 20.2, delta=0.2)
        self.assertAlmostEqual(figures["wiring_ff"], 200.0, delta=1e-9)
        for number in (1, 2, 3, 4):
            self.assertAlmostEqual(figures[f"error_r{number}_pct_fs"], -0.495, delta=0.02)


CORE_NETLIST = """* netlist written by the tests
.subckt integrator_core vdda vssa vref ibias we inn out hold
C0 out we 78f
C1 we out 1.1e-15
C2 x hold 26.3f
C5 hold xb 13.2f
C3 out hold 10f
C4 we vssa 100f
X0 out we cap_cmim w=28.8u l=28.8u
.ends integrator_core
.subckt caps we out x hold
C0 out we 1p
.ends caps
"""


def write_netlist(folder, text=CORE_NETLIST):
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(text)


class PlateWiringTest(unittest.TestCase):

    def test_only_the_plates_own_nets_count(self):
        with tempfile.TemporaryDirectory() as folder:
            write_netlist(folder)
            wiring = measure.plate_wiring(os.path.join(folder, "cells.spice"))
        self.assertAlmostEqual(wiring * 1e15, 118.6, delta=1e-6)

    def test_schematic_core_has_none(self):
        text = ".subckt integrator_core we out x hold\nXcaps we out x hold caps\n.ends\n"
        with tempfile.TemporaryDirectory() as folder:
            write_netlist(folder, text)
            self.assertEqual(measure.plate_wiring(os.path.join(folder, "cells.spice")), 0.0)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                measure.plate_wiring(os.path.join(folder, "cells.spice"))

    def test_netlist_without_the_core_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_netlist(folder, ".subckt caps we out x hold\nC0 out we 1p\n.ends\n")
            with self.assertRaises(MeasureError):
                measure.plate_wiring(os.path.join(folder, "cells.spice"))

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_netlist(folder, ".subckt integrator_core we out\nC0 out we lots\n.ends\n")
            with self.assertRaises(MeasureError):
                measure.plate_wiring(os.path.join(folder, "cells.spice"))

    def test_suffixes(self):
        for text, value in (("1.5f", 1.5e-15), ("2e-15", 2e-15), ("3p", 3e-12), ("4meg", 4e6), ("5", 5.0),
                            ("1k", 1e3), ("10MEG", 10e6), ("2g", 2e9)):
            self.assertAlmostEqual(measure.spice_number(text), value, delta=abs(value) * 1e-12)

    def test_one_pair_of_plates(self):
        with tempfile.TemporaryDirectory() as folder:
            write_netlist(folder)
            path = os.path.join(folder, "cells.spice")
            c1 = measure.plate_wiring(path, plates=({"out", "we"},))
            c2 = measure.plate_wiring(path, plates=({"hold", "x"},))
            c2b = measure.plate_wiring(path, plates=({"hold", "xb"},))
        self.assertAlmostEqual(c1 * 1e15, 79.1, delta=1e-6)
        self.assertAlmostEqual(c2 * 1e15, 26.3, delta=1e-6)
        self.assertAlmostEqual(c2b * 1e15, 13.2, delta=1e-6)


def case_record(events, resets=((50e-6, 51e-6),), extra=None, stop=100e-6):
    """rst_n releases at 1 us and pulses low over each of resets; events are (time, column, value) steps.

    A reset clears every output, so an event holds only until the next reset."""
    names = {"rst_n", "search_done", "overrange", "reversed", "hold_valid", "range1", "range0"}
    steps = {name: [] for name in names}
    for time, name, value in events:
        steps[name].append((time, value))
    lows = [low for low, _ in resets]

    def level(name):
        def at(t):
            if name == "rst_n":
                return VDDD if t >= 1e-6 and not any(low <= t < high for low, high in resets) else 0.0
            value = 0.0
            for time, new in sorted(steps[name]):
                if time <= t and not any(time < low <= t for low in lows):
                    value = new
            return value
        return at

    functions = {name: level(name) for name in names}
    functions["vddd"] = lambda t: VDDD
    functions.update(extra or {})
    return sampled(stop, 50e-9, functions)


def two_case_record(first_events, second_events, extra=None):
    return case_record(first_events + second_events, extra=extra)


class SearchTest(unittest.TestCase):

    def test_known_ranges(self):
        table = two_case_record(
            [(20e-6, "search_done", VDDD)],
            [(60e-6, "range0", VDDD), (70e-6, "search_done", VDDD)])
        self.assertEqual(measure.search(table), {"range_3u": 1, "range_400n": 2})

    def test_swapped_order(self):
        table = two_case_record(
            [(10e-6, "range0", VDDD), (20e-6, "search_done", VDDD), (40e-6, "range0", 0.0)],
            [(70e-6, "search_done", VDDD)])
        self.assertEqual(measure.search(table), {"range_3u": 2, "range_400n": 1})

    def test_unfinished_search_fails(self):
        table = two_case_record([(20e-6, "search_done", VDDD)], [])
        with self.assertRaises(MeasureError):
            measure.search(table)


class OverrangeTest(unittest.TestCase):

    RESETS = ((50e-6, 51e-6), (75e-6, 76e-6))

    def record(self, flag_step=True, search_ends=True):
        step = [(10e-6, "range1", VDDD), (10e-6, "range0", VDDD), (21e-6, "hold_valid", VDDD),
                (21.5e-6, "hold_valid", 0.0)]
        if flag_step:
            step += [(25e-6, "overrange", VDDD), (25e-6, "range1", 0.0), (25e-6, "range0", 0.0),
                     (40e-6, "range0", VDDD)]
        if search_ends:
            step += [(45e-6, "search_done", VDDD)]
        step += [(47e-6, "hold_valid", VDDD), (47.5e-6, "hold_valid", 0.0)]
        one = [(55e-6, "hold_valid", VDDD), (55.5e-6, "hold_valid", 0.0), (56e-6, "reversed", VDDD),
               (58e-6, "range0", VDDD), (60e-6, "hold_valid", VDDD), (60.5e-6, "hold_valid", 0.0)]
        two = [(80e-6, "hold_valid", VDDD), (80.5e-6, "hold_valid", 0.0), (81e-6, "reversed", VDDD),
               (85e-6, "hold_valid", VDDD), (85.5e-6, "hold_valid", 0.0)]

        def current(t):
            if t >= 75e-6:
                return -1.5e-6
            if t >= 50e-6:
                return -1e-6
            return 0.4e-6 if t >= 20e-6 else 10e-9

        extra = {
            "icell": current,
            "dl": lambda t: 1.65 + (0.030 if 22e-6 <= t < 23e-6 else 0.0) - (0.012 if 80e-6 <= t < 81e-6 else 0.0)
                  + (0.007 if 65e-6 <= t < 66e-6 else 0.0) + (0.5 if 5e-6 <= t < 6e-6 else 0.0),
            "we": lambda t: 1.65 + (0.160 if 30e-6 <= t < 30.1e-6 else 0.0) - (0.090 if 88e-6 <= t < 88.1e-6 else 0.0),
            "ref": lambda t: 1.65,
        }
        return case_record(step + one + two, self.RESETS, extra)

    def test_known_figures(self):
        figures = measure.overrange(self.record())
        self.assertAlmostEqual(figures["step_we_peak_mv"], 30.0, delta=0.01)
        self.assertAlmostEqual(figures["step_pin_peak_mv"], 160.0, delta=0.01)
        self.assertEqual(figures["step_overrange"], 1)
        self.assertEqual(figures["step_range"], 2)
        self.assertAlmostEqual(figures["reversed_we_peak_mv"], 7.0, delta=0.01)
        self.assertEqual(figures["reversed_flag"], 1)
        self.assertEqual(figures["reversed_range_max"], 2)
        self.assertAlmostEqual(figures["reversed15_we_peak_mv"], 12.0, delta=0.01)
        self.assertAlmostEqual(figures["reversed15_pin_peak_mv"], 90.0, delta=0.01)
        self.assertEqual(figures["reversed15_flag"], 1)
        self.assertEqual(figures["reversed15_range_max"], 1)

    def test_unflagged_step(self):
        figures = measure.overrange(self.record(flag_step=False))
        self.assertEqual(figures["step_overrange"], 0)
        self.assertEqual(figures["step_range"], 4)

    def test_unfinished_search_fails(self):
        with self.assertRaises(MeasureError):
            measure.overrange(self.record(search_ends=False))

    def test_missing_case_fails(self):
        table = self.record()
        table["rst_n"] = [VDDD if 1e-6 <= t < 50e-6 or t >= 51e-6 else 0.0 for t in table["time"]]
        with self.assertRaises(MeasureError):
            measure.overrange(table)

    def test_missing_column_fails(self):
        table = self.record()
        del table["dl"]
        with self.assertRaises(MeasureError):
            measure.overrange(table)



def startup_record(gn_drop=0.0, gp_rise=0.0, pair=(0.0, VDDA), decision=0.0, error=0.0, strobes=True):
    """vdda rises over 2 us and vddd from 2.5 to 3.5 us; reset ends at 6 us; one range-1 conversion at 5 uA.

    F1's gate lines stray by gn_drop over 4.0 to 4.2 us and by gp_rise over
    4.5 to 4.7 us. F1 is also driven open below 1 V of vdda and while it
    integrates after reset, where nothing may count. The comparator's pair
    and decision take their values at the first strobe, and the hold lies
    error volts above vref - I*T/C with C1 + C2 = 20 pF."""
    ramp = lambda t, start, stop, top: top * min(max((t - start) / (stop - start), 0.0), 1.0)
    vdda = lambda t: ramp(t, 0.0, 2e-6, VDDA)
    integrating = lambda t: 7e-6 <= t < 9e-6
    early = lambda t: 0.2e-6 <= t < 0.4e-6

    def gate_n(t):
        if early(t) or integrating(t):
            return 0.0
        return vdda(t) - (gn_drop if 4.0e-6 <= t < 4.2e-6 else 0.0)

    def gate_p(t):
        if early(t) or integrating(t):
            return vdda(t)
        return gp_rise if 4.5e-6 <= t < 4.7e-6 else 0.0

    strobe = lambda t: VDDD if strobes and (9.5e-6 <= t < 9.625e-6 or 9.75e-6 <= t < 9.875e-6) else 0.0
    decided = lambda t: t >= 9.55e-6
    ideal = measure.VREF - 5e-6 * measure.RANGE_CYCLES[0] * TC / 20e-12
    return sampled(11e-6, 5e-9, {
        "vdda": vdda,
        "vddd": lambda t: ramp(t, 2.5e-6, 3.5e-6, VDDD),
        "f1gn": gate_n,
        "f1gp": gate_p,
        "q": lambda t: pair[0] if decided(t) else 1.6,
        "qn": lambda t: pair[1] if decided(t) else 1.6,
        "decision": lambda t: decision if decided(t) else 0.6,
        "strobe": strobe,
        "rst_n": lambda t: VDDD if t >= 6e-6 else 0.0,
        "hold": lambda t: ideal + error if t >= 9.2e-6 else measure.VREF,
        "hold_valid": lambda t: VDDD if 9.6e-6 <= t < 10.1e-6 else 0.0,
        "range1": lambda t: 0.0,
        "range0": lambda t: 0.0,
        "icell": lambda t: 5e-6 if t >= 5e-6 else 0.0,
        "we": lambda t: ramp(t, 0.0, 2e-6, measure.VREF),
        "ref": lambda t: ramp(t, 0.0, 2e-6, measure.VREF),
        "ic1": lambda t: pulse(t, 0.2e-6, 1.2e-6, 1e-6),
        "c1": lambda t: min(max(t - 0.2e-6, 0), 1e-6) * 1e-6 / 10e-12,
        "ic2": lambda t: pulse(t, 0.2e-6, 1.2e-6, 1e-6),
        "c2": lambda t: min(max(t - 0.2e-6, 0), 1e-6) * 1e-6 / 10e-12,
    })


class StartupTest(unittest.TestCase):

    def test_known_figures(self):
        figures = measure.startup(startup_record(gn_drop=0.4, error=0.012))
        self.assertAlmostEqual(figures["f1_open_mv"], 400.0, delta=0.5)
        self.assertAlmostEqual(figures["f1_worst_us"], 4.1, delta=0.1)
        self.assertEqual(figures["latch_stuck"], 0)
        self.assertEqual(figures["first_range"], 1)
        self.assertAlmostEqual(figures["first_error_pct"], 1.2, delta=0.02)
        self.assertAlmostEqual(figures["first_error_signed_pct"], 1.2, delta=0.02)
        self.assertAlmostEqual(figures["cint_pf"], 20.0, delta=0.2)

    def test_worst_gate_in_both_orders(self):
        for gn_drop, gp_rise in ((0.4, 0.25), (0.25, 0.4)):
            figures = measure.startup(startup_record(gn_drop=gn_drop, gp_rise=gp_rise))
            self.assertAlmostEqual(figures["f1_open_mv"], 400.0, delta=0.5)

    def test_gates_outside_the_window_do_not_count(self):
        # F1 is driven open below 1 V of vdda and while it integrates after reset
        figures = measure.startup(startup_record())
        self.assertAlmostEqual(figures["f1_open_mv"], 0.0, delta=1e-6)

    def test_sign_of_error(self):
        figures = measure.startup(startup_record(error=-0.012))
        self.assertAlmostEqual(figures["first_error_pct"], 1.2, delta=0.02)
        self.assertAlmostEqual(figures["first_error_signed_pct"], -1.2, delta=0.02)

    def test_latch_states(self):
        cases = [((0.0, VDDA), 0.0, 0), ((VDDA, 0.0), VDDD, 0), ((0.3, VDDA), 0.0, 0),
                 ((1.6, 1.6), 0.0, 1), ((VDDA, VDDA), 0.0, 1), ((0.0, 0.0), 0.0, 1),
                 ((0.4, VDDA), 0.0, 1), ((0.0, VDDA), 0.6, 1)]
        for pair, decision, stuck in cases:
            with self.subTest(pair=pair, decision=decision):
                figures = measure.startup(startup_record(pair=pair, decision=decision))
                self.assertEqual(figures["latch_stuck"], stuck)

    def test_no_strobe_fails(self):
        with self.assertRaises(MeasureError):
            measure.startup(startup_record(strobes=False))

    def test_no_release_fails(self):
        table = startup_record()
        table["rst_n"] = [0.0] * len(table["rst_n"])
        with self.assertRaises(MeasureError):
            measure.startup(table)

    def test_missing_column_fails(self):
        table = startup_record()
        del table["f1gp"]
        with self.assertRaises(MeasureError):
            measure.startup(table)

    def test_through_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "startup.txt", startup_record(gp_rise=0.05, error=-0.004))
            write_netlist(folder, ".subckt integrator_core we out x hold\n.ends\n")
            status, figures = run_main(["startup", "--folder", folder])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["f1_open_mv"], 50.0, delta=0.5)
        self.assertAlmostEqual(figures["first_error_pct"], 0.4, delta=0.02)
        self.assertAlmostEqual(figures["reset_we_mv"], 0.0, delta=1e-6)

    def test_missing_netlist_fails_on_the_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "startup.txt", startup_record())
            status, figures = run_main(["startup", "--folder", folder])
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_missing_file_fails_on_the_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            write_netlist(folder)
            status, figures = run_main(["startup", "--folder", folder])
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_garbled_file_fails_on_the_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(HERE, "cases", "garbled_held.txt")) as source:
                text = source.read()
            with open(os.path.join(folder, "startup.txt"), "w") as copy:
                copy.write(text)
            write_netlist(folder)
            status, figures = run_main(["startup", "--folder", folder])
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_recorded_f1_opening(self):
        # Channel at typical before the drivers' shifters had a power-up state:
        # absent fell before vddd could flip F1's shifter, which had come up
        # high, and F1 was driven open for 0.6 us.
        status, figures = run_main(["startup", "--folder", os.path.join(HERE, "cases", "startup_f1_open")])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["f1_open_mv"], 3337.1, delta=1.0)
        self.assertAlmostEqual(figures["f1_worst_us"], 33.40, delta=0.01)

if __name__ == "__main__":
    unittest.main()


# ------------------------------------------------------------------------------
# Results table
# ------------------------------------------------------------------------------

sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import results  # noqa: E402


class ResultsTableTest(unittest.TestCase):

    def test_margin_to_the_nearer_limit_in_both_orders(self):
        self.assertAlmostEqual(results.margin(-1.5, -8, 8), 6.5)
        self.assertAlmostEqual(results.margin(1.5, -8, 8), 6.5)
        self.assertAlmostEqual(results.margin(62.8, None, 50), -12.8)
        self.assertAlmostEqual(results.margin(93.2, 45, None), 48.2)

    CORE_DRAWN = (".subckt integrator_core a b\nX0 a b a b sg13_hv_nmos w=1u l=1u pre_layout=0\n"
                  "C0 a b 1f\n.ends integrator_core\n")
    CORE_SCHEMATIC = (".subckt integrator_core a b\nXm1 a b a b sg13_hv_nmos w=1u l=1u\n"
                      ".ends integrator_core\n.subckt other a b\nX0 a b a b sg13_hv_nmos w=1u l=1u pre_layout=0\n"
                      ".ends other\n")

    def run_folder(self, folder, cells):
        """A run folder of the held bench at three corners with the given netlists."""
        for corner, text in zip(("typical", "slow_cold", "fast_hot"), cells):
            os.makedirs(os.path.join(folder, "run", "spec", "held", corner))
            if text is not None:
                with open(os.path.join(folder, "run", "spec", "held", corner, "cells.spice"), "w") as handle:
                    handle.write(text)
        config = os.path.join(folder, "a.toml")
        with open(config, "w") as handle:
            handle.write('[[spec]]\nname = "held"\nfigure = "held.error_mv"\nmin = -8\nmax = 8\nunit = "mV"\n')
        with open(os.path.join(folder, "run", "spec", "values.csv"), "w") as handle:
            handle.write("row,where,value,unit,netlist\nheld,typical,-0.5,mV,schematic\n"
                         "held,slow_cold,2.0,mV,schematic\nheld,fast_hot,-7.0,mV,schematic\n")
        return config

    def test_worst_corner_and_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            config = self.run_folder(folder, [self.CORE_DRAWN] * 3)
            text = results.table(config, os.path.join(folder, "run"))
        line = text.splitlines()[2]
        self.assertIn("| fast_hot | 1 | extracted core |", line)
        self.assertIn("| -0.5 | 2 | -7 |", line)

    def test_core_from_its_netlist_or_absent_is_schematic(self):
        for cells in (self.CORE_SCHEMATIC, ".subckt ota a b\n.ends ota\n"):
            with tempfile.TemporaryDirectory() as folder:
                config = self.run_folder(folder, [cells] * 3)
                line = results.table(config, os.path.join(folder, "run")).splitlines()[2]
            self.assertIn("| fast_hot | 1 | schematic |", line)

    def test_command_benches_are_labelled_model_or_logic(self):
        with tempfile.TemporaryDirectory() as folder:
            config = os.path.join(folder, "a.toml")
            with open(config, "w") as handle:
                handle.write('[[spec]]\nname = "agree"\nfigure = "model.agreement_mv"\nmin = -4\nmax = 4\n'
                             'unit = "mV"\n[[spec]]\nname = "bench"\nfigure = "rtl.failures"\nmax = 0\n')
            os.makedirs(os.path.join(folder, "run", "spec"))
            with open(os.path.join(folder, "run", "spec", "values.csv"), "w") as handle:
                handle.write("row,where,value,unit,netlist\nagree,typical,-0.7,mV,schematic\n"
                             "agree,fast_hot,-3.5,mV,schematic\nbench,typical,0,,schematic\n")
            lines = results.table(config, os.path.join(folder, "run")).splitlines()
        self.assertIn("| fast_hot | 0.5 | model |", lines[2])
        self.assertIn("| typical | met | logic |", lines[3])

    def test_missing_or_mixed_run_netlists_fail(self):
        for cells in ([None] * 3, [self.CORE_DRAWN, self.CORE_SCHEMATIC, self.CORE_DRAWN],
                      [self.CORE_SCHEMATIC, self.CORE_SCHEMATIC, self.CORE_DRAWN]):
            with tempfile.TemporaryDirectory() as folder:
                config = self.run_folder(folder, cells)
                with self.assertRaises(results.ResultsError):
                    results.table(config, os.path.join(folder, "run"))

    def test_missing_or_garbled_values_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            config = os.path.join(folder, "a.toml")
            with open(config, "w") as handle:
                handle.write('[[spec]]\nname = "held"\nmax = 8\n')
            with self.assertRaises(results.ResultsError):
                results.table(config, folder)
            os.makedirs(os.path.join(folder, "spec"))
            with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
                handle.write("row,where,value,unit,netlist\nheld,typical,lots,mV,extracted\n")
            with self.assertRaises(results.ResultsError):
                results.table(config, folder)
