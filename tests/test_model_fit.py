# ------------------------------------------------------------------------------
# test_model_fit.py  known answers for the model's fit
# ------------------------------------------------------------------------------
import math
import os
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))

import model  # noqa: E402
import model_fit  # noqa: E402
import cv_scan  # noqa: E402
import ramp  # noqa: E402
from measure import MeasureError  # noqa: E402

VREF = model_fit.VREF


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

class FilesTest(unittest.TestCase):

    def test_values(self):
        with tempfile.TemporaryDirectory() as folder:
            values = model_fit.read_values(write(folder, "blocks.txt", "tap_thr 1.55\n\nr_f1 51.9\n"))
        self.assertEqual(values, {"tap_thr": 1.55, "r_f1": 51.9})

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                model_fit.read_values(os.path.join(folder, "blocks.txt"))

    def test_garbled_values_fail(self):
        for text in ("tap_thr\n", "tap_thr 1.55 V\n", "tap_thr one\n", "tap_thr nan\n", "r 1\nr 2\n"):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(MeasureError, msg=text):
                    model_fit.read_values(write(folder, "blocks.txt", text))

    def test_deck_parameters(self):
        text = "title\n.param ncycles=8 icell=5u cdl=1n\n.param tconv={(ncycles+10)*tc}\nR1 a b 1k\n"
        with tempfile.TemporaryDirectory() as folder:
            given = model_fit.deck_parameters(write(folder, "deck.sp", text))
        self.assertEqual(given["ncycles"], 8)
        self.assertAlmostEqual(given["icell"], 5e-6, delta=1e-18)
        self.assertAlmostEqual(given["cdl"], 1e-9, delta=1e-21)
        self.assertNotIn("tconv", given)

    def test_randles(self):
        text = "* cell\n.subckt randles we dl ref cdl=1n rs=1k rct=10meg\nRs we dl {rs}\n.ends randles\n"
        with tempfile.TemporaryDirectory() as folder:
            cell = model_fit.randles(write(folder, "environment.inc", text))
        self.assertEqual(cell, {"rs": 1e3, "cdl": 1e-9, "rct": 10e6})

    def test_randles_without_a_value_fails(self):
        for text in (".subckt randles we dl ref cdl=1n rs=1k\n.ends\n", "* no cell\n"):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(MeasureError):
                    model_fit.randles(write(folder, "environment.inc", text))

    def test_model_lines(self):
        figures, rows = model_fit.model_lines("range = 3\nconversion 2 range 1 current 5.0e-06 held 1.161\n"
                                              "$finish called\n")
        self.assertEqual(figures, {"range": 3.0})
        self.assertEqual(rows, [(2, 1, 5e-6, 1.161)])

    def test_model_error_or_garbled_row_fails(self):
        for text in ("error: the search did not end\n", "conversion 2 range 1 current\n", "range = three\n"):
            with self.assertRaises(MeasureError, msg=text):
                model_fit.model_lines(text)


class ComposeTest(unittest.TestCase):

    def test_header_follows_the_title_and_includes_are_absolute(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = write(folder, "deck.sp", "a deck\n.include environment.inc\n.include /abs/x.inc\n.end\n")
            target = os.path.join(folder, "run.sp")
            model.compose(deck, "/h/header.spice", "/h/cells.spice", target)
            with open(target) as handle:
                lines = handle.read().splitlines()
        self.assertEqual(lines[:3], ["a deck", ".include /h/header.spice", ".include /h/cells.spice"])
        self.assertEqual(lines[3], f".include {os.path.join(folder, 'environment.inc')}")
        self.assertEqual(lines[4], ".include /abs/x.inc")

    def test_deck_without_a_title_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = write(folder, "deck.sp", "* comment first\n.end\n")
            with self.assertRaises(MeasureError):
                model.compose(deck, "h", "n", os.path.join(folder, "run.sp"))


# ------------------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------------------

def ota_table(gm=0.75e-3, gain=5000.0, offset=0.2e-3, low=0.30, high=2.80, outs=None):
    """Sink current of an OTA whose input leaves its line by 0.1 V a volt beyond its swing."""
    outs = outs if outs is not None else [round(0.1 + 0.05 * k, 6) for k in range(63)]
    table = {"index": [], "wev": [], "sink": [], "outv": []}
    for out in outs:
        bend = 0.1 * max(low - out, 0.0, out - high)
        for step in range(31):
            we = 1.635 + 1e-3 * step
            table["index"].append(len(table["index"]))
            table["wev"].append(we)
            table["outv"].append(out)
            table["sink"].append(gm * (we - VREF - offset - (VREF - out) / gain - bend))
    return table


class OtaTest(unittest.TestCase):

    def test_known_answer(self):
        fitted = model_fit.ota(ota_table())
        self.assertAlmostEqual(fitted["gm"], 0.75e-3, delta=1e-7)
        self.assertAlmostEqual(fitted["gain"], 5000.0, delta=1.0)
        self.assertAlmostEqual(fitted["offset"], 0.2e-3, delta=1e-7)
        self.assertAlmostEqual(fitted["out_low"], 0.30, delta=1e-9)
        self.assertAlmostEqual(fitted["out_high"], 2.80, delta=1e-9)

    def test_sign_of_offset(self):
        self.assertAlmostEqual(model_fit.ota(ota_table(offset=-0.5e-3))["offset"], -0.5e-3, delta=1e-7)

    def test_inverted_gain_fails(self):
        with self.assertRaises(MeasureError):
            model_fit.ota(ota_table(gain=-5000.0))

    def test_inverted_input_fails(self):
        table = ota_table()
        table["sink"] = [-value for value in table["sink"]]
        with self.assertRaises(MeasureError):
            model_fit.ota(table)

    def test_sweep_inside_the_swing_fails(self):
        with self.assertRaises(MeasureError):
            model_fit.ota(ota_table(outs=[round(0.5 + 0.05 * k, 6) for k in range(30)]))

    def test_missing_column_fails(self):
        table = ota_table()
        del table["outv"]
        with self.assertRaises(MeasureError):
            model_fit.ota(table)


# ------------------------------------------------------------------------------
# Capacitances, switches and taps
# ------------------------------------------------------------------------------

def admittances(c1=10e-12, c2=10.1e-12, c2b=3.4e-12, c_we=0.5e-12, c_out=0.25e-12, c_hold=0.75e-12,
                c_hold_high=0.9e-12, c_x=0.4e-12, wiring_c1=0.08e-12, wiring_c2=0.03e-12, wiring_c2b=0.02e-12):
    return {
        "x_fixed_we_we": c1 + c_we,
        "x_fixed_we_out": -c1,
        "x_fixed_out_out": c1 + c_out,
        "x_fixed_hold_hold": c2 + c_hold,
        "x_fixed_hold_high": c2 + c_hold_high,
        "x_free_hold_hold": c_hold + c2 * c_x / (c2 + c_x),
        "spare_c1": c1 - wiring_c1,
        "spare_c2a": c2 - c2b - wiring_c2,
        "spare_c2b": c2b - wiring_c2b,
    }


class CapacitanceTest(unittest.TestCase):

    def test_known_answer(self):
        fitted = model_fit.capacitances(admittances(), 0.08e-12, 0.03e-12, 0.02e-12)
        expected = {"c1": 10e-12, "c2": 10.1e-12, "c2b": 3.4e-12, "c_we": 0.5e-12, "c_out": 0.25e-12,
                    "c_hold": 0.75e-12, "c_hold_high": 0.9e-12, "c_x": 0.4e-12}
        for name, value in expected.items():
            self.assertAlmostEqual(fitted[name], value, delta=1e-17, msg=name)

    def test_c2b_wiring_counts_in_c2b_alone(self):
        fitted = model_fit.capacitances(admittances(wiring_c2b=0.1e-12), 0.08e-12, 0.03e-12, 0.1e-12)
        self.assertAlmostEqual(fitted["c2b"], 3.4e-12, delta=1e-17)
        self.assertAlmostEqual(fitted["c2"], 10.1e-12, delta=1e-17)

    def test_c2a_and_c2b_swapped_fails(self):
        values = admittances()
        values["spare_c2a"], values["spare_c2b"] = values["spare_c2b"], values["spare_c2a"]
        with self.assertRaises(MeasureError):
            model_fit.capacitances(values, 0.08e-12, 0.03e-12)

    def test_c1_unlike_its_pair_fails(self):
        with self.assertRaises(MeasureError):
            model_fit.capacitances(admittances(), 0.5e-12, 0.03e-12)

    def test_coupling_of_the_wrong_sign_fails(self):
        values = admittances()
        values["x_fixed_we_out"] = -values["x_fixed_we_out"]
        with self.assertRaises(MeasureError):
            model_fit.capacitances(values, 0.08e-12, 0.03e-12)

    def test_free_hold_outside_its_bounds_fails(self):
        for free in (0.7e-12, 11e-12):
            values = admittances()
            values["x_free_hold_hold"] = free
            with self.assertRaises(MeasureError, msg=free):
                model_fit.capacitances(values, 0.08e-12, 0.03e-12)

    def test_missing_value_fails(self):
        values = admittances()
        del values["spare_c2b"]
        with self.assertRaises(MeasureError):
            model_fit.capacitances(values, 0.08e-12, 0.03e-12)

    def test_taps_in_order(self):
        self.assertEqual(model_fit.taps({"tap_thr": 1.55, "tap_low": 0.45, "tap_high": 1.75}),
                         {"tap_thr": 1.55, "tap_low": 0.45, "tap_high": 1.75})
        with self.assertRaises(MeasureError):
            model_fit.taps({"tap_thr": 1.55, "tap_low": 1.75, "tap_high": 0.45})

    def test_cv_taps(self):
        self.assertEqual(model_fit.cv_taps({"tap_cv_low": 1.05, "tap_cv_high": 2.25}),
                         {"tap_cv_low": 1.05, "tap_cv_high": 2.25})
        for low, high in ((2.25, 1.05), (1.05, 1.75), (0.45, 2.25), (1.05, 2.40)):
            with self.assertRaises(MeasureError, msg=(low, high)):
                model_fit.cv_taps({"tap_cv_low": low, "tap_cv_high": high})
        with self.assertRaises(MeasureError):
            model_fit.cv_taps({"tap_cv_low": 1.05})

    def test_cv_zero(self):
        # 0.5445 V below vref with no hold capacitance
        zero = model_fit.cv_zero({"c2": 10e-12, "c2b": 3.3e-12, "c_hold": 0.0, "c_hold_high": 0.0})
        self.assertAlmostEqual(zero, VREF - 0.5445, delta=1e-9)
        # 1 pF flat: 1.65 * 3.3 / 11 = 0.495 V
        flat = model_fit.cv_zero({"c2": 10e-12, "c2b": 3.3e-12, "c_hold": 1e-12, "c_hold_high": 1e-12})
        self.assertAlmostEqual(flat, VREF - 0.495, delta=1e-9)
        # rising from 1 pF at 1.15 V to 2 pF at 1.65 V: the chord from the zero to
        # vref is 1 pF + (zero - 0.65 V) * 1 pF/V, so (vref - zero) * (10.35 + zero)
        # = 5.445, and the zero is 1.17765 V
        rising = model_fit.cv_zero({"c2": 10e-12, "c2b": 3.3e-12, "c_hold": 1e-12, "c_hold_high": 2e-12})
        self.assertAlmostEqual(rising, 1.17765, delta=2e-5)

    def test_hold_charge(self):
        parameters = {"c_hold": 1e-12, "c_hold_high": 2e-12}
        self.assertAlmostEqual(model_fit.hold_charge(parameters, 1.0), 1.0e-12, delta=1e-21)
        # 1.15 pC, then 0.5 V averaging 1.5 pF, then 0.35 V at 2 pF
        self.assertAlmostEqual(model_fit.hold_charge(parameters, 2.0), (1.15 + 0.75 + 0.7) * 1e-12, delta=1e-21)

    def test_switches(self):
        self.assertEqual(model_fit.switches({"r_f1": 50.0, "r_f2": 70.0, "r_f4": 700.0}),
                         {"r_f1": 50.0, "r_f2": 70.0, "r_f34": 700.0})


class AgreementTest(unittest.TestCase):

    def test_split_at_sign(self):
        rows = [(1, 1, 2.45e-6, 0.90), (2, 1, 2.45e-6, 0.899), (3, 1, -2.45e-6, 1.37), (4, 1, -2.45e-6, 1.377)]
        self.assertEqual(model_fit.split_at_sign(rows), ([0.90, 0.899], [1.37, 1.377]))

    def test_split_without_both_signs_fails(self):
        for rows in ([(1, 1, 2.45e-6, 0.9)], [(1, 1, -2.45e-6, 1.37)], [(1, 1, 2.45e-6, 0.9), (2, 1, 0.0, 1.1),
                                                                         (3, 1, -2.45e-6, 1.37)]):
            with self.assertRaises(MeasureError, msg=rows):
                model_fit.split_at_sign(rows)

    def test_larger_keeps_the_sign(self):
        self.assertEqual(model_fit.larger(1.5, -3.0), -3.0)
        self.assertEqual(model_fit.larger(-3.0, 1.5), -3.0)
        self.assertEqual(model_fit.larger(-1.5, 3.0), 3.0)
        self.assertEqual(model_fit.larger(3.0, -1.5), 3.0)
        with self.assertRaises(MeasureError):
            model_fit.larger()


class PhysicalTest(unittest.TestCase):

    def middle(self):
        return {name: (low + high) / 2 for name, (low, high) in model_fit.PHYSICAL.items()}

    def test_inside_passes(self):
        model_fit.check_physical(self.middle())

    def test_outside_fails_either_side(self):
        for name in ("gm", "c_hold", "q_f2b"):
            low, high = model_fit.PHYSICAL[name]
            for value in (low - abs(low) - 1e-15, high + abs(high)):
                parameters = self.middle()
                parameters[name] = value
                with self.assertRaisesRegex(MeasureError, name):
                    model_fit.check_physical(parameters)

    def test_missing_or_not_finite_fails(self):
        parameters = self.middle()
        parameters["gain"] = math.nan
        with self.assertRaises(MeasureError):
            model_fit.check_physical(parameters)
        parameters = self.middle()
        del parameters["c1"]
        with self.assertRaises(MeasureError):
            model_fit.check_physical(parameters)


# ------------------------------------------------------------------------------
# Switch charges
# ------------------------------------------------------------------------------

def node_record(steps, reference_step=0.0, stop=3e-6, step=2.5e-9):
    """Nodes at vref that step by steps[node] at 1.5 us; the reference column steps by reference_step."""
    count = int(round(stop / step)) + 1
    table = {"time": [index * step for index in range(count)]}
    after = lambda time: time >= 1.5e-6
    table["ref"] = [VREF + (reference_step if after(time) else 0.0) for time in table["time"]]
    for node in model_fit.NODES:
        table[node] = [VREF + (steps.get(node, 0.0) if after(time) else 0.0) for time in table["time"]]
    return table


class EdgeTest(unittest.TestCase):

    def test_known_steps_in_node_order(self):
        table = node_record({"hold": -2e-3, "we": 1e-3, "dl": 0.5e-3})
        found = model_fit.edge_steps(table, [1.5e-6])
        self.assertEqual(len(found), len(model_fit.NODES))
        expected = {"we": 1e-3, "out": 0.0, "hold": -2e-3, "x": 0.0, "dl": 0.5e-3}
        for node, value in zip(model_fit.NODES, found):
            self.assertAlmostEqual(value, expected[node], delta=1e-12, msg=node)

    def test_reference_moves_with_we_and_dl_only(self):
        table = node_record({"we": 1e-3, "hold": 1e-3}, reference_step=1e-3)
        found = dict(zip(model_fit.NODES, model_fit.edge_steps(table, [1.5e-6], "ref")))
        self.assertAlmostEqual(found["we"], 0.0, delta=1e-12)
        self.assertAlmostEqual(found["dl"], -1e-3, delta=1e-12)
        self.assertAlmostEqual(found["hold"], 1e-3, delta=1e-12)

    def test_edge_outside_the_record_fails(self):
        with self.assertRaises(MeasureError):
            model_fit.edge_steps(node_record({}), [2.95e-6])

    def test_edge_times(self):
        times = model_fit.edge_times(1e-6, 8)
        self.assertEqual(len(times), 5)
        self.assertAlmostEqual(times[2], 1e-6 + 5 * 250e-9, delta=1e-15)
        self.assertAlmostEqual(times[3], 1e-6 + 13 * 250e-9, delta=1e-15)


class ChargeFitTest(unittest.TestCase):

    def setUp(self):
        generator = numpy.random.default_rng(seed=2718)
        self.count = 25
        self.base = generator.normal(0.0, 1e-3, self.count)
        self.columns = {name: generator.normal(0.0, 1e-4, self.count) for name in model_fit.CHARGES}
        self.responses = {name: self.base + column for name, column in self.columns.items()}
        self.weights = numpy.full(self.count, 1e-11)
        self.charges = dict(zip(model_fit.CHARGES, (16.9, 14.3, -1.5, -1.5, -1.5, -1.1)))

    def measured(self):
        return self.base + sum(self.charges[name] * self.columns[name] for name in model_fit.CHARGES)

    def test_known_charges(self):
        fitted = model_fit.fit_charges(self.measured(), self.base, self.responses, self.weights)
        for name, value in self.charges.items():
            self.assertAlmostEqual(fitted[name], value * 1e-15, delta=1e-20, msg=name)
        self.assertLess(fitted["charge_residual"], 1e-9)

    def test_charges_that_no_edge_tells_apart_fail(self):
        self.responses["q_f4"] = self.responses["q_f3"]
        with self.assertRaises(MeasureError):
            model_fit.fit_charges(self.measured(), self.base, self.responses, self.weights)

    def test_edges_that_the_charges_cannot_explain_fail(self):
        generator = numpy.random.default_rng(seed=3141)
        measured = self.measured() + generator.normal(0.0, 1e-2, self.count)
        with self.assertRaises(MeasureError):
            model_fit.fit_charges(measured, self.base, self.responses, self.weights)

    def test_missing_response_fails(self):
        del self.responses["q_f1_we"]
        with self.assertRaises(MeasureError):
            model_fit.fit_charges(self.measured(), self.base, self.responses, self.weights)


# ------------------------------------------------------------------------------
# Held values
# ------------------------------------------------------------------------------

def held_record(values, stop=None):
    """F4 closes at 5, 10, 15 ... us; the hold takes values[k] from 1 us before each closing until it."""
    closings = [5e-6 * (k + 1) for k in range(len(values))]
    stop = stop or closings[-1] + 1e-6
    times = [index * 10e-9 for index in range(int(round(stop / 10e-9)) + 1)]

    def hold(time):
        for closing, value in zip(closings, values):
            if closing - 1e-6 <= time < closing:
                return value
        return VREF

    return {"time": times, "f4n": [0.0 if any(0 <= time - c < 0.5e-6 for c in closings) else 1.2 for time in times],
            "hold": [hold(time) for time in times]}


class HeldTest(unittest.TestCase):

    def test_read_a_cycle_before_f4_closes(self):
        self.assertEqual(model_fit.held_values(held_record([1.30, 1.20, 1.17, 1.16])), [1.30, 1.20, 1.17, 1.16])

    def test_settled_gives_the_last(self):
        self.assertEqual(model_fit.settled([1.30, 1.20, 1.16201, 1.16205]), 1.16205)

    def test_unsettled_fails(self):
        with self.assertRaises(MeasureError):
            model_fit.settled([1.30, 1.20, 1.17, 1.16])

    def test_too_few_fail(self):
        with self.assertRaises(MeasureError):
            model_fit.settled([1.162, 1.162])


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------

class RampParametersTest(unittest.TestCase):

    def text(self, **changed):
        values = {name: (low + high) / 2 for name, (low, high) in model_fit.PHYSICAL.items()}
        values.update(changed)
        return "".join(f"+{name}={value:.9g}\n" for name, value in values.items())

    def test_known_values(self):
        with tempfile.TemporaryDirectory() as folder:
            parameters = ramp.read_parameters(write(folder, "parameters.txt", self.text(gm=0.75e-3)))
        self.assertAlmostEqual(parameters["gm"], 0.75e-3, delta=1e-12)
        self.assertEqual(set(parameters), set(model_fit.PHYSICAL))

    def test_garbled_or_missing_fails(self):
        for text in (self.text() + "gm=1\n", self.text() + "+gm=fast\n", "+gm=7.5e-4\n"):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(MeasureError):
                    ramp.read_parameters(write(folder, "parameters.txt", text))
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                ramp.read_parameters(os.path.join(folder, "parameters.txt"))

    def test_outside_the_physical_range_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                ramp.read_parameters(write(folder, "parameters.txt", self.text(c_hold=5e-12)))



# ------------------------------------------------------------------------------
# CV scan
# ------------------------------------------------------------------------------

ZERO = 1.138
C_INT = 20e-12
WINDOW = 4096 * model_fit.CYCLE


def scan_text(rows, zeros=(1.1379, 1.1380)):
    lines = [f"zero {n} range 4 held {value:.9f}" for n, value in enumerate(zeros, 1)]
    lines += [f"scan {n * 1.03e-3:.6e} {potential:.6f} {current:.6e} {held:.9f} {cycles} {overrange}"
              for n, (potential, current, held, cycles, overrange) in enumerate(rows, 1)]
    return "\n".join(lines + ["- finish"]) + "\n"


class CvScanTest(unittest.TestCase):

    def test_read_back_known_answer(self):
        # 5 nA for 1.024 ms on 20 pF is 256 mV below the zero
        held = ZERO - 5e-9 * WINDOW / C_INT
        zero, rows = cv_scan.read_scan(scan_text([(0.01, 5e-9, held, 4096, 0), (0.02, -5e-9, ZERO + 0.256, 4096, 0)]))
        self.assertAlmostEqual(zero, 1.1380, delta=1e-9)
        found = cv_scan.read_back(rows, zero, C_INT)
        self.assertAlmostEqual(found[0][2], 5e-9, delta=1e-15)
        self.assertAlmostEqual(found[0][3], 0.0, delta=1e-9)
        self.assertAlmostEqual(found[1][2], -5e-9, delta=1e-15)
        self.assertAlmostEqual(found[1][3], 0.0, delta=1e-9)

    def test_read_back_uses_each_window(self):
        # a window of half the length reads the same current from half the step
        held = ZERO - 5e-9 * WINDOW / 2 / C_INT
        found = cv_scan.read_back([(0.0, 0.0, 5e-9, held, 2048, 1)], ZERO, C_INT)
        self.assertAlmostEqual(found[0][2], 5e-9, delta=1e-15)

    def test_worst_error_in_both_orders_without_overranged_rows(self):
        rows = [(0.0, 1e-9, 0.0, 2e-3, 0), (0.0, 1e-9, 0.0, -5e-3, 0), (0.0, 1e-9, 0.0, 0.3, 1)]
        for ordered in (rows, rows[::-1]):
            result = cv_scan.figures(ordered)
            self.assertAlmostEqual(result["worst_error_pct"], -0.5, delta=1e-9)
            self.assertEqual(result["overranged"], 1)
            self.assertEqual(result["conversions"], 3)
        with self.assertRaises(MeasureError):
            cv_scan.figures([rows[2]])

    def test_garbled_or_missing_fails(self):
        good = (0.0, 1e-9, 1.0, 4096, 0)
        for text in (scan_text([good]).replace("4096 0", "4096"), scan_text([good]).replace("1.000000000", "one"),
                     scan_text([]), scan_text([good], zeros=(1.138,)), scan_text([good], zeros=(1.130, 1.138)),
                     scan_text([good]) + "error: the scan stopped\n"):
            with self.assertRaises(MeasureError, msg=text):
                cv_scan.read_scan(text)
        with self.assertRaises(MeasureError):
            cv_scan.read_back([(0.0, 0.0, 1e-9, 1.0, 0, 0)], ZERO, C_INT)


if __name__ == "__main__":
    unittest.main()
