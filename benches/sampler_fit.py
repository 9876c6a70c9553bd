#!/usr/bin/env python3

import sys

from samples import SampleError, path_from, report

UNIT_PF = 0.25


def parse(lines):
    supplies = {}
    shares = {}
    residuals = {}
    excursions = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            kind = fields[0]
            values = [float(value) for value in fields[1:]]
            if kind == "code" and len(values) == 2:
                supplies[int(fields[1])] = values[1]
            elif kind == "share" and len(values) == 5:
                shares.setdefault(int(fields[1]), []).append(tuple(values[1:]))
            elif kind == "residual" and len(values) == 5:
                residuals.setdefault(int(fields[1]), []).extend(values[1:])
            elif kind == "excursion" and len(values) >= 3:
                excursions.setdefault(int(fields[1]), []).append(values[1:])
            else:
                raise SampleError(f"line {number}: cannot read '{line.strip()}'")
        except ValueError:
            raise SampleError(f"line {number}: cannot read '{line.strip()}'") from None
    if not supplies:
        raise SampleError("no code")
    if any(value <= 0 for value in supplies.values()):
        raise SampleError("a supply is not positive")
    for code in supplies:
        for name, table in (("shares", shares), ("residuals", residuals), ("excursions", excursions)):
            if code not in table:
                raise SampleError(f"code {code} has no {name}")
    return supplies, shares, residuals, excursions


def solve3(matrix, vector):
    # Gaussian elimination with partial pivoting on a 3 x 3 system
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-30:
            raise SampleError("the shares do not determine Cs, Cpy and the x parasitic")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, 3):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, 4):
                rows[row][index] -= factor * rows[column][index]
    solution = [0.0, 0.0, 0.0]
    for row in (2, 1, 0):
        known = sum(rows[row][index] * solution[index] for index in range(row + 1, 3))
        solution[row] = (rows[row][3] - known) / rows[row][row]
    return solution


def fit(avdd, shares):
    """Least-squares Cs, Cpy and Cxs from the charge balance of each share.

    (Cs + Cpy)(AVDD - Vx) - Cs d AVDD - Cxs (Vx - Vprev) = Cref (Vx - Vprev)
    """
    # Voltages alone fix only the ratios of the three to Cref + Cxs, so the shares
    # must come from runs with two or more reference capacitors.
    if len({cref for cref, _, _, _ in shares}) < 2:
        raise SampleError("the shares need two reference capacitors")
    if any(cref <= 0 for cref, _, _, _ in shares):
        raise SampleError("a reference capacitor is not positive")
    if len(shares) < 6:
        raise SampleError(f"{len(shares)} shares are too few for a fit")
    decisions = [d_volts > avdd / 2 for _, d_volts, _, _ in shares]
    if all(decisions) or not any(decisions):
        raise SampleError("the shares need decisions of both values")
    rows = []
    targets = []
    for decision, (cref, _, previous, present) in zip(decisions, shares):
        step = present - previous
        rows.append((avdd - present, -avdd if decision else 0.0, -step))
        targets.append(cref * step)
    # Scale to picofarads so the normal equations stay well conditioned.
    scale = 1e12
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * target * scale for row, target in zip(rows, targets)) for i in range(3)]
    total, cs, cxs = (value / scale for value in solve3(normal, right))
    return cs, total - cs, cxs


def figures(supplies, shares, residuals, excursions):
    result = {}
    for code in sorted(supplies):
        cs, cpy, cxs = fit(supplies[code], shares[code])
        result[f"cs_code{code}_pf"] = cs * 1e12
        result[f"cs_error_code{code}_pct"] = 100 * (cs * 1e12 / (UNIT_PF * (1 + code)) - 1)
        result[f"cpy_code{code}_ff"] = cpy * 1e15
        result[f"cxs_code{code}_ff"] = cxs * 1e15
    result["residual_pct"] = max(100 * max(abs(value) for value in residuals[code]) / supplies[code]
                                 for code in supplies)
    # An excursion line holds y's largest rise above AVDD, then the lowest of each top plate.
    # Only a rise above AVDD is an overshoot, so a y that stays below reads zero.
    rises = [line[0] for code in supplies for line in excursions[code]]
    plates = [value for code in supplies for line in excursions[code] for value in line[1:]]
    result["y_overshoot_mv"] = 1e3 * max(0.0, max(rises))
    result["top_plate_min_mv"] = 1e3 * min(plates)
    return result


def main(argv):
    if len(argv) > 2:
        sys.exit("usage: sampler_fit.py [SAMPLES]")
    report("sampler_fit.py", path_from(argv, 1, "sampler.txt"), lambda samples: figures(*parse(samples)))

if __name__ == "__main__":
    main(sys.argv)
