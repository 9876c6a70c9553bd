import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import mutual  # noqa: E402
from samples import SampleError  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "mutual.py")
SHIFTED = 1.2


def samples(electrodes, counts, holds=None, powers=(300e-6, 1e-6), ready=True):
    """Lines of the mutual deck: each window's ones first, then zeros, its count in nine bits,
    and a hold gap pair a cycle (holds[window] gives (rx, y) for cycle 5, the rest 0.1 mV)."""
    lines = ["high 1", f"shifted {SHIFTED}"]
    for window, (electrode, count) in enumerate(zip(electrodes, counts)):
        for cycle in range(64):
            lines.append(f"decision {window} {cycle} {SHIFTED if cycle < count else 1e-9}")
            gap = (holds or {}).get(window, (1e-4, -1e-4)) if cycle == 5 else (1e-4, -1e-4)
            lines.append(f"hold {window} {cycle} {gap[0]} {gap[1]}")
        bits = " ".join("1" if count >> bit & 1 else "0" for bit in range(9))
        lines.append(f"window {window} {electrode} {bits} {1 if ready else 0}")
    if powers:
        lines += [f"power avdd {powers[0]}", f"power dvdd {powers[1]}"]
    return lines


def figures(lines):
    return mutual.figures(*mutual.parse(lines))


class RowScanTest(unittest.TestCase):
    def test_known_counts_and_power(self):
        result = figures(samples((1, 1), (32, 26)))
        self.assertEqual((result["count_cm20"], result["count_cm17"], result["separation"]), (32, 26, 6))
        self.assertAlmostEqual(result["power_uw"], 301.0, places=6)

    def test_separation_sign_follows_the_rows(self):
        self.assertEqual(figures(samples((1, 1), (26, 32)))["separation"], -6)

    def test_counts_above_63(self):
        # Nine bits: 64 and 100 would wrap in six
        result = figures(samples((1, 1), (64, 37)))
        self.assertEqual((result["count_cm20"], result["separation"]), (64, 27))

    def test_worst_hold_gap_in_either_place_and_sign(self):
        for gap, expected in (((1.8e-3, 1e-4), 1.8), ((1e-4, -2.4e-3), 2.4), ((-0.9e-3, 0.3e-3), 0.9)):
            self.assertAlmostEqual(figures(samples((1, 1), (32, 26), holds={1: gap}))["hold_20pf_mv"],
                                   expected, places=6)


class ColumnScanTest(unittest.TestCase):
    def test_known_counts(self):
        result = figures(samples((2, 2, 0), (33, 32, 31), powers=None))
        self.assertEqual((result["count_50pf_first"], result["count_50pf_next"], result["count_10pf"]), (33, 32, 31))
        self.assertEqual((result["settle_gap"], result["crx_gap"]), (1, 2))

    def test_gaps_in_both_orders(self):
        for counts, settle, crx in (((32, 33, 32), 1, 1), ((33, 32, 32), 1, 1), ((30, 32, 34), 2, 4),
                                    ((34, 32, 30), 2, 4)):
            result = figures(samples((2, 2, 0), counts, powers=None))
            self.assertEqual((result["settle_gap"], result["crx_gap"]), (settle, crx))

    def test_hold_gap_by_column(self):
        result = figures(samples((2, 2, 0), (32, 32, 32), holds={1: (1.5e-3, 0), 2: (0, -0.7e-3)}, powers=None))
        self.assertAlmostEqual(result["hold_50pf_mv"], 1.5, places=6)
        self.assertAlmostEqual(result["hold_10pf_mv"], 0.7, places=6)


def quick(gaps, electrode=0):
    lines = ["high 1", f"shifted {SHIFTED}"]
    lines += [f"hold 0 {cycle} {rx} {y}" for cycle, (rx, y) in enumerate(gaps)]
    return lines + [f"quick 0 {electrode}"]


class QuickHoldTest(unittest.TestCase):
    def test_worst_gap_in_either_place(self):
        gaps = [(1e-4, -1e-4)] * 12
        for where, gap, expected in ((3, (2.2e-3, 0), 2.2), (9, (0, -1.1e-3), 1.1)):
            lines = list(gaps)
            lines[where] = gap
            self.assertAlmostEqual(figures(quick(lines))["hold_quick_mv"], expected, places=6)

    def test_cycles_and_electrode(self):
        with self.assertRaisesRegex(SampleError, "gaps of 11 cycles, not 12"):
            figures(quick([(1e-4, 1e-4)] * 11))
        with self.assertRaisesRegex(SampleError, "gaps of 13 cycles, not 12"):
            figures(quick([(1e-4, 1e-4)] * 13))
        with self.assertRaisesRegex(SampleError, "electrode 2, not e0"):
            figures(quick([(1e-4, 1e-4)] * 12, electrode=2))

    def test_quick_with_windows_fails(self):
        with self.assertRaisesRegex(SampleError, "quick hold run with windows"):
            mutual.parse(samples((1, 1), (32, 26)) + ["quick 0 0"])


class BadSamplesTest(unittest.TestCase):
    def assertFails(self, lines, reason):
        with self.assertRaisesRegex(SampleError, reason):
            figures(lines)

    def test_count_against_its_decisions(self):
        lines = samples((1, 1), (32, 26))
        lines = [line.replace("decision 0 40 1e-09", f"decision 0 40 {SHIFTED}") for line in lines]
        self.assertFails(lines, "window 0 counted 32, but its down-shifted decisions sum to 33")

    def test_unregistered_window(self):
        self.assertFails(samples((1, 1), (32, 26), ready=False), "not registered")

    def test_missing_decision_and_hold(self):
        lines = samples((1, 1), (32, 26))
        self.assertFails([line for line in lines if line != "decision 1 40 1e-09"], "63 cycles")
        self.assertFails([line for line in lines if not line.startswith("hold 0 9 ")], "hold gaps of 63")

    def test_missing_power(self):
        self.assertFails(samples((1, 1), (32, 26), powers=None), "not AVDD and DVDD")

    def test_unknown_scan(self):
        self.assertFails(samples((1, 2), (32, 26)), "no known scan")

    def test_garbled_lines(self):
        lines = samples((1, 1), (32, 26))
        with self.assertRaisesRegex(SampleError, "cannot read"):
            mutual.parse(lines[:3] + ["hold 0 x 1 2"] + lines[3:])
        with self.assertRaisesRegex(SampleError, "cannot read"):
            mutual.parse(lines[:3] + ["window 0 1 1 0"] + lines[3:])
        with self.assertRaisesRegex(SampleError, "mid-edge|neither low nor high"):
            figures([line.replace(f"decision 0 3 {SHIFTED}", "decision 0 3 0.6") for line in lines])


class SplitColumnScanTest(unittest.TestCase):
    """The column scan's 50 pF and 10 pF columns come from two runs, joined in order."""

    def runs(self):
        return [samples((2, 2), (33, 32)), samples((0,), (31,), powers=None)]

    def test_known_counts_across_runs(self):
        result = mutual.scan_figures(self.runs())
        self.assertEqual((result["count_50pf_first"], result["count_50pf_next"], result["count_10pf"]), (33, 32, 31))
        self.assertEqual((result["settle_gap"], result["crx_gap"]), (1, 2))

    def test_holds_stay_with_their_run(self):
        texts = [samples((2, 2), (32, 32), holds={1: (1.5e-3, 0)}, powers=None),
                 samples((0,), (32,), holds={0: (0, -0.7e-3)}, powers=None)]
        result = mutual.scan_figures(texts)
        self.assertAlmostEqual(result["hold_50pf_mv"], 1.5, places=6)
        self.assertAlmostEqual(result["hold_10pf_mv"], 0.7, places=6)

    def test_runs_in_the_other_order_are_no_scan(self):
        with self.assertRaisesRegex(SampleError, "no known scan"):
            mutual.scan_figures(list(reversed(self.runs())))

    def test_runs_that_cannot_join(self):
        first, ten = self.runs()
        with self.assertRaisesRegex(SampleError, "different logic levels"):
            mutual.scan_figures([first, [line.replace("high 1", "high 1.1") for line in ten]])
        with self.assertRaisesRegex(SampleError, "power avdd given by two runs"):
            mutual.scan_figures([first, ten + ["power avdd 1e-4"]])
        with self.assertRaisesRegex(SampleError, "quick hold run cannot join"):
            mutual.scan_figures([first, quick([(1e-4, 1e-4)] * 12)])

    def test_row_scan_setting(self):
        self.assertEqual(mutual.row_scan("1"), 1)
        self.assertEqual(mutual.row_scan("2.0"), 2)
        self.assertEqual(mutual.DECK_SCANS[mutual.row_scan("1.0")], (1, 3))
        for setting in (None, "", "3", "1.5", "scan"):
            with self.assertRaisesRegex(SampleError, "SIGNOFF_SCAN"):
                mutual.row_scan(setting)


class CommandTest(unittest.TestCase):
    def test_runs_only_under_signoff(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("signoff command bench", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_two_files_give_the_column_scan(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = []
            for name, lines in zip(("scan1.txt", "scan3.txt"), SplitColumnScanTest().runs()):
                paths.append(os.path.join(folder, name))
                with open(paths[-1], "w") as file:
                    file.write("\n".join(lines) + "\n")
            result = subprocess.run([sys.executable, SCRIPT] + paths, capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("crx_gap = 2\n", result.stdout)

    def test_prints_figures_and_fails_on_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "samples.txt")
            with open(path, "w") as file:
                file.write("\n".join(samples((1, 1), (32, 26))) + "\n")
            result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
            self.assertEqual(result.returncode, 0)
            self.assertIn("separation = 6\n", result.stdout)
            missing = subprocess.run([sys.executable, SCRIPT, os.path.join(folder, "none.txt")],
                                     capture_output=True, text=True)
            self.assertNotEqual(missing.returncode, 0)
            self.assertEqual(missing.stdout, "")


if __name__ == "__main__":
    unittest.main()
