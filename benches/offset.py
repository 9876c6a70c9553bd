#!/usr/bin/env python3

import sys

from samples import SampleError, path_from, report


def parse(lines):
    decisions = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] != "decision" or len(fields) != 5:
                raise ValueError
            cycle = int(fields[1])
            difference, d_volts, avdd = (float(value) for value in fields[2:])
        except ValueError:
            raise SampleError(f"line {number}: cannot read '{line.strip()}'") from None
        decisions.append((cycle, difference, d_volts > avdd / 2))
    if len(decisions) < 2:
        raise SampleError("too few decisions")
    cycles = [cycle for cycle, _, _ in decisions]
    if cycles != sorted(cycles) or len(set(cycles)) != len(cycles):
        raise SampleError("decisions are not in cycle order")
    return decisions


def offset_mv(decisions):
    """Input-referred offset from a rising ramp: midway between the last input that
    decided low and the first that decided high, in mV."""
    changes = [index for index in range(1, len(decisions))
               if decisions[index][2] != decisions[index - 1][2]]
    if decisions[0][2]:
        raise SampleError("the ramp starts above the trip point")
    if not decisions[-1][2]:
        raise SampleError("the ramp ends below the trip point")
    if len(changes) != 1:
        raise SampleError(f"the decision changes {len(changes)} times on a monotonic ramp")
    first_high = changes[0]
    low, high = decisions[first_high - 1][1], decisions[first_high][1]
    if high <= low:
        raise SampleError("the ramp does not rise")
    return 1e3 * (low + high) / 2


def main(argv):
    if len(argv) > 2:
        sys.exit("usage: offset.py [SAMPLES]")
    report("offset.py", path_from(argv, 1, "offset.txt"),
           lambda samples: {"offset_mv": offset_mv(parse(samples))})

if __name__ == "__main__":
    main(sys.argv)
