import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "cost"
sys.path.insert(0, str(ROOT / "scripts"))

import cost_table  # noqa: E402


def make_run(root, bench, run, log, deck="deck.sp"):
    folder = root / "ratrim" / "spec" / bench / run
    folder.mkdir(parents=True)
    shutil.copy(CASES / deck, folder / "run.sp")
    shutil.copy(CASES / "cells.spice", folder / "cells.spice")
    shutil.copy(CASES / log, folder / "run.log")
    return folder


class CostTableTest(unittest.TestCase):
    def setUp(self):
        self.root = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.root)

    def row(self, bench):
        lines = cost_table.table(self.root).splitlines()
        return next(line for line in lines if line.startswith(f"| ratrim {bench} |"))

    # KNOWN ANSWER
    def test_devices_cycles_points_and_seconds(self):
        run = cost_table.read_run(make_run(self.root, "angle", "tt_1", "log_short.txt"))
        self.assertEqual(run["devices"], 5)
        self.assertEqual(run["cycles"], 10)
        self.assertEqual(run["points"], 4000)
        self.assertEqual(run["seconds"], 12.5)
        self.assertIn("| 400 |", self.row("angle"))

    def test_stop_time_of_an_expression_from_the_log(self):
        run = cost_table.read_run(make_run(self.root, "angle", "tt_1", "log_stop_printed.txt",
                                           deck="deck_expression_tran.sp"))
        self.assertEqual(run["cycles"], 20)
        self.assertEqual(run["points"], 4000)

    # SPANS IN BOTH ORDERS
    def test_span_of_unequal_runs_in_either_order(self):
        make_run(self.root, "angle", "a_run", "log_short.txt")
        make_run(self.root, "angle", "b_run", "log_long.txt")
        make_run(self.root, "residual", "a_run", "log_long.txt")
        make_run(self.root, "residual", "b_run", "log_short.txt")
        for bench in ("angle", "residual"):
            row = self.row(bench)
            self.assertIn("| 300 to 400 |", row)
            self.assertIn("| 12 to 20 |", row)
            self.assertIn("| 0.5 |", row)

    # STOPPED RUN
    def test_stopped_run_is_counted_and_left_out_of_points(self):
        make_run(self.root, "residual", "a_run", "log_short.txt")
        make_run(self.root, "residual", "b_run", "log_stopped.txt")
        row = self.row("residual")
        self.assertTrue(row.startswith("| ratrim residual | 2 | 1 |"))
        self.assertIn("| 400 |", row)

    # MISSING OR GARBLED INPUT
    def test_log_without_elapsed_time_fails(self):
        make_run(self.root, "angle", "tt_1", "log_no_time.txt")
        with self.assertRaises(cost_table.RunLogError):
            cost_table.table(self.root)

    def test_garbled_stop_time_fails(self):
        make_run(self.root, "angle", "tt_1", "log_short.txt", deck="deck_garbled_tran.sp")
        with self.assertRaises(cost_table.RunLogError):
            cost_table.table(self.root)

    def test_expression_without_printed_stop_fails(self):
        make_run(self.root, "angle", "tt_1", "log_short.txt", deck="deck_expression_tran.sp")
        with self.assertRaises(cost_table.RunLogError):
            cost_table.table(self.root)

    def test_missing_log_fails(self):
        folder = make_run(self.root, "angle", "tt_1", "log_short.txt")
        (folder / "run.log").unlink()
        with self.assertRaises(OSError):
            cost_table.table(self.root)

    def test_empty_folder_fails(self):
        with self.assertRaises(cost_table.RunLogError):
            cost_table.table(self.root)


if __name__ == "__main__":
    unittest.main()
