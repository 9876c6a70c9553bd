import json
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings_doc  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "crossings_doc.py")

CONFIG = """\
name = "crossings"

# Cold and slow
[[corner]]
name = "cold"
process = "ss"
vdd = 3.0
temp = -40
params = {dvdd = 1.08}

# Hot and fast, wcs passives
[[corner]]
name = "hot"
process = "ff"
vdd = 3.6
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {dvdd = 1.32}

[[spec]]
name = "residual"
figure = "sampler.residual_pct"
max = 0.1
at = {code = [0, 7]}
unit = "%"

[[spec]]
name = "top_plates"
figure = "sampler.top_plate_min_mv"
min = -300
at = {code = [0, 7]}
unit = "mV"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
stretch = true
unit = "mV"

[[spec]]
name = "separation"
figure = "pair.separation"
min = 2
unit = "counts"
"""


class Project:
    """A run folder with one post.log a run, and its report."""

    def __init__(self, folder):
        self.folder = folder

    def run(self, bench, name, figures=None, log="Total analysis time"):
        path = os.path.join(self.folder, "spec", bench, name)
        os.makedirs(path, exist_ok=True)
        with open(os.path.join(path, "run.sp"), "w") as stream:
            stream.write("title\n")
        with open(os.path.join(path, "run.log"), "w") as stream:
            stream.write(log + "\n")
        if figures is None:
            if os.path.exists(os.path.join(path, "post.log")):
                os.remove(os.path.join(path, "post.log"))
        else:
            with open(os.path.join(path, "post.log"), "w") as stream:
                stream.writelines(f"{key} = {value}\n" for key, value in figures.items())

    def report(self, statuses):
        with open(os.path.join(self.folder, "spec", "table.md"), "w") as stream:
            stream.write("| Row |\n")
        items = [{"name": name, "status": status, "text": ""} for name, status in statuses.items()]
        with open(os.path.join(self.folder, "report.json"), "w") as stream:
            json.dump({"verdict": "FAIL", "checks": {"spec": {"items": items}}, "inputs": {}}, stream)


def clean(project, residual=(0.001, 0.002), plates=(-100, -150)):
    for corner in ("cold", "hot"):
        for code, value, plate in zip((0, 7), residual, plates):
            project.run("sampler", f"{corner}_code_{code}", {"residual_pct": value, "top_plate_min_mv": plate})
        project.run("offset", corner, {"offset_mv": -1.5 if corner == "cold" else 2.5})
        project.run("pair", corner, {"count_15pf": 9, "count_21pf": 7, "separation": 2})


def gather(folder):
    corners, rows = crossings_doc.read_config(CONFIG)
    return corners, rows, crossings_doc.gather(folder, corners, rows)


class ConfigTest(unittest.TestCase):
    def test_reasons_come_from_the_comment_above_each_corner(self):
        corners, rows = crossings_doc.read_config(CONFIG)
        self.assertEqual([corner["reason"] for corner in corners], ["Cold and slow", "Hot and fast, wcs passives"])
        self.assertEqual(crossings_doc.passives(corners[0]), "typical")
        self.assertEqual(crossings_doc.passives(corners[1]), "wcs")

    def test_run_folders_follow_signoff(self):
        self.assertEqual(crossings_doc.run_folder("cold", [("code", 7)]), "cold_code_7")
        self.assertEqual(crossings_doc.run_folder("hot", [("ripple_hz", 30000.0)]), "hot_ripple_hz_30000.0")
        self.assertEqual(crossings_doc.run_folder("hot", []), "hot")

    def test_corner_without_reason_fails(self):
        with self.assertRaises(crossings_doc.ReportError):
            crossings_doc.read_config(CONFIG.replace("# Cold and slow\n", ""))

    def test_garbled_config_fails(self):
        with self.assertRaises(crossings_doc.ReportError):
            crossings_doc.read_config(CONFIG.replace("vdd = 3.0", "vdd = "))


class WorstTest(unittest.TestCase):
    def test_all_met(self):
        with tempfile.TemporaryDirectory() as folder:
            clean(Project(folder))
            _, _, table = gather(folder)
        self.assertEqual(table["residual", "cold"]["status"], "met")
        self.assertAlmostEqual(table["residual", "cold"]["value"], 0.002)
        self.assertAlmostEqual(table["top_plates", "hot"]["value"], -150)
        self.assertEqual(table["offset", "hot"]["status"], "recorded")
        self.assertEqual(table["separation", "cold"]["details"], [9, 7])

    def test_largest_residual_in_both_orders(self):
        for residual in ((0.02, 0.15), (0.15, 0.02)):
            with tempfile.TemporaryDirectory() as folder:
                clean(Project(folder), residual=residual)
                _, _, table = gather(folder)
            self.assertEqual(table["residual", "hot"]["status"], "missed")
            self.assertAlmostEqual(table["residual", "hot"]["value"], 0.15)

    def test_lowest_top_plate_in_both_orders(self):
        for plates in ((-350, -100), (-100, -350)):
            with tempfile.TemporaryDirectory() as folder:
                clean(Project(folder), plates=plates)
                _, _, table = gather(folder)
            self.assertEqual(table["top_plates", "cold"]["status"], "missed")
            self.assertAlmostEqual(table["top_plates", "cold"]["value"], -350)

    def test_bars_hold_at_their_edge(self):
        row = {"min": 2}
        self.assertEqual(crossings_doc.judge(row, 2), "met")
        self.assertEqual(crossings_doc.judge(row, 1), "missed")
        self.assertEqual(crossings_doc.judge({"max": 0.1}, 0.2), "missed")
        self.assertEqual(crossings_doc.judge({"min": -300}, 300), "met")


class VoidTest(unittest.TestCase):
    def test_stalled_run_is_void_with_its_log(self):
        with tempfile.TemporaryDirectory() as folder:
            project = Project(folder)
            clean(project)
            project.run("pair", "hot", None, log="doAnalyses: TRAN:  Timestep too small")
            _, _, table = gather(folder)
        cell = table["separation", "hot"]
        self.assertEqual(cell["status"], "void")
        self.assertIn("doAnalyses: TRAN:  Timestep too small", cell["void"][0]["run_log"])
        self.assertEqual(table["separation", "cold"]["status"], "met")

    def test_missing_run_is_void(self):
        with tempfile.TemporaryDirectory() as folder:
            clean(Project(folder))
            os.remove(os.path.join(folder, "spec", "sampler", "cold_code_7", "post.log"))
            _, _, table = gather(folder)
        self.assertEqual(table["residual", "cold"]["status"], "void")

    def test_garbled_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            project = Project(folder)
            clean(project)
            project.run("offset", "cold", {"offset_mv": "nan"})
            with self.assertRaises(crossings_doc.ReportError):
                gather(folder)


class AgreementTest(unittest.TestCase):
    def test_report_must_follow_the_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            project = Project(folder)
            clean(project, residual=(0.001, 0.3))
            corners, rows, table = gather(folder)
            project.report({"residual": "fail", "top_plates": "pass", "separation": "pass"})
            with open(os.path.join(folder, "report.json")) as stream:
                report = json.load(stream)
            crossings_doc.agree(report, rows, corners, table)
            report["checks"]["spec"]["items"][0]["status"] = "pass"
            with self.assertRaises(crossings_doc.ReportError):
                crossings_doc.agree(report, rows, corners, table)

    def test_report_without_spec_fails(self):
        with self.assertRaises(crossings_doc.ReportError):
            crossings_doc.agree({"checks": {}}, [], [], {})


class CommandTest(unittest.TestCase):
    def command(self, folder, report):
        config = os.path.join(folder, "taycap.toml")
        with open(config, "w") as stream:
            stream.write(CONFIG)
        return subprocess.run([sys.executable, SCRIPT, report, os.path.join(folder, "out.md"), "--config", config],
                              capture_output=True, text=True, cwd=os.path.join(os.path.dirname(__file__), ".."))

    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.command(folder, os.path.join(folder, "report.json"))
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse(os.path.exists(os.path.join(folder, "out.md")))

    def test_garbled_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "report.json"), "w") as stream:
                stream.write("{\"checks\": ")
            self.assertNotEqual(self.command(folder, os.path.join(folder, "report.json")).returncode, 0)

    def test_writes_the_missed_row(self):
        with tempfile.TemporaryDirectory() as folder:
            project = Project(folder)
            clean(project, residual=(0.001, 0.3))
            project.report({"residual": "fail", "top_plates": "pass", "separation": "pass"})
            done = self.command(folder, os.path.join(folder, "report.json"))
            self.assertEqual(done.returncode, 0, done.stderr)
            with open(os.path.join(folder, "out.md")) as stream:
                text = stream.read()
        self.assertIn("| cold | 0.3 missed | -150 | -1.5 | 2 (9, 7) |", text)
        self.assertIn("| hot | ff | 3.60 | 1.32 | 85 | wcs | Hot and fast, wcs passives |", text)
        self.assertIn("- residual at cold: 0.3 % against <= 0.1 % (code 7)", text)


if __name__ == "__main__":
    unittest.main()


DECK_CONFIG = CONFIG + """
[[bench]]
name = "excursion"
deck = "benches/excursion.sp"

[[bench]]
name = "sampler"
deck = "benches/sampler.sp"
post = "python3 benches/sampler_fit.py"

[[spec]]
name = "z_undershoot"
figure = "excursion.z_least_mv"
min = -300
at = {code = [0, 7]}
unit = "mV"
"""

DECK_LOG = """\
z_least             =  -5.096200e-02 at=  3.510000e-06
z_least_mv = {z}
Total analysis time (seconds) = 31.2
"""


class PlainDeckTest(unittest.TestCase):
    """A deck without a post script is read from its run.log, the others from post.log."""

    def deck_runs(self, folder, lows):
        project = Project(folder)
        clean(project)
        for corner in ("cold", "hot"):
            for code, low in zip((0, 7), lows):
                project.run("excursion", f"{corner}_code_{code}", log=DECK_LOG.format(z=low))
        corners, rows = crossings_doc.read_config(DECK_CONFIG)
        return crossings_doc.gather(folder, corners, rows)

    def test_logs_follow_the_bench(self):
        _, rows = crossings_doc.read_config(DECK_CONFIG)
        logs = {row["name"]: row["log"] for row in rows}
        self.assertEqual(logs["z_undershoot"], "run.log")
        self.assertEqual(logs["residual"], "post.log")

    def test_lowest_z_in_both_orders(self):
        for lows in ((-350, -60), (-60, -350)):
            with tempfile.TemporaryDirectory() as folder:
                table = self.deck_runs(folder, lows)
            self.assertEqual(table["z_undershoot", "hot"]["status"], "missed")
            self.assertAlmostEqual(table["z_undershoot", "hot"]["value"], -350)

    def test_met_deck(self):
        with tempfile.TemporaryDirectory() as folder:
            table = self.deck_runs(folder, (-51, -110))
        self.assertEqual(table["z_undershoot", "cold"]["status"], "met")
        self.assertAlmostEqual(table["z_undershoot", "cold"]["value"], -110)

    def test_deck_without_its_figure_is_void(self):
        with tempfile.TemporaryDirectory() as folder:
            self.deck_runs(folder, (-51, -110))
            Project(folder).run("excursion", "cold_code_7", log="doAnalyses: TRAN:  Timestep too small")
            corners, rows = crossings_doc.read_config(DECK_CONFIG)
            table = crossings_doc.gather(folder, corners, rows)
        self.assertEqual(table["z_undershoot", "cold"]["status"], "void")

    def test_garbled_deck_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(crossings_doc.ReportError):
                self.deck_runs(folder, ("-5x1", -110))
