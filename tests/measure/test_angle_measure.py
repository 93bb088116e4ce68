import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "angle"
sys.path.insert(0, str(ROOT / "scripts"))

import angle_measure  # noqa: E402


def case(name):
    return (CASES / name).read_text().splitlines()


def line(index, start, theta, code, current=50.0):
    return (f"angle conversion {index}: start_us {start} done_us {start + 315} theta_set {theta} "
            f"theta {theta} code {code} current_ua {current}")


class AngleMeasureTest(unittest.TestCase):
    def test_known_answer(self):
        results, worst, current = angle_measure.measure(case("two_conversions.log"))
        # 3 degrees is code 1 and 133 degrees is code 47, so the second conversion is 2 LSB high.
        self.assertEqual([(code, ideal, error) for _, _, code, ideal, error, _ in results],
                         [(1, 1, 0), (49, 47, 2)])
        self.assertEqual(worst, 2)
        self.assertAlmostEqual(current, 52.5)

    def test_error_wraps_at_a_full_turn(self):
        results, worst, _ = angle_measure.measure(case("wrapped.log"))
        self.assertEqual([error for *_, error, _ in results], [1, 1, 0])
        self.assertEqual(worst, 1)

    def test_low_code_counts_as_error(self):
        lines = ["angle sequence: conversions 1 finished 1.2", line(1, 327.5, 100.0, 33)]
        _, worst, _ = angle_measure.measure(lines)
        self.assertEqual(worst, 2)

    def test_worst_in_both_orders(self):
        for codes in ((15, 18), (18, 15)):
            lines = ["angle sequence: conversions 2 finished 1.2",
                     line(1, 327.5, 44.0, codes[0]), line(2, 647.5, 44.0, codes[1])]
            _, worst, _ = angle_measure.measure(lines)
            self.assertEqual(worst, 3, codes)

    def test_current_is_the_mean_of_the_conversions(self):
        lines = ["angle sequence: conversions 2 finished 1.2",
                 line(1, 327.5, 44.0, 15, 40.0), line(2, 647.5, 44.0, 15, 60.0)]
        _, _, current = angle_measure.measure(lines)
        self.assertAlmostEqual(current, 50.0)

    def test_stopped_run_fails(self):
        with self.assertRaises(angle_measure.MeasureError):
            angle_measure.measure(case("stopped.log"))

    def test_missing_conversion_fails(self):
        with self.assertRaises(angle_measure.MeasureError):
            angle_measure.measure(case("missing_conversion.log"))

    def test_repeated_measure_fails(self):
        # A failed meas keeps its old value, so a conversion that repeats the last one is refused.
        with self.assertRaises(angle_measure.MeasureError):
            angle_measure.measure(case("repeated_measure.log"))

    def test_garbled_line_fails(self):
        with self.assertRaises(angle_measure.MeasureError):
            angle_measure.measure(case("garbled.log"))

    def test_missing_sequence_fails(self):
        with self.assertRaises(angle_measure.MeasureError):
            angle_measure.measure(case("two_conversions.log")[2:])

    def test_angle_not_applied_fails(self):
        lines = ["angle sequence: conversions 1 finished 1.2",
                 "angle conversion 1: start_us 327.5 done_us 642.5 theta_set 44 theta 0 code 0 current_ua 50"]
        with self.assertRaises(angle_measure.MeasureError):
            angle_measure.measure(lines)

    def test_command_prints_figures_only_for_a_finished_run(self):
        for name, expected in (("two_conversions.log", 0), ("stopped.log", 1)):
            with tempfile.TemporaryDirectory() as folder:
                (Path(folder) / "run.log").write_text((CASES / name).read_text())
                result = subprocess.run([sys.executable, str(ROOT / "scripts" / "angle_measure.py")],
                                        env={**os.environ, "SIGNOFF_DIR": folder},
                                        capture_output=True, text=True)
            self.assertEqual(result.returncode, expected, name)
            self.assertEqual("code_error_lsb = " in result.stdout, expected == 0, name)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "scripts" / "angle_measure.py")],
                                    env={**os.environ, "SIGNOFF_DIR": folder}, capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("code_error_lsb", result.stdout)


if __name__ == "__main__":
    unittest.main()
