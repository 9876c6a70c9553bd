#!/usr/bin/env python3

import math
import os
import sys
import time

import windows
from model import build_deck, command_bench, run_deck
from samples import SampleError

WINDOW_DECK = "benches/power_window.sp"
REPLAY_DECK = "benches/power_replay.sp"
LEVELS = "levels.txt"

# Recorded nets of the window run and the replay sources that stand for them
RECORDED = {"d": "v(xchan.d)", "clk": "v(clk)", "rst": "v(rst)"}
REPLAY_STOP = 37e-6  # the replay's tran stop

# Within 10 mV the 0.1 to 0.2 V kicks on a low d stay in the replay, and an edge of
# 0.66 V/ns moves by under 20 ps. It leaves about 900 corners a window.
TOLERANCE_VOLTS = 0.01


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
    """The replay's logic-high level, DVDD power and count bits at the window's read-out."""
    high = power = window = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "high" and len(fields) == 2 and high is None:
                high = float(fields[1])
            elif fields[:2] == ["power", "dvdd"] and len(fields) == 3 and power is None:
                power = float(fields[2])
            elif fields[:2] == ["window", "0"] and len(fields) == 10 and window is None:
                window = [float(value) for value in fields[2:]]
            else:
                raise ValueError
        except ValueError:
            raise SampleError(f"replay line {number}: cannot read '{line.strip()}'") from None
    if high is None or not high > 0:
        raise SampleError("the replay gave no logic-high level")
    if power is None or window is None:
        raise SampleError("the replay gave no " + ("DVDD power" if power is None else "count"))
    return high, power, window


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

    replay_high, dvdd_watts, replay_window = parse_replay(replay_lines)
    cells = windows.decode(replay_window, replay_high)
    if cells != icarus:
        raise SampleError(f"the standard-cell counter read count {cells[0]}, touch {int(cells[1])}, ready {int(cells[2])}, "
                          f"the Icarus counter count {icarus[0]}, touch {int(icarus[1])}, ready {int(icarus[2])}")

    avdd = supply_power("AVDD", powers["avdd"])
    dvdd = supply_power("DVDD", dvdd_watts)
    return {"avdd_uw": avdd, "dvdd_uw": dvdd, "total_uw": avdd + dvdd, "count_20pf": icarus[0]}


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
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
