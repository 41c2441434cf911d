# ------------------------------------------------------------------------------
# column.py: characterisation runs of rf_wdrv and rf_olatch
# ------------------------------------------------------------------------------

import itertools

import numpy as np

from irvane.char import measure
from irvane.char.bench import Wave, ramp_length
from irvane.char.cells import (LEAKAGE_GMIN, SETTLED, SLEWS_NS, Arc, CellData, Pin, Power, Table, _area,
                               _capacitance, _edge_energy, _input_pin, _pin_charge, _table_ns)
from irvane.char.periphery import (DELAYS, ENERGIES, MAX_STEP_UNITS, OPPOSITE, TRIAL_STEP_UNITS,
                                   _cell_tables, _charge, _Latch, _ns, _quiet,
                                   _settle_time, _stop, _switch, _Timeline)
from irvane.layout import floorplan

# load grids at every corner: a whole write bit line, RD into the block pin, one RBL half
LOADS_FF = {
    "rf_wdrv":   (5.0, 12.0, 25.0, 50.0, 100.0),
    "rf_olatch": (2.0, 5.0, 10.0, 20.0, 40.0),
}
HOLDER_LOADS_FF = (5.0, 10.0, 20.0, 40.0, 80.0)

# preset ramps at tt, which close the latch before a timed edge
PRESET_SLEW = 20e-9

LATCH_INPUTS = ("RBL0", "RBL1", "HALF", "RCK")
HOLDERS      = ("RBH0", "RBH1")


def _slews(corner):
    return tuple(s * 1e-9 * corner.scale for s in SLEWS_NS)


# ------------------------------------------------------------------------------
# rf_wdrv: WD to WBL and WBLB
# ------------------------------------------------------------------------------

def write_driver(bench, corner):
    vdd = corner.vdd
    unit = 1e-6 * corner.scale
    slews = _slews(corner)
    loads = LOADS_FF["rf_wdrv"]
    shape = (len(slews), len(loads))
    driven = (("WBL", "positive_unate"), ("WBLB", "negative_unate"))
    delay = {out: {k: np.zeros(shape) for k in DELAYS} for out, _ in driven}
    energy = {out: {k: np.zeros(shape) for k in ENERGIES} for out, _ in driven}
    charges = []

    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            farad = load * 1e-15
            line = _Timeline({"WD": 0.0}, unit)
            events = [(edge, line.move({"WD": vdd if edge == "rise" else 0.0}, slew))
                      for edge in ("rise", "fall")]
            trace = bench.run(line.waves, {"wbl": farad, "wblb": farad}, _stop(line.now, unit),
                              max_step=MAX_STEP_UNITS * unit)
            _quiet(trace, [out for out, _ in driven], [window for _, window in events])

            for edge, window in events:
                # one output rises in every event, and the two share its energy
                spent = _edge_energy(trace, *window, farad, rising=True)
                for out, sense in driven:
                    out_edge = edge if sense == "positive_unate" else OPPOSITE[edge]
                    value, slope = _switch(trace, "WD", out, edge, out_edge, window)
                    delay[out][f"cell_{out_edge}"][i, j] = value
                    delay[out][f"{out_edge}_transition"][i, j] = slope
                    energy[out][f"{out_edge}_power"][i, j] = spent / 2
                if i == 0 and j == 0:
                    charges.append(_charge(trace, "WD", edge, window))

    leakage = [(f"{'' if level else '!'}WD", bench.static({"wd": level * vdd}, LEAKAGE_GMIN) * 1e12)
               for level in (0, 1)]
    pins = [_input_pin("WD", charges), Pin("WBL", "output", function="WD"),
            Pin("WBLB", "output", function="!WD")]

    arcs, powers = [], []
    for out, sense in driven:
        timing, power = _cell_tables(delay[out], energy[out], slews, loads, f"WD-{out}")
        arcs.append(Arc(out, "WD", "combinational", sense, timing))
        powers.append(Power(out, "WD", power))
    return CellData("rf_wdrv", _area(floorplan.WDRV), pins, arcs, powers, leakage)


# ------------------------------------------------------------------------------
# rf_olatch: half select, latch on RCK and the two holders
# ------------------------------------------------------------------------------

# Inputs after each event, and the RD arc that the event times, if any. The latch is
# open for the first sixteen events, which time the data and select arcs in every
# side state that lets them through, then RCK opens it over each held value.
SEQUENCE = (
    ({"RBL0": 1}, "RBL0"), ({"RBL0": 0}, "RBL0"), ({"RBL1": 1}, None),
    ({"RBL0": 1}, "RBL0"), ({"RBL0": 0}, "RBL0"),
    ({"HALF": 1}, "HALF"), ({"HALF": 0}, "HALF"), ({"HALF": 1}, "HALF"),
    ({"RBL1": 0}, "RBL1"), ({"RBL1": 1}, "RBL1"), ({"RBL0": 1}, None),
    ({"RBL1": 0}, "RBL1"), ({"RBL1": 1}, "RBL1"), ({"RBL1": 0}, "RBL1"),
    ({"HALF": 0}, "HALF"), ({"HALF": 1}, "HALF"),
    ({"RCK": 0}, None), ({"RBL1": 1}, None), ({"RCK": 1}, "RCK"),
    ({"RCK": 0}, None), ({"RBL1": 0}, None), ({"RCK": 1}, "RCK"),
    ({"RCK": 0}, None), ({"HALF": 0}, None), ({"RCK": 1}, "RCK"),
    ({"RCK": 0}, None), ({"RBL0": 0}, None), ({"RCK": 1}, "RCK"),
)
START = {"RBL0": 0, "RBL1": 0, "HALF": 0, "RCK": 1}


def _selected(levels):
    return levels["RBL1"] if levels["HALF"] else levels["RBL0"]


def _read_arcs(bench, corner, slews, loads):
    """Delay, transition and energy of RD from every input, the slowest side state of each."""
    vdd = corner.vdd
    unit = 1e-6 * corner.scale
    shape = (len(slews), len(loads))
    related = ("RBL0", "RBL1", "HALF", "RCK")
    delay = {pin: {k: np.zeros(shape) for k in DELAYS} for pin in related}
    energy = {pin: {k: np.zeros(shape) for k in ENERGIES} for pin in related}
    charges = {pin: [] for pin in LATCH_INPUTS}
    holder_loads = {name.lower(): HOLDER_LOADS_FF[0] * 1e-15 for name in HOLDERS}

    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            farad = load * 1e-15
            line = _Timeline({pin: START[pin] * vdd for pin in LATCH_INPUTS}, unit)
            levels = dict(START)
            held = _selected(levels)
            events = []
            for change, timed in SEQUENCE:
                levels.update(change)
                (pin, level), = change.items()
                edge = "rise" if level else "fall"
                window = line.move({pin: level * vdd}, slew)
                shown = _selected(levels) if levels["RCK"] else held
                if bool(timed) != (shown != held):
                    raise measure.MeasureError(f"event {pin} {edge} is timed as {timed} but "
                                               f"RD {'stands' if shown == held else 'moves'}")
                held = shown
                events.append((pin, edge, window, timed, "rise" if shown else "fall"))

            trace = bench.run(line.waves, dict(holder_loads, rd=farad), _stop(line.now, unit),
                              max_step=MAX_STEP_UNITS * unit)
            _quiet(trace, ("RD",), [window for _, _, window, _, _ in events])

            found = {pin: {"rise": [], "fall": []} for pin in related}
            spent = {pin: {"rise": [], "fall": []} for pin in related}
            for pin, edge, window, timed, out_edge in events:
                if i == 0 and j == 0:
                    charges[pin].append(_charge(trace, pin, edge, window))
                if not timed:
                    continue
                found[timed][out_edge].append(_switch(trace, pin, "RD", edge, out_edge, window))
                spent[timed][out_edge].append(_edge_energy(trace, *window, farad,
                                                           rising=out_edge == "rise"))
            for pin in related:
                for edge in ("rise", "fall"):
                    pairs = found[pin][edge]
                    delay[pin][f"cell_{edge}"][i, j] = measure.worst(v for v, _ in pairs)
                    delay[pin][f"{edge}_transition"][i, j] = measure.worst(s for _, s in pairs)
                    energy[pin][f"{edge}_power"][i, j] = float(np.mean(spent[pin][edge]))
    return delay, energy, charges


def _holder_enable(bench, corner, slews, loads):
    """RCK falling to each holder output, which starts at the rail opposite the held value."""
    vdd = corner.vdd
    unit = 1e-6 * corner.scale
    shape = (len(slews), len(loads))
    enable = {name: {k: np.zeros(shape) for k in DELAYS} for name in HOLDERS}
    for i, slew in enumerate(slews):
        first = 5 * unit - ramp_length(slew) / 2
        for j, load in enumerate(loads):
            farad = load * 1e-15
            for held, edge in ((1, "rise"), (0, "fall")):
                waves = {"rbl0": Wave(held * vdd), "rbl1": Wave(held * vdd), "half": Wave(0.0),
                         "rck": Wave(vdd).to(0.0, 5 * unit, slew)}
                forces = {name.lower(): (Wave((1 - held) * vdd), first) for name in HOLDERS}
                loaded = {name.lower(): farad for name in HOLDERS}
                trace = bench.run(waves, dict(loaded, rd=LOADS_FF["rf_olatch"][0] * 1e-15),
                                  25 * unit, forces, max_step=MAX_STEP_UNITS * unit)
                for name in HOLDERS:
                    out = name.lower()
                    value, _ = measure.delay(trace.time, trace.v("rck"), trace.v(out), vdd,
                                             "fall", edge, after=first)
                    enable[name][f"cell_{edge}"][i, j] = value
                    enable[name][f"{edge}_transition"][i, j] = measure.transition(
                        trace.time, trace.v(out), vdd, edge, first)
    return enable


def _holder_disable(bench, corner, slews):
    """RCK rising turns each holder off: its conduction current into the output held at
    mid-rail, less that of a run with the output at the driven rail, where the edges
    of RCK couple in but the holder carries nothing."""
    vdd = corner.vdd
    unit = 1e-6 * corner.scale
    disable = {name: {k: np.zeros(len(slews)) for k in DELAYS} for name in HOLDERS}
    for i, slew in enumerate(slews):
        first = 5 * unit - ramp_length(slew) / 2
        # Liberty names a disable edge by the level left: rise is 0 to Z, fall 1 to Z
        for held, edge in ((0, "rise"), (1, "fall")):
            waves = {"rbl0": Wave(held * vdd), "rbl1": Wave(held * vdd), "half": Wave(0.0),
                     "rck": Wave(vdd).to(0.0, unit, PRESET_SLEW * corner.scale)
                     .to(vdd, 5 * unit, slew)}
            runs = {}
            for level in (vdd / 2, held * vdd):
                forces = {name.lower(): (Wave(level), None) for name in HOLDERS}
                runs[level] = bench.run(waves, {"rd": LOADS_FF["rf_olatch"][0] * 1e-15,
                                                "rbh0": 0.0, "rbh1": 0.0},
                                        25 * unit, forces, max_step=MAX_STEP_UNITS * unit)
            trace, reference = runs[vdd / 2], runs[held * vdd]
            t = trace.time
            start = measure.crossing(t, trace.v("rck"), vdd / 2, "rise", first)
            for name in HOLDERS:
                source = f"vforce_{name.lower()}"
                current = np.abs(trace.i(source) - np.interp(t, reference.time,
                                                             reference.i(source)))
                on = measure.level_at(t, current, first)
                off = measure.level_at(t, current, t[-1])
                if not on > 10 * off:
                    raise measure.MeasureError(f"{name} off carries over a tenth of its on current")
                upper = measure.crossing(t, current, off + 0.9 * (on - off), "fall", first)
                lower = measure.crossing(t, current, off + 0.1 * (on - off), "fall", upper)
                disable[name][f"cell_{edge}"][i] = lower - start
                disable[name][f"{edge}_transition"][i] = lower - upper
    return disable


def _holder_capacitance(bench, corner, slew):
    """Charge over swing into each holder output with RCK high, so with its driver off."""
    vdd = corner.vdd
    unit = 1e-6 * corner.scale
    ramp = ramp_length(slew)
    window = (5 * unit - ramp / 2, 15 * unit)
    back = (25 * unit - ramp / 2, 35 * unit)
    charges = {name: [] for name in HOLDERS}
    for held in (0, 1):
        waves = {"rbl0": Wave(held * vdd), "rbl1": Wave(held * vdd), "half": Wave(0.0),
                 "rck": Wave(vdd)}
        level = Wave(0.0).to(vdd, 5 * unit, slew).to(0.0, 25 * unit, slew)
        forces = {name.lower(): (level, None) for name in HOLDERS}
        trace = bench.run(waves, {"rd": LOADS_FF["rf_olatch"][0] * 1e-15, "rbh0": 0.0,
                                  "rbh1": 0.0}, 35 * unit, forces)
        for name in HOLDERS:
            source = f"vforce_{name.lower()}"
            charges[name] += [(_pin_charge(trace, source, *window) / vdd, "rise"),
                              (-_pin_charge(trace, source, *back) / vdd, "fall")]
    return charges


def _latch_leakage(bench, corner):
    """Leakage by input levels; with RCK low, the mean over both held values."""
    vdd = corner.vdd
    unit = 1e-6 * corner.scale
    preset = PRESET_SLEW * corner.scale
    found = []
    for state in itertools.product((0, 1), repeat=len(LATCH_INPUTS)):
        levels = dict(zip(LATCH_INPUTS, state))
        when = "&".join(("" if levels[pin] else "!") + pin for pin in LATCH_INPUTS)
        if levels["RCK"]:
            found.append((when, bench.static({pin.lower(): levels[pin] * vdd
                                              for pin in LATCH_INPUTS}, LEAKAGE_GMIN) * 1e12))
            continue
        powers = []
        for held in (0, 1):
            # the latch takes the held value through RBL0, then the inputs move to the state
            waves = {"rbl0": Wave(held * vdd).to(levels["RBL0"] * vdd, 6 * unit, preset),
                     "rbl1": Wave(levels["RBL1"] * vdd),
                     "half": Wave(0.0).to(levels["HALF"] * vdd, 6 * unit, preset),
                     "rck": Wave(vdd).to(0.0, 3 * unit, preset)}
            trace = bench.run(waves, {"rd": LOADS_FF["rf_olatch"][0] * 1e-15,
                                      "rbh0": HOLDER_LOADS_FF[0] * 1e-15,
                                      "rbh1": HOLDER_LOADS_FF[0] * 1e-15},
                              40 * unit, gmin=LEAKAGE_GMIN, max_step=TRIAL_STEP_UNITS * unit)
            if not measure.settles(trace.time, trace.v("rd"), held * vdd, SETTLED * vdd,
                                   4 * unit):
                raise measure.MeasureError("latch lost its value while its leakage was taken")
            power = trace.source_power(bench.inputs)
            powers.append(measure.level_at(trace.time, power, trace.time[-1]))
        found.append((when, float(np.mean(powers)) * 1e12))
    return found


# Side inputs of the constraint runs of each data pin. The select is timed with the
# halves holding opposite values, so that HALF stores its own level.
SIDES = {"RBL0": {"HALF": 0, "RBL1": 0}, "RBL1": {"HALF": 1, "RBL0": 0},
         "HALF": {"RBL0": 0, "RBL1": 1}}


def constraint_runs(bench, corner, data, settle):
    """Setup, hold and pulse trials of one data pin, judged on RD."""
    return _Latch(bench, corner, data, ("RD",), lambda stored, clock: (stored,),
                  LOADS_FF["rf_olatch"][0] * 1e-15, settle, clock="RCK", open_level=1,
                  statics=SIDES[data], loaded=HOLDERS)


def output_latch(bench, corner):
    slews = _slews(corner)
    loads = LOADS_FF["rf_olatch"]
    delay, energy, charges = _read_arcs(bench, corner, slews, loads)
    enable = _holder_enable(bench, corner, slews, HOLDER_LOADS_FF)
    disable = _holder_disable(bench, corner, slews)
    holder_charges = _holder_capacitance(bench, corner, slews[0])

    # setup, hold and the RCK width, judged on RD
    settle = _settle_time(delay.values())
    constraint_arcs, widths = [], []
    for data in SIDES:
        latch = constraint_runs(bench, corner, data, settle)
        constraint_arcs += latch.constraints(slews, pulse=False)
        if data != "HALF":
            widths.append(latch.widths(slews))
    constraint_arcs.append(latch.width_arc(slews, np.maximum(*widths)))
    leakage = _latch_leakage(bench, corner)

    pins = [_input_pin(pin, charges[pin]) for pin in LATCH_INPUTS]
    pins.append(Pin("RD", "output", function="IQ"))
    for name in HOLDERS:
        total, rise, fall = _capacitance(holder_charges[name])
        pins.append(Pin(name, "output", total * 1e15, rise * 1e15, fall * 1e15,
                        function="IQ", three_state="RCK"))

    arcs, powers = [], []
    kinds = {"RBL0": ("combinational", "positive_unate"),
             "RBL1": ("combinational", "positive_unate"),
             "HALF": ("combinational", "non_unate"),
             "RCK":  ("rising_edge", "non_unate")}
    for pin, (kind, sense) in kinds.items():
        timing, power = _cell_tables(delay[pin], energy[pin], slews, loads, f"{pin}-RD")
        arcs.append(Arc("RD", pin, kind, sense, timing))
        powers.append(Power("RD", pin, power))
    for name in HOLDERS:
        arcs.append(Arc(name, "RCK", "three_state_enable", "negative_unate",
                        {k: _table_ns("delay", slews, HOLDER_LOADS_FF, v,
                                      name=f"RCK-{name} enable {k}")
                         for k, v in enable[name].items()}))
        arcs.append(Arc(name, "RCK", "three_state_disable", "positive_unate",
                        {k: _table_ns("slew", slews, None, v, rising_along=(),
                                      name=f"RCK-{name} disable {k}")
                         for k, v in disable[name].items()}))
    arcs += constraint_arcs
    return CellData("rf_olatch", _area(floorplan.OLATCH), pins, arcs, powers, leakage,
                    latch=("IQ", "IQN", "RCK", "(RBL0&!HALF)|(RBL1&HALF)"))
