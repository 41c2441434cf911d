# ------------------------------------------------------------------------------
# test_olatch_constraints.py: rf_olatch setup, hold and RCK width in ngspice
# ------------------------------------------------------------------------------

# Sign-off's arcs check simulates none of these (its note: no allowed input sequence
# shows them), because RBH0 and RBH1 stand at high impedance while RCK is high. This
# test stands in at the first grid point of each table, on the extracted netlist, at
# both corners: the latch must store at the figure and be disturbed 30 % short of it.

import multiprocessing
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from irvane.char import column, liberty, run
from irvane.char.bench import Bench
from irvane.char.periphery import _settle_time

NETLIST = Path(ROOT) / "build" / "extracted" / "rf_olatch.spice"
SHORT   = 0.3


def first(table):
    return table.values[0][0] * 1e-9


def constraint(pins, pin, related, kind, table):
    arcs = [arc for arc in liberty.timing_arcs(pin, pins[pin])
            if arc.related_pin == related and arc.timing_type == kind]
    if len(arcs) != 1:
        raise LookupError(f"{len(arcs)} {kind} arcs from {related} to {pin}")
    return arcs[0].tables[table]


def trials(name, folder):
    """Every trial of one corner, in a process of its own, since libngspice holds one
    circuit per process. Returns {(kind, data pin): (worked at the figure, disturbed
    30 % short of it, once for each stored value)}."""
    corner = run.corners()[name]
    library = liberty.read(Path(ROOT) / "lib" / f"rf8x8_{name}.lib")
    pins = liberty.pins(liberty.find_cell(library, "rf_olatch"))
    ports, inputs, outputs, _ = run.CELLS["rf_olatch"]
    bench = Bench(folder, "rf_olatch", NETLIST, ports.split(), inputs, outputs, corner)

    # settling time of a trial, from the RD tables as the characteriser takes it
    delays = []
    for arc in liberty.timing_arcs("RD", pins["RD"]):
        tables = {key: np.array(table.values) * 1e-9 for key, table in arc.tables.items()
                  if key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        if len(tables) == 4:
            delays.append(tables)
    settle = _settle_time(delays)

    found = {}
    try:
        table = constraint(pins, "RCK", "RCK", "min_pulse_width", "rise_constraint")
        width, slew = first(table), table.index_1[0] * 1e-9
        for data in ("RBL0", "RBL1"):
            runs = column.constraint_runs(bench, corner, data, settle)
            found["width", data] = ([runs.pulse(value, width, slew) for value in (0, 1)],
                                    [not runs.pulse(value, (1 - SHORT) * width, slew)
                                     for value in (0, 1)])

        for data in column.SIDES:
            runs = column.constraint_runs(bench, corner, data, settle)
            for kind in ("setup", "hold"):
                worked, disturbed = [], []
                for value in (0, 1):
                    rising = value == 1 if kind == "setup" else value == 0
                    table = constraint(pins, data, "RCK", f"{kind}_falling",
                                       "rise_constraint" if rising else "fall_constraint")
                    offset = first(table)
                    slews = table.index_1[0] * 1e-9, table.index_2[0] * 1e-9
                    short = offset - SHORT * abs(offset)
                    if kind == "setup":
                        worked.append(runs.setup(value, offset, *slews))
                        disturbed.append(not runs.setup(value, short, *slews))
                        continue
                    reference, begin, _ = runs.hold(value, None, *slews)

                    def holds(at):
                        trace, _, window = runs.hold(value, at, *slews)
                        return runs.follows(trace, reference, begin, window)

                    worked.append(holds(offset))
                    disturbed.append(not holds(short))
                found[kind, data] = (worked, disturbed)
    finally:
        bench.close()
    return found


@pytest.fixture(scope="module", params=["tt", "ss"])
def corner_trials(request, tmp_path_factory):
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing; run make first")
    folder = tmp_path_factory.mktemp(f"olatch_{request.param}")
    with multiprocessing.get_context("spawn").Pool(1) as pool:
        return pool.apply(trials, (request.param, str(folder)))


@pytest.mark.parametrize("data", ["RBL0", "RBL1"])
def test_clock_width(corner_trials, data):
    worked, disturbed = corner_trials["width", data]
    assert all(worked) and any(disturbed), (worked, disturbed)


@pytest.mark.parametrize("data", list(column.SIDES))
def test_setup(corner_trials, data):
    worked, disturbed = corner_trials["setup", data]
    assert all(worked) and any(disturbed), (worked, disturbed)


@pytest.mark.parametrize("data", list(column.SIDES))
def test_hold(corner_trials, data):
    worked, disturbed = corner_trials["hold", data]
    assert all(worked) and any(disturbed), (worked, disturbed)
