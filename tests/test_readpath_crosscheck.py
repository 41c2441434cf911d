# ------------------------------------------------------------------------------
# test_readpath_crosscheck.py: read path against Liberty stage delays at tt
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from conftest import ROOT
from decks import BENCHES, run_bench
from irvane.char import liberty
from irvane.study.stages import arc_table, capacitance, deck_values as read_deck, lookup

LIBRARY = Path(ROOT) / "lib" / "rf8x8_tt.lib"
CELLS   = ("rf_cgate", "rf_wldrv", "rf_rport", "rf_olatch")

ROWS      = 8
HALF_ROWS = 4
COLUMNS   = 8

# bounds
# With Liberty made by irvane.char.run from the extracted cells, the sum of the three
# arcs came within 1 % of the bench at tt and each stage within 11 %, the clock gate
# differing most. A bound of 20 % on the sum fails a path that is off by a factor of 2
# either way. A short stage that is off by a factor of 2 can hide in the sum, so each
# stage is held to its own arc within 30 %.
PATH_AGREEMENT  = 0.20
STAGE_AGREEMENT = 0.30


# ------------------------------------------------------------------------------
# deck and library
# ------------------------------------------------------------------------------

def deck_values():
    return read_deck(BENCHES / "readpath.sp")


@pytest.fixture(scope="module")
def library():
    group = liberty.read(LIBRARY)
    assert liberty.time_unit(group) == "1ns"
    assert group.complex.get("capacitive_load_unit") == [("1", "ff")]
    for cell in CELLS:
        try:
            liberty.find_cell(group, cell)
        except liberty.LibertyError as error:
            pytest.fail(f"{LIBRARY.name}: {error}")
    return group


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("readpath"), "readpath", CELLS)


# ------------------------------------------------------------------------------
# stages
# ------------------------------------------------------------------------------

def liberty_stages(library, figures, value):
    """Delays of the three arcs at the loads and slews of the bench, in ns."""
    deck = deck_values()
    femto = 1e15
    rising = value == "1"

    # clock gate into the clock line and eight driver inputs
    ck_load = (ROWS * capacitance(library, "rf_wldrv", "RCK", "rise")
               + femto * (deck["ck_wire"] + deck["olatch_clock"]))
    gate = lookup(arc_table(library, "rf_cgate", "CK", "CLK", "cell_rise"),
                  1e9 * deck["rclk_slew"], ck_load)

    # The pull-up of the port is enabled by RWLB and the pull-down by RWL, so a read of
    # 1 runs through the RWLB arc of the driver and a read of 0 through its RWL arc.
    if rising:
        line, edge, table, wire = "RWLB", "fall", "cell_fall", deck["rwlb_wire"]
    else:
        line, edge, table, wire = "RWL", "rise", "cell_rise", deck["rwl_wire"]
    line_load = (COLUMNS * capacitance(library, "rf_rport", line, edge)
                 + femto * (wire + deck["rwl_rwlb_wire"]))
    driver = lookup(arc_table(library, "rf_wldrv", line, "RCK", table),
                    figures[f"ck_slew{value}_ns"], line_load)

    # Enabled port of row 7 into the RBL1 half, the other three ports of the half off,
    # and the output latch on RBL1 with its holder RBH1 off. RBL0 is quiet and counts
    # as ground.
    rbl_edge = "rise" if rising else "fall"
    rbl_load = ((HALF_ROWS - 1) * capacitance(library, "rf_rport", "RBL", rbl_edge)
                + capacitance(library, "rf_olatch", "RBL1", rbl_edge)
                + capacitance(library, "rf_olatch", "RBH1", rbl_edge)
                + femto * (deck["rbl1_wire"] + deck["rbl_pair_wire"]))
    port = lookup(arc_table(library, "rf_rport", "RBL", "RWL", f"cell_{rbl_edge}",
                            "three_state_enable"),
                  figures[f"{line.lower()}_slew{value}_ns"], rbl_load)
    return {"gate": gate, "driver": driver, "port": port}


def bench_stages(figures, value):
    line = "rwlb" if value == "1" else "rwl"
    gate = figures[f"clk_ck{value}_ns"]
    driver = figures[f"ck_{line}{value}_ns"]
    return {"gate": gate, "driver": driver,
            "port": figures[f"rclk_rbl{value}_ns"] - gate - driver}


def test_deck_values_read():
    deck = deck_values()
    for name in ("rclk_slew", "ck_wire", "rwl_wire", "rwlb_wire", "rwl_rwlb_wire",
                 "rbl1_wire", "rbl_pair_wire", "olatch_clock"):
        assert deck[name] > 0, name
    assert deck["rbl1_wire"] == pytest.approx(2.79e-15)


@pytest.mark.parametrize("value", ["1", "0"])
def test_read_path_matches_liberty_sum(library, bench, value):
    expected = sum(liberty_stages(library, bench, value).values())
    assert bench[f"rclk_rbl{value}_ns"] == pytest.approx(expected, rel=PATH_AGREEMENT), \
        (value, expected, bench)


@pytest.mark.parametrize("stage", ["gate", "driver", "port"])
@pytest.mark.parametrize("value", ["1", "0"])
def test_stage_matches_liberty_arc(library, bench, value, stage):
    expected = liberty_stages(library, bench, value)[stage]
    measured = bench_stages(bench, value)[stage]
    assert measured == pytest.approx(expected, rel=STAGE_AGREEMENT), (value, stage, expected)
