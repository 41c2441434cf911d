# ------------------------------------------------------------------------------
# test_char_measure.py: waveform measurements and boundary searches
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from irvane.char import measure
from irvane.char.measure import MeasureError

VDD = 0.4
NS  = 1e-9


def near(value, rel=1e-12, margin=0.0):
    # pytest.approx adds 1e-12 absolute by default, which swamps values in nanoseconds
    return pytest.approx(value, rel=rel, abs=margin)


def ramp(begin, end, low, high, stop=20 * NS):
    """Flat, one straight ramp from begin to end, then flat until stop."""
    return np.array([0.0, begin, end, stop]), np.array([low, low, high, high])


# ------------------------------------------------------------------------------
# crossing
# ------------------------------------------------------------------------------

def test_crossing_rise_interpolated():
    time = np.array([0.0, 1.0, 3.0, 4.0]) * NS
    wave = np.array([0.0, 0.0, 0.4, 0.4])
    assert measure.crossing(time, wave, 0.1, "rise") == near(1.5 * NS)
    assert measure.crossing(time, wave, 0.3, "rise") == near(2.5 * NS)


def test_crossing_fall_interpolated():
    time = np.array([0.0, 2.0, 6.0, 8.0]) * NS
    wave = np.array([0.4, 0.4, 0.0, 0.0])
    assert measure.crossing(time, wave, 0.1, "fall") == near(5.0 * NS)


def test_crossing_ignores_the_other_edge():
    time, wave = ramp(2 * NS, 4 * NS, VDD, 0.0)
    with pytest.raises(MeasureError):
        measure.crossing(time, wave, VDD / 2, "rise")


@pytest.mark.parametrize("level, offset", [(0.5, 0.0), (-0.1, 0.0), (0.0001, 0.001)],
                         ids=["above", "below", "held_above"])
def test_crossing_never_reached(level, offset):
    time, wave = ramp(2 * NS, 4 * NS, 0.0, VDD)
    with pytest.raises(MeasureError):
        measure.crossing(time, wave + offset, level, "rise")


def test_crossing_skips_earlier_segment():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * NS
    wave = np.array([0.0, 0.0, 0.4, 0.4, 0.0, 0.0, 0.4])
    assert measure.crossing(time, wave, 0.2, "rise") == near(1.5 * NS)
    assert measure.crossing(time, wave, 0.2, "rise", after=2.5 * NS) == near(5.5 * NS)


def test_crossing_after_last_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    wave = np.array([0.0, 0.0, 0.4, 0.4])
    with pytest.raises(MeasureError):
        measure.crossing(time, wave, 0.2, "rise", after=2.5 * NS)


def test_crossing_skips_earlier_point_of_same_segment():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * NS
    wave = np.array([0.0, 0.0, 0.4, 0.4, 0.0, 0.0, 0.4])
    assert measure.crossing(time, wave, 0.2, "rise", after=1.7 * NS) == near(5.5 * NS)


def test_crossing_unknown_edge():
    time, wave = ramp(2 * NS, 4 * NS, 0.0, VDD)
    with pytest.raises(MeasureError):
        measure.crossing(time, wave, VDD / 2, "up")


# ------------------------------------------------------------------------------
# malformed waveforms
# ------------------------------------------------------------------------------

GOOD_TIME = np.array([0.0, 1.0, 2.0, 3.0]) * NS
GOOD_WAVE = np.array([0.0, 0.1, 0.3, 0.4])

MALFORMED = {
    "nan_value":    (GOOD_TIME, np.array([0.0, np.nan, 0.3, 0.4])),
    "inf_value":    (GOOD_TIME, np.array([0.0, 0.1, np.inf, 0.4])),
    "nan_time":     (np.array([0.0, 1.0, np.nan, 3.0]) * NS, GOOD_WAVE),
    "repeated":     (np.array([0.0, 1.0, 1.0, 3.0]) * NS, GOOD_WAVE),
    "backwards":    (np.array([0.0, 2.0, 1.0, 3.0]) * NS, GOOD_WAVE),
    "short_wave":   (GOOD_TIME, GOOD_WAVE[:3]),
    "long_wave":    (GOOD_TIME[:3], GOOD_WAVE),
    "single_point": (GOOD_TIME[:1], GOOD_WAVE[:1]),
    "empty":        (GOOD_TIME[:0], GOOD_WAVE[:0]),
    "two_rows":     (GOOD_TIME, np.vstack([GOOD_WAVE, GOOD_WAVE])),
}

CALLS = {
    "crossing":      lambda t, w: measure.crossing(t, w, 0.2, "rise"),
    "delay":         lambda t, w: measure.delay(t, w, w, VDD, "rise", "rise"),
    "transition":    lambda t, w: measure.transition(t, w, VDD, "rise"),
    "integral":      lambda t, w: measure.integral(t, w, 0.5 * NS, 2.5 * NS),
    "level_at":      lambda t, w: measure.level_at(t, w, 1.5 * NS),
    "settles":       lambda t, w: measure.settles(t, w, 0.4, 0.5, 0.0),
    "settling_time": lambda t, w: measure.settling_time(t, w, 0.4, 0.5, 0.0),
}


@pytest.mark.parametrize("call", CALLS)
def test_wellformed_accepted(call):
    CALLS[call](GOOD_TIME, GOOD_WAVE)


@pytest.mark.parametrize("call", CALLS)
@pytest.mark.parametrize("case", MALFORMED)
def test_malformed_refused(case, call):
    time, wave = MALFORMED[case]
    with pytest.raises(MeasureError):
        CALLS[call](time, wave)


# ------------------------------------------------------------------------------
# delay and transition
# ------------------------------------------------------------------------------

def test_delay_positive():
    time = np.array([0.0, 1.0, 2.0, 3.0, 5.0, 8.0]) * NS
    source = np.array([0.0, 0.0, VDD, VDD, VDD, VDD])
    target = np.array([VDD, VDD, VDD, VDD, 0.0, 0.0])
    value, start = measure.delay(time, source, target, VDD, "rise", "fall")
    assert value == near(2.5 * NS)
    assert start == near(1.5 * NS)


def test_delay_negative():
    time = np.array([0.0, 0.5, 1.0, 1.5, 2.0, 4.0]) * NS
    source = np.array([0.0, 0.0, 0.0, 0.0, VDD, VDD])
    target = np.array([VDD, VDD, 0.0, 0.0, 0.0, 0.0])
    value, start = measure.delay(time, source, target, VDD, "rise", "fall")
    assert start == near(1.75 * NS)
    assert value == near(-1.0 * NS)


def test_delay_share():
    time = np.array([0.0, 1.0, 2.0, 4.0, 8.0, 10.0]) * NS
    source = np.array([0.0, 0.0, VDD, VDD, VDD, VDD])
    target = np.array([0.0, 0.0, 0.0, 0.0, VDD, VDD])
    value, _ = measure.delay(time, source, target, VDD, "rise", "rise", share=0.25)
    assert value == near(5.0 * NS - 1.25 * NS)


def test_delay_after_picks_second_pulse():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 10.0, 11.0, 12.0]) * NS
    source = np.array([0.0, VDD, VDD, 0.0, 0.0, VDD, VDD, VDD])
    target = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD])
    value, start = measure.delay(time, source, target, VDD, "rise", "rise", after=5 * NS)
    assert start == near(7.0 * NS)
    assert value == near(10.5 * NS - 7.0 * NS)


@pytest.mark.parametrize("edge, low, high", [("rise", 0.0, VDD), ("fall", VDD, 0.0)])
def test_transition_twenty_eighty(edge, low, high):
    time, wave = ramp(2 * NS, 12 * NS, low, high)
    assert measure.transition(time, wave, VDD, edge) == near(6.0 * NS)


def test_transition_custom_thresholds():
    time, wave = ramp(2 * NS, 12 * NS, 0.0, VDD)
    value = measure.transition(time, wave, VDD, "rise", low=0.1, high=0.9)
    assert value == near(8.0 * NS)


def test_transition_uneven_ramp():
    time = np.array([0.0, 1.0, 2.0, 6.0, 7.0]) * NS
    wave = np.array([0.0, 0.0, 0.1, 0.4, 0.4])
    # 20 % (0.08 V) at 1.8 ns, 80 % (0.32 V) at 2 + 0.22 / 0.3 * 4 ns
    expected = (2.0 + 0.22 / 0.3 * 4.0 - 1.8) * NS
    assert measure.transition(time, wave, VDD, "rise") == near(expected)


@pytest.mark.parametrize("edge, sign", [("rise", 1.0), ("fall", -1.0)])
def test_transition_starts_at_last_pass_of_first_threshold(edge, sign):
    # The node passes 20 % at 1.5 ns, dips back below it and leaves for good at 5.5 ns;
    # 80 % follows at 8 ns. The slew is taken from the last pass.
    time = np.array([0.0, 1.0, 2.0, 3.0, 5.0, 6.0, 8.0, 9.0]) * NS
    rise = np.array([0.0, 0.06, 0.10, 0.10, 0.06, 0.10, 0.32, 0.40])
    wave = rise if sign > 0 else VDD - rise
    assert measure.transition(time, wave, VDD, edge) == near((8.0 - 5.5) * NS)


def test_transition_plateau_just_below_threshold():
    # the same wave held 0.1 mV under 20 % never passes it early
    time = np.array([0.0, 1.0, 2.0, 3.0, 5.0, 6.0, 8.0, 9.0]) * NS
    wave = np.array([0.0, 0.06, 0.0799, 0.0799, 0.06, 0.10, 0.32, 0.40])
    start = 5.0 + (0.08 - 0.06) / 0.04
    assert measure.transition(time, wave, VDD, "rise") == near((8.0 - start) * NS)


def test_transition_after_second_threshold_ignored():
    # a pass of 20 % after the edge has reached 80 % belongs to a later edge
    time = np.array([0.0, 1.0, 3.0, 4.0, 5.0, 6.0, 7.0]) * NS
    wave = np.array([0.0, 0.0, 0.40, 0.40, 0.0, 0.40, 0.40])
    assert measure.transition(time, wave, VDD, "rise") == near(1.2 * NS)


# ------------------------------------------------------------------------------
# integral and level
# ------------------------------------------------------------------------------

def test_integral_linear_exact():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = 2.0 * time + 1.0
    # area of 2t + 1 from 0.5 to 3.25 is t^2 + t between the ends
    expected = (3.25 ** 2 + 3.25) - (0.5 ** 2 + 0.5)
    assert measure.integral(time, wave, 0.5, 3.25) == near(expected)


def test_integral_inside_one_segment():
    time = np.array([0.0, 4.0])
    wave = np.array([1.0, 9.0])
    assert measure.integral(time, wave, 1.0, 3.0) == near(10.0)


def test_integral_whole_span():
    time = np.array([0.0, 1.0, 3.0])
    wave = np.array([0.0, 2.0, 2.0])
    assert measure.integral(time, wave, 0.0, 3.0) == near(5.0)


@pytest.mark.parametrize("start, stop", [(-0.1, 2.0), (1.0, 4.1), (-1.0, 5.0), (2.0, 2.0),
                                         (3.0, 1.0)])
def test_integral_window_refused(start, stop):
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    with pytest.raises(MeasureError):
        measure.integral(time, time, start, stop)


def test_level_at():
    time = np.array([0.0, 1.0, 3.0])
    wave = np.array([0.0, 0.4, 0.0])
    assert measure.level_at(time, wave, 2.5) == near(0.1)
    assert measure.level_at(time, wave, 0.0) == 0.0
    assert measure.level_at(time, np.array([0.0, 0.4, 0.3]), 3.0) == 0.3
    with pytest.raises(MeasureError):
        measure.level_at(time, wave, 3.5)
    with pytest.raises(MeasureError):
        measure.level_at(time, wave, -0.5)


# ------------------------------------------------------------------------------
# settling
# ------------------------------------------------------------------------------

TOLERANCE = 0.04


def glitched(size, at=3.0):
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    wave = np.full(time.size, VDD)
    wave[list(time).index(at)] += size
    return time, wave


@pytest.mark.parametrize("size, held", [(0.99 * TOLERANCE, True), (-0.99 * TOLERANCE, True),
                                        (1.01 * TOLERANCE, False),
                                        (-1.01 * TOLERANCE, False)])
def test_settles_band(size, held):
    time, wave = glitched(size)
    assert measure.settles(time, wave, VDD, TOLERANCE, 1.0) is held


def test_settles_ignores_before_start():
    time, wave = glitched(5 * TOLERANCE, at=1.0)
    assert measure.settles(time, wave, VDD, TOLERANCE, 1.5)
    assert not measure.settles(time, wave, VDD, TOLERANCE, 0.5)


def test_settles_start_past_end():
    time, wave = glitched(0.0)
    with pytest.raises(MeasureError):
        measure.settles(time, wave, VDD, TOLERANCE, 6.0)


# Falling from above: 0.2 V out at 2 and on target at 3, so the 0.1 V band is entered at
# 2.5. Rising from below: 0.25 V out at 2 and 0.05 V out at 3, entered at 2 + 0.15 / 0.2.
ENTRIES = {"falling": ([1.0, 0.8, 0.6, 0.4, 0.4], 2.5),
           "rising":  ([0.0, 0.1, 0.15, 0.35, 0.4], 2.75)}


@pytest.mark.parametrize("case", ENTRIES)
def test_settling_time_entry(case):
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave, entry = ENTRIES[case]
    wave = np.array(wave)
    assert measure.settling_time(time, wave, 0.4, 0.1, 0.0) == near(entry)
    assert measure.settling_time(time, wave, 0.4, 0.1, 1.0) == near(entry - 1.0)


def test_settling_time_already_settled():
    time, wave = glitched(0.99 * TOLERANCE)
    assert measure.settling_time(time, wave, VDD, TOLERANCE, 0.5) == 0.0


def test_settling_time_late_glitch():
    time, wave = glitched(1.5 * TOLERANCE)
    # out by 0.06 V at 3, back in at 3 + 0.02 / 0.06
    expected = 3.0 + (0.5 * TOLERANCE) / (1.5 * TOLERANCE) - 0.5
    assert measure.settling_time(time, wave, VDD, TOLERANCE, 0.5) == near(expected)


def test_settling_time_leaves_band_twice():
    # in at 1 + 0.2 / 0.3, out again at 2.5, in for good at 4 + 0.2 / 0.3
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    wave = np.array([0.9, 0.7, 0.4, 0.6, 0.7, 0.4, 0.4])
    expected = 4.0 + (0.3 - 0.1) / 0.3 - 0.5
    assert measure.settling_time(time, wave, 0.4, 0.1, 0.5) == near(expected)


def test_settling_time_sample_at_start():
    # the sample at the start lies outside the band, so the entry after it counts
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.0, 0.5, 0.5])
    assert measure.settling_time(time, wave, 0.5, 0.25, 1.0) == near(0.5)


def test_settling_time_on_band_edge():
    # Binary fractions keep the edge exact. A sample exactly on the edge is inside,
    # so the band is entered at 2, not at 3.
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([1.0, 1.0, 0.75, 0.75, 0.5])
    assert measure.settling_time(time, wave, 0.5, 0.25, 0.0) == near(2.0)
    assert measure.settling_time(time[:4], wave[:4], 0.5, 0.25, 0.0) == near(2.0)


def test_settling_time_never():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 0.2, 0.4 - 1.01 * TOLERANCE])
    with pytest.raises(MeasureError):
        measure.settling_time(time, wave, VDD, TOLERANCE, 0.0)


# ------------------------------------------------------------------------------
# boundary search
# ------------------------------------------------------------------------------

EDGE       = 0.3
RESOLUTION = 2.0 ** -10
CLOSING    = 10


class Step:
    """A pass/fail function with one edge that counts its calls."""

    def __init__(self, edge, good_above):
        self.edge = edge
        self.good_above = good_above
        self.calls = 0

    def __call__(self, offset):
        self.calls += 1
        return offset >= self.edge if self.good_above else offset <= self.edge


@pytest.mark.parametrize("good_above", [True, False])
def test_boundary_working_side(good_above):
    works = Step(EDGE, good_above)
    good, bad = (1.0, 0.0) if good_above else (0.0, 1.0)
    found = measure.boundary(works, good, bad, RESOLUTION, CLOSING)
    assert works(found)
    assert abs(found - EDGE) <= RESOLUTION
    if good_above:
        assert found >= EDGE
    else:
        assert found <= EDGE


def test_boundary_hold_range():
    works = Step(-3.7e-6, True)
    found = measure.boundary(works, 20e-6, -20e-6, 1e-6 / 500, 24)
    assert works(found)
    assert found - (-3.7e-6) <= 1e-6 / 500


def test_boundary_exact_steps():
    works = Step(EDGE, True)
    measure.boundary(works, 1.0, 0.0, RESOLUTION, CLOSING)
    assert works.calls - 2 == CLOSING


@pytest.mark.parametrize("good_above", [True, False])
def test_boundary_one_step_short(good_above):
    good, bad = (1.0, 0.0) if good_above else (0.0, 1.0)
    with pytest.raises(MeasureError):
        measure.boundary(Step(EDGE, good_above), good, bad, RESOLUTION, CLOSING - 1)


def test_boundary_bad_start():
    with pytest.raises(MeasureError):
        measure.boundary(Step(EDGE, True), 0.2, 0.0, RESOLUTION, CLOSING)


def test_boundary_working_end():
    with pytest.raises(MeasureError):
        measure.boundary(Step(EDGE, True), 1.0, 0.5, RESOLUTION, CLOSING)


@pytest.mark.parametrize("resolution", [0.0, -RESOLUTION])
def test_boundary_resolution(resolution):
    # a zero resolution would only fail once every step is spent, so it must be refused first
    works = Step(EDGE, True)
    with pytest.raises(MeasureError):
        measure.boundary(works, 1.0, 0.0, resolution, CLOSING)
    assert works.calls == 0


def test_boundary_already_closed():
    works = Step(EDGE, True)
    assert measure.boundary(works, 0.3 + RESOLUTION / 2, 0.3 - RESOLUTION / 2, RESOLUTION,
                            0) == 0.3 + RESOLUTION / 2


# ------------------------------------------------------------------------------
# tables and worst case
# ------------------------------------------------------------------------------

RISING = np.array([[1.0, 2.0, 3.0],
                   [2.0, 3.0, 4.0],
                   [3.0, 4.0, 5.0]])


def test_table_rising_accepted():
    table = measure.check_table("rising", RISING.tolist(), rising_along=(0, 1), positive=True)
    assert np.array_equal(table, RISING)


def test_table_flat_accepted():
    measure.check_table("flat", np.full((3, 3), 2.0), rising_along=(0, 1), positive=True)


FALLING = {
    0: np.array([[1.0, 2.0, 3.0],
                 [0.5, 2.5, 3.5],
                 [3.0, 4.0, 5.0]]),
    1: np.array([[1.0, 0.5, 3.0],
                 [2.0, 2.5, 4.0],
                 [3.0, 3.5, 5.0]]),
}


@pytest.mark.parametrize("axis", [0, 1])
def test_table_falling_refused(axis):
    table = FALLING[axis]
    with pytest.raises(MeasureError, match=f"axis {axis + 1}"):
        measure.check_table("falls", table, rising_along=(axis,))
    with pytest.raises(MeasureError, match=f"axis {axis + 1}"):
        measure.check_table("falls", table, rising_along=(0, 1))
    measure.check_table("falls", table, rising_along=(1 - axis,))
    measure.check_table("falls", table)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_table_not_finite_refused(bad):
    table = RISING.copy()
    table[1, 1] = bad
    with pytest.raises(MeasureError):
        measure.check_table("nan", table)


def test_table_empty_refused():
    with pytest.raises(MeasureError):
        measure.check_table("empty", [])


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_table_positive(value):
    table = RISING.copy()
    table[0, 0] = value
    with pytest.raises(MeasureError):
        measure.check_table("zero", table, positive=True)
    measure.check_table("zero", table, rising_along=(0, 1), positive=False)


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0], [-2.0, 3.0, 0.5]])
def test_worst_larger(values):
    assert measure.worst(values) == 3.0


def test_worst_negative():
    assert measure.worst(iter([-4e-12, -1e-12])) == -1e-12


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf, 1.0]])
def test_worst_refused(values):
    with pytest.raises(MeasureError):
        measure.worst(values)
