#!/usr/bin/env python3

import os
import sys

from model import build_deck, command_bench, run_all
from samples import SampleError, print_figures
from windows import check_levels, logic

DECISIONS = 64
QUICK_CYCLES = 12
BITS = 9

# The deck's scans that each row's scan runs, at once: the column scan's 50 pF column (deck
# scan 1) and its 10 pF column (deck scan 3) are two runs, each from its own column reset.
DECK_SCANS = {0: (0,), 1: (1, 3), 2: (2,)}
DECK = "benches/mutual.sp"

# Each scan's windows: the electrode of each and the figure its count is printed as
SCANS = {
    (1, 1): ["count_cm20", "count_cm17"],
    (2, 2, 0): ["count_50pf_first", "count_50pf_next", "count_10pf"],
}
ELECTRODE_PF = {0: 10, 1: 20, 2: 50}


def parse(lines):
    """Levels, windows (electrode, bits), decisions and hold gaps by window, and powers."""
    high = shifted = None
    windows = {}
    quick = None
    decisions = {}
    holds = {}
    powers = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            kind = fields[0]
            if kind in ("high", "shifted") and len(fields) == 2:
                if kind == "high":
                    high = float(fields[1])
                else:
                    shifted = float(fields[1])
            elif kind == "window" and len(fields) == 3 + BITS + 1:
                index = int(fields[1])
                if index in windows:
                    raise SampleError(f"line {number}: window {index} given twice")
                windows[index] = (int(float(fields[2])), [float(value) for value in fields[3:]])
            elif kind == "quick" and len(fields) == 3:
                if quick is not None:
                    raise SampleError(f"line {number}: a second quick hold")
                quick = int(fields[2])
            elif kind == "decision" and len(fields) == 4:
                key = (int(fields[1]), int(fields[2]))
                if key in decisions:
                    raise SampleError(f"line {number}: decision of window {key[0]} cycle {key[1]} given twice")
                decisions[key] = float(fields[3])
            elif kind == "hold" and len(fields) == 5:
                key = (int(fields[1]), int(fields[2]))
                if key in holds:
                    raise SampleError(f"line {number}: hold of window {key[0]} cycle {key[1]} given twice")
                holds[key] = (float(fields[3]), float(fields[4]))
            elif kind == "power" and len(fields) == 3 and fields[1] in ("avdd", "dvdd"):
                powers[fields[1]] = float(fields[2])
            else:
                raise SampleError(f"line {number}: cannot read '{line.strip()}'")
        except ValueError:
            raise SampleError(f"line {number}: cannot read '{line.strip()}'") from None
    check_levels(high, shifted)
    if quick is not None:
        if windows or decisions:
            raise SampleError("a quick hold run with windows")
        return high, shifted, quick, decisions, holds, powers
    if not windows or sorted(windows) != list(range(len(windows))):
        raise SampleError(f"windows {sorted(windows)} are not 0 to {len(windows) - 1}")
    return high, shifted, [windows[index] for index in range(len(windows))], decisions, holds, powers


def merge(runs):
    """One scan from the parsed samples of its deck runs, in order: windows numbered on."""
    if len(runs) == 1:
        return runs[0]
    if any(isinstance(run[2], int) for run in runs):
        raise SampleError("a quick hold run cannot join another run")
    high, shifted = runs[0][0], runs[0][1]
    windows, decisions, holds, powers = [], {}, {}, {}
    for run_high, run_shifted, run_windows, run_decisions, run_holds, run_powers in runs:
        if (run_high, run_shifted) != (high, shifted):
            raise SampleError("the runs of one scan give different logic levels")
        first = len(windows)
        windows += run_windows
        decisions.update({(first + index, cycle): value for (index, cycle), value in run_decisions.items()})
        holds.update({(first + index, cycle): value for (index, cycle), value in run_holds.items()})
        for kind, value in run_powers.items():
            if kind in powers:
                raise SampleError(f"power {kind} given by two runs")
            powers[kind] = value
    return high, shifted, windows, decisions, holds, powers


def window_count(index, bits, high, shifted, decisions):
    """The registered count of one window, checked against its own 64 down-shifted decisions."""
    levels = [logic(volts, high) for volts in bits]
    if not levels[BITS]:
        raise SampleError(f"window {index} was not registered (ready low)")
    count = sum(1 << bit for bit in range(BITS) if levels[bit])
    cycles = [decisions[(index, cycle)] for cycle in range(DECISIONS) if (index, cycle) in decisions]
    if len(cycles) != DECISIONS:
        raise SampleError(f"window {index} has decisions of {len(cycles)} cycles, not {DECISIONS}")
    implied = sum(logic(volts, shifted) for volts in cycles)
    if implied != count:
        raise SampleError(f"window {index} counted {count}, but its down-shifted decisions sum to {implied}")
    return count


def hold_mv(index, holds, cycles=DECISIONS):
    """Largest gap of RX or y from the tracked x at the end of ph1 over a window, in mV."""
    gaps = [holds[(index, cycle)] for cycle in range(cycles) if (index, cycle) in holds]
    if len(gaps) != cycles:
        raise SampleError(f"window {index} has hold gaps of {len(gaps)} cycles, not {cycles}")
    return 1e3 * max(abs(gap) for pair in gaps for gap in pair)


def figures(high, shifted, windows, decisions, holds, powers):
    if isinstance(windows, int):
        if windows != 0:
            raise SampleError(f"the quick hold runs on electrode {windows}, not e0")
        if len(holds) != QUICK_CYCLES:
            raise SampleError(f"the quick hold has gaps of {len(holds)} cycles, not {QUICK_CYCLES}")
        return {"hold_quick_mv": hold_mv(0, holds, QUICK_CYCLES)}
    electrodes = tuple(electrode for electrode, _ in windows)
    if electrodes not in SCANS:
        raise SampleError(f"windows on electrodes {list(electrodes)} are no known scan")
    counts = {name: window_count(index, bits, high, shifted, decisions)
              for index, (name, (_, bits)) in enumerate(zip(SCANS[electrodes], windows))}
    result = dict(counts)

    worst = {}
    for index, electrode in enumerate(electrodes):
        key = f"hold_{ELECTRODE_PF[electrode]}pf_mv"
        worst[key] = max(worst.get(key, 0.0), hold_mv(index, holds))
    result.update(worst)

    if electrodes == (1, 1):
        result["separation"] = counts["count_cm20"] - counts["count_cm17"]
        if set(powers) != {"avdd", "dvdd"}:
            raise SampleError(f"power of {sorted(powers)} only, not AVDD and DVDD")
        result["power_uw"] = 1e6 * (powers["avdd"] + powers["dvdd"])
    else:
        first, later = counts["count_50pf_first"], counts["count_50pf_next"]
        result["settle_gap"] = abs(first - later)
        result["crx_gap"] = max(abs(counts["count_10pf"] - first), abs(counts["count_10pf"] - later))
    return result


def scan_figures(texts):
    """Figures of one scan from the sample lines of its runs, in the order of DECK_SCANS."""
    return figures(*merge([parse(lines) for lines in texts]))


def row_scan(setting):
    """The row's scan from SIGNOFF_SCAN, which signoff may give as 1 or 1.0."""
    try:
        number = float(setting)
    except (TypeError, ValueError):
        number = None
    if number is None or number != int(number) or int(number) not in DECK_SCANS:
        raise SampleError(f"SIGNOFF_SCAN must be one of {sorted(DECK_SCANS)}, not '{setting}'")
    return int(number)


def run_scan():
    """Command bench: the row's deck runs at once, each in a folder of its own."""
    root, folder, header, netlist = command_bench("mutual.py")
    try:
        scan = row_scan(os.environ.get("SIGNOFF_SCAN"))
        jobs = [(f"scan{deck}", os.path.join(folder, f"scan{deck}"),
                 build_deck(DECK, header, netlist, root, {"scan": deck}), "samples.txt")
                for deck in DECK_SCANS[scan]]
        results = run_all(jobs, len(jobs))
        result = scan_figures([results[f"scan{deck}"] for deck in DECK_SCANS[scan]])
    except (OSError, SampleError) as error:
        sys.exit(f"mutual.py: {error}")
    print_figures(result)


def main(argv):
    """With no argument, the command bench; with sample files, the figures of one scan's runs."""
    if len(argv) == 1:
        run_scan()
        return
    try:
        texts = []
        for path in argv[1:]:
            with open(path) as samples:
                texts.append(samples.readlines())
        result = scan_figures(texts)
    except (OSError, SampleError) as error:
        sys.exit(f"mutual.py: {error}")
    print_figures(result)


if __name__ == "__main__":
    main(sys.argv)
