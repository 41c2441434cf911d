# ------------------------------------------------------------------------------
# hysteresis.py: ST inverter thresholds from a slow triangle
# ------------------------------------------------------------------------------

import sys

import numpy as np

from irvane.study import waves
from irvane.study.waves import WaveError

# the triangle must peak within this share of the supply and start and end as close to 0
REACH = 0.05


class NoCrossing(WaveError):
    pass


# ------------------------------------------------------------------------------
# thresholds
# ------------------------------------------------------------------------------

def crossing(stage, ramp, output, level, rising):
    """Input level at the one place where the output passes level."""
    direction = "rises" if rising else "falls"
    above = output >= level
    edges = np.flatnonzero(above[1:] != above[:-1])
    if edges.size == 0:
        raise NoCrossing(f"{stage}_out never crosses half the supply while {stage}_in {direction}")
    if edges.size > 1:
        raise WaveError(f"{stage}_out crosses half the supply {edges.size} times "
                        f"while {stage}_in {direction}")

    i = edges[0]
    if above[i] != rising:
        raise WaveError(f"{stage}_out {direction} with {stage}_in, so it is not inverted")
    share = (level - output[i]) / (output[i + 1] - output[i])
    return float(ramp[i] + share * (ramp[i + 1] - ramp[i]))


def thresholds(data, stage, level):
    """Rising and falling thresholds of one inverter driven by the triangle."""
    ramp = waves.column(data, f"{stage}_in")
    output = waves.column(data, f"{stage}_out")

    peak = int(np.argmax(ramp))
    if ramp[peak] < (1 - REACH) * level:
        raise WaveError(f"{stage}_in peaks at {ramp[peak] * 1e3:.1f} mV, short of the supply")
    if abs(ramp[0]) > REACH * level:
        raise WaveError(f"{stage}_in starts at {ramp[0] * 1e3:.1f} mV, not at 0")
    if abs(ramp[-1]) > REACH * level:
        raise WaveError(f"{stage}_in ends at {ramp[-1] * 1e3:.1f} mV, not back at 0")

    # one rise and one fall
    waves.monotonic(f"{stage}_in", ramp[:peak + 1], rising=True)
    waves.monotonic(f"{stage}_in", ramp[peak:], rising=False)

    half = level / 2
    rising = crossing(stage, ramp[:peak + 1], output[:peak + 1], half, rising=True)
    falling = crossing(stage, ramp[peak:], output[peak:], half, rising=False)
    return rising, falling


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def figures(data):
    level = waves.supply(data)
    rising, falling = thresholds(data, "st", level)
    result = {
        "rising_mv":     1e3 * rising,
        "falling_mv":    1e3 * falling,
        "hysteresis_mv": 1e3 * (rising - falling),
    }

    # A plain inverter of minimum devices never reaches half the supply at fs and 125 C,
    # where the pfet leakage outweighs the nfet. The lag is then left out with a note,
    # and every other fault of the reference still stops the run.
    try:
        ref_rising, ref_falling = thresholds(data, "ref", level)
    except NoCrossing as error:
        print(f"hysteresis: note: no lag figure, {error}", file=sys.stderr)
        return result
    result["hysteresis_lag_mv"] = 1e3 * (ref_rising - ref_falling)
    return result


def main(argv=None):
    return waves.main("hysteresis", "hysteresis.dat", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
