# ------------------------------------------------------------------------------
# cells.py: characterisation runs of rf_stcell and rf_rport
# ------------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from irvane.char import measure
from irvane.char.bench import Wave, pulse, ramp_length, stop_time
from irvane.layout import floorplan

# index grids at tt; slews scale with the corner, loads do not
SLEWS_NS = (20.0, 70.0, 250.0, 900.0, 3000.0)
CONSTRAINT_SLEWS = (0, 2, 4)
LOADS_FF = {
    "rf_stcell": (1.0, 2.0, 5.0, 12.0, 30.0),
    "rf_rport": (1.0, 4.0, 12.0, 40.0, 120.0),
}

# leakage at the device models' own gmin, not at the simulator default
LEAKAGE_GMIN = 1e-15

# a written level counts once it is within this share of the supply from its rail
SETTLED = 0.1

# constraints are reported this far past the measured boundary
CONSTRAINT_MARGIN = 0.05

SEARCH_STEPS = 24


class Table(NamedTuple):
    template: str
    index_1: tuple
    index_2: tuple
    values: np.ndarray


class Arc(NamedTuple):
    pin: str
    related: str
    kind: str
    sense: str
    tables: dict


class Power(NamedTuple):
    pin: str
    related: str
    tables: dict


class Pin(NamedTuple):
    name: str
    direction: str
    capacitance: float = 0.0
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    function: str = ""
    three_state: str = ""


class CellData(NamedTuple):
    name: str
    area: float
    pins: list
    arcs: list
    powers: list
    leakage: list
    latch: tuple = ()
    figures: dict = {}


def _area(record):
    return round(record.width * record.height, 6)


def _grid(corner, cell):
    slews = tuple(s * 1e-9 * corner.scale for s in SLEWS_NS)
    loads = LOADS_FF[cell]
    return slews, loads


# ------------------------------------------------------------------------------
# shared measurements
# ------------------------------------------------------------------------------

def _edge_energy(trace, begin, end, load, rising):
    """Supply energy of one output edge, less leakage and the load's charge."""
    power = trace.supply_power()
    energy = measure.integral(trace.time, power, begin, end)
    before = measure.level_at(trace.time, power, begin)
    after = measure.level_at(trace.time, power, end)
    energy -= 0.5 * (before + after) * (end - begin)
    if rising:
        energy -= load * trace.vdd ** 2
    return energy


def _pin_charge(trace, source, begin, end):
    """Charge that an input source delivers over a window, less its steady current."""
    current = -trace.i(source)
    charge = measure.integral(trace.time, current, begin, end)
    steady = measure.level_at(trace.time, current, end)
    return charge - steady * (end - begin)


def _capacitance(values):
    rise = measure.worst([v for v, edge in values if edge == "rise"])
    fall = measure.worst([v for v, edge in values if edge == "fall"])
    return max(rise, fall), rise, fall


def _input_pin(name, values):
    """Input pin with its capacitance in fF, from (charge over swing, edge) pairs."""
    total, rise, fall = _capacitance(values)
    return Pin(name, "input", total * 1e15, rise * 1e15, fall * 1e15)


def constraint_table(kind, value):
    """Liberty table of a constraint, named by the edge of the data: a setup brings the
    data to the stored value, a hold takes it away."""
    rising = value == 1 if kind == "setup" else value == 0
    return "rise_constraint" if rising else "fall_constraint"


def _table_ns(template, slews, loads, values, rising_along=(1,), positive=None, name=""):
    """Table in ns; transitions must be positive, delays may be negative."""
    if positive is None:
        positive = "transition" in name
    table = measure.check_table(name, values, rising_along, positive)
    return Table(template, tuple(s * 1e9 for s in slews),
                 tuple(loads) if loads is not None else (), table * 1e9)


# ------------------------------------------------------------------------------
# rf_rport: three-state inverter from QB to RBL
# ------------------------------------------------------------------------------

def read_port(bench, corner):
    vdd = corner.vdd
    unit = 1e-6 * corner.scale
    slews, loads = _grid(corner, "rf_rport")
    enabled = {"rwl": Wave(vdd), "rwlb": Wave(0.0)}
    shape = (len(slews), len(loads))
    delay = {k: np.zeros(shape) for k in ("cell_rise", "cell_fall", "rise_transition",
                                         "fall_transition")}
    energy = {k: np.zeros(shape) for k in ("rise_power", "fall_power")}
    enable = {k: np.zeros(shape) for k in delay}

    for i, slew in enumerate(slews):
        ramp = ramp_length(slew)
        for j, load in enumerate(loads):
            farad = load * 1e-15

            # QB to RBL, both edges in one run
            waves = dict(enabled, qb=Wave(0.0).to(vdd, 5 * unit, slew).to(0.0, 25 * unit, slew))
            trace = bench.run(waves, {"rbl": farad}, 45 * unit)
            t, qb, rbl = trace.time, trace.v("qb"), trace.v("rbl")
            first, second = 5 * unit - ramp / 2, 25 * unit - ramp / 2
            fall, _ = measure.delay(t, qb, rbl, vdd, "rise", "fall", after=first)
            rise, _ = measure.delay(t, qb, rbl, vdd, "fall", "rise", after=second)
            delay["cell_fall"][i, j] = fall
            delay["cell_rise"][i, j] = rise
            delay["fall_transition"][i, j] = measure.transition(t, rbl, vdd, "fall", first)
            delay["rise_transition"][i, j] = measure.transition(t, rbl, vdd, "rise", second)
            energy["fall_power"][i, j] = _edge_energy(
                trace, 5 * unit - ramp / 2, 25 * unit - ramp / 2, farad, rising=False)
            energy["rise_power"][i, j] = _edge_energy(
                trace, 25 * unit - ramp / 2, 45 * unit, farad, rising=True)

            # RWL enables the port with RBL starting at the other rail
            for stored, edge in ((0.0, "rise"), (vdd, "fall")):
                # RBL carries the complement of QB, so it starts at QB's level
                start = stored
                waves = {"qb": Wave(stored),
                         "rwl": Wave(0.0).to(vdd, 5 * unit, slew),
                         "rwlb": Wave(vdd).to(0.0, 5 * unit, slew)}
                forces = {"rbl": (Wave(start), 5 * unit - ramp / 2)}
                trace = bench.run(waves, {"rbl": farad}, 25 * unit, forces)
                t, rwl, rbl = trace.time, trace.v("rwl"), trace.v("rbl")
                value, _ = measure.delay(t, rwl, rbl, vdd, "rise", edge, after=first)
                enable[f"cell_{edge}"][i, j] = value
                enable[f"{edge}_transition"][i, j] = measure.transition(t, rbl, vdd, edge,
                                                                        first)

    # RWL disables the port: conduction current of the driving stack into RBL held at
    # mid-rail. The RWL and RWLB edges couple into RBL as strongly as the stack drives it
    # at fast slews, so a run with RBL held at the driven rail, where the stack carries no
    # current, is subtracted.
    disable = {k: np.zeros(len(slews)) for k in delay}
    for i, slew in enumerate(slews):
        first = 5 * unit - ramp_length(slew) / 2
        for stored, edge in ((vdd, "rise"), (0.0, "fall")):
            waves = {"qb": Wave(stored),
                     "rwl": Wave(vdd).to(0.0, 5 * unit, slew),
                     "rwlb": Wave(0.0).to(vdd, 5 * unit, slew)}
            held = {}
            for level in (vdd / 2, vdd - stored):
                held[level] = bench.run(waves, {"rbl": loads[0] * 1e-15}, 25 * unit,
                                        {"rbl": (Wave(level), None)})
            trace, reference = held[vdd / 2], held[vdd - stored]
            t, rwl = trace.time, trace.v("rwl")
            current = np.abs(trace.i("vforce_rbl")
                             - np.interp(t, reference.time, reference.i("vforce_rbl")))
            on = measure.level_at(t, current, first)
            off = measure.level_at(t, current, t[-1])
            if not on > 10 * off:
                raise measure.MeasureError("disabled port carries over a tenth of its on current")
            start = measure.crossing(t, rwl, vdd / 2, "fall", first)
            upper = measure.crossing(t, current, off + 0.9 * (on - off), "fall", first)
            lower = measure.crossing(t, current, off + 0.1 * (on - off), "fall", upper)
            disable[f"cell_{edge}"][i] = lower - start
            disable[f"{edge}_transition"][i] = lower - upper

    # pin capacitance, as charge over swing in both directions and every legal state
    slew = slews[0]
    ramp = ramp_length(slew)
    window = (5 * unit - ramp / 2, 15 * unit)
    back = (25 * unit - ramp / 2, 35 * unit)
    charges = {"qb": [], "rwl": [], "rwlb": [], "rbl": []}
    for side in (0.0, vdd):
        waves = {"qb": Wave(0.0).to(vdd, 5 * unit, slew).to(0.0, 25 * unit, slew),
                 "rwl": Wave(side), "rwlb": Wave(vdd - side)}
        trace = bench.run(waves, {"rbl": loads[0] * 1e-15}, 35 * unit)
        charges["qb"] += [(_pin_charge(trace, "vqb", *window) / vdd, "rise"),
                          (-_pin_charge(trace, "vqb", *back) / vdd, "fall")]

        waves = {"qb": Wave(side),
                 "rwl": Wave(0.0).to(vdd, 5 * unit, slew).to(0.0, 25 * unit, slew),
                 "rwlb": Wave(vdd).to(0.0, 5 * unit, slew).to(vdd, 25 * unit, slew)}
        trace = bench.run(waves, {"rbl": loads[0] * 1e-15}, 35 * unit)
        charges["rwl"] += [(_pin_charge(trace, "vrwl", *window) / vdd, "rise"),
                           (-_pin_charge(trace, "vrwl", *back) / vdd, "fall")]
        charges["rwlb"] += [(-_pin_charge(trace, "vrwlb", *window) / vdd, "fall"),
                            (_pin_charge(trace, "vrwlb", *back) / vdd, "rise")]

        # RBL with the driver off, driven through the force switch
        waves = {"qb": Wave(side), "rwl": Wave(0.0), "rwlb": Wave(vdd)}
        level = Wave(0.0).to(vdd, 5 * unit, slew).to(0.0, 25 * unit, slew)
        trace = bench.run(waves, {"rbl": 0.0}, 35 * unit, {"rbl": (level, None)})
        charges["rbl"] += [(_pin_charge(trace, "vforce_rbl", *window) / vdd, "rise"),
                           (-_pin_charge(trace, "vforce_rbl", *back) / vdd, "fall")]

    pins = [_input_pin(name, charges[name.lower()]) for name in ("QB", "RWL", "RWLB")]
    total, rise, fall = _capacitance(charges["rbl"])
    pins.append(Pin("RBL", "output", total * 1e15, rise * 1e15, fall * 1e15,
                    function="!QB", three_state="!RWL"))

    # leakage per legal input state
    leakage = []
    for stored in (0, 1):
        for read in (0, 1):
            levels = {"qb": stored * vdd, "rwl": read * vdd, "rwlb": (1 - read) * vdd}
            when = f"{'' if stored else '!'}QB&{'' if read else '!'}RWL&{'!' if read else ''}RWLB"
            leakage.append((when, bench.static(levels, LEAKAGE_GMIN) * 1e12))

    arcs = [
        Arc("RBL", "QB", "combinational", "negative_unate",
            {k: _table_ns("delay", slews, loads, v, name=f"QB-RBL {k}") for k, v in delay.items()}),
        Arc("RBL", "RWL", "three_state_enable", "positive_unate",
            {k: _table_ns("delay", slews, loads, v, name=f"RWL-RBL enable {k}")
             for k, v in enable.items()}),
        Arc("RBL", "RWL", "three_state_disable", "negative_unate",
            {k: _table_ns("slew", slews, None, v, rising_along=(), name=f"RWL-RBL disable {k}")
             for k, v in disable.items()}),
    ]
    powers = [Power("RBL", "QB", {k: Table("power", tuple(s * 1e9 for s in slews), loads,
                                           v * 1e15) for k, v in energy.items()})]
    return CellData("rf_rport", _area(floorplan.RPORT), pins, arcs, powers, leakage)


# ------------------------------------------------------------------------------
# rf_stcell: latch on WWL with data WBL and its complement WBLB
# ------------------------------------------------------------------------------

def _data(start, vdd):
    """WBL and WBLB waves that start at a stored value and move together."""
    return Wave(start * vdd), Wave((1 - start) * vdd)


def _set_data(wbl, wblb, value, centre, slew, vdd):
    wbl.to(value * vdd, centre, slew)
    wblb.to((1 - value) * vdd, centre, slew)


def _follows(trace, reference, begin):
    """True when Q and QB stay within the settled band of a reference run from begin on."""
    band = SETTLED * trace.vdd
    t = trace.time[trace.time >= begin]
    if t.size == 0:
        raise measure.MeasureError("disturbance window holds no point")
    for pin in ("q", "qb"):
        other = np.interp(t, reference.time, reference.v(pin))
        if np.any(np.abs(trace.v(pin)[trace.time >= begin] - other) > band):
            return False
    return True


def _written(trace, value, begin):
    """True when Q and QB hold the value from begin to the end with no glitch."""
    vdd = trace.vdd
    band = SETTLED * vdd
    return (measure.settles(trace.time, trace.v("q"), value * vdd, band, begin)
            and measure.settles(trace.time, trace.v("qb"), (1 - value) * vdd, band, begin))


class _Storage:
    """Run sequences of rf_stcell: a first write, then the event under test."""

    def __init__(self, bench, corner):
        self.bench = bench
        self.vdd = corner.vdd
        self.unit = 1e-6 * corner.scale
        self.preset_slew = 100e-9 * corner.scale

    def loads(self, measured, load, other):
        return {"q": load if measured == "q" else other,
                "qb": load if measured == "qb" else other}

    def clock_write(self, value, slew, loads):
        """Write the complement first, then raise WWL with WBL at the value."""
        u, vdd = self.unit, self.vdd
        wbl, wblb = _data(1 - value, vdd)
        _set_data(wbl, wblb, value, 16 * u, self.preset_slew, vdd)
        wwl = (Wave(0.0).to(vdd, 2 * u, self.preset_slew).to(0.0, 12 * u, self.preset_slew)
               .to(vdd, 20 * u, slew))
        return self.bench.run({"wbl": wbl, "wblb": wblb, "wwl": wwl}, loads, 45 * u)

    def data_write(self, slew, loads):
        """WWL held high, WBL rising at 12 units and falling at 32."""
        u, vdd = self.unit, self.vdd
        wbl, wblb = _data(0, vdd)
        _set_data(wbl, wblb, 1, 12 * u, slew, vdd)
        _set_data(wbl, wblb, 0, 32 * u, slew, vdd)
        wwl = Wave(0.0).to(vdd, 2 * u, self.preset_slew)
        return self.bench.run({"wbl": wbl, "wblb": wblb, "wwl": wwl}, loads, 52 * u)

    def setup(self, value, offset, clock_slew, data_slew, loads):
        """WBL reaches the value `offset` before WWL falls; the cell must end at it."""
        u, vdd = self.unit, self.vdd
        close = 30 * u
        wbl, wblb = _data(1 - value, vdd)
        _set_data(wbl, wblb, value, close - offset, data_slew, vdd)
        wwl = Wave(0.0).to(vdd, 2 * u, self.preset_slew).to(0.0, close, clock_slew)
        trace = self.bench.run({"wbl": wbl, "wblb": wblb, "wwl": wwl}, loads, close + 30 * u)
        return trace, close

    def hold(self, value, offset, clock_slew, data_slew, loads):
        """WBL leaves the written value `offset` after WWL falls; the cell must keep it."""
        u, vdd = self.unit, self.vdd
        close = 30 * u
        wbl, wblb = _data(1 - value, vdd)
        _set_data(wbl, wblb, value, 6 * u, self.preset_slew, vdd)
        _set_data(wbl, wblb, 1 - value, close + offset, data_slew, vdd)
        wwl = Wave(0.0).to(vdd, 2 * u, self.preset_slew).to(0.0, close, clock_slew)
        trace = self.bench.run({"wbl": wbl, "wblb": wblb, "wwl": wwl}, loads, close + 30 * u)
        return trace, close

    def pulse(self, value, width, slew, loads):
        """The cell holds the complement with WBL at the value, then WWL stands high for
        `width`. Returns the run, the start of the pulse and the time from which the cell
        must hold the value."""
        u, vdd = self.unit, self.vdd
        wbl, wblb = _data(1 - value, vdd)
        _set_data(wbl, wblb, value, 16 * u, self.preset_slew, vdd)
        wwl = Wave(0.0).to(vdd, 2 * u, self.preset_slew).to(0.0, 12 * u, self.preset_slew)
        centre = 20 * u + ramp_length(slew) / 2
        pulse(wwl, centre, width, slew, vdd)
        end = centre + width + ramp_length(slew) / 2
        trace = self.bench.run({"wbl": wbl, "wblb": wblb, "wwl": wwl}, loads,
                               stop_time(end + 30 * u, u))
        return trace, centre - ramp_length(slew) / 2, end + 25 * u

    def least_pulse(self, slew, loads):
        """Shortest WWL high pulse that writes either value, with margin."""
        u = self.unit
        found = []
        for value in (0, 1):
            def works(width):
                trace, start, since = self.pulse(value, width, slew, loads)
                band = SETTLED * self.vdd
                if not all(abs(measure.level_at(trace.time, trace.v(pin), start) - level) < band
                           for pin, level in (("q", (1 - value) * self.vdd),
                                              ("qb", value * self.vdd))):
                    raise measure.MeasureError("the write before the pulse did not take")
                return _written(trace, value, since)

            edge = measure.boundary(works, 20 * u, u / 500, u / 500, SEARCH_STEPS)
            found.append(edge + CONSTRAINT_MARGIN * edge + u / 500)
        return measure.worst(found)

    def held(self, value, clock_high):
        """Leave the cell written, with WWL high or low, until it is static."""
        u, vdd = self.unit, self.vdd
        wbl, wblb = _data(value, vdd)
        wwl = Wave(0.0).to(vdd, 2 * u, self.preset_slew)
        if not clock_high:
            wwl.to(0.0, 12 * u, self.preset_slew)
        return {"wbl": wbl, "wblb": wblb, "wwl": wwl}


def storage_cell(bench, corner):
    vdd = corner.vdd
    runs = _Storage(bench, corner)
    u = runs.unit
    slews, loads = _grid(corner, "rf_stcell")
    shape = (len(slews), len(loads))
    other = loads[0] * 1e-15
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    clock = {pin: {k: np.zeros(shape) for k in names} for pin in ("q", "qb")}
    data = {pin: {k: np.zeros(shape) for k in names} for pin in ("q", "qb")}
    clock_energy = {k: np.zeros(shape) for k in ("rise_power", "fall_power")}
    data_energy = {k: np.zeros(shape) for k in ("rise_power", "fall_power")}

    for i, slew in enumerate(slews):
        ramp = ramp_length(slew)
        for j, load in enumerate(loads):
            farad = load * 1e-15
            for pin in ("q", "qb"):
                # WWL rising writes the value
                for value in (0, 1):
                    trace = runs.clock_write(value, slew, runs.loads(pin, farad, other))
                    edge = "rise" if (value == 1) == (pin == "q") else "fall"
                    t, out = trace.time, trace.v(pin)
                    value_delay, _ = measure.delay(t, trace.v("wwl"), out, vdd, "rise", edge,
                                                   after=20 * u - ramp / 2)
                    clock[pin][f"cell_{edge}"][i, j] = value_delay
                    clock[pin][f"{edge}_transition"][i, j] = measure.transition(
                        t, out, vdd, edge, 20 * u - ramp / 2)
                    if pin == "q":
                        clock_energy[f"{edge}_power"][i, j] = _edge_energy(
                            trace, 20 * u - ramp / 2, 45 * u, farad, rising=edge == "rise")

                # WBL moving while WWL is high
                trace = runs.data_write(slew, runs.loads(pin, farad, other))
                t, wbl, out = trace.time, trace.v("wbl"), trace.v(pin)
                first, second = ("rise", "fall") if pin == "q" else ("fall", "rise")
                edges = ((first, "rise", 12 * u - ramp / 2), (second, "fall", 32 * u - ramp / 2))
                for edge, data_edge, after in edges:
                    value_delay, _ = measure.delay(t, wbl, out, vdd, data_edge, edge, after=after)
                    data[pin][f"cell_{edge}"][i, j] = value_delay
                    data[pin][f"{edge}_transition"][i, j] = measure.transition(
                        t, out, vdd, edge, after)
                if pin == "q":
                    data_energy["rise_power"][i, j] = _edge_energy(
                        trace, 12 * u - ramp / 2, 32 * u - ramp / 2, farad, rising=True)
                    data_energy["fall_power"][i, j] = _edge_energy(
                        trace, 32 * u - ramp / 2, 52 * u, farad, rising=False)

    # setup and hold of WBL against the falling WWL, and the settling after a write
    index = [slews[k] for k in CONSTRAINT_SLEWS]
    cshape = (len(index), len(index))
    constraint = {kind: {k: np.zeros(cshape) for k in ("rise_constraint", "fall_constraint")}
                  for kind in ("setup", "hold")}
    figures = {"write_to_read_ns": 0.0}
    quiet = runs.loads(None, other, other)
    for a, clock_slew in enumerate(index):
        for b, data_slew in enumerate(index):
            span = 0.5 * (ramp_length(clock_slew) + ramp_length(data_slew))
            for value in (0, 1):
                def setup_works(offset):
                    trace, close = runs.setup(value, offset, clock_slew, data_slew, quiet)
                    return _written(trace, value, close + 25 * u)

                found = measure.boundary(setup_works, 20 * u, -span, u / 500, SEARCH_STEPS)
                setup = found + CONSTRAINT_MARGIN * abs(found) + u / 500
                constraint["setup"][constraint_table("setup", value)][a, b] = setup

                # the clock edge alone moves Q and QB, so compare with a run that keeps WBL
                reference, close = runs.hold(value, 40 * u, clock_slew, data_slew, quiet)
                begin = close - ramp_length(clock_slew) / 2

                def hold_works(offset):
                    trace, _ = runs.hold(value, offset, clock_slew, data_slew, quiet)
                    return (_follows(trace, reference, begin)
                            and _written(trace, value, close + 25 * u))

                found = measure.boundary(hold_works, 20 * u, -20 * u, u / 500, SEARCH_STEPS)
                constraint["hold"][constraint_table("hold", value)][a, b] = (
                    found + CONSTRAINT_MARGIN * abs(found) + u / 500)

                # settling once the cell is written at its setup time
                if a == b == len(index) // 2:
                    trace, close = runs.setup(value, setup, clock_slew, data_slew, quiet)
                    t = trace.time
                    start = measure.crossing(t, trace.v("wwl"), vdd / 2, "fall", close - u)
                    for pin, level in (("q", value), ("qb", 1 - value)):
                        settle = measure.settling_time(t, trace.v(pin), level * vdd,
                                                       SETTLED * vdd, start) * 1e9
                        figures[f"write_to_read_{value}_{pin}_ns"] = settle
                        figures["write_to_read_ns"] = max(figures["write_to_read_ns"], settle)

    # least WWL high pulse that writes either value, by WWL slew
    width = np.array([runs.least_pulse(clock_slew, quiet) for clock_slew in index])

    # pin capacitance in both directions and every legal state
    slew = slews[0]
    ramp = ramp_length(slew)
    charges = {"wbl": [], "wblb": [], "wwl": []}
    for value in (0, 1):
        # WWL pulse with the stored value on the bit lines, so the cell does not flip
        waves = runs.held(value, clock_high=False)
        waves["wwl"] = Wave(0.0).to(vdd, 2 * u, slew).to(0.0, 22 * u, slew)
        trace = bench.run(waves, quiet, 42 * u)
        charges["wwl"] += [(_pin_charge(trace, "vwwl", 2 * u - ramp / 2, 12 * u) / vdd, "rise"),
                           (-_pin_charge(trace, "vwwl", 22 * u - ramp / 2, 32 * u) / vdd,
                            "fall")]
        # bit lines moving with WWL low, from either stored value
        waves = runs.held(value, clock_high=False)
        _set_data(waves["wbl"], waves["wblb"], 1 - value, 20 * u, slew, vdd)
        _set_data(waves["wbl"], waves["wblb"], value, 30 * u, slew, vdd)
        trace = bench.run(waves, quiet, 40 * u)
        first = (20 * u - ramp / 2, 28 * u)
        second = (30 * u - ramp / 2, 38 * u)
        for pin, start in (("wbl", value), ("wblb", 1 - value)):
            sign = 1 if start == 0 else -1
            edges = ("rise", "fall") if start == 0 else ("fall", "rise")
            charges[pin] += [(sign * _pin_charge(trace, f"v{pin}", *first) / vdd, edges[0]),
                             (-sign * _pin_charge(trace, f"v{pin}", *second) / vdd, edges[1])]

    pins = [_input_pin(name, charges[name.lower()]) for name in ("WBL", "WBLB", "WWL")]
    pins += [Pin("Q", "output", function="IQ"), Pin("QB", "output", function="IQN")]

    # leakage per legal input state; with WWL low, the mean over both stored values
    leakage = []
    for level in (0, 1):
        for clock_high in (False, True):
            stored = (level,) if clock_high else (0, 1)
            powers = []
            for value in stored:
                waves = runs.held(value, clock_high)
                if not clock_high:
                    waves["wbl"].to(level * vdd, 16 * u, runs.preset_slew)
                    waves["wblb"].to((1 - level) * vdd, 16 * u, runs.preset_slew)
                trace = bench.run(waves, quiet, 60 * u, gmin=LEAKAGE_GMIN)
                if not _written(trace, value, 40 * u):
                    raise measure.MeasureError("cell lost its value while its leakage was taken")
                power = trace.source_power(bench.inputs)
                powers.append(measure.level_at(trace.time, power, trace.time[-1]))
            when = (f"{'' if level else '!'}WBL&{'!' if level else ''}WBLB&"
                    f"{'' if clock_high else '!'}WWL")
            leakage.append((when, float(np.mean(powers)) * 1e12))

    arcs = []
    for pin, sense in (("q", "positive_unate"), ("qb", "negative_unate")):
        arcs.append(Arc(pin.upper(), "WWL", "rising_edge", "non_unate",
                        {k: _table_ns("delay", slews, loads, v, name=f"WWL-{pin} {k}")
                         for k, v in clock[pin].items()}))
        arcs.append(Arc(pin.upper(), "WBL", "combinational", sense,
                        {k: _table_ns("delay", slews, loads, v, name=f"WBL-{pin} {k}")
                         for k, v in data[pin].items()}))
    for kind in ("setup", "hold"):
        arcs.append(Arc("WBL", "WWL", f"{kind}_falling", "",
                        {k: _table_ns("constraint", index, tuple(s * 1e9 for s in index), v,
                                      rising_along=(),
                                      positive=False, name=f"{kind} {k}")
                         for k, v in constraint[kind].items()}))
    arcs.append(Arc("WWL", "WWL", "min_pulse_width", "",
                    {"rise_constraint": _table_ns("width", index, None, width, rising_along=(),
                                                  positive=True, name="WWL high pulse")}))
    powers = [Power("Q", related, {k: Table("power", tuple(s * 1e9 for s in slews), loads,
                                            v * 1e15) for k, v in energy.items()})
              for related, energy in (("WWL", clock_energy), ("WBL", data_energy))]
    # rf_6tcell shares this procedure and outline, so the name comes from the bench
    return CellData(bench.cell, _area(floorplan.STCELL), pins, arcs, powers, leakage,
                    latch=("IQ", "IQN", "WWL", "WBL"), figures=figures)
