# ------------------------------------------------------------------------------
# test_run_times.py  the README's run-time table from a sign-off run folder
# ------------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))

import run_times  # noqa: E402


def run(root, bench, name, times, log="run.log"):
    """A run folder whose files were last written at the given seconds."""
    folder = os.path.join(root, "spec", bench, name)
    os.makedirs(folder)
    names = ["cells.spice", "run.sp", log, "post.log"][:len(times)]
    if log not in names:
        names[-1] = log
    for file_name, seconds in zip(names, times):
        path = os.path.join(folder, file_name)
        with open(path, "w") as handle:
            handle.write("x\n")
        os.utime(path, (1000 + seconds, 1000 + seconds))
    return folder


class RunTimesTest(unittest.TestCase):

    def test_span_of_files_in_either_order(self):
        with tempfile.TemporaryDirectory() as root:
            run(root, "held", "typical", [0, 1, 120, 121])
            run(root, "held", "fast_hot", [121, 120, 1, 0])
            self.assertEqual(run_times.bench_times(root), {"held": [121, 121]})

    def test_benches_by_sum_longest_first(self):
        with tempfile.TemporaryDirectory() as root:
            run(root, "short", "typical", [0, 60])
            run(root, "long", "typical", [0, 600])
            run(root, "long", "slow_cold", [0, 300])
            run(root, "model", "typical", [0, 180], log="command.log")
            lines = run_times.table(root).splitlines()
        self.assertEqual(lines[2:6], ["| `long` | 2 | 10.0 | 15.0 |", "| `model` | 1 | 3.0 | 3.0 |",
                                      "| `short` | 1 | 1.0 | 1.0 |", "| all | 4 | | 19.0 |"])

    def test_missing_folder_log_or_files_fail(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(run_times.RunTimeError):
                run_times.bench_times(root)
            os.makedirs(os.path.join(root, "spec", "held", "typical"))
            with self.assertRaises(run_times.RunTimeError):
                run_times.bench_times(root)
        with tempfile.TemporaryDirectory() as root:
            run(root, "held", "typical", [0])
            with self.assertRaises(run_times.RunTimeError):
                run_times.bench_times(root)


if __name__ == "__main__":
    unittest.main()
