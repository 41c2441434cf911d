# ------------------------------------------------------------------------------
# test_char_column.py: column-cell runs, holder outputs and pulse widths
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from irvane.char import cells, column, periphery
from irvane.char.bench import Corner, Trace, Wave
from irvane.char.measure import MeasureError

VDD   = 0.4
NS    = 1e-9
UNIT  = 1e-6
TT    = Corner("tt", "tt", VDD, 25, 1.0)
SLEW  = 20 * NS
LIMIT = 800 * NS

# RD delays of the stand-in output latch, one per related pin, and its output ramp
DELAYS     = {"rbl0": 110 * NS, "rbl1": 170 * NS, "half": 230 * NS, "rck": 290 * NS}
OUT_RAMP   = 40 * NS
POINTS     = 40001


def sampled(waves, names, stop, points=POINTS):
    time = np.linspace(0.0, stop, points)
    return time, {name: np.interp(time, *zip(*waves[name].points)) for name in names}


def held_while(open_mask, data, time, limit, start):
    """Stored value of a latch that takes its data once open for `limit`."""
    stored = np.empty(time.size)
    value = start
    bounds = np.concatenate(([0], np.flatnonzero(np.diff(open_mask.astype(int))) + 1,
                             [time.size]))
    for first, last in zip(bounds[:-1], bounds[1:]):
        held = np.full(last - first, value)
        if open_mask[first]:
            since = time[first] if first else -np.inf
            taking = time[first:last] - since >= limit
            held[taking] = data[first:last][taking]
        stored[first:last] = held
        value = held[-1]
    return stored


def quiet_sources(vectors, names):
    zero = np.zeros(vectors["time"].size)
    vectors.update({f"i(v{name})": zero for name in names})
    vectors.update({"i(vvdd)": zero, "i(vvss)": zero})
    return vectors


# ------------------------------------------------------------------------------
# stand-in benches
# ------------------------------------------------------------------------------

class FakeStorage:
    """rf_stcell that takes WBL once WWL has stood high for `limit`; it starts at 0."""

    cell = "rf_stcell"
    inputs = ["wbl", "wblb", "wwl"]

    def __init__(self, limit):
        self.limit = limit

    def run(self, waves, loads, stop, forces=None, max_step=None, gmin=None):
        time, levels = sampled(waves, self.inputs, stop)
        stored = held_while(levels["wwl"] > VDD / 2, (levels["wbl"] > VDD / 2).astype(float),
                            time, self.limit, 0.0)
        vectors = {"time": time, "v(q)": stored * VDD, "v(qb)": (1 - stored) * VDD}
        vectors.update({f"v({name})": levels[name] for name in self.inputs})
        return Trace(quiet_sources(vectors, self.inputs), VDD)


class FakeHighLatch:
    """Output latch that takes the selected half once RCK has stood high for `limit`."""

    cell = "rf_olatch"
    inputs = ["rbl0", "rbl1", "half", "rck"]

    def __init__(self, limit):
        self.limit = limit

    def run(self, waves, loads, stop, forces=None, max_step=None, gmin=None):
        time, levels = sampled(waves, self.inputs, stop)
        digital = {name: (levels[name] > VDD / 2).astype(float) for name in self.inputs}
        selected = np.where(digital["half"] > 0, digital["rbl1"], digital["rbl0"])
        stored = held_while(levels["rck"] > VDD / 2, selected, time, self.limit, 0.0)
        vectors = {"time": time, "v(rd)": stored * VDD}
        vectors.update({f"v({name})": levels[name] for name in self.inputs})
        return Trace(quiet_sources(vectors, self.inputs), VDD)


class FakeOutputLatch:
    """Ideal output latch whose RD follows each input after that input's own delay."""

    cell = "rf_olatch"
    inputs = ["rbl0", "rbl1", "half", "rck"]

    def run(self, waves, loads, stop, forces=None, max_step=None, gmin=None):
        time, levels = sampled(waves, self.inputs, stop, 200001)
        digital = {name: levels[name] > VDD / 2 for name in self.inputs}
        state, value, ramps = np.empty(time.size), 0.0, []
        for k in range(time.size):
            if digital["rck"][k]:
                picked = digital["rbl1"][k] if digital["half"][k] else digital["rbl0"][k]
                if float(picked) != value:
                    cause = [name for name in self.inputs
                             if k and digital[name][k] != digital[name][k - 1]]
                    if len(cause) != 1:
                        raise AssertionError("stand-in latch saw no single cause")
                    value = float(picked)
                    pair = levels[cause[0]][k - 1:k + 1]
                    order = np.argsort(pair)
                    crossed = np.interp(VDD / 2, pair[order], time[k - 1:k + 1][order])
                    ramps.append((crossed + DELAYS[cause[0]], value))
            state[k] = value

        rd = np.zeros(time.size)
        for centre, level in ramps:
            share = np.clip((time - centre) / OUT_RAMP + 0.5, 0.0, 1.0)
            rd = rd + (level * VDD - rd) * share * (time >= centre - OUT_RAMP / 2)
        vectors = {"time": time, "v(rd)": rd}
        vectors.update({f"v({name})": levels[name] for name in self.inputs})
        return Trace(quiet_sources(vectors, self.inputs), VDD)


class FakeHolders:
    """Holder outputs as plain capacitors, driven only by their force switches."""

    cell = "rf_olatch"
    inputs = ["rbl0", "rbl1", "half", "rck"]

    def __init__(self, farads):
        self.farads = farads

    def run(self, waves, loads, stop, forces=None, max_step=None, gmin=None):
        time = np.linspace(0.0, stop, POINTS)
        vectors = {"time": time}
        for name, farad in self.farads.items():
            level = np.interp(time, *zip(*forces[name][0].points))
            vectors[f"v({name})"] = level
            vectors[f"i(vforce_{name})"] = -farad * np.gradient(level, time)
        return Trace(quiet_sources(vectors, self.inputs), VDD)


# ------------------------------------------------------------------------------
# WWL pulse of rf_stcell
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value", [0, 1])
def test_word_line_pulse_just_past_limit(value):
    runs = cells._Storage(FakeStorage(LIMIT), TT)
    loads = runs.loads(None, 1e-15, 1e-15)
    trace, _, since = runs.pulse(value, 1.002 * LIMIT, SLEW, loads)
    assert cells._written(trace, value, since)
    trace, _, since = runs.pulse(value, 0.998 * LIMIT, SLEW, loads)
    assert not cells._written(trace, value, since)


def test_word_line_pulse_margin():
    # 5 % and one resolution past the limit, so it works there and fails 30 % short
    runs = cells._Storage(FakeStorage(LIMIT), TT)
    loads = runs.loads(None, 1e-15, 1e-15)
    resolution = UNIT / 500
    width = runs.least_pulse(SLEW, loads)
    assert 1.05 * LIMIT + resolution <= width <= 1.05 * LIMIT + 3 * resolution
    for value in (0, 1):
        trace, _, since = runs.pulse(value, width, SLEW, loads)
        assert cells._written(trace, value, since)
        trace, _, since = runs.pulse(value, 0.7 * width, SLEW, loads)
        assert not cells._written(trace, value, since)


def test_word_line_pulse_never_writes():
    # the first write fails too, which the search must refuse rather than read as a pass
    runs = cells._Storage(FakeStorage(np.inf), TT)
    with pytest.raises(MeasureError, match="before the pulse did not take"):
        runs.least_pulse(SLEW, runs.loads(None, 1e-15, 1e-15))


class FakeStuckStorage(FakeStorage):
    """Takes its first write, then never another."""

    def run(self, waves, loads, stop, forces=None, max_step=None, gmin=None):
        trace = super().run(waves, loads, stop)
        time = trace.time
        first = time > 12 * UNIT
        for pin in ("q", "qb"):
            wave = trace.vectors[f"v({pin})"]
            wave[first] = np.interp(12 * UNIT, time, wave)
        return trace


def test_word_line_pulse_search_that_never_passes():
    runs = cells._Storage(FakeStuckStorage(LIMIT), TT)
    with pytest.raises(MeasureError, match="does not work"):
        runs.least_pulse(SLEW, runs.loads(None, 1e-15, 1e-15))


# ------------------------------------------------------------------------------
# RCK pulse and constraints of rf_olatch
# ------------------------------------------------------------------------------

def high_latch(limit, data="RBL0", statics=None):
    statics = statics if statics is not None else {"HALF": 0, "RBL1": 0}
    return periphery._Latch(FakeHighLatch(limit), TT, data, ("RD",),
                            lambda stored, clock: (stored,), 2e-15, 4 * UNIT, clock="RCK",
                            open_level=1, statics=statics, loaded=column.HOLDERS)


@pytest.mark.parametrize("value", [0, 1])
def test_clock_pulse_just_past_limit(value):
    runs = high_latch(LIMIT)
    assert runs.pulse(value, 1.002 * LIMIT, SLEW)
    assert not runs.pulse(value, 0.998 * LIMIT, SLEW)


def test_clock_pulse_margin_and_table():
    resolution = periphery.RESOLUTION_UNITS * UNIT
    runs = high_latch(LIMIT)
    width = runs.least_pulse(SLEW)
    assert 1.05 * LIMIT + resolution <= width <= 1.05 * LIMIT + 3 * resolution
    assert not runs.pulse(0, 0.7 * width, SLEW) and not runs.pulse(1, 0.7 * width, SLEW)

    # a pulse that RCK opens by rising is named by that edge
    arc = runs.width_arc((SLEW,) * 5, np.array([width, width, width]))
    assert (arc.pin, arc.related, arc.kind) == ("RCK", "RCK", "min_pulse_width")
    assert list(arc.tables) == ["rise_constraint"]


def test_clock_pulse_never_passes():
    with pytest.raises(MeasureError, match="does not work"):
        high_latch(np.inf).least_pulse(SLEW)


def test_select_stores_its_own_level():
    # with the halves at 0 and 1, HALF behaves as data and stores its level
    runs = high_latch(LIMIT, "HALF", {"RBL0": 0, "RBL1": 1})
    assert runs.pulse(1, 2 * LIMIT, SLEW) and runs.pulse(0, 2 * LIMIT, SLEW)
    runs = high_latch(LIMIT, "HALF", {"RBL0": 1, "RBL1": 0})
    assert not runs.pulse(1, 2 * LIMIT, SLEW)


def test_constraints_close_on_falling_clock(monkeypatch):
    monkeypatch.setattr(periphery._Latch, "_search", lambda self, works, good, bad: 1e-7)
    arcs = high_latch(LIMIT).constraints((SLEW,) * 5, pulse=False)
    assert [(arc.pin, arc.related, arc.kind) for arc in arcs] == [
        ("RBL0", "RCK", "setup_falling"), ("RBL0", "RCK", "hold_falling")]


# ------------------------------------------------------------------------------
# RD arcs of rf_olatch
# ------------------------------------------------------------------------------

def test_read_arcs_follow_their_own_pin():
    slews = (SLEW,)
    delay, _, charges = column._read_arcs(FakeOutputLatch(), TT, slews, (2.0,))
    for pin, value in DELAYS.items():
        for edge in ("rise", "fall"):
            assert delay[pin.upper()][f"cell_{edge}"][0, 0] == pytest.approx(value, rel=2e-3)
            assert delay[pin.upper()][f"{edge}_transition"][0, 0] == pytest.approx(
                0.6 * OUT_RAMP, rel=2e-2)
    assert set(charges) == set(column.LATCH_INPUTS)


def test_read_sequence_refuses_a_wrong_label(monkeypatch):
    sequence = list(column.SEQUENCE)
    sequence[2] = ({"RBL1": 1}, "RBL1")
    monkeypatch.setattr(column, "SEQUENCE", tuple(sequence))
    with pytest.raises(MeasureError, match="RD stands"):
        column._read_arcs(FakeOutputLatch(), TT, (SLEW,), (2.0,))


def test_read_sequence_times_both_edges_of_every_pin():
    held, seen = column._selected(column.START), set()
    levels = dict(column.START)
    for change, timed in column.SEQUENCE:
        levels.update(change)
        shown = column._selected(levels) if levels["RCK"] else held
        if timed:
            seen.add((timed, "rise" if shown else "fall"))
        held = shown
    assert seen == {(pin, edge) for pin in ("RBL0", "RBL1", "HALF", "RCK")
                    for edge in ("rise", "fall")}


# ------------------------------------------------------------------------------
# holder outputs of rf_olatch
# ------------------------------------------------------------------------------

def test_holder_capacitance_by_name():
    # unequal capacitors, so a swapped name or a factor of two shows
    farads = {"rbh0": 0.7e-15, "rbh1": 1.4e-15}
    charges = column._holder_capacitance(FakeHolders(farads), TT, SLEW)
    for name, farad in farads.items():
        for value, edge in charges[name.upper()]:
            assert value == pytest.approx(farad, rel=2e-2, abs=0.0), (name, edge)
    assert {edge for _, edge in charges["RBH0"]} == {"rise", "fall"}


def test_holder_capacitance_garbled_current():
    farads = {"rbh0": 0.7e-15, "rbh1": np.nan}
    with pytest.raises(MeasureError, match="not finite"):
        column._holder_capacitance(FakeHolders(farads), TT, SLEW)


def test_holder_pin_description():
    pins = {pin.name: pin for pin in (
        cells.Pin(name, "output", 1.0, 1.0, 1.0, function="IQ", three_state="RCK")
        for name in column.HOLDERS)}
    assert set(pins) == {"RBH0", "RBH1"}
    assert all(pin.three_state == "RCK" for pin in pins.values())


# ------------------------------------------------------------------------------
# holder enable and disable arcs
# ------------------------------------------------------------------------------

# holder timing of the stand-in, by holder, and the extra wait when it holds a 1
HOLD_DELAY   = {"rbh0": 150 * NS, "rbh1": 210 * NS}
HELD_EXTRA   = 40 * NS
FADE         = 100 * NS


def rck_crossing(time, rck, edge, after=0.0):
    sense = 1.0 if edge == "rise" else -1.0
    past = sense * (rck - VDD / 2) >= 0
    k = np.flatnonzero(past[1:] & ~past[:-1] & (time[1:] > after))[0] + 1
    return np.interp(VDD / 2, *((rck[k - 1:k + 1], time[k - 1:k + 1]) if sense > 0 else
                                (rck[k - 1:k + 1][::-1], time[k - 1:k + 1][::-1])))


class FakeHolderDrive:
    """Holders that take the value of RBL0 as RCK falls. Each output leaves its forced
    level for the held one a fixed time after that, and each holder's conduction fades
    out a fixed time after RCK rises again."""

    cell = "rf_olatch"
    inputs = ["rbl0", "rbl1", "half", "rck"]

    def run(self, waves, loads, stop, forces=None, max_step=None, gmin=None):
        time, levels = sampled(waves, self.inputs, stop)
        rck = levels["rck"]
        fall = rck_crossing(time, rck, "fall")
        held = float(np.interp(fall, time, levels["rbl0"]) > VDD / 2)
        try:
            rise = rck_crossing(time, rck, "rise", after=fall)
        except IndexError:
            rise = np.inf
        vectors = {"time": time, "v(rd)": np.full(time.size, held * VDD)}
        for name, delay in HOLD_DELAY.items():
            wait = delay + HELD_EXTRA * held
            level, release = forces[name]
            forced = np.interp(time, *zip(*level.points))
            if release is None:
                # conduction into the held output, fading out after RCK rises
                share = np.clip((time - rise - wait) / FADE, 0.0, 1.0)
                on = (time > fall) * (1.0 - share)
                vectors[f"v({name})"] = forced
                vectors[f"i(vforce_{name})"] = -1e-9 * (held * VDD - forced) * on
            else:
                moved = np.clip((time - fall - wait) / (2 * NS) + 0.5, 0.0, 1.0)
                moved = np.where(time < release, 0.0, moved)
                vectors[f"v({name})"] = forced + (held * VDD - forced) * moved
                vectors[f"i(vforce_{name})"] = np.zeros(time.size)
        vectors.update({f"v({name})": levels[name] for name in self.inputs})
        return Trace(quiet_sources(vectors, self.inputs), VDD)


def test_holder_enable_by_name_and_edge():
    enable = column._holder_enable(FakeHolderDrive(), TT, (SLEW,), (5.0,))
    for name, delay in HOLD_DELAY.items():
        # a rising output holds a 1
        assert enable[name.upper()]["cell_rise"][0, 0] == pytest.approx(delay + HELD_EXTRA,
                                                                        abs=3 * NS)
        assert enable[name.upper()]["cell_fall"][0, 0] == pytest.approx(delay, abs=3 * NS)


def test_holder_disable_by_name_and_edge():
    disable = column._holder_disable(FakeHolderDrive(), TT, (SLEW,))
    for name, delay in HOLD_DELAY.items():
        # Liberty names a disable by the level left: rise is 0 to Z, fall is 1 to Z
        for edge, held in (("rise", 0), ("fall", 1)):
            start = delay + HELD_EXTRA * held
            assert disable[name.upper()][f"cell_{edge}"][0] == pytest.approx(
                start + 0.9 * FADE, abs=3 * NS), (name, edge)
            assert disable[name.upper()][f"{edge}_transition"][0] == pytest.approx(
                0.8 * FADE, abs=3 * NS), (name, edge)


# ------------------------------------------------------------------------------
# rf_wdrv
# ------------------------------------------------------------------------------

# WBL and WBLB delays of the stand-in driver, by output edge
DRIVER_DELAYS = {("wbl", "rise"): 300 * NS, ("wbl", "fall"): 420 * NS,
                 ("wblb", "rise"): 260 * NS, ("wblb", "fall"): 380 * NS}


class FakeWriteDriver:
    """WBL follows WD and WBLB its inverse, each edge after its own delay."""

    cell = "rf_wdrv"
    inputs = ["wd"]

    def run(self, waves, loads, stop, forces=None, max_step=None, gmin=None):
        time, levels = sampled(waves, self.inputs, stop)
        wd = levels["wd"]
        high = wd > VDD / 2
        changes = np.flatnonzero(high[1:] != high[:-1]) + 1
        vectors = {"time": time, "v(wd)": wd}
        for out, inverted in (("wbl", False), ("wblb", True)):
            level = np.full(time.size, VDD * (high[0] != inverted))
            for k in changes:
                pair = wd[k - 1:k + 1]
                order = np.argsort(pair)
                crossed = np.interp(VDD / 2, pair[order], time[k - 1:k + 1][order])
                target = float(high[k] != inverted)
                edge = "rise" if target else "fall"
                centre = crossed + DRIVER_DELAYS[out, edge]
                share = np.clip((time - centre) / OUT_RAMP + 0.5, 0.0, 1.0)
                level = level + (target * VDD - level) * share
            vectors[f"v({out})"] = level
        return Trace(quiet_sources(vectors, self.inputs), VDD)

    def static(self, levels, gmin):
        return 1e-12


def test_write_driver_arcs_by_edge():
    data = column.write_driver(FakeWriteDriver(), TT)
    arcs = {arc.pin: arc for arc in data.arcs}
    assert (arcs["WBL"].sense, arcs["WBLB"].sense) == ("positive_unate", "negative_unate")
    for (out, edge), delay in DRIVER_DELAYS.items():
        table = arcs[out.upper()].tables[f"cell_{edge}"]
        assert table.values[0, 0] == pytest.approx(delay * 1e9, abs=2.0), (out, edge)
    assert {pin.name: pin.function for pin in data.pins} == {"WD": "", "WBL": "WD",
                                                            "WBLB": "!WD"}


# ------------------------------------------------------------------------------
# loads of the trials
# ------------------------------------------------------------------------------

class LoadRecorder(FakeOutputLatch):
    def __init__(self):
        self.seen = []

    def run(self, waves, loads, stop, forces=None, max_step=None, gmin=None):
        self.seen.append(dict(loads))
        return super().run(waves, loads, stop, forces, max_step, gmin)


def test_trials_load_the_holders_lightly():
    bench = LoadRecorder()
    column._read_arcs(bench, TT, (SLEW,), (2.0, 40.0))
    lightest = column.HOLDER_LOADS_FF[0] * 1e-15
    assert all(loads["rbh0"] == loads["rbh1"] == lightest for loads in bench.seen)
    assert sorted({loads["rd"] for loads in bench.seen}) == pytest.approx([2e-15, 40e-15],
                                                                          rel=1e-9, abs=0.0)

    runs = column.constraint_runs(bench, TT, "RBL0", 4 * UNIT)
    assert runs.loads == {"rd": column.LOADS_FF["rf_olatch"][0] * 1e-15,
                          "rbh0": column.LOADS_FF["rf_olatch"][0] * 1e-15,
                          "rbh1": column.LOADS_FF["rf_olatch"][0] * 1e-15}
