import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import offset  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "offset.py")
AVDD = 3.3


def ramp(trip_mv, start_mv=-40.0, step_mv=1.0, cycles=80):
    """Decision lines of an ideal comparator whose input rises by step_mv each cycle."""
    lines = []
    for cycle in range(cycles):
        difference = (start_mv + step_mv * cycle) * 1e-3
        decided_high = difference * 1e3 > trip_mv
        lines.append(f"decision {cycle + 5} {difference:.6f} {AVDD if decided_high else 0.0} {AVDD}")
    return lines


class OffsetTest(unittest.TestCase):
    def test_positive_offset(self):
        self.assertAlmostEqual(offset.offset_mv(offset.parse(ramp(7.3))), 7.5, delta=0.01)

    def test_negative_offset(self):
        self.assertAlmostEqual(offset.offset_mv(offset.parse(ramp(-12.6))), -12.5, delta=0.01)

    def test_resolution_follows_the_step(self):
        self.assertAlmostEqual(offset.offset_mv(offset.parse(ramp(3.1, step_mv=0.5, cycles=160))), 3.25, delta=0.01)


class BadInputTest(unittest.TestCase):
    def test_no_trip_in_range(self):
        with self.assertRaises(offset.SampleError):
            offset.offset_mv(offset.parse(ramp(60)))
        with self.assertRaises(offset.SampleError):
            offset.offset_mv(offset.parse(ramp(-60)))

    def test_chattering_decision(self):
        lines = ramp(0)
        lines[60] = lines[60].replace(f" {AVDD} {AVDD}", f" 0.0 {AVDD}")
        with self.assertRaises(offset.SampleError):
            offset.offset_mv(offset.parse(lines))

    def test_garbled_line(self):
        with self.assertRaises(offset.SampleError):
            offset.parse(ramp(0) + ["decision 99 0.1"])

    def test_cycles_out_of_order(self):
        lines = ramp(0)
        lines[3], lines[4] = lines[4], lines[3]
        with self.assertRaises(offset.SampleError):
            offset.parse(lines)

    def test_command_fails_on_missing_and_empty_files(self):
        with tempfile.TemporaryDirectory() as folder:
            missing = subprocess.run([sys.executable, SCRIPT, os.path.join(folder, "none.txt")],
                                     capture_output=True, text=True)
            self.assertNotEqual(missing.returncode, 0)
            empty = os.path.join(folder, "offset.txt")
            open(empty, "w").close()
            result = subprocess.run([sys.executable, SCRIPT, empty], capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
