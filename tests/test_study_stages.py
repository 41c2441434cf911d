# ------------------------------------------------------------------------------
# test_study_stages.py: stage delays read from Liberty at the real loads
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from conftest import ROOT
from irvane.char import liberty
from irvane.study import stages

LIBRARIES = {corner: Path(ROOT) / "lib" / f"rf8x8_{corner}.lib" for corner in ("tt", "ss")}
DECK      = Path(ROOT) / "benches" / "readpath.sp"

TABLE = liberty.Table((10.0, 20.0), (1.0, 3.0), ((100.0, 140.0), (200.0, 260.0)))


# ------------------------------------------------------------------------------
# table lookup
# ------------------------------------------------------------------------------

def test_lookup_on_a_grid_point():
    assert stages.lookup(TABLE, 10.0, 1.0) == 100.0
    assert stages.lookup(TABLE, 20.0, 3.0) == 260.0


def test_lookup_between_points_against_a_hand_value():
    # rows at load 2: 120 and 230, so 175 at slew 15
    assert stages.lookup(TABLE, 15.0, 2.0) == pytest.approx(175.0)
    # unequal shares: slew 12.5 takes a quarter, load 1.5 a quarter
    assert stages.lookup(TABLE, 12.5, 1.5) == pytest.approx(110.0 + 0.25 * (215.0 - 110.0))


def test_lookup_extrapolates_only_when_asked():
    assert stages.lookup(TABLE, 30.0, 1.0) == pytest.approx(300.0)
    with pytest.raises(stages.StageError, match="slew 30 outside"):
        stages.lookup(TABLE, 30.0, 1.0, extrapolate=False)
    with pytest.raises(stages.StageError, match="load 3.01 outside the table, 1 to 3"):
        stages.lookup(TABLE, 10.0, 3.01, extrapolate=False)
    with pytest.raises(stages.StageError, match="load 0.99 outside"):
        stages.lookup(TABLE, 10.0, 0.99, extrapolate=False)
    assert stages.lookup(TABLE, 20.0, 3.0, extrapolate=False) == 260.0


# ------------------------------------------------------------------------------
# deck and library
# ------------------------------------------------------------------------------

def test_deck_values_with_suffixes(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* d\n.param a = 16.55f\n.param b = 70n\n.param c = {a + b}\n")
    assert stages.deck_values(deck) == {"a": pytest.approx(16.55e-15), "b": pytest.approx(70e-9)}


def test_missing_arc_and_cell_fail():
    library = liberty.read(LIBRARIES["tt"])
    with pytest.raises(stages.StageError, match="0 arcs"):
        stages.arc_table(library, "rf_cgate", "CK", "EN", "cell_rise")
    with pytest.raises(stages.StageError, match="not in the library"):
        stages.pin(library, "nokit_cell", "A")


def test_read_clock_load_adds_up():
    library = liberty.read(LIBRARIES["tt"])
    deck = stages.deck_values(DECK)
    load = stages.loads(library, deck)["read clock"]
    rck = stages.capacitance(library, "rf_wldrv", "RCK", "rise")
    assert load == pytest.approx(8 * rck + 1e15 * (deck["ck_wire"] + deck["olatch_clock"]))
    assert load > stages.loads(library, deck)["write clock"]


@pytest.mark.parametrize("corner, slew", [("tt", 70.0), ("ss", 280.0)])
def test_command_prints_every_stage(corner, slew, capsys):
    assert stages.main([str(LIBRARIES[corner]), "--deck", str(DECK),
                        "--clock-slew", str(slew)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 9
    assert any(line.startswith("rf_wldrv") and "RCK to RWLB fall" in line for line in lines)


def test_command_refuses_a_garbled_library(tmp_path, capsys):
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) { cell (rf_cgate) { area : ; }\n")
    assert stages.main([str(bad), "--deck", str(DECK), "--clock-slew", "70"]) == 1
    assert "stages: error" in capsys.readouterr().err


def test_command_refuses_a_missing_library(tmp_path, capsys):
    assert stages.main([str(tmp_path / "none.lib"), "--deck", str(DECK),
                        "--clock-slew", "70"]) == 1
