# ------------------------------------------------------------------------------
# butterfly.py: hold and read static noise margins
# ------------------------------------------------------------------------------

import sys

import numpy as np

from irvane.study import waves
from irvane.study.waves import WaveError

# figure tag of each cell
CELLS  = {"st": "", "six": "_6t"}
MODES  = ("hold", "rbl0", "rbl1")
STATES = ("s0", "s1")

# a forced node must start and end this close to its rails, as a share of the supply
REACH = 0.05


# ------------------------------------------------------------------------------
# curves
# ------------------------------------------------------------------------------

def sweep(data, group, node, level, rising):
    forced_name = f"{group}_{node}_in"
    forced = waves.column(data, forced_name)
    read = waves.column(data, f"{group}_{node}_out")
    start, end = (0.0, level) if rising else (level, 0.0)
    if abs(forced[0] - start) > REACH * level or abs(forced[-1] - end) > REACH * level:
        raise WaveError(f"{forced_name} does not run from {start * 1e3:.0f} mV "
                        f"to {end * 1e3:.0f} mV")

    # Clamp both nodes to their running extreme, input one way and output the other. A
    # reversal larger than NOISE is refused rather than clamped.
    forced = waves.monotonic(forced_name, forced, rising)
    read = waves.monotonic(f"{group}_{node}_out", read, not rising)
    return forced, read


def diagonal(q, qb):
    """Q of a curve against k = QB - Q, k rising and each k once."""
    k = qb - q
    if k[0] > k[-1]:
        k, q = k[::-1], q[::-1]

    # after clamping, Q and QB move in opposite directions, so a repeated k is a repeated point
    k, first = np.unique(k, return_index=True)
    return k, q[first]


# ------------------------------------------------------------------------------
# largest square
# ------------------------------------------------------------------------------

def side(data, group, state, level):
    """Side of the largest square in the lobe of one stored state, 0 when there is none."""
    rising = state == "s0"
    q_in, q_out = sweep(data, group, "q", level, rising)
    qb_in, qb_out = sweep(data, group, "qb", level, not rising)
    k_a, q_a = diagonal(q_in, q_out)
    k_b, q_b = diagonal(qb_out, qb_in)

    low, high = max(k_a[0], k_b[0]), min(k_a[-1], k_b[-1])
    if low > high:
        return 0.0

    # Opposite corners of the square lie on one line QB - Q = k, one on each curve, and the
    # side is their distance in Q. Both curves are linear between samples, so the largest
    # side lies at a sample of either curve or at an end of the shared span of k.
    k = np.concatenate(([low, high], k_a, k_b))
    k = k[(k >= low) & (k <= high)]
    gap = np.interp(k, k_a, q_a) - np.interp(k, k_b, q_b)
    if state == "s1":
        gap = -gap
    return max(0.0, float(gap.max()))


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def margins(data):
    level = waves.supply(data)
    cells = [cell for cell in CELLS if any(name.startswith(cell + "_") for name in data)]
    if "st" not in cells:
        raise WaveError("no st sweeps")

    figures = {}
    for cell in cells:
        sides = {(mode, state): side(data, f"{cell}_{mode}_{state}", state, level)
                 for mode in MODES for state in STATES}
        hold = {state: sides["hold", state] for state in STATES}
        read = {state: min(sides["rbl0", state], sides["rbl1", state]) for state in STATES}

        tag = CELLS[cell]
        figures[f"hold_snm{tag}_mv"] = 1e3 * min(hold.values())
        figures[f"read_snm{tag}_mv"] = 1e3 * min(read.values())
        for state in STATES:
            figures[f"hold_snm{tag}_{state}_mv"] = 1e3 * hold[state]
        for state in STATES:
            figures[f"read_snm{tag}_{state}_mv"] = 1e3 * read[state]
    return figures


def main(argv=None):
    return waves.main("butterfly", "butterfly.dat", margins, argv)


if __name__ == "__main__":
    sys.exit(main())
