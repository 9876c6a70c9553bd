"""An ideal passive modulator, the known answer of the share-run fits' tests.

Each share starts from the last Vx: Cs + Cpy charged to AVDD less Cs times the last
decision, against x (the reference and Cpx) at the last Vx.
"""


def shares(cs, cpy, cpx, cref, cycles, avdd):
    """(decision, Vx before, Vx after) of each share, from x = 0."""
    cx = cref + cpx
    total = cs + cpy + cx
    previous = 0.0
    result = []
    for _ in range(cycles):
        decision = previous > avdd / 2
        present = ((cs + cpy) * avdd - cs * decision * avdd + cx * previous) / total
        result.append((decision, previous, present))
        previous = present
    return result
