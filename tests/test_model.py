import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SOURCES = ["model/channel_model.sv", "model/readout_model.sv", "model/model_table.sv",
           "rtl/window_counter.sv"]
PANELS_PF = range(10, 51)
CODES = range(8)


def nominal():
    params = {"offset": 0.0, "avdd": 3.3}
    for code in CODES:
        params[f"cs{code}"] = 0.25e-12 * (1 + code)
        params[f"cpy{code}"] = 50e-15
        params[f"cpx{code}"] = 200e-15
    return params


def recurrence(params, code, cp_pf):
    """Count and least margin of one window, straight from the z-domain recurrence."""
    cs, cpy, cpx = params[f"cs{code}"], params[f"cpy{code}"], params[f"cpx{code}"]
    avdd, cp = params["avdd"], cp_pf * 1e-12
    trip = avdd / 2 + params["offset"]
    total = cs + cpy + cp + cpx
    vx, ones, margin = 0.0, 0, float("inf")
    for _ in range(32):
        margin = min(margin, abs(vx - trip))
        decision = 1 if vx > trip else 0
        ones += decision
        vx = (cs + cpy) / total * avdd - cs / total * decision * avdd + (cp + cpx) / total * vx
    return ones, margin


def plusargs(params):
    return [f"+{name}={value!r}" for name, value in params.items()]


class ModelTableTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} is not installed")
        cls.folder = tempfile.TemporaryDirectory()
        cls.image = os.path.join(cls.folder.name, "model_table.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.image] + SOURCES, cwd=ROOT, check=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_table(self, arguments):
        return subprocess.run(["vvp", "-n", self.image] + arguments, capture_output=True, text=True,
                              timeout=120)

    def table(self, params):
        result = self.run_table(plusargs(params))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        counts, margins = {}, {}
        for line in result.stdout.splitlines():
            if re.match(r"\S+: \$finish called", line):
                continue
            kind, code, cp_pf, value = line.split()
            if kind == "count":
                counts[int(code), int(cp_pf)] = int(value)
            elif kind == "margin":
                margins[int(code), int(cp_pf)] = float(value)
            else:
                self.fail(f"unexpected line: {line}")
        grid = {(code, cp_pf) for code in CODES for cp_pf in PANELS_PF}
        self.assertEqual(set(counts), grid)
        self.assertEqual(set(margins), grid)
        return counts, margins

    def assert_matches_recurrence(self, params, counts, margins):
        for (code, cp_pf), count in counts.items():
            want_count, want_margin = recurrence(params, code, cp_pf)
            self.assertEqual(count, want_count, f"code {code}, {cp_pf} pF")
            self.assertAlmostEqual(margins[code, cp_pf], want_margin, delta=2e-6)

    def test_known_counts(self):
        counts, margins = self.table(nominal())
        known = {10: 12, 15: 10, 20: 7, 21: 7, 30: 3, 50: 0}
        self.assertEqual({cp_pf: counts[2, cp_pf] for cp_pf in known}, known)
        self.assert_matches_recurrence(nominal(), counts, margins)

    def test_doubled_cs(self):
        params = nominal()
        params["cs2"] = 1.5e-12
        counts, margins = self.table(params)
        self.assert_matches_recurrence(params, counts, margins)
        self.assertNotEqual([counts[2, cp_pf] for cp_pf in (10, 20, 30, 50)], [12, 7, 3, 0])

    def test_codes_take_their_own_parameters(self):
        params = nominal()
        for code in CODES:
            params[f"cpy{code}"] = (20 + 15 * code) * 1e-15
            params[f"cpx{code}"] = (400 - 40 * code) * 1e-15
        counts, margins = self.table(params)
        self.assert_matches_recurrence(params, counts, margins)

    def test_offset_sign(self):
        base, _ = self.table(nominal())
        for offset, sign in ((0.15, -1), (-0.15, 1)):
            params = nominal()
            params["offset"] = offset
            counts, margins = self.table(params)
            self.assert_matches_recurrence(params, counts, margins)
            shifts = [sign * (counts[key] - base[key]) for key in base]
            self.assertGreaterEqual(min(shifts), 0, f"offset {offset}")
            self.assertGreater(max(shifts), 0, f"offset {offset}")

    def test_missing_plusarg_fails(self):
        for name in ("offset", "avdd", "cs0", "cpx5", "cpy7"):
            params = nominal()
            del params[name]
            result = self.run_table(plusargs(params))
            self.assertNotEqual(result.returncode, 0, name)
            self.assertNotIn("count ", result.stdout, name)

    def test_garbled_plusarg_fails(self):
        for name, value in (("avdd", "3.3V"), ("cs2", "abc"), ("offset", "")):
            arguments = [a for a in plusargs(nominal()) if not a.startswith(f"+{name}=")]
            result = self.run_table(arguments + [f"+{name}={value}"])
            self.assertNotEqual(result.returncode, 0, name)
            self.assertNotIn("count ", result.stdout, name)


if __name__ == "__main__":
    unittest.main()
