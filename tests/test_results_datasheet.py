# ------------------------------------------------------------------------------
# test_results_datasheet.py  datasheet table from sign-off run folders
# ------------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))

import results  # noqa: E402

CORE_DRAWN = (".subckt integrator_core a b\nX0 a b a b sg13_hv_nmos w=1u l=1u pre_layout=0\n"
              ".ends integrator_core\n")
CONFIG = """[[spec]]
name = "held"
figure = "held.error_mv"
min = -8
max = 8
unit = "mV"

[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "model_search"
figure = "model.range_8n"
min = 4
max = 4

[[spec]]
name = "offset"
figure = "comparator.offset_mv"
max = 10
unit = "mV"
"""


def run_folder(root, name, rows, bench_cells):
    folder = os.path.join(root, name)
    os.makedirs(os.path.join(folder, "spec"))
    with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for row, where, value in rows:
            handle.write(f"{row},{where},{value},,schematic\n")
    for bench, cells in bench_cells.items():
        for corner in ("typical", "slow_cold"):
            os.makedirs(os.path.join(folder, "spec", bench, corner))
            with open(os.path.join(folder, "spec", bench, corner, "cells.spice"), "w") as handle:
                handle.write(cells)
    return folder


class DatasheetTableTest(unittest.TestCase):

    def setUp(self):
        self.root = tempfile.TemporaryDirectory()
        root = self.root.name
        self.config = os.path.join(root, "a.toml")
        with open(self.config, "w") as handle:
            handle.write(CONFIG)
        self.pending = os.path.join(root, "pending")
        with open(self.pending, "w") as handle:
            handle.write("tetrarange:spec:offset   samples stop\nflow   not written\n")
        self.first = run_folder(root, "first", [("held", "typical", "-0.5"), ("held", "slow_cold", "7.5")],
                                {"held": CORE_DRAWN})
        self.second = run_folder(root, "second", [("pm", "typical", "92.5"), ("pm", "slow_cold", "138"),
                                                  ("model_search", "typical", "4")],
                                 {"loop": ".subckt ota a b\n.ends ota\n"})

    def tearDown(self):
        self.root.cleanup()

    def rows(self, text):
        """{row name: its seven cells} from the list-table."""
        found, current = {}, None
        for line in text.splitlines():
            if line.startswith("   * - ``"):
                current = line.split("``")[1]
                found[current] = [line[7:]]
            elif line.startswith("     -") and current:
                found[current].append(line[7:])
        return found

    def test_worst_figure_label_and_run_in_both_orders(self):
        for folders in ([self.first, self.second], [self.second, self.first]):
            rows = self.rows(results.rst_table(self.config, folders, self.pending))
            self.assertEqual(rows["held"][2:7], ["7.5 mV", "0.5", "slow_cold", "extracted core", f"``{self.first}``"])
            self.assertEqual(rows["pm"][2:6], ["92.5 deg", "37.5", "typical", "schematic"])
            self.assertEqual(rows["model_search"][3:6], ["met", "typical", "model"])

    def test_row_without_figure_gives_its_pending_reason(self):
        rows = self.rows(results.rst_table(self.config, [self.first], self.pending))
        self.assertEqual(rows["offset"][4], "no figure, pending")
        self.assertEqual(rows["pm"][4], "no figure in these runs")

    def test_included_rows_come_first(self):
        locked = os.path.join(self.root.name, "lock.toml")
        with open(locked, "w") as handle:
            handle.write('[[spec]]\nname = "pm"\nfigure = "loop.pm_deg"\nmin = 55\n')
        config = os.path.join(self.root.name, "own.toml")
        with open(config, "w") as handle:
            handle.write(f'include = "{locked}"\n[[spec]]\nname = "held"\nfigure = "held.error_mv"\nmax = 8\n')
        names = list(self.rows(results.rst_table(config, [self.first, self.second], self.pending)))
        self.assertEqual(names, ["pm", "held"])

    def test_row_in_two_folders_fails(self):
        again = run_folder(self.root.name, "again", [("held", "fast_hot", "1.0")], {"held": CORE_DRAWN})
        with self.assertRaises(results.ResultsError):
            results.rst_table(self.config, [self.first, again], self.pending)

    def test_missing_pending_list_or_values_fail(self):
        with self.assertRaises(results.ResultsError):
            results.rst_table(self.config, [self.first], os.path.join(self.root.name, "none"))
        with self.assertRaises(results.ResultsError):
            results.rst_table(self.config, [os.path.join(self.root.name, "none")], self.pending)

    def test_update_between_markers_only(self):
        document = os.path.join(self.root.name, "sheet.rst")
        with open(document, "w") as handle:
            handle.write(f"Title\n\n{results.BEGIN}\n\nold table\n\n{results.END}\n\nAfter.\n")
        results.update(document, "new table")
        with open(document) as handle:
            text = handle.read()
        self.assertEqual(text, f"Title\n\n{results.BEGIN}\n\nnew table\n\n{results.END}\n\nAfter.\n")
        with open(document, "w") as handle:
            handle.write(f"{results.END}\n{results.BEGIN}\n")
        with self.assertRaises(results.ResultsError):
            results.update(document, "new table")


class CornerTableTest(unittest.TestCase):

    def setUp(self):
        self.root = tempfile.TemporaryDirectory()
        self.config = os.path.join(self.root.name, "a.toml")
        with open(self.config, "w") as handle:
            handle.write(CONFIG)

    def tearDown(self):
        self.root.cleanup()

    def test_worst_by_corner_in_both_orders(self):
        for order in ((("held", "typical", "-0.5"), ("held", "typical", "6.0")),
                      (("held", "typical", "6.0"), ("held", "typical", "-0.5"))):
            folder = run_folder(self.root.name, f"run{len(os.listdir(self.root.name))}",
                                list(order) + [("held", "slow_cold", "-7.0")], {"held": CORE_DRAWN})
            lines = results.corner_table(self.config, folder, ["held"]).splitlines()
            self.assertEqual(lines[11:18], ["   * - ``held``", "     - -8 to 8 mV", "     - 6", "     - -7",
                                            "     - not run", "     - 1", "     - extracted core"])

    def test_unmet_row_shows_its_miss(self):
        folder = run_folder(self.root.name, "miss", [("pm", "typical", "50"), ("pm", "slow_cold", "60")],
                            {"loop": ".subckt ota a b\n.ends ota\n"})
        lines = results.corner_table(self.config, folder, ["pm"]).splitlines()
        self.assertEqual(lines[11:18], ["   * - ``pm``", "     - at least 55 deg", "     - 50", "     - 60",
                                        "     - not run", "     - missed by 5", "     - schematic"])

    def test_unknown_or_missing_row_fails(self):
        folder = run_folder(self.root.name, "some", [("held", "typical", "1")], {"held": CORE_DRAWN})
        for names in (["nothing"], ["pm"]):
            with self.assertRaises(results.ResultsError):
                results.corner_table(self.config, folder, names)


class HeldTableTest(unittest.TestCase):

    def write(self, root, corner, text):
        folder = os.path.join(root, "spec", "held", corner)
        os.makedirs(folder)
        with open(os.path.join(folder, "post.log"), "w") as handle:
            handle.write(text)

    def test_figures_by_corner(self):
        with tempfile.TemporaryDirectory() as root:
            self.write(root, "typical", "error_mv = -0.52\nwindow_error_mv = -3.75\nerror_noreref_mv = 1.22\n"
                                        "dl_charge_pc = 0.583\n")
            self.write(root, "fast_hot", "error_mv = -1.44\nwindow_error_mv = 2.5\nerror_noreref_mv = -10.31\n"
                                         "dl_charge_pc = 0.619\n")
            text = results.held_table([root, os.path.join(root, 'other')])
        lines = text.splitlines()
        self.assertEqual(lines[9:14], ["   * - typical", "     - -0.52", "     - -3.75", "     - 1.22", "     - 0.583"])
        self.assertEqual(lines[14:19], ["   * - fast_hot", "     - -1.44", "     - 2.50", "     - -10.31",
                                        "     - 0.619"])

    def test_missing_or_garbled_figure_fails(self):
        for text in ("error_mv = -0.52\nwindow_error_mv = 1\ndl_charge_pc = 0.583\n",
                     "error_mv = -0.52\nerror_noreref_mv = 1\ndl_charge_pc = 0.583\n",
                     "error_mv = -0.52\nwindow_error_mv = 1\nerror_noreref_mv = lots\ndl_charge_pc = 0.583\n"):
            with tempfile.TemporaryDirectory() as root:
                self.write(root, "typical", text)
                with self.assertRaises(results.ResultsError):
                    results.held_table([root])
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(results.ResultsError):
                results.held_table([root])

    def test_two_folders_with_held_runs_fail(self):
        with tempfile.TemporaryDirectory() as root:
            first, second = os.path.join(root, "a"), os.path.join(root, "b")
            for folder in (first, second):
                self.write(folder, "typical", "error_mv = 1\nwindow_error_mv = 1\nerror_noreref_mv = 2\n"
                                              "dl_charge_pc = 0.5\n")
            with self.assertRaises(results.ResultsError):
                results.held_table([first, second])


if __name__ == "__main__":
    unittest.main()
