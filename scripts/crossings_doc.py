#!/usr/bin/env python3

import argparse
import datetime
import hashlib
import itertools
import json
import os
import re
import subprocess
import sys
import tomllib

LOG_LINES = 8
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# Figures shown beside a row's value
DETAILS = {"pair.separation": ("count_15pf", "count_21pf")}

INTRODUCTION = """\
The three sign-off corners pair slow transistors with a cold, low supply and wcs passives,
and fast transistors with a hot, high supply and bcs passives. The crossings below take the
specification's ranges (AVDD 3.0 to 3.6 V, DVDD 1.08 to 1.32 V, -40 to 85 C) apart where
those corners do not reach, and run each block's shortest bench once at each of them,
outside CI.

- The sampler bench runs the sampler, the phase generator and the comparator, at codes 0, 2 and 7.
- The excursion bench runs the same blocks over a reset cycle and the shares after it, at codes
  0, 2 and 7, and reads the lowest z and the highest preamplifier outputs.
- The offset bench runs the comparator with its down-shifter, once and without mismatch.
- The pair bench (15 and 21 pF windows at code 2) is the shortest bench that runs the selector,
  the phase generator and the down-shifters inside the channel.

Cs itself is not held at the crossings, because it follows the MIM corner. The bars are those
that the schematic configuration holds at its slow and fast corners. The offset bench searches
for the trip by successive approximation down to 1 mV, so its figure is the middle of the last
1 mV bracket, or the input at which the decision alternates.
Residuals near 1 uV (3.3e-5 % of 3.0 V) lie at ngspice's voltage tolerance (vntol)."""


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{what}: '{text}' is not finite")
    return value


def read_config(text):
    """Corners with the comment above each [[corner]] as its reason, and the [[spec]] rows."""
    try:
        settings = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"the configuration cannot be read: {error}") from None
    corners = settings.get("corner", [])
    rows = settings.get("spec", [])
    if not corners:
        raise ReportError("the configuration has no [[corner]]")
    if not rows:
        raise ReportError("the configuration has no [[spec]] row")

    reasons, comment = [], []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("#"):
            comment.append(stripped.lstrip("#").strip())
        else:
            if stripped == "[[corner]]":
                reasons.append(" ".join(comment))
            comment = []
    for corner, reason in zip(corners, reasons):
        if not reason:
            raise ReportError(f"corner {corner.get('name')} has no comment that gives its reason")
        corner["reason"] = reason
    # A deck bench with no post script prints its figures into its own run.log
    plain_decks = {bench.get("name") for bench in settings.get("bench", []) if "deck" in bench and "post" not in bench}
    for row in rows:
        if "." not in row.get("figure", ""):
            raise ReportError(f"row {row.get('name')} has no figure BENCH.NAME")
        row["log"] = "run.log" if row["figure"].split(".")[0] in plain_decks else "post.log"
    return corners, rows


def run_folder(corner, at):
    # The folder name that signoff gives a run: the corner, then each condition sorted by name
    words = [corner] + [f"{name.lower()}={value}" for name, value in at]
    return re.sub(r"[^\w.+-]", "_", " ".join(words))


def conditions(row):
    at = sorted((name.lower(), value if isinstance(value, list) else [value]) for name, value in row.get("at", {}).items())
    names = [name for name, _ in at]
    return [list(zip(names, values)) for values in itertools.product(*(values for _, values in at))]


def tail(path, count=LOG_LINES):
    try:
        with open(path, errors="replace") as stream:
            lines = [line.rstrip() for line in stream if line.strip()]
    except OSError:
        return [f"({os.path.basename(path)} is missing)"]
    return lines[-count:] or [f"({os.path.basename(path)} is empty)"]


def read_figures(path):
    """Figures printed by a bench's post script (or by a plain deck), or None when it printed none."""
    try:
        with open(path, errors="replace") as stream:
            lines = stream.read().splitlines()
    except OSError:
        return None
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match:
            figures[match[1].lower()] = number(match[2], f"{path}: {match[1]}")
    return figures or None


def margin(row, value):
    bars = []
    if "min" in row:
        bars.append(value - row["min"])
    if "max" in row:
        bars.append(row["max"] - value)
    return min(bars) if bars else -abs(value)


def judge(row, value):
    if "min" not in row and "max" not in row:
        return "recorded"
    return "met" if margin(row, value) >= 0 else "missed"


def gather(folder, corners, rows):
    """For each row and corner: its worst value and status, or void with the runs that gave nothing."""
    table = {}
    for row in rows:
        bench, quantity = row["figure"].rsplit(".", 1)
        quantity = quantity.lower()
        for corner in corners:
            values, void, details = [], [], {}
            for at in conditions(row):
                run = os.path.join(folder, "spec", bench, run_folder(corner["name"], at))
                figures = read_figures(os.path.join(run, row["log"]))
                if figures is None or quantity not in figures:
                    void.append({"run": run, "run_log": tail(os.path.join(run, "run.log")),
                                 "post_log": tail(os.path.join(run, "post.log"))})
                    continue
                values.append((figures[quantity], at))
                details[tuple(at)] = figures
            cell = {"void": void}
            if values and not void:
                value, at = min(values, key=lambda pair: margin(row, pair[0]))
                extra = DETAILS.get(row["figure"], ())
                cell.update(value=value, at=at, status=judge(row, value),
                            details=[details[tuple(at)][name] for name in extra if name in details[tuple(at)]])
            else:
                cell["status"] = "void"
            table[row["name"], corner["name"]] = cell
    return table


def spec_check(report):
    try:
        return report["checks"]["spec"]
    except (KeyError, TypeError):
        raise ReportError("the report has no spec check") from None


def agree(report, rows, corners, table):
    """The report's verdict on each binding row must follow from the runs read here."""
    items = {item["name"]: item["status"] for item in spec_check(report).get("items", [])}
    for row in rows:
        if row.get("stretch"):
            continue
        if row["name"] not in items:
            raise ReportError(f"the report has no item for row {row['name']}")
        clean = all(table[row["name"], corner["name"]]["status"] == "met" for corner in corners)
        if clean != (items[row["name"]] == "pass"):
            raise ReportError(f"row {row['name']} is {items[row['name']]} in the report, but its runs read "
                              + ("all met" if clean else "not all met"))


def bar(row):
    unit = f" {row.get('unit', '')}".rstrip()
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    if "max" in row:
        return f"<= {row['max']:g}{unit}"
    return "recorded"


def passives(corner):
    chosen = {corner.get(part, "typical") for part in ("res", "cap", "hbt")}
    return chosen.pop() if len(chosen) == 1 else ", ".join(f"{part} {corner.get(part, 'typical')}" for part in ("res", "cap", "hbt"))


def show(cell):
    if cell["status"] == "void":
        return "void"
    text = f"{cell['value']:.3g}"
    if cell["details"]:
        text += " (" + ", ".join(f"{value:g}" for value in cell["details"]) + ")"
    return text + (" missed" if cell["status"] == "missed" else "")


def render(corners, rows, table, record):
    lines = ["# Crossings of the specification's ranges", "", INTRODUCTION, "", "## Crossings", "",
             "| Crossing | Process | AVDD (V) | DVDD (V) | Temperature (C) | Passives | Reason |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} | {corner.get('params', {}).get('dvdd', 0):.2f} "
                     f"| {corner['temp']:g} | {passives(corner)} | {corner['reason']} |")

    lines += ["", "## Rows", "", "| Row | Figure | Bar | What it holds |", "|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['name']} | {row['figure']} | {bar(row)} | {row.get('about', '')} |")

    lines += ["", "## Results", "",
              "Each entry is the worst value over the codes of the run. The pair's counts of the 15 and 21 pF windows "
              "follow its separation. A void entry is a run that gave no figure.", "",
              "| Crossing | " + " | ".join(f"{row['name']} ({row.get('unit', '')})" for row in rows) + " |",
              "|---" * (len(rows) + 1) + "|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | " + " | ".join(show(table[row['name'], corner['name']]) for row in rows) + " |")

    missed = [(row, corner, table[row["name"], corner["name"]]) for row in rows for corner in corners
              if table[row["name"], corner["name"]]["status"] == "missed"]
    void = [(row, corner, table[row["name"], corner["name"]]) for row in rows for corner in corners
            if table[row["name"], corner["name"]]["status"] == "void"]
    lines += ["", "## Missed rows", ""]
    if missed:
        lines += [f"- {row['name']} at {corner['name']}: {cell['value']:.4g} {row.get('unit', '')} against {bar(row)}"
                  + (f" ({', '.join(f'{name} {value}' for name, value in cell['at'])})" if cell["at"] else "")
                  for row, corner, cell in missed]
    elif void:
        lines.append("Every run that gave its figures met its bars.")
    else:
        lines.append("Every row met its bar at every crossing.")
    lines += ["", "## Stalled or void runs", ""]
    if void:
        runs = {}
        for row, corner, cell in void:
            for run in cell["void"]:
                runs[run["run"]] = run
        for run in runs.values():
            lines += [f"{os.path.relpath(run['run'], record['root'])} gave no figures. The last lines of its logs:", "", "```",
                      *run["run_log"], "---", *run["post_log"], "```", ""]
    else:
        lines.append("Every run gave its figures.")

    lines += ["", "## Run", "",
              f"- Command: `{record['command']}`",
              f"- Finished: {record['finished']}",
              f"- Commit: {record['commit']}",
              f"- Verdict: {record['verdict']}",
              f"- Wall time of a run, three at a time: {record['times']}",
              *(f"- signoff's note on {note}" for note in record["bench_notes"]), "",
              *(f"{note}\n" for note in record["notes"]),
              "This file is written by scripts/crossings_doc.py from the run's report and run folders.", ""]
    return "\n".join(lines)


def run_times(folder):
    minutes = {}
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise ReportError(f"there is no run folder {spec}")
    for bench in sorted(name for name in os.listdir(spec) if os.path.isdir(os.path.join(spec, name))):
        for run in os.listdir(os.path.join(spec, bench)):
            path = os.path.join(spec, bench, run)
            try:
                spent = os.path.getmtime(os.path.join(path, "run.log")) - os.path.getmtime(os.path.join(path, "run.sp"))
            except OSError:
                continue
            minutes.setdefault(bench, []).append(spent / 60)
    if not minutes:
        raise ReportError("the run folders hold no finished run")
    return ", ".join(f"{bench} {min(spent):.1f} to {max(spent):.1f} min ({len(spent)} runs)" for bench, spent in minutes.items())


def commit_of(report, root, revision):
    """The revision, with the names of the run's inputs that differ from it."""
    def git(*words):
        return subprocess.run(["git", "-C", root, *words], capture_output=True, check=True).stdout

    try:
        head = git("rev-parse", "--short", revision).decode().strip()
        tracked = set(git("ls-tree", "-r", "--name-only", revision).decode().splitlines())
        changed = [path for path, digest in report.get("inputs", {}).items()
                   if os.path.normpath(path) in tracked
                   and hashlib.sha256(git("show", f"{revision}:{os.path.normpath(path)}")).hexdigest() != digest]
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"git cannot name the commit: {error}") from None
    return head + (f" with local changes to {', '.join(sorted(changed))}" if changed else "")


def main(argv):
    parser = argparse.ArgumentParser(prog="crossings_doc.py")
    parser.add_argument("report", help="build/signoff/crossings/report.json")
    parser.add_argument("output", help="doc/crossings.md")
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--command", default="make crossings")
    parser.add_argument("--commit", default="HEAD", help="the revision that the run was made from")
    parser.add_argument("--note", action="append", default=[], help="a sentence for the run's section")
    args = parser.parse_args(argv[1:])
    root = os.getcwd()
    folder = os.path.dirname(os.path.abspath(args.report))
    try:
        try:
            with open(args.report) as stream:
                report = json.load(stream)
            with open(args.config) as stream:
                corners, rows = read_config(stream.read())
        except OSError as error:
            raise ReportError(str(error)) from None
        except json.JSONDecodeError as error:
            raise ReportError(f"{args.report} cannot be read: {error}") from None
        table = gather(folder, corners, rows)
        agree(report, rows, corners, table)
        finished = datetime.datetime.fromtimestamp(os.path.getmtime(args.report), datetime.timezone.utc)
        record = {"root": root, "command": args.command, "finished": finished.strftime("%Y-%m-%d %H:%M UTC"),
                  "commit": commit_of(report, root, args.commit), "notes": args.note,
                  "bench_notes": [note for note in spec_check(report).get("notes", []) if note.startswith("bench ")], "verdict": report.get("verdict", "none given"),
                  "times": run_times(folder)}
        text = render(corners, rows, table, record)
    except ReportError as error:
        sys.exit(f"crossings_doc.py: {error}")
    with open(args.output, "w") as stream:
        stream.write(text)
    if any(cell["status"] in ("missed", "void") for cell in table.values()):
        print("crossings_doc.py: a row is missed or a run gave no figures at a crossing", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv)
