# ------------------------------------------------------------------------------
# test_readpath.py: read-path stage times from synthetic waveforms
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from decks import garble, refused, run_post
from irvane.study import readpath, waves
from irvane.study.readpath import NoCrossing
from irvane.study.waves import WaveError

VDD   = 0.4
STEP  = 10e-9
EXACT = 1e-6

# sample indices of the read clock edges, 10 ns apart
READ1   = 200
FALL    = 2200
READ0   = 3200
SAMPLES = 5201

# stage times and ramp lengths in samples. Even lengths put every 50 % point on a
# sample, and the 20 % and 80 % points fall at 0.2 and 0.8 of the ramp.
CLK_CK   = 44
CK_RWLB  = 42
CK_RWL   = 54
RBL1     = 259
RBL0     = 190
RD1      = 420
RD0      = 350
CK_RAMP   = 30
RWLB_RAMP = 32
RWL_RAMP  = 16
RBL1_RAMP = 400
RBL0_RAMP = 200
RD_RAMP   = 40


# ------------------------------------------------------------------------------
# synthetic bench
# ------------------------------------------------------------------------------

def wave(start, ramps):
    """A level that follows straight ramps, each (first sample, length in samples, target).

    Sample j of a ramp is at start + (target - start) * j / length, so a ramp of even
    length passes half the supply exactly on a sample.
    """
    values = np.full(SAMPLES, float(start))
    level = float(start)
    for first, length, target in ramps:
        j = np.arange(length + 1)
        values[first:first + length + 1] = level + (target - level) * j / length
        values[first + length + 1:] = target
        level = float(target)
    return values


def centred(centre, length, target):
    return (centre - length // 2, length, target)


def bench(rbl0_target=0.0, rbl1=RBL1, rbl1_ramp=RBL1_RAMP, rwl_ramp=RWL_RAMP, rbl_start=0.0,
          rd_start=0.0):
    """Two reads with every stage on its own ramp, as the deck writes them."""
    time = np.arange(SAMPLES) * STEP
    ck_up = [READ1 + CLK_CK, READ0 + CLK_CK]
    ck_down = FALL + CLK_CK
    data = {
        "supply": np.full(SAMPLES, VDD),
        "rclk": wave(0.0, [centred(READ1, 10, VDD), centred(FALL, 10, 0.0),
                           centred(READ0, 10, VDD)]),
        "ck":   wave(0.0, [centred(ck_up[0], CK_RAMP, VDD), centred(ck_down, CK_RAMP, 0.0),
                           centred(ck_up[1], CK_RAMP, VDD)]),
        "rwlb": wave(VDD, [centred(ck_up[0] + CK_RWLB, RWLB_RAMP, 0.0),
                           centred(ck_down + CK_RWLB, RWLB_RAMP, VDD),
                           centred(ck_up[1] + CK_RWLB, RWLB_RAMP, 0.0)]),
        "rwl":  wave(0.0, [(ck_up[0] + CK_RWL - rwl_ramp // 2, rwl_ramp, VDD),
                           centred(ck_down + CK_RWL, RWL_RAMP, 0.0),
                           (ck_up[1] + CK_RWL - rwl_ramp // 2, rwl_ramp, VDD)]),
        "rbl":  wave(rbl_start, [(READ1 + rbl1 - rbl1_ramp // 2, rbl1_ramp, VDD),
                                 centred(READ0 + RBL0, RBL0_RAMP, rbl0_target)]),
        "rd":   wave(rd_start, [centred(READ1 + RD1, RD_RAMP, VDD),
                                centred(READ0 + RD0, RD_RAMP, 0.0)]),
    }
    return time, data


def figures_of(time, data):
    return readpath.figures({"time": time} | data)


def ns(samples):
    return samples * STEP * 1e9


def run(*args, env=None):
    return run_post("readpath", *args, env=env)


# ------------------------------------------------------------------------------
# crossings by hand
# ------------------------------------------------------------------------------

def test_crossing_exactly_on_a_sample():
    time = np.array([0.0, 10.0, 20.0, 30.0])
    rising = np.array([0.0, 0.1, 0.2, 0.3])
    falling = np.array([0.4, 0.3, 0.2, 0.1])
    assert readpath.crossing(time, rising, 0.2, True, "node") == 20.0
    assert readpath.crossing(time, falling, 0.2, False, "node") == 20.0


def test_crossing_between_samples():
    # 0.1 V at 10 ns and 0.3 V at 20 ns put 0.2 V halfway, at 15 ns, and 0.35 V and
    # 0.15 V put it three quarters of the way, at 17.5 ns
    time = np.array([0.0, 10.0, 20.0, 30.0])
    rising = np.array([0.0, 0.1, 0.3, 0.4])
    falling = np.array([0.4, 0.35, 0.15, 0.0])
    assert readpath.crossing(time, rising, 0.2, True, "node") == pytest.approx(15.0, abs=EXACT)
    assert readpath.crossing(time, falling, 0.2, False, "node") == pytest.approx(17.5, abs=EXACT)


def test_crossing_in_the_other_direction_is_not_taken():
    time = np.array([0.0, 10.0, 20.0, 30.0])
    with pytest.raises(NoCrossing):
        readpath.crossing(time, np.array([0.4, 0.3, 0.1, 0.0]), 0.2, True, "node")


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def test_figures_on_samples():
    figures = figures_of(*bench())
    expected = {}
    for value, rbl, rd in (("1", RBL1, RD1), ("0", RBL0, RD0)):
        expected |= {f"rclk_rbl{value}_ns": ns(rbl), f"rclk_rd{value}_ns": ns(rd),
                     f"clk_ck{value}_ns": ns(CLK_CK),
                     f"ck_rwlb{value}_ns": ns(CK_RWLB), f"ck_rwl{value}_ns": ns(CK_RWL),
                     f"ck_slew{value}_ns": ns(0.6 * CK_RAMP),
                     f"rwlb_slew{value}_ns": ns(0.6 * RWLB_RAMP),
                     f"rwl_slew{value}_ns": ns(0.6 * RWL_RAMP)}
    expected["rclk_rbl_ns"] = ns(RBL1)
    assert figures.keys() == expected.keys()
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=EXACT), name


def test_figures_between_samples():
    # An RBL ramp of 399 samples from sample 259 - 199 = 60 after READ1 passes half the
    # supply at 60 + 199.5 samples, 2,595 ns. A word line of 15 samples from 54 - 7 = 47
    # after CK does so at 47 + 7.5 samples, 545 ns, with a slew of 0.6 x 15 samples, 90 ns.
    figures = figures_of(*bench(rbl1_ramp=399, rwl_ramp=15))
    assert figures["rclk_rbl1_ns"] == pytest.approx(2595.0, abs=EXACT)
    assert figures["ck_rwl1_ns"] == pytest.approx(545.0, abs=EXACT)
    assert figures["rwl_slew1_ns"] == pytest.approx(90.0, abs=EXACT)
    assert figures["rclk_rbl0_ns"] == pytest.approx(ns(RBL0), abs=EXACT)


def test_worse_read_in_either_order():
    assert figures_of(*bench())["rclk_rbl_ns"] == pytest.approx(ns(RBL1), abs=EXACT)
    slower_zero = bench(rbl1=RBL0 - 40, rbl1_ramp=RBL0_RAMP)
    assert figures_of(*slower_zero)["rclk_rbl_ns"] == pytest.approx(ns(RBL0), abs=EXACT)


def test_rbl_that_never_crosses_fails():
    # a read of 0 that settles at 250 mV, as at fs and 125 C
    with pytest.raises(NoCrossing, match="rbl never falls"):
        figures_of(*bench(rbl0_target=0.25))


@pytest.mark.parametrize("node", ["ck", "rwlb", "rwl", "rd"])
def test_stage_that_never_crosses_fails(node):
    time, data = bench()
    data[node][READ0:] = data[node][READ0]
    with pytest.raises(NoCrossing, match=f"{node} never"):
        figures_of(time, data)


def test_crossing_after_the_high_phase_is_not_taken():
    # RBL passes half the supply 100 samples after RCLK falls, which is too late
    with pytest.raises(NoCrossing, match="rbl never rises"):
        figures_of(*bench(rbl1=FALL + 100 - READ1))


@pytest.mark.parametrize("node", ["rbl", "rd"])
def test_output_not_at_the_opposite_rail_fails(node):
    with pytest.raises(WaveError, match=f"{node} starts 100.0 mV from the opposite rail"):
        figures_of(*bench(**{f"{node}_start": 0.1}))


@pytest.mark.parametrize("node, level", [("rwl", VDD / 2), ("ck", VDD / 2), ("rwlb", VDD / 2)])
def test_line_exactly_at_half_at_the_clock_edge_fails(node, level):
    # a line standing exactly at half the supply as RCLK rises counts as switched
    time, data = bench()
    data[node] = np.full(SAMPLES, level)
    with pytest.raises(WaveError, match="already switched"):
        figures_of(time, data)


def test_run_cut_before_the_second_read_fails():
    time, data = bench()
    keep = time < (READ0 - 100) * STEP
    with pytest.raises(WaveError, match="rclk rises 1 times"):
        figures_of(time[keep], {name: values[keep] for name, values in data.items()})


# ------------------------------------------------------------------------------
# post command
# ------------------------------------------------------------------------------

def test_command_prints_figures(tmp_path):
    waves.write(tmp_path / "run.dat", *bench())
    result = run(tmp_path / "run.dat")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "rclk_rbl1_ns = 2590.0", "rclk_rd1_ns = 4200.0", "clk_ck1_ns = 440.0",
        "ck_rwlb1_ns = 420.0", "ck_rwl1_ns = 540.0", "ck_slew1_ns = 180.0",
        "rwlb_slew1_ns = 192.0", "rwl_slew1_ns = 96.0",
        "rclk_rbl0_ns = 1900.0", "rclk_rd0_ns = 3500.0", "clk_ck0_ns = 440.0",
        "ck_rwlb0_ns = 420.0", "ck_rwl0_ns = 540.0", "ck_slew0_ns = 180.0",
        "rwlb_slew0_ns = 192.0", "rwl_slew0_ns = 96.0", "rclk_rbl_ns = 2590.0"]


def test_command_reads_signoff_dir(tmp_path):
    waves.write(tmp_path / "readpath.dat", *bench())
    result = run(env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "rclk_rbl1_ns = 2590.0" in result.stdout.splitlines()


def test_command_refuses_a_threshold_never_crossed(tmp_path):
    waves.write(tmp_path / "run.dat", *bench(rbl0_target=0.25))
    result = run(tmp_path / "run.dat")
    assert refused(result), result
    assert "rbl never falls" in result.stderr


def test_command_refuses_a_run_cut_short(tmp_path):
    # the run stopped during the read of 0, before RBL fell
    time, data = bench()
    keep = time < (READ0 + 100) * STEP
    waves.write(tmp_path / "run.dat", time[keep], {k: v[keep] for k, v in data.items()})
    result = run(tmp_path / "run.dat")
    assert refused(result), result
    assert "never" in result.stderr


@pytest.mark.parametrize("name", ["rbl", "rd"])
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


@pytest.mark.parametrize("case", ["token", "short_row", "nan", "empty"])
def test_command_refuses_garbled_data(tmp_path, case):
    path = tmp_path / "run.dat"
    waves.write(path, *bench())
    garble(path, case)
    result = run(path)
    assert refused(result), result
