# ------------------------------------------------------------------------------
# test_measure.py  known answers for the bench measurements
# ------------------------------------------------------------------------------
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

def sampled(stop, step, functions):
    """A table of the given functions of time, sampled every step seconds."""
    count = int(round(stop / step)) + 1
    times = [index * step for index in range(count)]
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


def held_record(slope, held_error, noreref_error, layer_step):
    """Four range-1 conversions; out - we and hold - x fall at slope volts a cycle after F1 opens.

    The ramps stop a little before F2 opens and the hold steps later, so that
    no step falls between the samples on which an edge is found."""
    def across(time):
        number, cycle = conversion_phase(time)
        return -slope * min(max(cycle - 5, 0), 7.9)

    def hold(time):
        number, cycle = conversion_phase(time)
        ideal = measure.VREF - 7.9 * slope
        if cycle < 13:
            return measure.VREF + across(time)
        if cycle < 13.5:
            return ideal
        return ideal + (noreref_error if cycle < 14 else held_error)

    functions = {
        "f1gn": lambda t: VDDA if not 5 <= conversion_phase(t)[1] < 13 else 0.0,
        "f2bgn": lambda t: VDDA if 3 <= conversion_phase(t)[1] < 13 else 0.0,
        "f3": lambda t: VDDD if conversion_phase(t)[1] < 2 or conversion_phase(t)[1] >= 14 else 0.0,
        "f4": lambda t: VDDD if conversion_phase(t)[1] < 2 else 0.0,
        "out": lambda t: measure.VREF + across(t),
        "we": lambda t: measure.VREF,
        "hold": hold,
        "x": lambda t: measure.VREF,
        "dl": lambda t: measure.VREF + layer_step * conversion_phase(t)[0],
        "ref": lambda t: measure.VREF,
    }
    return sampled(4 * 18 * TC + 10e-9, 2e-9, functions)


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
        self.assertAlmostEqual(figures["dl_charge_pc"], 10.0, delta=0.01)
        self.assertAlmostEqual(figures["ideal_v"], measure.VREF - 0.79, delta=1e-4)

    def test_sign_of_error(self):
        table = held_record(slope=0.1, held_error=-0.003, noreref_error=0.010, layer_step=-0.005)
        figures = measure.held(table, 1e-9)
        self.assertAlmostEqual(figures["error_mv"], -3.0, delta=0.05)
        self.assertAlmostEqual(figures["error_noreref_mv"], 10.0, delta=0.05)
        self.assertAlmostEqual(figures["dl_charge_pc"], -10.0, delta=0.01)

    def test_too_few_conversions_fail(self):
        table = held_record(slope=0.1, held_error=0.0, noreref_error=0.0, layer_step=0.0)
        short = {name: values[: len(values) // 2] for name, values in table.items()}
        with self.assertRaises(MeasureError):
            measure.held(short, 1e-9)

    def test_through_command_line(self):
        table = held_record(slope=0.05, held_error=0.002, noreref_error=0.004, layer_step=0.001)
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "held.txt", table)
            status, figures = run_main(["held", "--folder", folder, "--cdl", "2e-9"])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["error_mv"], 2.0, delta=0.05)
        self.assertAlmostEqual(figures["dl_charge_pc"], 4.0, delta=0.01)


def inl_record(bows):
    """Three range-1 conversions at each of seven currents, held values off a straight line by bows."""
    currents = [0.5e-6, 1e-6, 2e-6, 4e-6, 6e-6, 8e-6, 10e-6]
    period = 18 * TC
    length = 3 * period

    def level(time):
        return min(int(time // length), len(currents) - 1)

    functions = {
        "hold": lambda t: measure.VREF - 0.1e6 * currents[level(t)] + bows[level(t)],
        "f4": lambda t: VDDD if (t % period) < 2 * TC else 0.0,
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
            "f1": lambda t: 0.0 if 5 <= (t % period) / TC < 13 else VDDD,
        })

    def test_known_offset_and_sign(self):
        self.assertAlmostEqual(measure.offset(self.record(0.003))["we_mv"], 3.0, delta=0.05)
        self.assertAlmostEqual(measure.offset(self.record(-0.003))["we_mv"], -3.0, delta=0.05)


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

def ramp_record(trip_point, polarity=1):
    """A strobe every cycle; the input steps 1 mV a strobe from 1.50 V and the decision follows it."""
    strobes = 100

    def given(time):
        return 1.50 + 1e-3 * int(time // TC)

    def decision(time):
        cycle = time % TC
        above = given(time) > trip_point
        return VDDD if (above if polarity > 0 else not above) and cycle > 0.6 * TC else 0.0

    return sampled(strobes * TC, 2.5e-9, {
        "in": given,
        "strobe": lambda t: VDDD if (t % TC) >= TC / 2 else 0.0,
        "decision": decision,
        "vddd": lambda t: VDDD,
        "ref": lambda t: measure.VREF,
    })


class TripTest(unittest.TestCase):

    def test_known_threshold(self):
        figures = measure.trip(ramp_record(1.5525))
        self.assertAlmostEqual(figures["threshold_mv"], -97.5, delta=0.6)
        self.assertAlmostEqual(figures["offset_mv"], 2.5, delta=0.6)

    def test_negative_offset(self):
        self.assertAlmostEqual(measure.trip(ramp_record(1.5405))["offset_mv"], -9.5, delta=0.6)

    def test_inverted_decision_fails(self):
        with self.assertRaises(MeasureError):
            measure.trip(ramp_record(1.5525, polarity=-1))

    def test_no_decision_change_fails(self):
        with self.assertRaises(MeasureError):
            measure.trip(ramp_record(1.9))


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

    def write_cases(self, folder, margins):
        """Writes integrate-phase cases with the given 10 nF and 100 pF margins and operating misses."""
        cases = {("1", "10n", "1k", "1.15"): (margins[0], 0.002), ("1", "100p", "1k", "0.6"): (margins[1], 0.020)}
        for (phase, cap, res, level), (pole, miss) in cases.items():
            name = f"{phase}.{cap}.{res}.{level}.txt"
            write_table(folder, "loop." + name, loop_table(1e5, pole))
            with open(os.path.join(folder, "op." + name), "w") as handle:
                handle.write("v(hold)\n")
                handle.write(f"{float(level) + miss:.6f}\n")

    def test_worst_picked_in_both_orders(self):
        for poles in ((1e6, 1e5), (1e5, 1e6)):
            with tempfile.TemporaryDirectory() as folder:
                self.write_cases(folder, poles)
                with contextlib.redirect_stdout(io.StringIO()):
                    figures = measure.loop(folder)
            self.assertAlmostEqual(figures["pm_worst_deg"], expected_margin(1e5, 1e5), delta=0.5)
            self.assertAlmostEqual(figures["pm_10n_deg"], expected_margin(1e5, poles[0]), delta=0.5)
            self.assertAlmostEqual(figures["op_miss_mv"], 20.0, delta=0.01)

    def test_garbled_operating_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_cases(folder, (1e5, 1e5))
            with open(os.path.join(folder, "op.1.10n.1k.1.15.txt"), "w") as handle:
                handle.write("v(hold)\n1.15 2.0\n")
            with contextlib.redirect_stdout(io.StringIO()), self.assertRaises(MeasureError):
                measure.loop(folder)

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                measure.loop(folder)


class NoiseTest(unittest.TestCase):

    def test_resistor_known_answer(self):
        # 1 kohm at 300 K: 4.07 pA per root hertz; a mean over T has sigma S / sqrt(2 T)
        density = math.sqrt(4 * 1.380649e-23 * 300 / 1e3)
        frequency = [10 ** (index / 50) for index in range(401)]
        table = {"frequency": frequency, "inoise_spectrum": [density] * len(frequency)}
        window = 4096 * TC
        expected = density / math.sqrt(2 * window) * 1e12
        self.assertAlmostEqual(measure.noise(table)["irn_pa"], expected, delta=0.02 * expected)
        self.assertAlmostEqual(expected, 89.9, delta=0.2)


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
            "f1": lambda t: 0.0 if 5 <= (t % period) / TC < 13 else VDDD,
        })
        self.assertAlmostEqual(measure.power(table)["total_uw"], 330 + 24, delta=0.5)

    def test_too_short_fails(self):
        table = sampled(2 * 18 * TC, 5e-9, {
            "vdda": lambda t: VDDA, "i(vdda)": lambda t: -1e-4, "vddd": lambda t: VDDD,
            "i(vddd)": lambda t: 0.0, "f1": lambda t: 0.0 if 5 <= (t % (18 * TC)) / TC < 13 else VDDD,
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


def two_case_record(first_events, second_events, extra=None):
    """rst_n pulses low once between the cases; events are (time, column, value) steps.

    The reset clears every output, so events of the first case end at it."""
    reset_low, reset_high = 50e-6, 51e-6
    names = {"rst_n", "search_done", "overrange", "reversed", "hold_valid", "range1", "range0"}
    steps = {name: [] for name in names}
    for time, name, value in first_events + second_events:
        steps[name].append((time, value))

    def level(name):
        def at(t):
            if name == "rst_n":
                return VDDD if (1e-6 <= t < reset_low or t >= reset_high) else 0.0
            value = 0.0
            for time, new in sorted(steps[name]):
                if t >= time and (t < reset_low or time >= reset_low):
                    value = new
            return value
        return at

    functions = {name: level(name) for name in names}
    functions["vddd"] = lambda t: VDDD
    functions.update(extra or {})
    return sampled(100e-6, 50e-9, functions)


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

    def record(self, flag_step=True):
        first = [(10e-6, "range1", VDDD), (10e-6, "range0", VDDD), (30e-6, "hold_valid", VDDD),
                 (31e-6, "hold_valid", 0.0)]
        if flag_step:
            first += [(25e-6, "overrange", VDDD), (25e-6, "range1", 0.0), (25e-6, "range0", 0.0),
                      (40e-6, "range0", VDDD), (45e-6, "search_done", VDDD)]
        second = [(55e-6, "hold_valid", VDDD), (56e-6, "hold_valid", 0.0), (57e-6, "reversed", VDDD),
                  (58e-6, "range0", VDDD), (60e-6, "hold_valid", VDDD), (61e-6, "hold_valid", 0.0)]
        extra = {
            "icell": lambda t: 0.4e-6 if 20e-6 <= t < 50e-6 else 10e-9,
            "we": lambda t: 1.65 + (0.030 if 22e-6 <= t < 23e-6 else 0.0) - (0.012 if 80e-6 <= t < 81e-6 else 0.0)
                  + (0.5 if 5e-6 <= t < 6e-6 else 0.0),
            "vref": lambda t: 1.65,
        }
        return two_case_record(first, second, extra)

    def test_known_figures(self):
        figures = measure.overrange(self.record())
        self.assertAlmostEqual(figures["step_we_peak_mv"], 30.0, delta=0.01)
        self.assertEqual(figures["step_overrange"], 1)
        self.assertEqual(figures["step_range"], 2)
        self.assertAlmostEqual(figures["reversed_we_peak_mv"], 12.0, delta=0.01)
        self.assertEqual(figures["reversed_flag"], 1)
        self.assertEqual(figures["reversed_range_max"], 2)

    def test_unflagged_step(self):
        figures = measure.overrange(self.record(flag_step=False))
        self.assertEqual(figures["step_overrange"], 0)
        self.assertEqual(figures["step_range"], 4)

    def test_missing_column_fails(self):
        table = self.record()
        del table["vref"]
        with self.assertRaises(MeasureError):
            measure.overrange(table)


if __name__ == "__main__":
    unittest.main()
