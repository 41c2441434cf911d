# ------------------------------------------------------------------------------
# periphery.py: characterisation runs of rf_wldrv, rf_abuf and rf_cgate
# ------------------------------------------------------------------------------

import itertools

import numpy as np

from irvane.char import measure
from irvane.char.bench import Wave, pulse as _pulse, ramp_length, stop_time as _stop
from irvane.char.cells import (CONSTRAINT_MARGIN, CONSTRAINT_SLEWS, LEAKAGE_GMIN, SEARCH_STEPS,
                               SETTLED, SLEWS_NS, Arc, CellData, Pin, Power, Table, _area,
                               _edge_energy, _input_pin, _pin_charge, _table_ns,
                               constraint_table)
from irvane.layout import floorplan

# load grids at every corner, bracketing the lines each cell drives
LOADS_FF = {
    "rf_wldrv": (4.0, 12.0, 24.0, 38.0, 60.0),
    "rf_abuf":  (2.0, 5.0, 12.0, 30.0, 60.0),
    "rf_cgate": (20.0, 50.0, 100.0, 200.0, 300.0),
}

# Quiet time after each input ramp, in units of 1 us at tt. RWLB rises through one
# 0.65 um pfet when an address input falls, and into 60 fF its supply current takes
# most of this time to die away, which the edge energy must include.
SETTLE_UNITS = 10.0

# outputs must be this near a rail as an event window closes, as a share of the supply
QUIET = 0.02

# Runs step at most a quarter unit, and latch trials half a unit. ngspice still resolves
# every edge by its own error control, and against a twentieth of a unit the delays move
# by under 0.2 %.
MAX_STEP_UNITS   = 0.25
TRIAL_STEP_UNITS = 0.5

# A latch trial lasts as long after its last edge as sign-off gives a vector to settle,
# four delays and five transitions at the lightest load, so that a late flip of the
# stored value is seen here as it is there.
DELAY_WEIGHT      = 4
TRANSITION_WEIGHT = 5

# a switching output may lag its reference run by this share of its delay, as the
# sign-off arcs check allows before it calls a constraint disturbed
PUSH_OUT = 0.01

# search brackets of the constraints and pulse widths
SEARCH_UNITS     = 6.0
RESOLUTION_UNITS = 1 / 500

WRITE = ("W0", "W1", "W2", "WCK")
READ  = ("R0", "R1", "R2", "RCK")

OPPOSITE = {"rise": "fall", "fall": "rise"}
DELAYS   = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGIES = ("rise_power", "fall_power")


def _grid(corner, cell):
    slews = tuple(s * 1e-9 * corner.scale for s in SLEWS_NS)
    return slews, LOADS_FF[cell]


def _ns(values):
    return tuple(v * 1e9 for v in values)


# ------------------------------------------------------------------------------
# run sequences
# ------------------------------------------------------------------------------

class _Timeline:
    """Input waves built one event after another, each followed by a quiet time."""

    def __init__(self, levels, unit):
        self.waves = {name.lower(): Wave(level) for name, level in levels.items()}
        self.unit = unit
        self.now = unit
        self.settle = SETTLE_UNITS * unit

    def move(self, levels, slew):
        """Ramp the named inputs together and return the event window (begin, end)."""
        half = ramp_length(slew) / 2
        begin = self.now
        for name, level in levels.items():
            self.waves[name.lower()].to(level, begin + half, slew)
        self.now = begin + 2 * half + self.settle

        # The window shuts a unit before the next event. Its ramp would otherwise count in
        # the steady currents read at the window end, and through the coupling between
        # extracted input lines in the charge of the other inputs too.
        return begin, self.now - self.unit


def _switch(trace, source, target, source_edge, target_edge, window):
    """Delay and transition of one output edge, which must fall inside its event window."""
    begin, end = window
    t = trace.time
    value, start = measure.delay(t, trace.v(source), trace.v(target), trace.vdd, source_edge,
                                 target_edge, after=begin)
    if start + value > end:
        raise measure.MeasureError(f"{target} did not {target_edge} before its event window "
                                   f"closed at {end:.4g} s")
    return value, measure.transition(t, trace.v(target), trace.vdd, target_edge, begin)


def _quiet(trace, outputs, windows):
    """Refuse a run whose outputs still move as an event window closes, since the edge
    energy of that window would miss its tail."""
    band = QUIET * trace.vdd
    for begin, end in windows:
        for out in outputs:
            level = measure.level_at(trace.time, trace.v(out), end)
            if min(level, trace.vdd - level) > band:
                raise measure.MeasureError(f"{out} stands at {level:.4g} V as its event "
                                           f"window closes at {end:.4g} s")


def _direction(trace, node, window):
    """Direction in which a node moves over an event window."""
    begin, end = window
    start = measure.level_at(trace.time, trace.v(node), begin)
    finish = measure.level_at(trace.time, trace.v(node), end)
    if abs(finish - start) < 0.5 * trace.vdd:
        raise measure.MeasureError(f"{node} does not switch between {begin:.4g} s and {end:.4g} s")
    return "rise" if finish > start else "fall"


def _settle_time(tables):
    """Sign-off's settling time of a vector, from delay tables at their first entry."""
    return max(DELAY_WEIGHT * table[f"cell_{edge}"][0, 0]
               + TRANSITION_WEIGHT * table[f"{edge}_transition"][0, 0]
               for table in tables for edge in ("rise", "fall"))


def _last_crossing(time, wave, level, edge, after):
    found = measure.crossing(time, wave, level, edge, after)
    while True:
        try:
            found = measure.crossing(time, wave, level, edge, np.nextafter(found, np.inf))
        except measure.MeasureError:
            return found


def _charge(trace, pin, edge, window):
    """Input charge over swing of one edge, with its direction."""
    sign = 1.0 if edge == "rise" else -1.0
    return sign * _pin_charge(trace, f"v{pin.lower()}", *window) / trace.vdd, edge


def _cell_tables(delay, energy, slews, loads, label):
    timing = {k: _table_ns("delay", slews, loads, v, name=f"{label} {k}")
              for k, v in delay.items()}
    power = {k: Table("power", _ns(slews), loads, v * 1e15) for k, v in energy.items()}
    return timing, power


# ------------------------------------------------------------------------------
# rf_wldrv: decode NANDs and word-line drivers
# ------------------------------------------------------------------------------

def word_line_driver(bench, corner):
    vdd = corner.vdd
    unit = 1e-6 * corner.scale
    slews, loads = _grid(corner, "rf_wldrv")
    shape = (len(slews), len(loads))
    driven = (("WWL", WRITE, "positive_unate"), ("RWL", READ, "positive_unate"),
              ("RWLB", READ, "negative_unate"))
    delay = {(out, pin): {k: np.zeros(shape) for k in DELAYS}
             for out, inputs, _ in driven for pin in inputs}
    energy = {key: {k: np.zeros(shape) for k in ENERGIES} for key in delay}
    charges = {pin: [] for pin in WRITE + READ}

    # each input in turn falls and rises with the others of its side high
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            farad = load * 1e-15
            line = _Timeline({pin: vdd for pin in WRITE + READ}, unit)
            events = [(pin, edge, line.move({pin: 0.0 if edge == "fall" else vdd}, slew))
                      for pin in WRITE + READ for edge in ("fall", "rise")]
            trace = bench.run(line.waves, {out.lower(): farad for out, _, _ in driven},
                              _stop(line.now, unit), max_step=MAX_STEP_UNITS * unit)
            _quiet(trace, [out for out, _, _ in driven], [window for _, _, window in events])

            for pin, edge, window in events:
                outputs = [(out, edge if sense == "positive_unate" else OPPOSITE[edge])
                           for out, inputs, sense in driven if pin in inputs]
                rises = sum(out_edge == "rise" for _, out_edge in outputs)
                spent = _edge_energy(trace, *window, rises * farad, rising=True)
                for out, out_edge in outputs:
                    value, slope = _switch(trace, pin, out, edge, out_edge, window)
                    delay[(out, pin)][f"cell_{out_edge}"][i, j] = value
                    delay[(out, pin)][f"{out_edge}_transition"][i, j] = slope

                    # RWL and RWLB switch together and share the event's energy
                    energy[(out, pin)][f"{out_edge}_power"][i, j] = spent / len(outputs)
                if i == 0 and j == 0:
                    charges[pin].append(_charge(trace, pin, edge, window))

    # leakage in every input state
    leakage = []
    for state in itertools.product((0, 1), repeat=len(WRITE + READ)):
        levels = {pin.lower(): level * vdd for pin, level in zip(WRITE + READ, state)}
        when = "&".join(("" if level else "!") + pin for pin, level in zip(WRITE + READ, state))
        leakage.append((when, bench.static(levels, LEAKAGE_GMIN) * 1e12))

    pins = [_input_pin(pin, charges[pin]) for pin in WRITE + READ]
    pins += [Pin("WWL", "output", function="WCK&W0&W1&W2"),
             Pin("RWL", "output", function="RCK&R0&R1&R2"),
             Pin("RWLB", "output", function="!(RCK&R0&R1&R2)")]

    arcs, powers = [], []
    for out, inputs, sense in driven:
        for pin in inputs:
            timing, power = _cell_tables(delay[(out, pin)], energy[(out, pin)], slews, loads,
                                         f"{pin}-{out}")
            arcs.append(Arc(out, pin, "combinational", sense, timing))
            powers.append(Power(out, pin, power))
    return CellData("rf_wldrv", _area(floorplan.WLDRV), pins, arcs, powers, leakage)


# ------------------------------------------------------------------------------
# latch runs shared by rf_abuf and rf_cgate
# ------------------------------------------------------------------------------

class _Latch:
    """Constraint and pulse runs of a latch transparent while its clock stands at
    `open_level` (CLK low by default).

    `shown(stored, clock)` gives the output levels, as shares of the supply, for a
    stored value and a clock level. `settle` is the time a trial runs on after the ramp
    of its last edge. `statics` holds the other inputs at fixed shares of the supply,
    and `loads` names outputs that are loaded but not judged.
    """

    def __init__(self, bench, corner, data, outputs, shown, load, settle, clock="CLK",
                 open_level=0, statics=None, loaded=()):
        self.bench = bench
        self.vdd = corner.vdd
        self.unit = 1e-6 * corner.scale
        self.data = data.lower()
        self.clock = clock.lower()
        self.outputs = [out.lower() for out in outputs]
        self.shown = shown
        self.loads = {out: load for out in self.outputs + [out.lower() for out in loaded]}
        self.preset_slew = SLEWS_NS[0] * 1e-9 * corner.scale
        self.settle = settle
        self.open_level = open_level
        self.closed = 1 - open_level
        self.close_edge = "rise" if open_level == 0 else "fall"
        self.statics = {name.lower(): share * corner.vdd
                        for name, share in (statics or {}).items()}

    def waves(self, data, clock):
        found = {name: Wave(level) for name, level in self.statics.items()}
        found.update({self.data: data, self.clock: clock})
        return found

    def clock_wave(self, centre, slew):
        """Clock from the open level to the shut one, centred on `centre`."""
        return Wave(self.open_level * self.vdd).to(self.closed * self.vdd, centre, slew)

    def run(self, waves, last, longest):
        """Run a trial whose last edge is centred at `last` and whose longest ramp lasts
        `longest`. Returns the run and its judged window, which ends where sign-off's would."""
        window = (last + longest / 2 + self.settle / 2, last + longest + self.settle)
        trace = self.bench.run(waves, self.loads, _stop(window[1], self.unit),
                               max_step=TRIAL_STEP_UNITS * self.unit)
        return trace, window

    def levels(self, stored, clock):
        return dict(zip(self.outputs, (share * self.vdd for share in self.shown(stored, clock))))

    def ends_at(self, trace, stored, window, since, before):
        """True when the outputs settle to the stored value over the judged window.

        An output that is meant to keep the level it had at `since` must also hold it from
        there, with no glitch.
        """
        band = SETTLED * self.vdd
        t = trace.time
        for out, level in self.levels(stored, self.closed).items():
            start = since if abs(level - before[out]) < band else window[0]
            inside = (t >= start) & (t <= window[1])
            if not np.any(inside):
                raise measure.MeasureError("settling window holds no point")
            if np.any(np.abs(trace.v(out)[inside] - level) > band):
                return False
        return True

    def follows(self, trace, reference, begin, window):
        """True when the outputs keep to a reference run whose data never moves.

        An output that stands in the reference must stay within the settled band of it.
        One that switches there must end at the same level and may lead it, but lag it
        by no more than PUSH_OUT of its delay.
        """
        band = SETTLED * self.vdd
        t = trace.time
        clock = measure.crossing(reference.time, reference.v(self.clock), self.vdd / 2,
                                 self.close_edge, begin)
        for out in self.outputs:
            first = measure.level_at(reference.time, reference.v(out), begin)
            final = measure.level_at(reference.time, reference.v(out), window[1])
            if abs(final - first) < band:
                inside = (t >= begin) & (t <= window[1])
                other = np.interp(t[inside], reference.time, reference.v(out))
                if np.any(np.abs(trace.v(out)[inside] - other) > band):
                    return False
                continue

            inside = (t >= window[0]) & (t <= window[1])
            if not np.any(inside):
                raise measure.MeasureError("settling window holds no point")
            if np.any(np.abs(trace.v(out)[inside] - final) > band):
                return False
            edge = "rise" if final > first else "fall"
            due = measure.crossing(reference.time, reference.v(out), self.vdd / 2, edge, begin)
            late = _last_crossing(t, trace.v(out), self.vdd / 2, edge, begin)
            if late > due + PUSH_OUT * (due - clock):
                return False
        return True

    # --------------------------------------------------------------------------
    # trials
    # --------------------------------------------------------------------------

    def setup(self, value, offset, clock_slew, data_slew):
        """Data reaches the value `offset` before the clock shuts the latch, and the latch
        must keep it."""
        u, vdd = self.unit, self.vdd
        half = max(ramp_length(clock_slew), ramp_length(data_slew)) / 2
        close = u + half + max(offset, 0.0)
        data = Wave((1 - value) * vdd).to(value * vdd, close - offset, data_slew)
        clock = self.clock_wave(close, clock_slew)
        trace, window = self.run(self.waves(data, clock), max(close, close - offset), 2 * half)
        return self.ends_at(trace, value, window, 0.0, self.levels(1 - value, self.open_level))

    def hold(self, value, offset, clock_slew, data_slew):
        """Data leaves the value `offset` after the clock shuts the latch, or never where
        `offset` is None.

        Returns the run, the start of the clock ramp and the judged window. A run whose
        data never moves lasts as long as the latest run of a search.
        """
        u, vdd = self.unit, self.vdd
        span = 0.5 * (ramp_length(clock_slew) + ramp_length(data_slew))

        # the clock shuts at one time in every run of a search, so each can be set against
        # its reference point by point
        close = 2 * u + 2 * span + SEARCH_UNITS * u
        data = Wave(value * vdd)
        if offset is None:
            last = close + span + SEARCH_UNITS * u
        else:
            data.to((1 - value) * vdd, close + offset, data_slew)
            last = max(close, close + offset)
        clock = self.clock_wave(close, clock_slew)
        longest = max(ramp_length(clock_slew), ramp_length(data_slew))
        trace, window = self.run(self.waves(data, clock), last, longest)
        return trace, close - ramp_length(clock_slew) / 2, window

    def pulse(self, value, width, slew):
        """The clock stands shut over the old value, with the new one at the data input,
        then opens the latch for `width`. The latch must take the new value."""
        u, vdd = self.unit, self.vdd
        preset = ramp_length(self.preset_slew)
        clock = self.clock_wave(u + preset / 2, self.preset_slew)
        data = Wave((1 - value) * vdd).to(value * vdd, 2 * u + preset, self.preset_slew)
        since = 3 * u + 2 * preset
        centre = since + ramp_length(slew) / 2
        _pulse(clock, centre, width, slew, self.open_level * vdd)
        trace, window = self.run(self.waves(data, clock), centre + width, ramp_length(slew))
        return self.ends_at(trace, value, window, since, self.levels(1 - value, self.closed))

    # --------------------------------------------------------------------------
    # searches
    # --------------------------------------------------------------------------

    def _search(self, works, good, bad):
        resolution = RESOLUTION_UNITS * self.unit
        found = measure.boundary(works, good, bad, resolution, SEARCH_STEPS)
        return found + CONSTRAINT_MARGIN * abs(found) + resolution

    def least_pulse(self, slew):
        """Shortest open pulse of the clock that takes in either value, with margin."""
        found = []
        for value in (0, 1):
            def works(width):
                return self.pulse(value, width, slew)

            found.append(self._search(works, ramp_length(slew) + SEARCH_UNITS * self.unit,
                                      RESOLUTION_UNITS * self.unit))
        return measure.worst(found)

    def widths(self, slews):
        """Least open pulse of the clock by clock slew."""
        return np.array([self.least_pulse(slews[k]) for k in CONSTRAINT_SLEWS])

    def width_arc(self, slews, width):
        """Pulse width arc of the clock, named by the edge that opens the pulse."""
        index = [slews[k] for k in CONSTRAINT_SLEWS]
        edge = "fall" if self.open_level == 0 else "rise"
        return Arc(self.clock.upper(), self.clock.upper(), "min_pulse_width", "",
                   {f"{edge}_constraint": _table_ns("width", index, None, width,
                                                    rising_along=(), positive=True,
                                                    name=f"{self.clock.upper()} pulse")})

    def constraints(self, slews, pulse=True):
        """Setup and hold of the data against the closing clock edge, in tables of
        (clock slew, data slew), and the least open pulse of the clock by clock slew."""
        u = self.unit
        index = [slews[k] for k in CONSTRAINT_SLEWS]
        shape = (len(index), len(index))
        tables = {kind: {k: np.zeros(shape) for k in ("rise_constraint", "fall_constraint")}
                  for kind in ("setup", "hold")}

        for a, clock_slew in enumerate(index):
            for b, data_slew in enumerate(index):
                span = 0.5 * (ramp_length(clock_slew) + ramp_length(data_slew))
                for value in (0, 1):
                    def setup_works(offset):
                        return self.setup(value, offset, clock_slew, data_slew)

                    tables["setup"][constraint_table("setup", value)][a, b] = self._search(
                        setup_works, span + SEARCH_UNITS * u, -span - u)

                    # the clock edge alone moves the outputs, so compare with a run whose
                    # data never moves
                    reference, begin, _ = self.hold(value, None, clock_slew, data_slew)

                    def hold_works(offset):
                        trace, _, window = self.hold(value, offset, clock_slew, data_slew)
                        return self.follows(trace, reference, begin, window)

                    tables["hold"][constraint_table("hold", value)][a, b] = self._search(
                        hold_works, span + SEARCH_UNITS * u, -span - SEARCH_UNITS * u)

        edge = "rising" if self.close_edge == "rise" else "falling"
        arcs = [Arc(self.data.upper(), self.clock.upper(), f"{kind}_{edge}", "",
                    {k: _table_ns("constraint", index, _ns(index), v, rising_along=(),
                                  positive=False, name=f"{kind} {k}")
                     for k, v in tables[kind].items()})
                for kind in ("setup", "hold")]
        if pulse:
            arcs.append(self.width_arc(slews, self.widths(slews)))
        return arcs

    def leakage(self):
        """Leakage by input levels, with CLK high the mean over both stored values."""
        u, vdd = self.unit, self.vdd
        preset = ramp_length(self.preset_slew)
        found = []
        for level, clock in itertools.product((0, 1), repeat=2):
            when = f"{'' if level else '!'}{self.data.upper()}&{'' if clock else '!'}CLK"
            if not clock:
                found.append((when, self.bench.static({self.data: level * vdd, "clk": 0.0},
                                                      LEAKAGE_GMIN) * 1e12))
                continue
            powers = []
            for stored in (0, 1):
                waves = {self.data: Wave(stored * vdd).to(level * vdd, 4 * u + preset,
                                                          self.preset_slew),
                         "clk": Wave(0.0).to(vdd, 2 * u, self.preset_slew)}
                trace = self.bench.run(waves, self.loads, 40 * u, gmin=LEAKAGE_GMIN,
                                       max_step=TRIAL_STEP_UNITS * u)
                held = 4 * u + 2 * preset
                if not self.ends_at(trace, stored, (held, 40 * u), held, self.levels(stored, 1)):
                    raise measure.MeasureError("latch lost its value while its leakage "
                                               "was taken")
                power = trace.source_power(self.bench.inputs)
                powers.append(measure.level_at(trace.time, power, trace.time[-1]))
            found.append((when, float(np.mean(powers)) * 1e12))
        return found


# ------------------------------------------------------------------------------
# rf_abuf: address latch with true and complement outputs
# ------------------------------------------------------------------------------

def address_buffer(bench, corner):
    vdd = corner.vdd
    unit = 1e-6 * corner.scale
    slews, loads = _grid(corner, "rf_abuf")
    shape = (len(slews), len(loads))
    outputs = ("AT", "AF")
    delay = {(out, pin): {k: np.zeros(shape) for k in DELAYS}
             for out in outputs for pin in ("A", "CLK")}
    energy = {key: {k: np.zeros(shape) for k in ENERGIES} for key in delay}
    charges = {"A": [], "CLK": []}

    # A moves while the latch is open, then while it is shut and CLK falls to pass it
    sequence = (("A", "rise"), ("A", "fall"), ("CLK", "rise"), ("A", "rise"),
                ("CLK", "fall"), ("CLK", "rise"), ("A", "fall"), ("CLK", "fall"))
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            farad = load * 1e-15
            line = _Timeline({"A": 0.0, "CLK": 0.0}, unit)
            events = [(pin, edge, line.move({pin: vdd if edge == "rise" else 0.0}, slew))
                      for pin, edge in sequence]
            trace = bench.run(line.waves, {"at": farad, "af": farad}, _stop(line.now, unit),
                              max_step=MAX_STEP_UNITS * unit)
            _quiet(trace, ("AT", "AF"), [window for _, _, window in events])

            clock = 0
            for pin, edge, window in events:
                if pin == "CLK":
                    clock = int(edge == "rise")
                if i == 0 and j == 0:
                    charges[pin].append(_charge(trace, pin, edge, window))
                if clock:
                    continue

                # AT follows A, or the A that CLK falling lets in
                at_edge = edge if pin == "A" else _direction(trace, "at", window)
                spent = _edge_energy(trace, *window, farad, rising=True)
                for out, out_edge in (("AT", at_edge), ("AF", OPPOSITE[at_edge])):
                    value, slope = _switch(trace, pin, out, edge, out_edge, window)
                    delay[(out, pin)][f"cell_{out_edge}"][i, j] = value
                    delay[(out, pin)][f"{out_edge}_transition"][i, j] = slope
                    energy[(out, pin)][f"{out_edge}_power"][i, j] = spent / 2

    latch = _Latch(bench, corner, "A", outputs, lambda stored, clock: (stored, 1 - stored),
                   loads[0] * 1e-15, _settle_time(delay.values()))
    constraint_arcs = latch.constraints(slews)
    leakage = latch.leakage()

    pins = [_input_pin(pin, charges[pin]) for pin in ("A", "CLK")]
    pins += [Pin("AT", "output", function="IQ"), Pin("AF", "output", function="IQN")]

    arcs, powers = [], []
    for out, sense in (("AT", "positive_unate"), ("AF", "negative_unate")):
        for pin, kind, arc_sense in (("A", "combinational", sense),
                                     ("CLK", "falling_edge", "non_unate")):
            timing, power = _cell_tables(delay[(out, pin)], energy[(out, pin)], slews, loads,
                                         f"{pin}-{out}")
            arcs.append(Arc(out, pin, kind, arc_sense, timing))
            powers.append(Power(out, pin, power))
    arcs += constraint_arcs
    return CellData("rf_abuf", _area(floorplan.ABUF), pins, arcs, powers, leakage,
                    latch=("IQ", "IQN", "!CLK", "A"))


# ------------------------------------------------------------------------------
# rf_cgate: enable latch and clock AND
# ------------------------------------------------------------------------------

def clock_gate(bench, corner):
    vdd = corner.vdd
    unit = 1e-6 * corner.scale
    slews, loads = _grid(corner, "rf_cgate")
    shape = (len(slews), len(loads))
    delay = {k: np.zeros(shape) for k in DELAYS}
    energy = {k: np.zeros(shape) for k in ENERGIES}
    charges = {"EN": [], "CLK": []}

    # EN moves with the latch open and shut. CK falls once with EN high and once with EN
    # low, where the opening latch also drops the stored enable.
    sequence = (("EN", "rise"), ("CLK", "rise"), ("CLK", "fall"), ("EN", "fall"),
                ("CLK", "rise"), ("EN", "rise"), ("CLK", "fall"), ("CLK", "rise"),
                ("EN", "fall"), ("CLK", "fall"))
    gated = {1: "rise", 2: "fall", 7: "rise", 9: "fall"}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            farad = load * 1e-15
            line = _Timeline({"EN": 0.0, "CLK": 0.0}, unit)
            events = [(pin, edge, line.move({pin: vdd if edge == "rise" else 0.0}, slew))
                      for pin, edge in sequence]
            trace = bench.run(line.waves, {"ck": farad}, _stop(line.now, unit),
                              max_step=MAX_STEP_UNITS * unit)
            _quiet(trace, ("CK",), [window for _, _, window in events])

            found = {"rise": [], "fall": []}
            for k, (pin, edge, window) in enumerate(events):
                if i == 0 and j == 0:
                    charges[pin].append(_charge(trace, pin, edge, window))
                if k in gated:
                    found[edge].append(_switch(trace, "CLK", "CK", edge, edge, window))
                    if k in (1, 2):
                        energy[f"{edge}_power"][i, j] = _edge_energy(
                            trace, *window, farad, rising=edge == "rise")
                elif np.ptp(trace.v("ck")[(trace.time >= window[0])
                                          & (trace.time <= window[1])]) > 0.5 * vdd:
                    raise measure.MeasureError(f"CK moved as {pin} made its {edge} "
                                               "with the gate shut")

            # the slowest side state
            for edge, pairs in found.items():
                delay[f"cell_{edge}"][i, j] = measure.worst(value for value, _ in pairs)
                delay[f"{edge}_transition"][i, j] = measure.worst(slope for _, slope in pairs)

    latch = _Latch(bench, corner, "EN", ("CK",), lambda stored, clock: (stored * clock,),
                   loads[0] * 1e-15, _settle_time([delay]))
    constraint_arcs = latch.constraints(slews)
    leakage = latch.leakage()

    pins = [_input_pin(pin, charges[pin]) for pin in ("EN", "CLK")]
    pins.append(Pin("CK", "output", function="CLK&IQ"))

    timing, power = _cell_tables(delay, energy, slews, loads, "CLK-CK")
    arcs = [Arc("CK", "CLK", "combinational", "positive_unate", timing)] + constraint_arcs
    powers = [Power("CK", "CLK", power)]
    return CellData("rf_cgate", _area(floorplan.CGATE), pins, arcs, powers, leakage,
                    latch=("IQ", "IQN", "!CLK", "EN"))
