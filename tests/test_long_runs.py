# ------------------------------------------------------------------------------
# test_long_runs.py  known answers for the long and datasheet runs
# ------------------------------------------------------------------------------
import contextlib
import io
import math
import os
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
sys.path.insert(0, os.path.join(HERE, "..", "datasheet"))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))

import long_runs  # noqa: E402
import measure  # noqa: E402
import metered  # noqa: E402
import plots  # noqa: E402
from measure import MeasureError  # noqa: E402

TC = measure.CYCLE
VDDD = 1.2


def table_of(times, functions):
    table = {"time": list(times)}
    for name, function in functions.items():
        table[name] = [function(time) for time in times]
    return table


def pulses(edges, high=VDDD, low=0.0):
    """A logic level that is high between each pair (rise, fall) of edges, with 1 ns ramps."""
    def level(time):
        for rise, fall in edges:
            if rise <= time <= fall:
                up = min(1.0, (time - rise) / 1e-9)
                down = min(1.0, (fall - time) / 1e-9)
                return low + (high - low) * min(up, down)
        return low
    return level


# ------------------------------------------------------------------------------
# Cost in time points
# ------------------------------------------------------------------------------

class CostTest(unittest.TestCase):

    def record(self, length_cycles=(8, 512), dense=100):
        """Two integrations; the second one carries dense points a microsecond more."""
        first = (1e-6, 1e-6 + length_cycles[0] * TC)
        second = (first[1] + 3e-6, first[1] + 3e-6 + length_cycles[1] * TC)
        times = [index * 10e-9 for index in range(int((second[1] + 2e-6) / 10e-9))]
        extra = [second[0] + 0.5e-9 + index / (dense * 1e6) for index in range(int((second[1] - second[0]) * dense * 1e6))]
        times = sorted(set(times + extra))
        return table_of(times, {"f1n": pulses([first, second]), "rst_n": lambda t: VDDD if t > 0.5e-6 else 0.0,
                                "we": lambda t: 1.65, "ref": lambda t: 1.65}), first, second

    def test_points_a_microsecond_by_range(self):
        table, first, second = self.record()
        figures = long_runs.cost(table)
        self.assertAlmostEqual(figures["r1_points_per_us"], 100, delta=2)
        self.assertAlmostEqual(figures["r3_points_per_us"], 200, delta=2)
        self.assertAlmostEqual(figures["r1_gap_points"], 300, delta=2)
        self.assertNotIn("r2_points_per_us", figures)

    def test_open_integration_counted_apart(self):
        table, first, second = self.record()
        cut = second[0] + 20e-6
        short = {name: [value for time, value in zip(table["time"], values) if time <= cut]
                 for name, values in table.items()}
        figures = long_runs.cost(short)
        self.assertNotIn("r3_points_per_us", figures)
        self.assertAlmostEqual(figures["open_points_per_us"], 200, delta=3)
        self.assertAlmostEqual(figures["open_us"], 20, delta=0.1)

    def test_phase_of_no_range_fails(self):
        table, _, _ = self.record(length_cycles=(8, 100))
        with self.assertRaises(MeasureError):
            long_runs.cost(table)

    def test_missing_column_fails(self):
        table, _, _ = self.record()
        del table["f1n"]
        with self.assertRaises(MeasureError):
            long_runs.cost(table)


# ------------------------------------------------------------------------------
# Range search
# ------------------------------------------------------------------------------

class SearchTest(unittest.TestCase):

    def record(self, bits, done=700e-6):
        times = [index * 50e-9 for index in range(int(720e-6 / 50e-9))]
        return table_of(times, {
            "search_done": lambda t: VDDD if t > done else 0.0,
            "range1": lambda t: VDDD * bits[0] if t > done - 1e-6 else 0.0,
            "range0": lambda t: VDDD * bits[1] if t > done - 1e-6 else VDDD,
            "vddd": lambda t: VDDD,
            "f1n": pulses([(10e-6, 10e-6 + 512 * TC)]),
        })

    def test_range_three_and_four(self):
        self.assertEqual(long_runs.search_end(self.record((1, 0)))["range"], 3)
        self.assertEqual(long_runs.search_end(self.record((1, 1)))["range"], 4)
        self.assertAlmostEqual(long_runs.search_end(self.record((1, 0)))["done_us"], 700, delta=0.1)

    def test_search_that_never_ends_fails(self):
        with self.assertRaises(MeasureError):
            long_runs.search_end(self.record((1, 0), done=1.0))


# ------------------------------------------------------------------------------
# Double layer in periodic operation
# ------------------------------------------------------------------------------

class PeriodicLayerTest(unittest.TestCase):

    def test_square_drive_against_the_closed_form(self):
        tau, period, on, height = 1e-6, 4.5e-6, 2e-6, 0.2e-3
        times = [index * 1e-9 for index in range(int(period / 1e-9) + 1)]
        drive = [height if time < on else 0.0 for time in times]
        layer = long_runs.periodic_layer(times, drive, 1e-9, rs=tau / 1e-9, rct=1e30)
        start = height * math.exp(-(period - on) / tau) * (1 - math.exp(-on / tau)) / (1 - math.exp(-period / tau))
        rise = (height - start) * (1 - math.exp(-on / tau))
        self.assertAlmostEqual(layer[0], start, delta=1e-3 * height)
        self.assertAlmostEqual(measure.value_at(times, layer, on) - layer[0], rise, delta=1e-3 * height)
        self.assertAlmostEqual(layer[-1], layer[0], delta=1e-6 * height)

    def test_rct_divides_a_constant_drive(self):
        times = [0.0, 1e-6, 2e-6]
        layer = long_runs.periodic_layer(times, [1.0, 1.0, 1.0], 1e-9, rs=1e3, rct=1e3)
        self.assertAlmostEqual(layer[1], 0.5, places=9)

    def test_short_drive_fails(self):
        with self.assertRaises(MeasureError):
            long_runs.periodic_layer([0.0], [0.0], 1e-9)


class TransferTest(unittest.TestCase):
    """Range-1 conversions of 18 cycles; F1 opens at cycle 5 of each and F2b at cycle 13."""

    PERIOD = 18 * TC
    COUNT = 12

    def record(self, step=0.2e-3, drift=0.15e-3, spike=0.0, errors=None, range_bits=(0, 0)):
        starts = [2e-6 + index * self.PERIOD for index in range(self.COUNT)]
        openings = [start + 5 * TC for start in starts]
        closings = [opening + 8 * TC for opening in openings]
        holds = [closing + 3 * TC for closing in closings]
        errors = errors or [0.0] * self.COUNT
        capacitance = 20e-12
        ideal = 1.65 - 5e-6 * 8 * TC / capacitance

        def electrode(time):
            for opening, closing in zip(openings, closings):
                if opening <= time < closing:
                    return 1.65 + step + drift * (time - opening) / (closing - opening)
                if closing <= time < closing + 10e-9:
                    return 1.65 + spike
            return 1.65

        def hold(time):
            for number, moment in enumerate(holds):
                if moment - 2 * TC <= time <= moment + 1e-9:
                    return ideal + errors[number] / 100
            return 1.65

        times = sorted(set([index * 2e-9 for index in range(int((starts[-1] + self.PERIOD) / 2e-9))]))
        return table_of(times, {
            "hold": hold,
            "hold_valid": pulses([(moment - 2 * TC, moment) for moment in holds]),
            "range1": lambda t: VDDD * range_bits[0], "range0": lambda t: VDDD * range_bits[1],
            "icell": lambda t: 5e-6, "vddd": lambda t: VDDD, "rst_n": lambda t: VDDD if t > 1e-6 else 0.0,
            "we": electrode, "ref": lambda t: 1.65, "dl": lambda t: 1.65,
            "f1gn": pulses([(0.0, openings[0])] + list(zip(closings, openings[1:])) + [(closings[-1], 1.0)], high=3.3),
            "f2bgn": pulses([(opening - 3 * TC, closing) for opening, closing in zip(openings, closings)], high=3.3),
            "ic1": lambda t: -10e-6 if 0.1e-6 < t < 1.1e-6 else 0.0,
            "c1": lambda t: -min(1.0, max(0.0, (t - 0.1e-6) / 1e-6)),
            "ic2": lambda t: -10e-6 if 0.1e-6 < t < 1.1e-6 else 0.0,
            "c2": lambda t: -min(1.0, max(0.0, (t - 0.1e-6) / 1e-6)),
        })

    def test_errors_drift_and_electrode_motion(self):
        errors = [0.5 + 0.01 * index for index in range(self.COUNT)]
        figures = long_runs.settled(self.record(errors=errors))
        self.assertAlmostEqual(figures["cint_pf"], 20.0, delta=0.1)
        self.assertAlmostEqual(figures["error_pct_fs"], errors[-1], delta=0.01)
        self.assertAlmostEqual(figures["drift_pct_fs"], 0.08, delta=0.002)
        self.assertAlmostEqual(figures["we_step_mv"], 0.2, delta=0.01)
        self.assertAlmostEqual(figures["we_drift_mv"], 0.15, delta=0.01)

    def test_signs_of_step_and_drift(self):
        figures = long_runs.settled(self.record(step=-0.3e-3, drift=0.1e-3))
        self.assertLess(figures["we_step_mv"], -0.25)
        self.assertGreater(figures["we_drift_mv"], 0.05)

    def test_hold_off_range_one_fails(self):
        with self.assertRaises(MeasureError):
            long_runs.settled(self.record(range_bits=(0, 1)))

    def test_parts_add_up_and_keep_their_sign(self):
        table = self.record(step=0.2e-3, drift=0.15e-3, spike=-5e-3)
        figures = long_runs.layer_parts(table, 1e-9)
        self.assertAlmostEqual(figures["replay_pct_fs"], figures["direct_pct_fs"], delta=1e-6)
        self.assertGreater(figures["part_step_pct_fs"], 0)
        self.assertGreater(figures["part_drift_pct_fs"], 0)
        # pulled down as F1 closes, the layer recovers through the next integration
        self.assertGreater(figures["part_reset_pct_fs"], 0)

    def test_step_part_against_the_closed_form(self):
        table = self.record(step=0.2e-3, drift=0.0)
        figures = long_runs.layer_parts(table, 1e-9)
        tau, on = 1e-6, 8 * TC
        start = 0.2e-3 * math.exp(-(self.PERIOD - on) / tau) * (1 - math.exp(-on / tau)) \
            / (1 - math.exp(-self.PERIOD / tau))
        charge = 1e-9 * (0.2e-3 - start) * (1 - math.exp(-on / tau))
        self.assertAlmostEqual(figures["part_step_pct_fs"], 100 * charge / 20e-12, delta=0.02 * 100 * charge / 20e-12)
        self.assertAlmostEqual(figures["part_drift_pct_fs"], 0.0, delta=1e-3)

    def test_missing_gate_fails(self):
        table = self.record()
        del table["f2bgn"]
        with self.assertRaises(MeasureError):
            long_runs.layer_parts(table, 1e-9)


# ------------------------------------------------------------------------------
# Held-value error against current
# ------------------------------------------------------------------------------

class HeldSweepTest(unittest.TestCase):

    def record(self, per_level):
        openings = [1e-6 + index * 5e-6 for index in range(3 * per_level + 1)]
        level = lambda time: 1e-6 if time < openings[per_level] - 1e-6 else (
            2e-6 if time < openings[2 * per_level] - 1e-6 else 4e-6)
        times = [index * 10e-9 for index in range(int(openings[-1] / 10e-9) + 400)]
        return table_of(times, {"f1gn": pulses([(0.0, openings[0])] + [(opening + 3e-6, following) for opening, following
                                                                       in zip(openings, openings[1:])], high=3.3),
                                "icell": level}), openings

    def test_last_conversion_of_each_level(self):
        table, openings = self.record(3)
        calls = iter(range(100))

        def fake(table, cdl, index):
            if index == len(openings) - 1:
                raise MeasureError("the record ends inside the last conversion")
            return {"error_mv": float(next(calls))}

        with mock.patch.object(measure, "held", fake):
            figures = long_runs.held_sweep(table, 1e-9)
        self.assertEqual(figures, {"error_1000na_mv": 2.0, "error_2000na_mv": 5.0, "error_4000na_mv": 8.0})

    def test_level_with_too_few_conversions_fails(self):
        table, openings = self.record(2)
        fake = lambda table, cdl, index: {"error_mv": 0.0}
        with mock.patch.object(measure, "held", fake):
            with self.assertRaises(MeasureError):
                long_runs.held_sweep(table, 1e-9)


# ------------------------------------------------------------------------------
# Power by block
# ------------------------------------------------------------------------------

class BlockPowerTest(unittest.TestCase):

    def record(self, core=100e-6, comparator=10e-6, bias=5e-6):
        starts = [(2e-6 + index * 18 * TC, 2e-6 + index * 18 * TC + 8 * TC) for index in range(8)]
        times = [index * 5e-9 for index in range(int(40e-6 / 5e-9))]
        return table_of(times, {
            "vdda": lambda t: 3.3, "vddd": lambda t: 1.2,
            "i(vdda)": lambda t: -(core + comparator + bias), "i(vddd)": lambda t: -2e-6,
            "f1n": pulses(starts), "vdda_xcore": lambda t: core, "vdda_xcmp": lambda t: comparator,
            "vddd_xcmp": lambda t: 2e-6,
        })

    def test_known_currents(self):
        figures = long_runs.block_power(self.record())
        self.assertAlmostEqual(figures["vdda_xcore_uw"], 330.0, places=3)
        self.assertAlmostEqual(figures["vdda_xcmp_uw"], 33.0, places=3)
        self.assertAlmostEqual(figures["vddd_xcmp_uw"], 2.4, places=3)
        self.assertAlmostEqual(figures["bias_input_uw"], 16.5, places=3)
        self.assertAlmostEqual(figures["total_uw"], 330 + 33 + 16.5 + 2.4, places=3)

    def test_no_metered_port_fails(self):
        table = self.record()
        for name in ("vdda_xcore", "vdda_xcmp", "vddd_xcmp"):
            del table[name]
        with self.assertRaises(MeasureError):
            long_runs.block_power(table)


class BlockGroupsTest(unittest.TestCase):

    def record(self, ports):
        starts = [(2e-6 + index * 18 * TC, 2e-6 + index * 18 * TC + 8 * TC) for index in range(8)]
        times = [index * 5e-9 for index in range(int(40e-6 / 5e-9))]
        functions = {"vdda": lambda t: 3.3, "vddd": lambda t: 1.2, "i(vdda)": lambda t: -(len(ports) * 1e-6 + 5e-6),
                     "i(vddd)": lambda t: 0.0, "f1n": pulses(starts)}
        for number, port in enumerate(ports):
            functions[port] = (lambda value: lambda t: value)((number + 1) * 1e-6)
        return table_of(times, functions)

    def test_blocks_sum_their_ports(self):
        ports = [port for _, group in plots.BLOCKS for port in group]
        rows = dict(plots.power_by_block(self.record(ports)))
        supply = lambda port: 3.3 if port.startswith("vdda") else 1.2
        self.assertAlmostEqual(rows["integrator core"], 3.3 * (ports.index("vdda_xcore") + 1), places=3)
        expected = sum(supply(port) * (ports.index(port) + 1) for port in ("vdda_xcmp", "vddd_xcmp"))
        self.assertAlmostEqual(rows["comparator"], expected, places=3)

    def test_unknown_or_missing_port_fails(self):
        ports = [port for _, group in plots.BLOCKS for port in group]
        for changed in (ports[:-1], ports + ["vdda_xnew"]):
            with self.assertRaises(MeasureError):
                plots.power_by_block(self.record(changed))


# ------------------------------------------------------------------------------
# Metered copy of the assemblies
# ------------------------------------------------------------------------------

INTEGRATOR = """* integrator
.subckt integrator vdda vssa vddd vref we f1_n absent
Xdet absent vdda vssa vddd vddd_detect
Xd1  f1_n absent gp gn vdda vssa vddd
+    driver_reset
Xcore vdda vssa vref we gp gn integrator_core
Xw gp vssa cparasitic c=15f
.ends integrator
"""

CHANNEL = """.include integrator.spice
.subckt tetrarange vdda vssa vddd vref we f1_n hold
Xint vdda vssa vddd vref we f1_n absent integrator
Xcmp vdda vssa vddd vref hold absent comparator
.ends tetrarange
"""


class MeteredTest(unittest.TestCase):

    def test_ports_in_order_and_instances_renamed(self):
        text, added = metered.metered(INTEGRATOR, CHANNEL)
        self.assertEqual(added, ["vdda_xdet", "vddd_xdet", "vdda_xd1", "vddd_xd1", "vdda_xcore",
                                 "vdda_xcmp", "vddd_xcmp"])
        self.assertIn("Xd1 f1_n absent gp gn vdda_xd1 vssa vddd_xd1 driver_reset", text)
        self.assertIn("Xw gp vssa cparasitic c=15f", text)
        self.assertIn("Xint vssa vref we f1_n absent vdda_xdet vddd_xdet vdda_xd1 vddd_xd1 vdda_xcore "
                      "integrator_metered", text)
        self.assertIn(".subckt tetrarange_metered vssa vref we f1_n hold " + " ".join(added), text)
        lines = metered.bench_lines(added)
        self.assertIn("Vvdda_xcore vdda vdda_xcore 0", lines)
        self.assertIn("Vvddd_xcmp vddd vddd_xcmp 0", lines)

    def test_missing_or_doubled_integrator_fails(self):
        with self.assertRaises(metered.MeteredError):
            metered.metered(INTEGRATOR.replace(".ends integrator", ""), CHANNEL)
        with self.assertRaises(metered.MeteredError):
            metered.metered(INTEGRATOR, CHANNEL.replace("Xcmp", "Xint2 vdda vssa vddd vref we f1_n absent integrator\nXcmp"))
        with self.assertRaises(metered.MeteredError):
            metered.metered("+ orphan\n" + INTEGRATOR, CHANNEL)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

class CommandLineTest(unittest.TestCase):

    def test_missing_or_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(long_runs.main(["search", "--folder", folder]), 1)
                with open(os.path.join(folder, "search_long.txt"), "w") as handle:
                    handle.write("time search_done\n0 0\n1e-6 x\n")
                self.assertEqual(long_runs.main(["search", "--folder", folder]), 1)


if __name__ == "__main__":
    unittest.main()
