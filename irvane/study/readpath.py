# ------------------------------------------------------------------------------
# readpath.py: read-path stage times from RCLK to RBL and RD
# ------------------------------------------------------------------------------

import sys

import numpy as np

from irvane.study import waves
from irvane.study.waves import WaveError

# the reads of the bench, in order, and the value that RBL carries in each
READS = ("1", "0")

# every node must start a read on its own side of half the supply, and RBL and RD
# within this share of the supply from the rail opposite to the value read
RAIL_SHARE = 0.10

# slew thresholds of the library, as shares of the supply
SLEW_LOW  = 0.2
SLEW_HIGH = 0.8


class NoCrossing(WaveError):
    pass


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------

def crossing(time, wave, level, rising, name, begin=0, end=None):
    """Time of the first pass through level in the given direction, from sample begin on.

    A sample exactly at the level counts as past it, and between samples the time is
    interpolated linearly.
    """
    end = len(time) if end is None else end
    sense = 1.0 if rising else -1.0
    past = sense * (wave[begin:end] - level) >= 0
    entries = np.flatnonzero(past[1:] & ~past[:-1]) + 1
    if entries.size == 0:
        direction = "rises" if rising else "falls"
        raise NoCrossing(f"{name} never {direction} through {level * 1e3:.1f} mV "
                         f"between {time[begin] * 1e9:.1f} and {time[end - 1] * 1e9:.1f} ns")

    i = begin + entries[0]
    share = (level - wave[i - 1]) / (wave[i] - wave[i - 1])
    return float(time[i - 1] + share * (time[i] - time[i - 1]))


def transition(time, wave, level, rising, name, begin, end):
    """Time from the low to the high slew threshold, in the direction of the edge.

    The edge opens at the last pass through its first threshold before the second, so
    a node that grazes the first threshold and falls back does not open it early.
    """
    first, second = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
    close = crossing(time, wave, second * level, rising, name, begin, end)
    last = int(np.searchsorted(time, close))
    opening = crossing(time[begin:last + 1][::-1], wave[begin:last + 1][::-1],
                       first * level, not rising, name)
    return close - opening


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def read_window(time, rclk, level, index):
    """RCLK 50 % time of read number index, and the samples of its high phase."""
    high = rclk >= level / 2
    rises = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    if len(rises) != len(READS):
        raise WaveError(f"rclk rises {len(rises)} times, not once for each of {len(READS)} reads")

    begin = rises[index] - 1
    start = crossing(time, rclk, level / 2, True, "rclk", begin)
    falls = np.flatnonzero(~high[rises[index]:]) + rises[index]
    end = int(falls[0]) + 1 if falls.size else len(time)
    return start, int(begin), end


def figures(data):
    level = waves.supply(data)
    half = level / 2
    time = data["time"]
    rclk, ck, rwlb, rwl, rbl, rd = (waves.column(data, name)
                                    for name in ("rclk", "ck", "rwlb", "rwl", "rbl", "rd"))

    result = {}
    for index, value in enumerate(READS):
        start, begin, end = read_window(time, rclk, level, index)
        rising = value == "1"

        # starting levels
        at = {name: float(np.interp(start, time, wave))
              for name, wave in (("ck", ck), ("rwlb", rwlb), ("rwl", rwl), ("rbl", rbl),
                                 ("rd", rd))}
        if not (at["ck"] < half and at["rwlb"] > half and at["rwl"] < half):
            raise WaveError(f"read of {value}: the clock line or a word line is already "
                            f"switched at the rclk edge")
        for name in ("rbl", "rd"):
            opposite = at[name] if rising else level - at[name]
            if opposite > RAIL_SHARE * level:
                raise WaveError(f"read of {value}: {name} starts {opposite * 1e3:.1f} mV from "
                                "the opposite rail")

        # 50 % times
        ck_at = crossing(time, ck, half, True, "ck", begin, end)
        rwlb_at = crossing(time, rwlb, half, False, "rwlb", begin, end)
        rwl_at = crossing(time, rwl, half, True, "rwl", begin, end)
        rbl_at = crossing(time, rbl, half, rising, "rbl", begin, end)
        rd_at = crossing(time, rd, half, rising, "rd", begin, end)

        result[f"rclk_rbl{value}_ns"] = 1e9 * (rbl_at - start)
        result[f"rclk_rd{value}_ns"]  = 1e9 * (rd_at - start)
        result[f"clk_ck{value}_ns"]   = 1e9 * (ck_at - start)
        result[f"ck_rwlb{value}_ns"]  = 1e9 * (rwlb_at - ck_at)
        result[f"ck_rwl{value}_ns"]   = 1e9 * (rwl_at - ck_at)

        # slews for the Liberty lookups
        result[f"ck_slew{value}_ns"]   = 1e9 * transition(time, ck, level, True, "ck", begin, end)
        result[f"rwlb_slew{value}_ns"] = 1e9 * transition(time, rwlb, level, False, "rwlb",
                                                          begin, end)
        result[f"rwl_slew{value}_ns"]  = 1e9 * transition(time, rwl, level, True, "rwl",
                                                          begin, end)

    result["rclk_rbl_ns"] = max(result[f"rclk_rbl{value}_ns"] for value in READS)
    return result


def main(argv=None):
    return waves.main("readpath", "readpath.dat", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
