#!/usr/bin/env python3

import math
import os
import sys
import time

import windows
from model import build_deck, command_bench, run_deck
from samples import SampleError, print_figures

WINDOW_DECK = "benches/power_window.sp"
REPLAY_DECK = "benches/power_replay.sp"
LEVELS = "levels.txt"

# Recorded nets of the window run and the replay sources that stand for them
RECORDED = {"d": "v(d)", "clk": "v(clk)", "rst": "v(rst)"}
REPLAY_STOP = 37e-6  # the replay's tran stop

# Down-shifters and edges whose delays the replay measures
SHIFTERS = ("d", "clk", "rst")
EDGES = ("rise", "fall")

# A delay runs from AVDD/2 at the input to DVDD/2 at the output. The thick-oxide NMOS
# trips the output before a rising input reaches AVDD/2, so a rising delay can be negative.
# The inputs' edges are at least 500 ns apart, so a delay of that size belongs to another edge.
SHIFT_LIMIT_SECONDS = 500e-9

# Within 5 mV the 0.1 to 0.2 V kicks on a low d stay in the replay, and an edge of
# 0.66 V/ns moves by under 10 ps. It leaves about 1,400 corners a window. At 10 mV the
# replay stalled at tt at every step limit tried (doc/failures.md).
TOLERANCE_VOLTS = 0.005


# RECORDED LEVELS

def parse_levels(lines):
    """wrdata's table under its header (time, then one column a net): {net: (times, volts)}."""
    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise SampleError("the recorded levels are empty")
    header = [name.lower() for name in rows[0]]
    wanted = ["time"] + [RECORDED[net] for net in RECORDED]
    if header != wanted:
        raise SampleError(f"the recorded levels have columns {' '.join(rows[0])}, not {' '.join(wanted)}")
    times = []
    columns = {net: [] for net in RECORDED}
    for number, fields in enumerate(rows[1:], 2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(wanted) or not all(math.isfinite(value) for value in values):
            raise SampleError(f"line {number} of the recorded levels cannot be read: '{' '.join(fields)}'")
        if times and values[0] <= times[-1]:
            raise SampleError(f"line {number} of the recorded levels goes back in time")
        times.append(values[0])
        for net, volts in zip(RECORDED, values[1:]):
            columns[net].append(volts)
    if len(times) < 2 or times[0] != 0 or times[-1] < REPLAY_STOP:
        raise SampleError(f"the recorded levels must cover 0 to {REPLAY_STOP:g} s")
    return {net: (times, volts) for net, volts in columns.items()}


def thin(times, volts, tolerance):
    """Indices of the corners that keep a piecewise-linear waveform within tolerance (Douglas-Peucker, in volts)."""
    keep = {0, len(times) - 1}
    spans = [(0, len(times) - 1)]
    while spans:
        first, last = spans.pop()
        slope = (volts[last] - volts[first]) / (times[last] - times[first])
        worst, where = tolerance, None
        for index in range(first + 1, last):
            error = abs(volts[index] - volts[first] - slope * (times[index] - times[first]))
            if error > worst:
                worst, where = error, index
        if where is not None:
            keep.add(where)
            spans += [(first, where), (where, last)]
    return sorted(keep)


def pwl_source(net, times, volts, tolerance=TOLERANCE_VOLTS):
    lines = [f"v{net} {net}_src 0 pwl("]
    lines += [f"+ {times[index]:.12g} {volts[index]:.6g}" for index in thin(times, volts, tolerance)]
    return lines + ["+ )"]


def replay_deck(text, levels):
    sources = [line for net, (times, volts) in levels.items() for line in pwl_source(net, times, volts)]
    end = text.rstrip().rfind("\n.end")
    if end < 0:
        raise SampleError("the replay deck has no .end")
    return text[:end + 1] + "\n".join(sources) + "\n.end\n"


# FIGURES

def parse_replay(lines):
    """The replay's logic-high level, DVDD power, count bits at the window's read-out and down-shift delays."""
    high = power = window = None
    delays = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "high" and len(fields) == 2 and high is None:
                high = float(fields[1])
            elif fields[:2] == ["power", "dvdd"] and len(fields) == 3 and power is None:
                power = float(fields[2])
            elif fields[:2] == ["window", "0"] and len(fields) == windows.COUNT_BITS + 4 and window is None:
                window = [float(value) for value in fields[2:]]
            elif (fields[0] == "shift" and len(fields) == 4 and fields[1] in SHIFTERS and fields[2] in EDGES
                  and (fields[1], fields[2]) not in delays):
                delays[fields[1], fields[2]] = float(fields[3])
            else:
                raise ValueError
        except ValueError:
            raise SampleError(f"replay line {number}: cannot read '{line.strip()}'") from None
    if high is None or not high > 0:
        raise SampleError("the replay gave no logic-high level")
    if power is None or window is None:
        raise SampleError("the replay gave no " + ("DVDD power" if power is None else "count"))
    for shifter in SHIFTERS:
        for edge in EDGES:
            seconds = delays.get((shifter, edge))
            if seconds is None:
                raise SampleError(f"the replay gave no {edge} delay of the {shifter} down-shifter")
            if not abs(seconds) < SHIFT_LIMIT_SECONDS:
                raise SampleError(f"the {edge} delay of the {shifter} down-shifter, {seconds:g} s, "
                                  f"is not that of one edge")
    return high, power, window, delays


def supply_power(name, watts):
    if not (math.isfinite(watts) and watts > 0):
        raise SampleError(f"{name} power {watts:g} W is not a positive drawn power")
    return watts * 1e6


def figures(window_lines, replay_lines):
    high, runs, _, powers, sampled = windows.parse(window_lines)
    if len(runs) != 1:
        raise SampleError(f"the window run gave {len(runs)} windows, not 1")
    if "avdd" not in powers:
        raise SampleError("the window run gave no AVDD power")
    icarus = windows.registered_count(0, runs[0], high, sampled, "the window of the window run")

    replay_high, dvdd_watts, replay_window, delays = parse_replay(replay_lines)
    cells = windows.decode(replay_window, replay_high)
    if cells != icarus:
        raise SampleError(f"the standard-cell counter read count {cells[0]}, touch {int(cells[1])}, ready {int(cells[2])}, "
                          f"the Icarus counter count {icarus[0]}, touch {int(icarus[1])}, ready {int(icarus[2])}")

    avdd = supply_power("AVDD", powers["avdd"])
    dvdd = supply_power("DVDD", dvdd_watts)
    return {"avdd_uw": avdd, "dvdd_uw": dvdd, "total_uw": avdd + dvdd, "count_20pf": icarus[0],
            "clk_shift_ns": max(delays["clk", edge] for edge in EDGES) * 1e9,
            "shift_ns": max(delays.values()) * 1e9}


# RUNS

def main():
    root, folder, header, netlist = command_bench("power.py")

    try:
        started = time.monotonic()
        window_folder = os.path.join(folder, "window")
        window_lines = run_deck(("window", window_folder, build_deck(WINDOW_DECK, header, netlist, root, {}), "samples.txt"))
        with open(os.path.join(window_folder, LEVELS)) as recorded:
            levels = parse_levels(recorded)
        window_seconds = time.monotonic() - started

        started = time.monotonic()
        text = replay_deck(build_deck(REPLAY_DECK, header, netlist, root, {}), levels)
        replay_lines = run_deck(("replay", os.path.join(folder, "replay"), text, "replay.txt"))
        replay_seconds = time.monotonic() - started

        result = figures(window_lines, replay_lines)
    except (OSError, SampleError) as error:
        sys.exit(f"power.py: {error}")

    print(f"power.py: window run {window_seconds:.0f} s, replay run {replay_seconds:.0f} s of wall time", file=sys.stderr)
    print_figures(result)


if __name__ == "__main__":
    main()
