# ------------------------------------------------------------------------------
# test_char_cells.py: characteriser helpers on synthetic traces
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from irvane.char import cells, measure
from irvane.char.bench import Trace, Wave, ramp_length
from irvane.char.measure import MeasureError

VDD  = 0.4
NS   = 1e-9
BAND = 0.1 * VDD

# triangle pulse on a steady leakage current
LEAK  = 2e-9
PEAK  = 10e-6
HALF  = 1 * NS
PULSE = PEAK * HALF
LOAD  = 5e-15


def near(value, rel=1e-12, margin=0.0):
    # pytest.approx adds 1e-12 absolute by default, which swamps femtojoules and femtocoulombs
    return pytest.approx(value, rel=rel, abs=margin)


def trace(time, **vectors):
    named = {"time": np.asarray(time, dtype=float)}
    for key, values in vectors.items():
        kind, node = key.split("_", 1)
        named[f"{kind}({node})"] = np.asarray(values, dtype=float)
    return Trace(named, VDD)


def drawn_current(scale=1.0):
    """Current drawn from a source, the leakage plus a triangle of PULSE coulombs at 3 ns."""
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * NS
    pulse = np.array([0.0, 0.0, 0.0, PEAK, 0.0, 0.0, 0.0])
    return time, LEAK + scale * pulse


# ------------------------------------------------------------------------------
# pin capacitance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(2e-15, 3e-15), (3e-15, 2e-15)])
def test_capacitance_larger_edge(rise, fall):
    values = [(rise, "rise"), (0.5 * fall, "fall"), (0.5 * rise, "rise"), (fall, "fall")]
    assert cells._capacitance(values) == (max(rise, fall), rise, fall)


def test_capacitance_needs_both_edges():
    with pytest.raises(MeasureError):
        cells._capacitance([(2e-15, "rise"), (3e-15, "rise")])


def test_pin_charge():
    time, drawn = drawn_current()
    run = trace(time, i_vqb=-drawn)
    assert cells._pin_charge(run, "vqb", 1.5 * NS, 5.5 * NS) == near(PULSE, 1e-9)


def test_pin_charge_returned():
    time, drawn = drawn_current(-0.01)
    run = trace(time, i_vrwl=-drawn)
    charge = cells._pin_charge(run, "vrwl", 1.5 * NS, 5.5 * NS)
    assert charge == near(-0.01 * PULSE, 1e-9)


# ------------------------------------------------------------------------------
# switching energy
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rising", [True, False])
def test_edge_energy(rising):
    time, drawn = drawn_current()
    run = trace(time, i_vvdd=-drawn)
    energy = cells._edge_energy(run, 1.5 * NS, 5.5 * NS, LOAD, rising)
    expected = VDD * PULSE - (LOAD * VDD ** 2 if rising else 0.0)
    assert energy == near(expected, 1e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_energy_leakage_only(rising):
    time = np.array([0.0, 2.0, 4.0, 6.0]) * NS
    run = trace(time, i_vvdd=np.full(time.size, -LEAK))
    energy = cells._edge_energy(run, 1.0 * NS, 5.0 * NS, LOAD, rising)
    expected = -LOAD * VDD ** 2 if rising else 0.0
    assert energy == near(expected, rel=1e-9, margin=1e-30)


# ------------------------------------------------------------------------------
# settled band
# ------------------------------------------------------------------------------

TIME      = np.linspace(0.0, 10.0, 21) * NS
REFERENCE = np.array([0.0, 1.0, 3.0, 10.0]) * NS
INSIDE    = 0.99 * BAND
OUTSIDE   = 1.01 * BAND


def reference_run():
    return trace(REFERENCE, v_q=[0.0, 0.0, VDD, VDD], v_qb=[VDD, VDD, 0.0, 0.0])


def disturbed_run(pin, size, at=6.0 * NS):
    reference = reference_run()
    levels = {node: np.interp(TIME, REFERENCE, reference.v(node)) for node in ("q", "qb")}
    levels[pin][np.argmin(np.abs(TIME - at))] += size
    return trace(TIME, v_q=levels["q"], v_qb=levels["qb"])


@pytest.mark.parametrize("pin", ["q", "qb"])
@pytest.mark.parametrize("size, kept", [(INSIDE, True), (-INSIDE, True), (OUTSIDE, False),
                                        (-OUTSIDE, False)])
def test_follows_band(pin, size, kept):
    assert cells._follows(disturbed_run(pin, size), reference_run(), 2.0 * NS) is kept


def test_follows_interpolates_reference():
    # mid-ramp points of the run fall between the points of the reference
    assert cells._follows(disturbed_run("q", 0.0), reference_run(), 1.0 * NS)


def test_follows_ignores_before_begin():
    run = disturbed_run("qb", 3 * BAND, at=1.5 * NS)
    assert cells._follows(run, reference_run(), 2.0 * NS)
    assert not cells._follows(run, reference_run(), 1.0 * NS)


def test_follows_empty_window():
    with pytest.raises(MeasureError):
        cells._follows(reference_run(), reference_run(), 11.0 * NS)


def written_run(value, pin, size):
    q = np.full(TIME.size, value * VDD)
    qb = np.full(TIME.size, (1 - value) * VDD)
    levels = {"q": q, "qb": qb}
    levels[pin][12] += size if levels[pin][12] == 0.0 else -size
    return trace(TIME, v_q=q, v_qb=qb)


@pytest.mark.parametrize("value", [0, 1])
@pytest.mark.parametrize("pin", ["q", "qb"])
@pytest.mark.parametrize("size, held", [(INSIDE, True), (OUTSIDE, False)])
def test_written_band(value, pin, size, held):
    assert cells._written(written_run(value, pin, size), value, 2.0 * NS) is held


@pytest.mark.parametrize("value", [0, 1])
def test_written_wrong_value(value):
    assert not cells._written(written_run(1 - value, "q", 0.0), value, 2.0 * NS)


# ------------------------------------------------------------------------------
# input waves
# ------------------------------------------------------------------------------

def wave_arrays(wave):
    numbers = [float(x) for x in wave.pwl().split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


@pytest.mark.parametrize("slew", [1e-9, 20e-9, 3000e-9])
def test_ramp_length(slew):
    assert ramp_length(slew) == near(slew / 0.6)


@pytest.mark.parametrize("slew, centre", [(20e-9, 5e-6), (3000e-9, 25e-6)])
def test_wave_slew_and_centre(slew, centre):
    wave = Wave(0.0).to(VDD, centre, slew).to(0.0, centre + 4 * slew, slew)
    time = np.array([t for t, _ in wave.points])
    level = np.array([v for _, v in wave.points])
    for edge, after, middle in (("rise", 0.0, centre), ("fall", centre, centre + 4 * slew)):
        low = measure.crossing(time, level, 0.2 * VDD, edge, after)
        high = measure.crossing(time, level, 0.8 * VDD, edge, after)
        assert abs(high - low) == near(slew, 1e-9)
        assert 0.5 * (low + high) == near(middle)


def test_wave_pwl_text():
    slew, centre = 20e-9, 5e-6
    time, level = wave_arrays(Wave(0.0).to(VDD, centre, slew))
    low = measure.crossing(time, level, 0.2 * VDD, "rise")
    high = measure.crossing(time, level, 0.8 * VDD, "rise")
    assert high - low == near(slew, 1e-6)
    assert time[0] == 0.0 and level[0] == 0.0
    assert time[-1] >= 1.0 and level[-1] == near(VDD)


def test_wave_held():
    time, level = wave_arrays(Wave(VDD))
    assert list(level) == [VDD, VDD]
    assert time[-1] > 1.0


@pytest.mark.parametrize("begin", [14.9e-9, 12e-9, 6e-9])
def test_wave_overlap_refused(begin):
    # the first ramp runs from 5 ns to 15 ns, and a 6 ns slew ramps for 10 ns
    wave = Wave(0.0).to(VDD, 10e-9, 6e-9)
    with pytest.raises(ValueError):
        wave.to(0.0, begin + 5e-9, 6e-9)


def test_wave_adjacent_ramps():
    wave = Wave(0.0).to(VDD, 10e-9, 6e-9).to(0.0, 20.001e-9, 6e-9)
    assert [v for _, v in wave.points] == [0.0, 0.0, VDD, VDD, 0.0]


def test_wave_before_zero_refused():
    with pytest.raises(ValueError):
        Wave(0.0).to(VDD, 4e-9, 6e-9)


# ------------------------------------------------------------------------------
# constraint tables by data edge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind, value, table", [
    ("setup", 1, "rise_constraint"), ("setup", 0, "fall_constraint"),
    ("hold", 1, "fall_constraint"), ("hold", 0, "rise_constraint"),
])
def test_constraint_named_by_the_data_edge(kind, value, table):
    # a hold run takes the data away from the stored value, so its edge is the opposite
    assert cells.constraint_table(kind, value) == table
