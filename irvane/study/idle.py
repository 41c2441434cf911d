# ------------------------------------------------------------------------------
# idle.py: RBL hold and RD glitch across a read idle
# ------------------------------------------------------------------------------

import sys

import numpy as np

from irvane.study import waves
from irvane.study.readpath import crossing
from irvane.study.waves import WaveError

# the values of the bench, in order, each read once before the idle and once after
VALUES = ("1", "0")

# least RCK low time between the two reads of a value, and the share of it that
# the sampling of the edges may cost
IDLE           = 200e-6
IDLE_TOLERANCE = 1e-3

# The idle ends, and the latch starts to open, as RCK rises through this share of
# the supply, before the edge couples into RBL. The read ends as RCK falls back
# through it.
EDGE_SHARE = 0.01

# the first read of a value must leave RD within this share of the supply from its rail
RAIL_SHARE = 0.10


# ------------------------------------------------------------------------------
# clock edges
# ------------------------------------------------------------------------------

def edges(time, rck, level):
    """Indices of the samples after each rise and each fall of RCK through half the supply."""
    high = rck >= level / 2
    rises = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    falls = np.flatnonzero(~high[1:] & high[:-1]) + 1
    if len(rises) != 2 * len(VALUES):
        raise WaveError(f"rck rises {len(rises)} times, not twice for each of "
                        f"{len(VALUES)} values")
    return rises, falls


def fall_after(falls, index, what):
    later = falls[falls > index]
    if later.size == 0:
        raise WaveError(f"the run ends before {what} closes")
    return int(later[0])


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def figures(data):
    level = waves.supply(data)
    half = level / 2
    time = data["time"]
    rck, rbl0, rbl1, rd = (waves.column(data, name) for name in ("rck", "rbl0", "rbl1", "rd"))
    rises, falls = edges(time, rck, level)

    result = {}
    for k, value in enumerate(VALUES):
        rail = level if value == "1" else 0.0
        first, again = rises[2 * k], rises[2 * k + 1]

        # first read and idle
        closed = fall_after(falls, first, f"the first read of {value}")
        away = abs(float(rd[closed]) - rail)
        if away > RAIL_SHARE * level:
            raise WaveError(f"the first read of {value} leaves rd {away * 1e3:.1f} mV "
                            "from its rail")
        low = (crossing(time, rck, half, True, "rck", closed)
               - crossing(time, rck, half, False, "rck", first))
        if low < IDLE * (1 - IDLE_TOLERANCE):
            raise WaveError(f"rck is low for {low * 1e6:.2f} us between the reads of {value}, "
                            f"under {IDLE * 1e6:.0f} us")

        # second read, from the end of the idle
        threshold = EDGE_SHARE * level
        opening = crossing(time, rck, threshold, True, "rck", closed)
        shut = fall_after(falls, again, f"the second read of {value}")
        closing = crossing(time, rck, threshold, False, "rck", shut - 1)

        # levels
        for name, wave in (("rbl0", rbl0), ("rbl1", rbl1)):
            result[f"{name}_idle{value}_mv"] = 1e3 * abs(float(np.interp(opening, time, wave))
                                                         - rail)
        inside = (time > opening) & (time < closing)
        window = np.concatenate([np.interp([opening, closing], time, rd), rd[inside]])
        result[f"rd_glitch{value}_mv"] = 1e3 * float(np.max(np.abs(window - rail)))

    result["rbl_idle_mv"] = max(result[f"{name}_idle{value}_mv"]
                                for value in VALUES for name in ("rbl0", "rbl1"))
    result["rd_glitch_mv"] = max(result[f"rd_glitch{value}_mv"] for value in VALUES)
    return result


def main(argv=None):
    return waves.main("idle", "idle.dat", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
