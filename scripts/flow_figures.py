#!/usr/bin/env python3

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as report:
            return report.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


# DETAILED ROUTING
# The router's own count in its log must match the markers in its report.
def route_markers(report_text, log_text):
    markers = 0
    for line in report_text.splitlines():
        if not line.strip():
            continue
        if not line[0].isspace():
            raise ReportError(f"unexpected line in the routing DRC report: {line!r}")
        if line.strip().startswith("violation type:"):
            markers += 1
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log_text)
    if not counts:
        raise ReportError("the routing log has no violation count")
    if int(counts[-1]) != markers:
        raise ReportError(f"the routing log counts {counts[-1]} violations, its report {markers}")
    return markers


def antenna_nets(log_text):
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log_text)
    if not counts:
        raise ReportError("the routing log has no antenna check")
    return int(counts[-1])


# KLAYOUT DRC
# Global density and coverage rules are left to the chip, whose fill meets them. They are
# counted apart.
DENSITY = re.compile(r"density|coverage ratio", re.IGNORECASE)


def layout_markers(lyrdb_text):
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise ReportError(f"the KLayout report is not XML: {error}")
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ReportError("the KLayout report has no categories or items")
    density_rules = set()
    rules = set()
    for category in root.find("categories").iter("category"):
        name = category.findtext("name")
        rules.add(name)
        if DENSITY.search(category.findtext("description") or ""):
            density_rules.add(name)
    counted = 0
    density = 0
    for item in root.find("items").findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in rules:
            raise ReportError(f"a KLayout marker has an unknown rule {name!r}")
        if name in density_rules:
            density += 1
        else:
            counted += 1
    return counted, density


# STATIC TIMING
STA_KEYS = ("setup_slack_ns", "hold_slack_ns", "max_slew_violations",
            "max_capacitance_violations", "max_fanout_violations")


def corner_timing(sta_text):
    values = {}
    for line in sta_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ReportError(f"unexpected line in a timing report: {line!r}")
        values[fields[0]] = fields[1]
    missing = [key for key in ("corner",) + STA_KEYS if key not in values]
    if missing:
        raise ReportError(f"a timing report lacks {', '.join(missing)}")
    timing = {"corner": values["corner"]}
    for key in STA_KEYS:
        try:
            value = float(values[key]) if key.endswith("_ns") else int(values[key])
        except ValueError:
            raise ReportError(f"{key} of corner {values['corner']} is {values[key]!r}")
        # OpenSTA gives 1e30 when nothing is constrained
        if key.endswith("_ns") and not (math.isfinite(value) and abs(value) < 1e6):
            raise ReportError(f"{key} of corner {values['corner']} is unconstrained")
        timing[key] = value
    return timing


def figures(drt_report, route_log, antenna_report, klayout, sta_reports):
    if len(sta_reports) < 2:
        raise ReportError("timing needs the slow and the fast corner")
    log_text = read(route_log)
    read(antenna_report)
    corners = [corner_timing(read(path)) for path in sta_reports]
    names = [corner["corner"] for corner in corners]
    if len(set(names)) != len(names):
        raise ReportError(f"corners repeat: {' '.join(names)}")
    counted, density = layout_markers(read(klayout))
    violations = (route_markers(read(drt_report), log_text) + antenna_nets(log_text) + counted
                  + sum(corner[key] for corner in corners for key in STA_KEYS[2:]))
    return {
        "setup_slack_ns": min(corner["setup_slack_ns"] for corner in corners),
        "hold_slack_ns": min(corner["hold_slack_ns"] for corner in corners),
        "violations": violations,
        "density_markers": density,
    }


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--drt-report", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--antenna-report", required=True)
    parser.add_argument("--klayout", required=True)
    parser.add_argument("--sta", action="append", required=True)
    options = parser.parse_args(argv)
    try:
        result = figures(options.drt_report, options.route_log, options.antenna_report,
                         options.klayout, options.sta)
    except ReportError as error:
        sys.exit(f"flow_figures.py: {error}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    print(f"flow_figures.py: {result['density_markers']} density markers left to the chip's fill",
          file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv[1:])
