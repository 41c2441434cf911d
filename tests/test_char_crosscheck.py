# ------------------------------------------------------------------------------
# test_char_crosscheck.py: tt Liberty figures against hand and ngspice checks
# ------------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from conftest import ROOT
from decks import run_ngspice
from irvane.char import liberty

# IRVANE_LIB_DIR and IRVANE_FIGURES_DIR point the checks at other copies of the
# Liberty and of the figures that the characteriser writes beside it
CASES    = Path(ROOT) / "tests" / "cases"
NETLISTS = Path(ROOT) / "build" / "extracted"
LIBRARY  = Path(os.environ.get("IRVANE_LIB_DIR", Path(ROOT) / "lib")) / "rf8x8_tt.lib"
FIGURES  = (Path(os.environ.get("IRVANE_FIGURES_DIR", Path(ROOT) / "build" / "lib"))
            / "rf8x8_tt.figures")

VDD     = 0.40
SETTLED = 0.1

# gate oxide of the models, from
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
# (pshort_model toxe = 4.23E-9, nlowvt_model toxe = 4.148E-9, epsrox = 3.9 for both)
EPSILON_0 = 8.8541878128e-12
EPSROX    = 3.9
TOXE = {
    "sky130_fd_pr__pfet_01v8":     4.23e-9,
    "sky130_fd_pr__nfet_01v8_lvt": 4.148e-9,
}

# bounds
# The sweep and the characteriser measure the same charge, so the sweep is held to
# the 2 % that separates the rise and fall figures of QB.
CAPACITANCE_SWEEP = 0.02
CAPACITANCE_HAND  = 0.25
LEAKAGE_SHARE     = (0.5, 1.0)
ENERGY            = 0.10
WRITE_TO_READ     = 0.03

# The 1-to-Z delay is the small difference of two times near the middle of the RWL
# ramp, so it agrees with the quasi-static figure less closely than the others.
DISABLE_DELAY      = 0.30
DISABLE_TRANSITION = 0.10

# full length of a straight ramp over its 20 % to 80 % slew
RAMP_PER_SLEW = 1 / 0.6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------------------
# Liberty figures
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def library():
    assert LIBRARY.exists(), f"no Liberty at {LIBRARY}"
    group = liberty.read(LIBRARY)
    assert liberty.time_unit(group) == "1ns"
    assert group.attributes["leakage_power_unit"] == "1pW"
    assert group.complex["capacitive_load_unit"] == [("1", "ff")]
    return group


def read_figures(path):
    """{(cell, figure): value} of a figures file; any other line fails."""
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        found = re.fullmatch(rf"(\w+) (\w+) = ({NUMBER})", line.strip())
        assert found, f"{path.name} line {number} is not 'cell figure = value'"
        key = (found[1], found[2])
        assert key not in figures, f"{path.name} gives {key} twice"
        figures[key] = float(found[3])
    return figures


REFUSED_FIGURES = {"garbled": "rf_stcell write_to_read_ns = 19O6",
                   "no_sign": "rf_stcell write_to_read_ns 1906",
                   "twice":   "rf_stcell write_to_read_ns = 1906\n"
                              "rf_stcell write_to_read_ns = 1907"}


@pytest.mark.parametrize("case", REFUSED_FIGURES)
def test_figures_refused(tmp_path, case):
    path = tmp_path / "rf8x8_tt.figures"
    path.write_text(f"# header\n{REFUSED_FIGURES[case]}\n")
    with pytest.raises(AssertionError):
        read_figures(path)


def test_figures_read(tmp_path):
    path = tmp_path / "rf8x8_tt.figures"
    path.write_text("# header\n\nrf_stcell write_to_read_0_ns = 1906.06\n")
    assert read_figures(path) == {("rf_stcell", "write_to_read_0_ns"): 1906.06}


@pytest.fixture(scope="module")
def figures():
    assert FIGURES.exists(), f"no characterisation figures at {FIGURES}"
    return read_figures(FIGURES)


def cell_pin(library, cell, pin):
    return liberty.pins(liberty.find_cell(library, cell))[pin]


def constraint(library, kind, edge):
    """Middle entry of a WBL constraint table and its two slews, all in ns."""
    template = [group for group in library.children("lu_table_template")
                if group.names == ("constraint",)][0]
    assert template.attributes["variable_1"] == "related_pin_transition"
    assert template.attributes["variable_2"] == "constrained_pin_transition"
    arcs = [arc for arc in liberty.timing_arcs("WBL", cell_pin(library, "rf_stcell", "WBL"))
            if arc.related_pin == "WWL" and arc.timing_type == f"{kind}_falling"]
    assert len(arcs) == 1
    table = arcs[0].tables[f"{edge}_constraint"]
    return (table.middle(), table.index_1[len(table.index_1) // 2],
            table.index_2[len(table.index_2) // 2])


def read_power(library):
    """rise_power and fall_power of RBL related to QB, one table each."""
    groups = [group for group in cell_pin(library, "rf_rport", "RBL").children("internal_power")
              if group.attributes.get("related_pin") == "QB"]
    assert len(groups) == 1
    return {child.kind: child.table for child in groups[0].groups if child.table is not None}


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def run_deck(folder, name, fields):
    """Fill the placeholders of one case deck and run it in batch mode in its own folder."""
    text = (CASES / name).read_text()
    for key, value in fields.items():
        assert f"@{key}@" in text, key
        text = text.replace(f"@{key}@", value)
    assert "@" not in text, "placeholder left unfilled"
    output = run_ngspice(folder, name, text)

    measured = {key: float(value) for key, value
                in re.findall(rf"^(\w+)\s*=\s*({NUMBER})", output, re.M)}
    echoed = [line.split() for line in output.splitlines()
              if line.startswith(("qb_capacitance ", "off_current "))]
    return measured, echoed


def seconds(ns):
    return f"{ns * 1e-9:.9g}"


@pytest.fixture(scope="module")
def rport_run(library, tmp_path_factory):
    netlist = NETLISTS / "rf_rport.spice"
    assert netlist.exists(), f"no extracted netlist at {netlist}"
    table = read_power(library)["rise_power"]
    slew = table.index_1[len(table.index_1) // 2]
    load = table.index_2[len(table.index_2) // 2]
    measured, echoed = run_deck(tmp_path_factory.mktemp("rf_rport"), "crosscheck_rf_rport.sp",
                                {"NETLIST": str(netlist), "SLEW": seconds(slew),
                                 "LOAD": f"{load * 1e-15:.9g}"})

    sweep = [(float(row[1]), float(row[2])) for row in echoed if row[0] == "qb_capacitance"]
    off = [float(row[1]) for row in echoed if row[0] == "off_current"]
    assert len(sweep) == 161 and len(off) == 1
    return {"sweep": sweep, "off_current": off[0],
            "rise_power": measured["energy_rise"] * 1e15,
            "fall_power": measured["energy_fall"] * 1e15}


@pytest.fixture(scope="module")
def disable_run(tmp_path_factory):
    netlist = NETLISTS / "rf_rport.spice"
    assert netlist.exists(), f"no extracted netlist at {netlist}"
    measured, _ = run_deck(tmp_path_factory.mktemp("rf_rport_disable"),
                           "crosscheck_disable.sp", {"NETLIST": str(netlist)})
    return measured


@pytest.fixture(scope="module")
def stcell_run(library, tmp_path_factory):
    netlist = NETLISTS / "rf_stcell.spice"
    assert netlist.exists(), f"no extracted netlist at {netlist}"
    fields = {"NETLIST": str(netlist)}
    slews = set()
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            value, clock_slew, data_slew = constraint(library, kind, edge)
            fields[f"{kind}_{edge}".upper()] = seconds(value)
            slews.add((clock_slew, data_slew))
    assert len(slews) == 1
    clock_slew, data_slew = slews.pop()
    fields["CLOCK_SLEW"] = seconds(clock_slew)
    fields["DATA_SLEW"] = seconds(data_slew)
    measured, _ = run_deck(tmp_path_factory.mktemp("rf_stcell"), "crosscheck_rf_stcell.sp",
                           fields)
    return measured


# ------------------------------------------------------------------------------
# QB pin capacitance of rf_rport
# ------------------------------------------------------------------------------

def hand_capacitance(netlist, node):
    """Wire capacitors on a node plus W * L * Cox of every gate on it."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("Cw") and node in fields[1:3]:
            total += float(fields[3])
        elif fields[0].startswith("X") and fields[2] == node:
            sizes = dict(field.split("=") for field in fields[6:])
            oxide = EPSROX * EPSILON_0 / TOXE[fields[5]]
            total += float(sizes["w"]) * 1e-6 * float(sizes["l"]) * 1e-6 * oxide
    return total * 1e15


def test_qb_capacitance_sweep(library, rport_run):
    # the swept average is the charge over the swing, as the characteriser measures it
    bias = [point[0] for point in rport_run["sweep"]]
    value = [point[1] for point in rport_run["sweep"]]
    assert bias[0] == 0.0 and bias[-1] == pytest.approx(VDD)
    area = sum(0.5 * (value[k] + value[k + 1]) * (bias[k + 1] - bias[k])
               for k in range(len(bias) - 1))
    average = area / VDD * 1e15

    figure = float(cell_pin(library, "rf_rport", "QB").attributes["capacitance"])
    assert figure == pytest.approx(average, rel=CAPACITANCE_SWEEP)


def test_qb_capacitance_hand(library):
    # W * L * Cox overstates a gate held in weak inversion, which the bound allows for
    hand = hand_capacitance(NETLISTS / "rf_rport.spice", "QB")
    figure = float(cell_pin(library, "rf_rport", "QB").attributes["capacitance"])
    assert figure == pytest.approx(hand, rel=CAPACITANCE_HAND)


# ------------------------------------------------------------------------------
# rf_rport leakage
# ------------------------------------------------------------------------------

def test_leakage_off_device(library, rport_run):
    # In QB&RWL&!RWLB the node between the two pull-up pfets sits about 0.1 V above
    # ground, so the QB pfet leaks with less than the full VDS of the lone device.
    states = {group.attributes["when"]: float(group.attributes["value"])
              for group in liberty.find_cell(library, "rf_rport").children("leakage_power")}
    device = rport_run["off_current"] * VDD * 1e12
    low, high = LEAKAGE_SHARE
    assert low * device <= states["QB&RWL&!RWLB"] <= high * device


# ------------------------------------------------------------------------------
# rf_stcell setup and hold
# ------------------------------------------------------------------------------

def written(measured, case, value):
    """True when Q and QB of one case end within the settled band of the value's rails."""
    band = SETTLED * VDD
    return (abs(measured[f"{case}_q"] - value * VDD) <= band
            and abs(measured[f"{case}_qb"] - (1 - value) * VDD) <= band)


EDGES = [("rise", 1), ("fall", 0)]


@pytest.mark.parametrize("edge, value", EDGES, ids=["rise", "fall"])
def test_setup_writes(stcell_run, edge, value):
    assert written(stcell_run, f"setup_{edge}_at", value)


@pytest.mark.parametrize("edge, value", EDGES, ids=["rise", "fall"])
def test_setup_shortened_fails(stcell_run, edge, value):
    assert not written(stcell_run, f"setup_{edge}_short", value)


# A hold case works when Q and QB keep within the settled band of a cell whose WBL
# stays, and end at the value, as the characteriser judges it.
@pytest.mark.parametrize("edge, value", EDGES, ids=["rise", "fall"])
def test_hold_keeps(stcell_run, edge, value):
    assert stcell_run[f"hold_{edge}_at_departure"] <= SETTLED * VDD
    assert written(stcell_run, f"hold_{edge}_at", value)


@pytest.mark.parametrize("edge, value", EDGES, ids=["rise", "fall"])
def test_hold_shortened_disturbs(stcell_run, edge, value):
    assert (stcell_run[f"hold_{edge}_short_departure"] > SETTLED * VDD
            or not written(stcell_run, f"hold_{edge}_short", value))


# The settling of each node after each write is its last entry into the settled band
# after WWL falls, measured here by .meas on the setup case. At tt both writes settle
# within 0.3 % of each other, but in each the node that falls settles about 10 % later
# than the one that rises, so the nodes tell the two writes apart.
@pytest.mark.parametrize("pin", ["q", "qb"])
@pytest.mark.parametrize("edge, value", EDGES, ids=["rise", "fall"])
def test_write_to_read(stcell_run, figures, edge, value, pin):
    settle = (stcell_run[f"settle_{edge}_{pin}"] - stcell_run["settle_close"]) * 1e9
    assert figures["rf_stcell", f"write_to_read_{value}_{pin}_ns"] == pytest.approx(
        settle, rel=WRITE_TO_READ)


def test_write_to_read_worst_node(figures):
    values = [figures["rf_stcell", f"write_to_read_{value}_{pin}_ns"]
              for value in (0, 1) for pin in ("q", "qb")]
    assert figures["rf_stcell", "write_to_read_ns"] == max(values)


# ------------------------------------------------------------------------------
# rf_rport internal energy
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["rise_power", "fall_power"])
def test_energy_edge(library, rport_run, name):
    figure = read_power(library)[name].middle()
    assert figure == pytest.approx(rport_run[name], rel=ENERGY)


def test_energy_cycle(library, rport_run):
    tables = read_power(library)
    figure = tables["rise_power"].middle() + tables["fall_power"].middle()
    assert figure == pytest.approx(rport_run["rise_power"] + rport_run["fall_power"], rel=ENERGY)


# ------------------------------------------------------------------------------
# rf_rport three-state disable
# ------------------------------------------------------------------------------

def disable_tables(library):
    arcs = [arc for arc in liberty.timing_arcs("RBL", cell_pin(library, "rf_rport", "RBL"))
            if arc.timing_type == "three_state_disable"]
    assert len(arcs) == 1
    return arcs[0].tables


def quasi_static(measured, stack, slew):
    """Delay and transition of the DC stack current laid over a straight RWL ramp, in ns.

    RWL falls from the supply to 0 over the ramp, so a level of RWL is a time on it.
    """
    ramp = slew * RAMP_PER_SLEW
    upper = (VDD - measured[f"{stack}_rwl_upper"]) / VDD * ramp
    lower = (VDD - measured[f"{stack}_rwl_lower"]) / VDD * ramp
    return lower - ramp / 2, lower - upper


@pytest.mark.parametrize("edge, stack", [("rise", "zero"), ("fall", "one")],
                         ids=["0_to_z", "1_to_z"])
def test_disable_quasi_static(library, disable_run, edge, stack):
    # a disabled stack must carry far less than the enabled one for the 10 % point to mean much
    assert disable_run[f"{stack}_ratio"] > 100
    tables = disable_tables(library)
    delay = tables[f"cell_{edge}"]
    slew = delay.index_1[len(delay.index_1) // 2]
    expected_delay, expected_transition = quasi_static(disable_run, stack, slew)
    assert delay.middle() == pytest.approx(expected_delay, rel=DISABLE_DELAY)
    assert tables[f"{edge}_transition"].middle() == pytest.approx(expected_transition,
                                                                 rel=DISABLE_TRANSITION)
