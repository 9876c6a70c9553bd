import json
import os
import random
import subprocess
import tempfile
import unittest

SCRIPTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts")
LATCHUP = os.path.join(SCRIPTS, "check_latchup.py")
WIDE_SPACING = os.path.join(SCRIPTS, "check_wide_spacing.py")
CELL = "top"

ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

# Run by the klayout interpreter, since the one running the tests may lack klayout.db
DRAW = """
import json, sys
import klayout.db as db
spec = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(spec["cell"])
for layer, datatype, left, bottom, right, top in spec["boxes"]:
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top))
layout.write(spec["path"])
"""

_python = None


def klayout_python():
    global _python
    if _python is None:
        python = os.environ.get("PYTHON_EXE")
        if not python:
            _python = (None, "PYTHON_EXE is not set, so there is no interpreter with klayout.db")
        else:
            try:
                probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
            except OSError as error:
                _python = (None, f"PYTHON_EXE {python} cannot be run: {error}")
            else:
                if probe.returncode:
                    _python = (None, f"{python} cannot import klayout.db: {probe.stderr.strip()}")
                else:
                    _python = (python, "")
    return _python


def box(layer, left, bottom, right, top):
    return [layer[0], layer[1], left, bottom, right, top]


def tie(left, bottom, right, top):
    middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
    return [box(ACTIV, left, bottom, right, top), box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1),
            box(CONT, middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)]


def nmos(left, bottom, right, top):
    return [box(ACTIV, left, bottom, right, top), box(NSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)]


class LayoutRuleCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def python(self):
        python, reason = klayout_python()
        if python is None:
            self.fail(reason)
        return python

    def draw(self, boxes, name="layout.gds"):
        path = os.path.join(self.folder.name, name)
        spec = {"path": path, "cell": CELL, "boxes": boxes}
        result = subprocess.run([self.python(), "-c", DRAW], input=json.dumps(spec), capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        return path

    def check(self, script, path, cell=CELL):
        result = subprocess.run([self.python(), script, path, cell], capture_output=True, text=True, timeout=300)
        return result

    def figure(self, result, name):
        for line in result.stdout.splitlines():
            if line.startswith(name + " = "):
                return line.split(" = ", 1)[1]
        self.fail(f"no {name} line in:\n{result.stdout}{result.stderr}")

    def rule_line(self, result, rule):
        for line in result.stdout.splitlines():
            if line.startswith(rule + " "):
                return line
        self.fail(f"no {rule} line in:\n{result.stdout}")


# LATCH-UP
class LatchupTest(LayoutRuleCase):
    def worst(self, boxes):
        result = self.check(LATCHUP, self.draw(boxes))
        self.assertIn(result.returncode, (0, 1), result.stderr)
        return result, float(self.figure(result, "lu_b_worst_um"))

    # The far corner sits on a 3-4-5 diagonal from the tie corner at (1, 1),
    # so a square or Manhattan metric would read 15.2 or 26.6 for the 19 um case.
    def test_diagonal_19_passes(self):
        result, worst = self.worst(tie(0, 0, 1, 1) + nmos(5, 5, 12.4, 16.2))
        self.assertAlmostEqual(worst, 19.0, delta=0.1)
        self.assertEqual(result.returncode, 0)

    def test_diagonal_21_fails(self):
        result, worst = self.worst(tie(0, 0, 1, 1) + nmos(5, 5, 13.6, 17.8))
        self.assertAlmostEqual(worst, 21.0, delta=0.1)
        self.assertEqual(result.returncode, 1)

    def test_straight_run(self):
        result, worst = self.worst(tie(0, 0, 1, 1) + nmos(1.5, 0, 20.5, 1))
        self.assertAlmostEqual(worst, 19.5, delta=0.1)
        self.assertEqual(result.returncode, 0)

    def test_butted_to_tie(self):
        # the tie's pSD reaches 0.1 um into the butted Activ, which it turns p+
        result, worst = self.worst(tie(0, 0, 1, 1) + [box(ACTIV, 1, 0, 3, 1)])
        self.assertAlmostEqual(worst, 1.9, delta=0.1)
        self.assertEqual(result.returncode, 0)

    def test_worst_of_two_either_order(self):
        right_near = nmos(12, 0, 13, 1)
        top_far = nmos(0, 17, 1, 18)
        _, worst = self.worst(tie(0, 0, 1, 1) + right_near + top_far)
        self.assertAlmostEqual(worst, 17.0, delta=0.1)

        top_near = nmos(0, 12, 1, 13)
        right_far = nmos(17, 0, 18, 1)
        _, worst = self.worst(right_far + top_near + tie(0, 0, 1, 1))
        self.assertAlmostEqual(worst, 17.0, delta=0.1)

    def test_ntap_in_nwell_ignored(self):
        ntap = nmos(40, 0, 41, 1) + [box(NWELL, 39, -1, 42, 2)]
        _, worst = self.worst(tie(0, 0, 1, 1) + nmos(5, 0, 6, 1) + ntap)
        self.assertAlmostEqual(worst, 5.0, delta=0.1)

    def test_uncontacted_tie_ignored(self):
        bare = [box(ACTIV, 10, 0, 11, 1), box(PSD, 9.9, -0.1, 11.1, 1.1)]
        _, worst = self.worst(tie(0, 0, 1, 1) + bare + nmos(12, 0, 13, 1))
        self.assertAlmostEqual(worst, 12.0, delta=0.1)

    def test_no_tie_fails(self):
        result = self.check(LATCHUP, self.draw(nmos(0, 0, 1, 1)))
        self.assertEqual(result.returncode, 1)
        self.assertEqual(self.figure(result, "lu_b_worst_um"), "inf")

    def test_no_nplus_cannot_run(self):
        result = self.check(LATCHUP, self.draw(tie(0, 0, 1, 1)))
        self.assertEqual(result.returncode, 2)
        self.assertIn("N+", result.stderr)


# WIDE-LINE SPACING
def beside(layer, width, length, space, run, neighbour_width=0.2):
    offset = (length - run) / 2
    return [box(layer, 0, 0, length, width),
            box(layer, offset, width + space, offset + run, width + space + neighbour_width)]


class WideSpacingTest(LayoutRuleCase):
    def margin(self, boxes):
        result = self.check(WIDE_SPACING, self.draw(boxes))
        self.assertIn(result.returncode, (0, 1), result.stderr)
        value = self.figure(result, "wide_spacing_worst_margin_um")
        return result, None if value == "none" else float(value)

    def test_metal1_wide(self):
        result, margin = self.margin(beside(METAL1, 0.5, 4, 0.23, 2))
        self.assertAlmostEqual(margin, 0.01, delta=0.001)
        self.assertIn("least space 0.230 um", self.rule_line(result, "M1.e"))
        self.assertEqual(result.returncode, 0)

        result, margin = self.margin(beside(METAL1, 0.5, 4, 0.20, 2))
        self.assertAlmostEqual(margin, -0.02, delta=0.001)
        self.assertEqual(result.returncode, 1)

    def test_metal3_wide(self):
        result, margin = self.margin(beside(METAL3, 0.5, 4, 0.25, 2))
        self.assertAlmostEqual(margin, 0.01, delta=0.001)
        self.assertIn("least space 0.250 um", self.rule_line(result, "M3.e"))
        self.assertEqual(result.returncode, 0)

        result, margin = self.margin(beside(METAL3, 0.5, 4, 0.23, 2))
        self.assertAlmostEqual(margin, -0.01, delta=0.001)
        self.assertEqual(result.returncode, 1)

    def test_narrow_line_not_wide(self):
        result, margin = self.margin(beside(METAL1, 0.2, 4, 0.20, 2))
        self.assertIsNone(margin)
        self.assertIn("no wide-line case", self.rule_line(result, "M1.e"))
        self.assertEqual(result.returncode, 0)

    def test_short_run_not_wide(self):
        result, margin = self.margin(beside(METAL1, 0.5, 4, 0.20, 0.8))
        self.assertIsNone(margin)
        self.assertEqual(result.returncode, 0)

    def test_metal1_very_wide(self):
        result, margin = self.margin(beside(METAL1, 11, 11, 0.5, 11, neighbour_width=1))
        self.assertAlmostEqual(margin, -0.1, delta=0.001)
        self.assertIn("margin -0.100 um", self.rule_line(result, "M1.f"))
        self.assertEqual(result.returncode, 1)

        result, margin = self.margin(beside(METAL1, 11, 11, 0.65, 11, neighbour_width=1))
        self.assertAlmostEqual(margin, 0.05, delta=0.001)
        self.assertEqual(result.returncode, 0)

    def test_topmetal2(self):
        result, margin = self.margin(beside(TOPMETAL2, 8, 60, 4, 60, neighbour_width=2))
        self.assertAlmostEqual(margin, -1.0, delta=0.001)
        self.assertIn("least space 4.000 um", self.rule_line(result, "TM2.bR"))
        self.assertEqual(result.returncode, 1)

        result, margin = self.margin(beside(TOPMETAL2, 8, 60, 5.5, 60, neighbour_width=2))
        self.assertAlmostEqual(margin, 0.5, delta=0.001)
        self.assertEqual(result.returncode, 0)

    def test_worst_of_two_either_order(self):
        passing = beside(METAL1, 0.5, 4, 0.23, 2)
        failing = beside(METAL3, 0.5, 4, 0.23, 2)
        _, margin = self.margin(passing + failing)
        self.assertAlmostEqual(margin, -0.01, delta=0.001)

        failing = beside(METAL1, 0.5, 4, 0.20, 2)
        passing = beside(METAL3, 0.5, 4, 0.25, 2)
        _, margin = self.margin(passing + failing)
        self.assertAlmostEqual(margin, -0.02, delta=0.001)

    def test_least_of_two_neighbours_either_side(self):
        line = [box(METAL1, 0, 0, 4, 0.5)]
        above_far = [box(METAL1, 1, 0.75, 3, 0.95)]
        below_near = [box(METAL1, 1, -0.43, 3, -0.23)]
        result, margin = self.margin(line + above_far + below_near)
        self.assertAlmostEqual(margin, 0.01, delta=0.001)

        above_near = [box(METAL1, 1, 0.73, 3, 0.93)]
        below_far = [box(METAL1, 1, -0.45, 3, -0.25)]
        result, margin = self.margin(above_near + below_far + line)
        self.assertAlmostEqual(margin, 0.01, delta=0.001)

    def test_notch_inside_one_shape(self):
        arms = [box(METAL1, 0, 0, 1, 5), box(METAL1, 1.23, 0, 2.23, 5), box(METAL1, 1, 0, 1.23, 1)]
        result, margin = self.margin(arms)
        self.assertAlmostEqual(margin, 0.01, delta=0.001)
        self.assertIn("least space 0.230 um", self.rule_line(result, "M1.e"))

        narrow_arms = [box(METAL1, 0, 0, 0.2, 5), box(METAL1, 0.4, 0, 0.6, 5), box(METAL1, 0, -1, 3, 0)]
        result, margin = self.margin(narrow_arms)
        self.assertIsNone(margin)

    def test_no_metal_cannot_run(self):
        result = self.check(WIDE_SPACING, self.draw([box(ACTIV, 0, 0, 1, 1)]))
        self.assertEqual(result.returncode, 2)
        self.assertIn("no shapes", result.stderr)


# BAD INPUT
class BadInputTest(LayoutRuleCase):
    def assert_cannot_run(self, path, cell=CELL):
        for script in (LATCHUP, WIDE_SPACING):
            result = self.check(script, path, cell)
            self.assertEqual(result.returncode, 2, f"{script}: {result.stdout}")
            self.assertTrue(result.stderr.strip())
            self.assertNotIn("PASS", result.stdout)

    def test_missing_gds(self):
        self.assert_cannot_run(os.path.join(self.folder.name, "absent.gds"))

    def test_garbled_gds(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "wb") as garbled:
            garbled.write(random.Random(7).randbytes(4096))
        self.assert_cannot_run(path)

    def test_wrong_top_cell(self):
        path = self.draw(tie(0, 0, 1, 1) + nmos(5, 0, 6, 1) + beside(METAL1, 0.5, 4, 0.23, 2))
        self.assert_cannot_run(path, cell="nocell")


if __name__ == "__main__":
    unittest.main()
