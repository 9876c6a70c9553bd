import difflib
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "lvs_source.py")
DRAWN = {
    "sampler": ["spice/sampler.sp", "spice/csbank.sp", "spice/tgate.sp"],
    "comparator": ["spice/comparator.sp"],
}


def build(*schematics):
    folder = tempfile.mkdtemp()
    output = os.path.join(folder, "source.sp")
    result = subprocess.run([sys.executable, SCRIPT, output, *schematics],
                            capture_output=True, text=True)
    text = None
    if result.returncode == 0:
        with open(output) as source:
            text = source.read()
    return result, text


class LvsSourceTest(unittest.TestCase):
    def test_known_case(self):
        result, text = build(os.path.join(ROOT, "tests", "cases", "wire_loads.sp"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(text.splitlines(), [
            ".subckt pair a b avdd avss",
            "xn a b avss avss sg13_hv_nmos w=1u l=0.45u",
            "xp a b avdd avdd sg13_hv_pmos w=1u l=0.4u",
            ".ends pair",
        ])

    def test_drawn_blocks_differ_by_wire_loads_alone(self):
        for block, files in DRAWN.items():
            with self.subTest(block=block):
                paths = [os.path.join(ROOT, path) for path in files]
                result, text = build(*paths)
                self.assertEqual(result.returncode, 0, result.stderr)
                schematic = []
                for path in paths:
                    with open(path) as handle:
                        schematic.extend(handle.read().splitlines())
                difference = [line for line in difflib.ndiff(schematic, text.splitlines())
                              if line[:1] in "+-"]
                self.assertTrue(difference, "no wire load was removed")
                for line in difference:
                    self.assertTrue(line.startswith("- "), f"added: {line}")
                    self.assertRegex(line, r"^- x\S+ \S+ \S+ cparasitic c=")

    def test_missing_file_fails(self):
        result, _ = build("/nonexistent/sampler.sp")
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_file_fails(self):
        folder = tempfile.mkdtemp()
        garbled = os.path.join(folder, "garbled.sp")
        with open(garbled, "wb") as handle:
            handle.write(bytes(range(256)).replace(b"\n", b""))
        result, _ = build(garbled)
        self.assertNotEqual(result.returncode, 0)

    def test_unreadable_wire_load_fails(self):
        folder = tempfile.mkdtemp()
        odd = os.path.join(folder, "odd.sp")
        with open(odd, "w") as handle:
            handle.write(".subckt odd a avss\nxw a cparasitic c=2f\n.ends odd\n")
        result, _ = build(odd)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
