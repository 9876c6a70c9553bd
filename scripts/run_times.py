#!/usr/bin/env python3

import argparse
import os
import sys


class TimeError(Exception):
    pass


def run_folders(top):
    """Every folder under top in which ngspice was started on a run.sp."""
    for folder, _, files in os.walk(top):
        if "run.sp" in files:
            yield folder


def bench_of(top, folder):
    # CONFIG/spec/BENCH/RUN[/PART], or CONFIG/faults/... for the planted faults' copies
    parts = os.path.relpath(folder, top).split(os.sep)
    if "faults" in parts[:2]:
        return parts[0], "faults"
    if "spec" in parts and parts.index("spec") + 1 < len(parts) - 1:
        index = parts.index("spec")
        return (parts[index - 1] if index else "."), parts[index + 1]
    raise TimeError(f"{folder} is neither a bench's run nor a fault's")


def windows_of(folder):
    path = os.path.join(folder, "samples.txt")
    if not os.path.exists(path):
        return 0
    with open(path) as samples:
        return sum(1 for line in samples if line.split()[:1] == ["window"])


def seconds_of(folder):
    # The deck is written just before ngspice starts, and its log last changes when it ends.
    log = os.path.join(folder, "run.log")
    if not os.path.exists(log):
        raise TimeError(f"{folder} has a deck but no log")
    seconds = os.path.getmtime(log) - os.path.getmtime(os.path.join(folder, "run.sp"))
    if seconds < 0:
        raise TimeError(f"{folder}: the log is older than the deck")
    return seconds


def collect(top):
    benches = {}
    for folder in run_folders(top):
        key = bench_of(top, folder)
        runs, windows, seconds = benches.get(key, (0, 0, 0.0))
        benches[key] = (runs + 1, windows + windows_of(folder), seconds + seconds_of(folder))
    if not benches:
        raise TimeError(f"no ngspice run under {top}")
    return benches


def table(benches, reference):
    lines = ["| Configuration | Bench | Runs | Windows | Core-minutes | Seconds a window | Per reference window |",
             "|---|---|---|---|---|---|---|"]
    for (config, bench), (runs, windows, seconds) in sorted(benches.items()):
        per_window = f"{seconds / windows:.0f}" if windows else ""
        scaled = f"{seconds / windows / reference:.2f}" if windows else ""
        lines.append(f"| {config} | {bench} | {runs} | {windows} | {seconds / 60:.1f} | {per_window} | {scaled} |")
    total = sum(seconds for _, _, seconds in benches.values())
    lines.append(f"| all | | {sum(runs for runs, _, _ in benches.values())} | "
                 f"{sum(windows for _, windows, _ in benches.values())} | {total / 60:.1f} | | |")
    return lines, total


def main(argv):
    parser = argparse.ArgumentParser(description="Summed ngspice time of signoff runs, by bench.")
    parser.add_argument("top", help="signoff's output folder, such as build/signoff")
    parser.add_argument("--reference", type=float, required=True,
                        help="seconds of the reference window on this machine")
    arguments = parser.parse_args(argv[1:])
    if arguments.reference <= 0:
        sys.exit("run_times.py: the reference window must take some time")
    try:
        lines, total = table(collect(arguments.top), arguments.reference)
    except (OSError, TimeError) as error:
        sys.exit(f"run_times.py: {error}")
    print("\n".join(lines))
    print(f"summed simulation time = {total / 60:.1f} core-minutes, "
          f"{total / 60 * 125 / arguments.reference:.1f} on the reference machine")


if __name__ == "__main__":
    main(sys.argv)
