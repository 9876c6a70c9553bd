import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import sampler_fit  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import ideal_modulator  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "sampler_fit.py")
AVDD = 3.3


def modulate(cs, cpy, cxs, cref, cycles=14, avdd=AVDD):
    """Share lines of an ideal passive modulator with the given capacitances."""
    return [f"share {{code}} {cref} {avdd if decision else 0.0} {previous:.7f} {present:.7f}"
            for decision, previous, present in ideal_modulator.shares(cs, cpy, cxs, cref, cycles, avdd)]


def samples(code, cs, cpy, cxs, residual=(1e-4, 2e-4, 1e-4, 3e-4), excursion=(0.05, -0.1)):
    lines = [f"code {code} {AVDD}"]
    for ratio in (4, 8):
        cref = ratio * 0.25e-12 * (1 + code)
        lines += [line.format(code=code) for line in modulate(cs, cpy, cxs, cref)]
    lines.append(f"residual {code} " + " ".join(str(value) for value in residual))
    lines.append(f"excursion {code} " + " ".join(str(value) for value in excursion))
    return lines


def run(lines):
    return sampler_fit.figures(*sampler_fit.parse(lines))


class FitTest(unittest.TestCase):
    def test_known_capacitances(self):
        result = run(samples(2, 0.75e-12, 40e-15, 60e-15))
        self.assertAlmostEqual(result["cs_code2_pf"], 0.75, delta=0.002)
        self.assertAlmostEqual(result["cpy_code2_ff"], 40, delta=1)
        self.assertAlmostEqual(result["cs_error_code2_pct"], 0, delta=0.3)

    def test_other_code_and_values(self):
        result = run(samples(7, 1.9e-12, 25e-15, 150e-15))
        self.assertAlmostEqual(result["cs_code7_pf"], 1.9, delta=0.005)
        self.assertAlmostEqual(result["cpy_code7_ff"], 25, delta=1.5)
        self.assertAlmostEqual(result["cs_error_code7_pct"], -5, delta=0.3)

    def test_x_parasitic_at_two_codes(self):
        # A factor of 2 on the x column, or Cpx traded for Cpy, must show here.
        low = run(samples(0, 0.25e-12, 30e-15, 70e-15))
        high = run(samples(7, 2e-12, 100e-15, 180e-15))
        self.assertAlmostEqual(low["cxs_code0_ff"], 70, delta=2)
        self.assertAlmostEqual(high["cxs_code7_ff"], 180, delta=2)
        self.assertAlmostEqual(low["cpy_code0_ff"], 30, delta=1)
        self.assertAlmostEqual(high["cpy_code7_ff"], 100, delta=1.5)

    def test_cpy_is_not_cs(self):
        # Moving charge from Cs to Cpy must show in both figures
        result = run(samples(0, 0.20e-12, 90e-15, 60e-15))
        self.assertAlmostEqual(result["cs_code0_pf"], 0.20, delta=0.002)
        self.assertAlmostEqual(result["cpy_code0_ff"], 90, delta=1)

    def test_worst_residual_and_excursion_both_orders(self):
        first = samples(2, 0.75e-12, 40e-15, 60e-15, residual=(3.3e-3, 0, 0, 0), excursion=(0.2, -0.05))
        second = samples(7, 2e-12, 40e-15, 60e-15, residual=(0, 0, 0, -1.65e-3), excursion=(0.1, -0.25))
        for lines in (first + second, second + first):
            result = run(lines)
            self.assertAlmostEqual(result["residual_pct"], 0.1)
            self.assertAlmostEqual(result["y_overshoot_mv"], 200)
            self.assertAlmostEqual(result["top_plate_min_mv"], -250)

    def test_lowest_of_several_plates_and_runs(self):
        lines = samples(2, 0.75e-12, 40e-15, 60e-15, excursion=(0.01, -0.02, -0.12, 0.0))
        lines.append("excursion 2 0.03 -0.05 -0.01")
        result = run(lines)
        self.assertAlmostEqual(result["top_plate_min_mv"], -120)
        self.assertAlmostEqual(result["y_overshoot_mv"], 30)

    def test_largest_residual_of_several_cycles(self):
        lines = samples(2, 0.75e-12, 40e-15, 60e-15)
        lines.append("residual 2 0 0.0066 0 0")
        lines.append("residual 2 0.0001 0 0 0")
        self.assertAlmostEqual(run(lines)["residual_pct"], 0.2)

    def test_y_below_avdd_reads_zero_overshoot(self):
        result = run(samples(2, 0.75e-12, 40e-15, 60e-15, excursion=(-0.001, 0.0)))
        self.assertEqual(result["y_overshoot_mv"], 0)


class BadInputTest(unittest.TestCase):
    def test_one_decision_value_only(self):
        lines = [line for line in samples(2, 0.75e-12, 40e-15, 60e-15) if " 3.3 " not in line]
        with self.assertRaises(sampler_fit.SampleError):
            run(lines)

    def test_garbled_share(self):
        with self.assertRaises(sampler_fit.SampleError):
            run(samples(2, 0.75e-12, 40e-15, 60e-15) + ["share 2 3e-12 0 0.1"])

    def test_missing_excursion(self):
        lines = [line for line in samples(2, 0.75e-12, 40e-15, 60e-15) if not line.startswith("excursion")]
        with self.assertRaises(sampler_fit.SampleError):
            run(lines)

    def test_missing_code_line(self):
        with self.assertRaises(sampler_fit.SampleError):
            run(samples(2, 0.75e-12, 40e-15, 60e-15)[1:])

    def test_one_reference_only(self):
        lines = [line for line in samples(2, 0.75e-12, 40e-15, 60e-15) if not line.startswith("share 2 6e-12")]
        with self.assertRaises(sampler_fit.SampleError):
            run(lines)

    def test_command_fails_on_missing_and_garbled_files(self):
        with tempfile.TemporaryDirectory() as folder:
            missing = subprocess.run([sys.executable, SCRIPT, os.path.join(folder, "none.txt")],
                                     capture_output=True, text=True)
            self.assertNotEqual(missing.returncode, 0)
            garbled = os.path.join(folder, "sampler.txt")
            with open(garbled, "w") as handle:
                handle.write("code 2 3.3\nshare 2 6e-12 nan? 1\n")
            result = subprocess.run([sys.executable, SCRIPT, garbled], capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
