# ------------------------------------------------------------------------------
# test_study_idle.py: idle hold and RD glitch figures, and a second deck
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from decks import BENCHES, HSPICE, figures_of, garble, refused, run_case, run_ngspice, run_post
from irvane.study import idle, waves
from irvane.study.readpath import crossing
from irvane.study.stages import deck_values
from irvane.study.waves import WaveError

VDD   = 0.4
EXACT = 1e-9

# times of the synthetic bench in us, as the deck sets them
RAMP      = 1.0
HIGH      = 20.0
FIRST_OFF = 2.0
READ1     = 20.0
AGAIN1    = 240.0
DATA0     = 270.0
READ0     = 280.0
AGAIN0    = 500.0
STOP      = 522.0
STEP      = 0.25

# distances of the RBL halves from the rail at the end of each idle, in mV
LEVELS = {"rbl0_idle1": 3.0, "rbl1_idle1": 1.0, "rbl0_idle0": 2.0, "rbl1_idle0": 5.0}

# half width of a glitch on RD, in us
DIP = 0.2


# ------------------------------------------------------------------------------
# synthetic bench
# ------------------------------------------------------------------------------

def clock(again0):
    """RCK breakpoints, high at time 0, each edge passing half the supply on a point."""
    points = [(0.0, VDD)]
    edges = [(FIRST_OFF, False), (READ1, True), (READ1 + HIGH, False), (AGAIN1, True),
             (AGAIN1 + HIGH, False), (READ0, True), (READ0 + HIGH, False), (again0, True),
             (again0 + HIGH, False)]
    for at, rising in edges:
        low, high = (0.0, VDD) if rising else (VDD, 0.0)
        points += [(at - RAMP / 2, low), (at, VDD / 2), (at + RAMP / 2, high)]
    return points


def bench(levels=LEVELS, dips=(), again0=AGAIN0, first_read0=0.0, stop=STOP):
    """The four reads of the deck, with RD glitches given as (time, depth in V).

    RD holds 1 until the read of 0 and 0 after it, and first_read0 until the idle
    that follows. Each RBL half holds its level of LEVELS in each phase.
    """
    rck = clock(again0)
    rd = [(0.0, VDD), (READ0, VDD), (READ0 + 1.0, first_read0),
          (again0 - 10.0, first_read0), (again0 - 9.0, 0.0)]
    for at, depth in dips:
        base, sign = (VDD, -1.0) if at < DATA0 else (0.0, 1.0)
        rd += [(at - DIP, base), (at, base + sign * depth), (at + DIP, base)]
    halves = {}
    for name in ("rbl0", "rbl1"):
        one = VDD - 1e-3 * levels[f"{name}_idle1"]
        zero = 1e-3 * levels[f"{name}_idle0"]
        halves[name] = [(0.0, one), (DATA0, one), (DATA0 + 0.01, zero)]

    corners = [at for at, _ in rck + rd] + [DATA0, DATA0 + 0.01]
    time = np.union1d(np.arange(0.0, stop, STEP), [at for at in corners if at <= stop])

    def trace(points):
        points = sorted(points)
        return np.interp(time, [at for at, _ in points], [level for _, level in points])

    data = {"supply": np.full(time.size, VDD), "rck": trace(rck),
            "rbl0": trace(halves["rbl0"]), "rbl1": trace(halves["rbl1"]), "rd": trace(rd)}
    return 1e-6 * time, data


def figures_of_bench(time, data):
    return idle.figures({"time": time} | data)


def opening(at):
    """Time in us at which RCK, rising for the read at `at`, passes EDGE_SHARE."""
    return at - RAMP / 2 + idle.EDGE_SHARE * RAMP


def run(*args, env=None):
    return run_post("idle", *args, env=env)


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def test_figures_by_hand():
    # glitches of 12 mV in the second read of 1 and 7 mV in the second read of 0
    time, data = bench(dips=[(AGAIN1 + 5.0, 0.012), (AGAIN0 + 5.0, 0.007)])
    figures = figures_of_bench(time, data)
    expected = {"rbl0_idle1_mv": 3.0, "rbl1_idle1_mv": 1.0, "rd_glitch1_mv": 12.0,
                "rbl0_idle0_mv": 2.0, "rbl1_idle0_mv": 5.0, "rd_glitch0_mv": 7.0,
                "rbl_idle_mv": 5.0, "rd_glitch_mv": 12.0}
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=EXACT), name


def test_distance_past_the_rail_counts_as_positive():
    # a half pushed 4 mV above the supply after a read of 1, and below ground after a 0
    levels = LEVELS | {"rbl0_idle1": -4.0, "rbl1_idle0": -6.0}
    figures = figures_of_bench(*bench(levels=levels))
    assert figures["rbl0_idle1_mv"] == pytest.approx(4.0, abs=EXACT)
    assert figures["rbl1_idle0_mv"] == pytest.approx(6.0, abs=EXACT)
    assert figures["rbl_idle_mv"] == pytest.approx(6.0, abs=EXACT)


@pytest.mark.parametrize("first, second", [(12.0, 7.0), (7.0, 12.0)])
def test_worse_glitch_in_either_order(first, second):
    dips = [(AGAIN1 + 5.0, 1e-3 * first), (AGAIN0 + 5.0, 1e-3 * second)]
    figures = figures_of_bench(*bench(dips=dips))
    assert figures["rd_glitch_mv"] == pytest.approx(12.0, abs=EXACT)


@pytest.mark.parametrize("largest", list(LEVELS))
def test_worst_half_and_value_in_every_place(largest):
    levels = {name: 1.0 for name in LEVELS} | {largest: 9.0}
    figures = figures_of_bench(*bench(levels=levels))
    assert figures["rbl_idle_mv"] == pytest.approx(9.0, abs=EXACT)


def test_glitch_window_edges():
    # RCK passes 1 % of the supply 0.01 us into its 1 us ramp
    before = opening(AGAIN1) - 2 * DIP - 0.01
    after = opening(AGAIN1) + DIP
    figures = figures_of_bench(*bench(dips=[(before, 0.030), (after, 0.010)]))
    assert figures["rd_glitch1_mv"] == pytest.approx(10.0, abs=EXACT)

    # a dip once the latch has closed again, after the second read of 0
    late = AGAIN0 + HIGH + RAMP / 2 + 2 * DIP
    figures = figures_of_bench(*bench(dips=[(late, 0.030)]))
    assert figures["rd_glitch0_mv"] == pytest.approx(0.0, abs=EXACT)


def test_glitch_between_samples_of_the_window_edge():
    # RD already 2 mV low as the idle ends counts through the interpolated edge value
    time, data = bench()
    data["rd"] = np.where(time > 1e-6 * (AGAIN1 - 1.0), data["rd"] - 0.002, data["rd"])
    data["rd"] = np.where(time > 1e-6 * (AGAIN1 - 0.2), data["rd"] + 0.002, data["rd"])
    figures = figures_of_bench(time, data)
    assert figures["rd_glitch1_mv"] == pytest.approx(2.0, abs=EXACT)


# ------------------------------------------------------------------------------
# bounds judged here
# ------------------------------------------------------------------------------

def test_first_read_exactly_at_the_rail_bound_passes():
    figures = figures_of_bench(*bench(first_read0=idle.RAIL_SHARE * VDD))
    assert figures["rd_glitch0_mv"] == pytest.approx(0.0, abs=EXACT)


def test_first_read_just_past_the_rail_bound_fails():
    with pytest.raises(WaveError, match="first read of 0 leaves rd 40.0 mV"):
        figures_of_bench(*bench(first_read0=idle.RAIL_SHARE * VDD * 1.000001))


def test_first_read_of_1_short_of_its_rail_fails():
    time, data = bench()
    data["rd"] = np.where(time < 1e-6 * DATA0, VDD - 0.041, data["rd"])
    with pytest.raises(WaveError, match="first read of 1 leaves rd 41.0 mV"):
        figures_of_bench(time, data)


@pytest.mark.parametrize("short, fails", [(0.0, False), (0.19, False), (0.21, True), (100.0, True)])
def test_idle_bound(short, fails):
    # the bound is 200 us less 0.1 %, 199.8 us
    data = bench(again0=AGAIN0 - short)
    if fails:
        with pytest.raises(WaveError, match="between the reads of 0"):
            figures_of_bench(*data)
    else:
        figures_of_bench(*data)


def test_fifth_read_fails():
    time, data = bench()
    extra = (time > 520.8e-6) & (time < 521.5e-6)
    data["rck"] = np.where(extra, VDD, data["rck"])
    with pytest.raises(WaveError, match="rck rises 5 times"):
        figures_of_bench(time, data)


# ------------------------------------------------------------------------------
# post command
# ------------------------------------------------------------------------------

def test_command_prints_figures(tmp_path):
    waves.write(tmp_path / "run.dat", *bench(dips=[(AGAIN1 + 5.0, 0.012)]))
    result = run(tmp_path / "run.dat")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "rbl0_idle1_mv = 3.0", "rbl1_idle1_mv = 1.0", "rd_glitch1_mv = 12.0",
        "rbl0_idle0_mv = 2.0", "rbl1_idle0_mv = 5.0", "rd_glitch0_mv = 0.0",
        "rbl_idle_mv = 5.0", "rd_glitch_mv = 12.0"]


def test_command_reads_signoff_dir(tmp_path):
    waves.write(tmp_path / "idle.dat", *bench())
    result = run(env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "rbl_idle_mv = 5.0" in result.stdout.splitlines()


def test_command_refuses_a_run_cut_short(tmp_path):
    # the run stops while RCK is still high in the second read of 0
    waves.write(tmp_path / "run.dat", *bench(stop=AGAIN0 + 10.0))
    result = run(tmp_path / "run.dat")
    assert refused(result), result
    assert "run ends before the second read of 0 closes" in result.stderr


def test_command_refuses_a_run_cut_during_the_closing_edge(tmp_path):
    # RCK has passed half the supply on its way down, but not 1 % of it
    waves.write(tmp_path / "run.dat", *bench(stop=AGAIN0 + HIGH + 0.3))
    result = run(tmp_path / "run.dat")
    assert refused(result), result
    assert "rck never falls" in result.stderr


@pytest.mark.parametrize("name", ["rck", "rbl0", "rbl1", "rd", "supply"])
def test_command_refuses_missing_column(tmp_path, name):
    time, data = bench()
    del data[name]
    waves.write(tmp_path / "run.dat", time, data)
    result = run(tmp_path / "run.dat")
    assert refused(result), result
    assert f"no column {name}" in result.stderr


def test_command_refuses_without_a_file(tmp_path):
    result = run(env={"SIGNOFF_DIR": str(tmp_path)})
    assert refused(result), result
    assert "not found" in result.stderr

    result = run()
    assert refused(result), result
    assert "SIGNOFF_DIR is not set" in result.stderr


@pytest.mark.parametrize("case", ["token", "short_row", "nan", "empty", "header"])
def test_command_refuses_garbled_data(tmp_path, case):
    path = tmp_path / "run.dat"
    waves.write(path, *bench())
    garble(path, case)
    result = run(path)
    assert refused(result), result


# ------------------------------------------------------------------------------
# second deck at tt
# ------------------------------------------------------------------------------

# The bench runs on the schematics, which need no build, with its holders cut so
# that both halves drift. The case deck starts from the bench levels once the word
# line of row 4 is off and lets the column float with static inputs until the idle
# ends. It starts the nodes inside the port stacks at their DC levels, which the
# bench reaches only slowly after the data change, and its RBL1 drifted 3.2 %
# further (203.9 against 195.6 mV). RBL1 ends near half the supply, where a figure
# taken from the wrong rail reads only 4 % off, so RBL0 is compared as well: it
# drifts up to 393.1 mV, and from the wrong rail it would read 6.9 mV. A
# bound of 6 % fails either mistake and a start from the wrong level.
CELLS           = ("rf_rport", "rf_olatch")
SCHEMATICS      = Path(ROOT) / "cells"
JOINED          = "xlatch  rbl0 rbl1 half rck rd rbl0 rbl1 vdd 0 rf_olatch"
CUT             = "xlatch  rbl0 rbl1 half rck rd rbh0 rbh1 vdd 0 rf_olatch"
DRIFT_AGREEMENT = 0.06


def run_cut_bench(folder):
    lines = (BENCHES / "idle.sp").read_text().splitlines()
    assert lines.count(JOINED) == 1, "the latch instance of the bench has changed"
    lines[lines.index(JOINED)] = CUT
    header = ["* idle bench at tt with the holders cut, for a cross-check",
              ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
              ".temp 25",
              f".param vdd = {VDD}"]
    header += [f".include {SCHEMATICS / cell}.spice" for cell in CELLS]
    run_ngspice(folder, "idle.sp", "\n".join(header + lines[1:]) + "\n", HSPICE)
    done = run_post("idle", folder / "idle.dat")
    assert done.returncode == 0, done.stderr
    return figures_of(done.stdout), waves.read(folder / "idle.dat")


def float_of_read0(data):
    """Start and end of the float of RBL1 after the first read of 0, in s."""
    deck = deck_values(BENCHES / "idle.sp")
    time, rck = data["time"], data["rck"]
    rises, falls = idle.edges(time, rck, VDD)
    closed = idle.fall_after(falls, rises[2], "the first read of 0")
    fall = crossing(time, rck, VDD / 2, False, "rck", rises[2])
    start = fall + deck["wl_delay"] + deck["wl_ramp"]
    end = crossing(time, rck, idle.EDGE_SHARE * VDD, True, "rck", closed)
    return start, end


@pytest.fixture(scope="module")
def drift(tmp_path_factory):
    figures, data = run_cut_bench(tmp_path_factory.mktemp("idle"))
    start, end = float_of_read0(data)
    fields = {"PORT": str(SCHEMATICS / "rf_rport.spice"),
              "LATCH": str(SCHEMATICS / "rf_olatch.spice"),
              "FLOAT": f"{end - start:.9e}",
              "RBL0": f"{np.interp(start, data['time'], data['rbl0']):.6f}",
              "RBL1": f"{np.interp(start, data['time'], data['rbl1']):.6f}"}
    case = run_case(tmp_path_factory.mktemp("idle_case"), "crosscheck_idle.sp", fields)
    return figures, case


@pytest.mark.parametrize("half", ["rbl0", "rbl1"])
def test_floating_half_matches_second_deck(drift, half):
    figures, case = drift
    assert case[f"{half}_end_mv"] > 20.0, case
    assert figures[f"{half}_idle0_mv"] == pytest.approx(case[f"{half}_end_mv"],
                                                        rel=DRIFT_AGREEMENT), (figures, case)
