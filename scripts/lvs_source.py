#!/usr/bin/env python3
"""Writes the LVS source of a drawn block: its schematic files less their wire loads."""

import re
import sys

WIRE_LOAD = re.compile(r"^\s*x\S*\s+\S+\s+\S+\s+cparasitic\b", re.IGNORECASE)


def strip(lines):
    kept = []
    removed = 0
    for line in lines:
        if WIRE_LOAD.match(line):
            removed += 1
        elif "cparasitic" in line.lower():
            raise ValueError(f"cannot read a wire load in '{line.strip()}'")
        else:
            kept.append(line)
    return kept, removed


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: lvs_source.py OUTPUT SCHEMATIC...")
    lines = []
    try:
        for path in argv[2:]:
            with open(path) as schematic:
                text = schematic.read()
            if ".subckt" not in text.lower():
                raise ValueError(f"{path} holds no subcircuit")
            lines.extend(text.splitlines(keepends=True))
            if lines and not lines[-1].endswith("\n"):
                lines[-1] += "\n"
        kept, _ = strip(lines)
    except (OSError, ValueError) as error:
        sys.exit(f"lvs_source.py: {error}")
    with open(argv[1], "w") as output:
        output.writelines(kept)

if __name__ == "__main__":
    main(sys.argv)
