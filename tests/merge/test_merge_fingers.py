import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "merge" / "fingers.spice"
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line[:1] in "XC"}


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


class MergeFingersTest(unittest.TestCase):
    def setUp(self):
        self.lines, self.counts = merge_fingers.merge(CASE.read_text())
        self.devices = devices(self.lines)

    # PARALLEL FINGERS
    def test_fingers_with_swapped_channel_become_one_device(self):
        self.assertNotIn("X1", self.devices)
        self.assertNotIn("X2", self.devices)
        merged = parameters(self.devices["X0"])
        self.assertEqual(merged["w"], "3u")
        self.assertEqual(merged["ng"], "3")
        self.assertEqual(merged["l"], "0.45u")
        self.assertEqual(merged["ad"], "0.72p")
        self.assertEqual(merged["as"], "0.38p")
        self.assertEqual(merged["pd"], "5.44u")
        self.assertEqual(merged["ps"], "2.76u")
        self.assertEqual(self.devices["X0"][1:6], ["out", "in", "tail", "vss", "sg13_hv_nmos"])

    def test_other_length_and_other_gate_stay_apart(self):
        for name in ("X3", "X4", "X7"):
            self.assertNotIn("ng", parameters(self.devices[name]))

    # DUMMIES
    def test_devices_on_one_net_are_dropped(self):
        self.assertNotIn("X5", self.devices)
        self.assertNotIn("X6", self.devices)
        self.assertEqual(self.counts["mos_before"], 9)
        self.assertEqual(self.counts["mos_after"], 5)
        self.assertEqual(self.counts["dummies"], 2)

    def test_tied_device_takes_its_measured_side_twice(self):
        tied = parameters(self.devices["X10"])
        self.assertEqual(tied["as"], "0.102p")
        self.assertEqual(tied["ps"], "1.28u")
        self.assertEqual(tied["ad"], "0.102p")
        self.assertEqual(self.devices["X10"][1:4], ["out", "bias", "out"])

    # CAPACITORS
    def test_parallel_wiring_capacitors_are_summed(self):
        self.assertNotIn("C2", self.devices)
        self.assertAlmostEqual(float(self.devices["C0"][3]), 2e-16)
        self.assertEqual(self.devices["C1"][1:], ["out", "vss", "2.5e-15"])
        self.assertAlmostEqual(self.counts["farads"], 2.71e-15)

    def test_mim_capacitors_are_kept(self):
        self.assertEqual(self.devices["X8"][1:], ["out", "vss", "cap_cmim", "l=13u", "w=13u"])
        self.assertIn("X9", self.devices)

    # PORTS AND ORDER
    def test_subcircuit_line_and_order_are_kept(self):
        self.assertEqual(self.lines[1], ".subckt pair out in bias vdd vss")
        self.assertEqual(self.lines[-1], ".ends pair")
        names = [line.split()[0] for line in self.lines if line[:1] in "XC"]
        self.assertEqual(names, ["X0", "X3", "X4", "X7", "X10", "X8", "X9", "C0", "C1", "C3"])


if __name__ == "__main__":
    unittest.main()
