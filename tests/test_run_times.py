import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import run_times  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "run_times.py")


def make_run(top, relative, seconds, windows=0, log=True):
    folder = os.path.join(top, relative)
    os.makedirs(folder)
    deck = os.path.join(folder, "run.sp")
    open(deck, "w").close()
    os.utime(deck, (1000, 1000))
    if log:
        path = os.path.join(folder, "run.log")
        open(path, "w").close()
        os.utime(path, (1000 + seconds, 1000 + seconds))
    if windows:
        with open(os.path.join(folder, "samples.txt"), "w") as samples:
            samples.write("high 1\n" + "".join(f"window {index} 0 0 0 0 0 0 0 1\nmargin {index} 1 0.1\n"
                                               for index in range(windows)))


class TimesTest(unittest.TestCase):
    def test_known_sums_by_bench(self):
        with tempfile.TemporaryDirectory() as top:
            make_run(top, "taycap/spec/table/tt", 480, windows=4)
            make_run(top, "taycap/spec/pair/tt", 200, windows=2)
            make_run(top, "taycap/spec/pair/slow", 260, windows=2)
            make_run(top, "core/spec/model/tt/share3", 90)
            make_run(top, "core/spec/model/tt/scan0", 330, windows=3)
            benches = run_times.collect(top)
            self.assertEqual(benches["taycap", "table"], (1, 4, 480))
            self.assertEqual(benches["taycap", "pair"], (2, 4, 460))
            self.assertEqual(benches["core", "model"], (2, 3, 420))
            lines, total = run_times.table(benches, 100.0)
            self.assertEqual(total, 1360)
            self.assertIn("| taycap | pair | 2 | 4 | 7.7 | 115 | 1.15 |", lines)
            self.assertIn("| core | model | 2 | 3 | 7.0 | 140 | 1.40 |", lines)

    def test_faults_counted_apart(self):
        with tempfile.TemporaryDirectory() as top:
            make_run(top, "taycap/faults/code_bus_reversed/spec/sampler/tt_code_1", 40)
            make_run(top, "taycap/spec/sampler/tt_code_1", 30)
            benches = run_times.collect(top)
            self.assertEqual(benches["taycap", "faults"], (1, 0, 40))
            self.assertEqual(benches["taycap", "sampler"], (1, 0, 30))


class BadInputTest(unittest.TestCase):
    def test_run_without_log(self):
        with tempfile.TemporaryDirectory() as top:
            make_run(top, "taycap/spec/table/tt", 480, log=False)
            with self.assertRaises(run_times.TimeError):
                run_times.collect(top)

    def test_no_runs(self):
        with tempfile.TemporaryDirectory() as top:
            with self.assertRaises(run_times.TimeError):
                run_times.collect(top)

    def test_log_older_than_deck(self):
        with tempfile.TemporaryDirectory() as top:
            make_run(top, "taycap/spec/table/tt", -5)
            with self.assertRaises(run_times.TimeError):
                run_times.collect(top)

    def test_command_fails_on_missing_folder_and_bad_reference(self):
        with tempfile.TemporaryDirectory() as top:
            missing = subprocess.run([sys.executable, SCRIPT, os.path.join(top, "none"), "--reference", "107"],
                                     capture_output=True, text=True)
            self.assertNotEqual(missing.returncode, 0)
            make_run(top, "taycap/spec/table/tt", 480, windows=4)
            zero = subprocess.run([sys.executable, SCRIPT, top, "--reference", "0"], capture_output=True, text=True)
            self.assertNotEqual(zero.returncode, 0)
            good = subprocess.run([sys.executable, SCRIPT, top, "--reference", "120"], capture_output=True, text=True)
            self.assertEqual(good.returncode, 0)
            self.assertIn("summed simulation time = 8.0 core-minutes, 8.3 on the reference machine", good.stdout)


if __name__ == "__main__":
    unittest.main()
