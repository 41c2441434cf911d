# ------------------------------------------------------------------------------
# test_bench_crosscheck.py: readlevel and write figures against checks at tt
# ------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from decks import NETLISTS, PLAIN, VDD, run_bench, run_case

VDD_MV = 1000 * VDD

# bounds
# Both settled levels are DC solutions of the same column, and the bench drifts by less
# than 1e-7 mV over its last 2 ms, so each distance from the rail must agree within 5 %.
# That is 5 uV on the 0.1 mV of the read of 1, and a factor of 2 is far outside it. The
# floor is ten times the print resolution of the bench levels. A read must settle within
# 10 % of the supply from its own rail.
LEVEL_AGREEMENT = 0.05
LEVEL_FLOOR_MV  = 0.001
RAIL_SHARE      = 0.10

# The hand integral leaves out the channel charge of the enabled stack (about 2 fF of the
# 40 fF on RBL) and the 10 ns enable edge, and came within 6 % of the bench. A bound of
# 15 % still fails a factor of 2, a swapped read and an RBL without its 10 fF load.
READ_TIME_AGREEMENT = 0.15
CHARGE_CURRENT      = 100e-9

# The falling word line pulls QB 48 mV below ground, and 200 ns later QB is still 12 mV
# low, so 4 mV fails a level taken before the cell has settled.
WRITTEN_RAIL_MV = 4.0

# The two write times agreed within 0.2 %. Write 0 takes 4 % longer than write 1, so
# a bound of 1 % fails the two times swapped.
WRITE_TIME_AGREEMENT = 0.01
SETTLED_LINE_MV      = 1.0

# The driver lets the low bit line rise by about 27 mV during a write, which roughly
# halves the current of the subthreshold access device. The bench took 1.96 and 2.10
# times as long as with ideal bit lines, and 2.5 leaves 20 % above the larger.
DRIVER_SLOWDOWN = 2.5

def side_by_side(*runs):
    """Run two ngspice decks at once, each on one thread."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return [job.result() for job in [pool.submit(run) for run in runs]]


# ------------------------------------------------------------------------------
# readlevel
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def readlevel(tmp_path_factory):
    bench_folder = tmp_path_factory.mktemp("readlevel")
    case_folder = tmp_path_factory.mktemp("readlevel_case")
    fields = {"NETLIST": str(NETLISTS / "rf_rport.spice"), "CURRENT": f"{CHARGE_CURRENT:g}"}

    # The HSPICE mode gmin-steps every point of the current sweeps and takes over ten
    # times longer, and the column holds no latch.
    bench, case = side_by_side(
        lambda: run_bench(bench_folder, "readlevel", ("rf_rport",), post=False),
        lambda: run_case(case_folder, "crosscheck_readlevel.sp", fields, init=PLAIN))
    return bench, case, case_folder


def hand_read_time_ns(folder, read):
    """Integral of C(V) dV / I(V) from the start rail to half the supply."""
    sense = 1 if read == "read1" else -1
    start = 0.0 if read == "read1" else VDD
    sweep = np.loadtxt(folder / f"current_{read}.txt")
    time, level = np.loadtxt(folder / f"charge_{read}.txt").T

    # charging run up to the 50 % crossing
    swing = sense * (level - start)
    past = np.flatnonzero(swing >= VDD / 2)
    assert past.size and past[0] > 0, f"{read}: the charging current did not reach VDD/2"
    end = past[0]
    crossing = np.interp(VDD / 2, swing[end - 1:end + 1], time[end - 1:end + 1])
    time = np.append(time[:end], crossing)
    level = np.append(level[:end], start + sense * VDD / 2)

    # C dV is the known charge CHARGE_CURRENT dt of that run
    drive = sense * np.interp(level, sweep[:, 0], sweep[:, 1])
    assert np.all(drive > 0), f"{read}: the column does not drive RBL towards its value"
    return 1e9 * np.trapezoid(CHARGE_CURRENT / drive, time)


@pytest.mark.parametrize("read", ["read1", "read0"])
def test_settled_level_matches_operating_point(readlevel, read):
    bench, case, _ = readlevel

    def from_rail(level):
        return VDD_MV - level if read == "read1" else level

    expected = from_rail(case[f"rbl_{read}_mv"])
    assert 0 <= expected < RAIL_SHARE * VDD_MV, (read, case)
    for figure in (f"rbl_{read}_mv", f"rbl_{read}_early_mv"):
        assert from_rail(bench[figure]) == pytest.approx(
            expected, rel=LEVEL_AGREEMENT, abs=LEVEL_FLOOR_MV), (figure, bench, case)


@pytest.mark.parametrize("read", ["read1", "read0"])
def test_read_time_matches_hand_integral(readlevel, read):
    bench, _, folder = readlevel
    hand = hand_read_time_ns(folder, read)
    assert bench[f"{read}_ns"] == pytest.approx(hand, rel=READ_TIME_AGREEMENT), (read, hand)


# ------------------------------------------------------------------------------
# write
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def write(tmp_path_factory):
    bench_folder = tmp_path_factory.mktemp("write")
    case_folder = tmp_path_factory.mktemp("write_case")
    fields = {"NETLIST": str(NETLISTS / "rf_stcell.spice")}
    bench, case = side_by_side(
        lambda: run_bench(bench_folder, "write", ("rf_stcell", "rf_6tcell", "rf_wdrv"),
                          post=False),
        lambda: run_case(case_folder, "crosscheck_write.sp", fields))

    # the case deck has a short data lead, so its bit lines must be at the rails
    assert case["wbl_write1_mv"] == pytest.approx(VDD_MV, abs=SETTLED_LINE_MV), case
    assert case["wblb_write0_mv"] == pytest.approx(VDD_MV, abs=SETTLED_LINE_MV), case
    return bench, case


@pytest.mark.parametrize("suffix", ["", "_6t"])
@pytest.mark.parametrize("value", ["1", "0"])
def test_levels_after_write_sit_at_rails(write, suffix, value):
    bench, _ = write
    q = bench[f"q_write{value}{suffix}_mv"]
    qb = bench[f"qb_write{value}{suffix}_mv"]
    high, low = (q, qb) if value == "1" else (qb, q)
    assert high == pytest.approx(VDD_MV, abs=WRITTEN_RAIL_MV), (value, suffix, q, qb)
    assert low == pytest.approx(0.0, abs=WRITTEN_RAIL_MV), (value, suffix, q, qb)


@pytest.mark.parametrize("value", ["1", "0"])
def test_write_time_matches_difference_node(write, value):
    bench, case = write
    assert bench[f"write{value}_ns"] == pytest.approx(
        case[f"write{value}_ns"], rel=WRITE_TIME_AGREEMENT), (value, bench, case)


@pytest.mark.parametrize("value", ["1", "0"])
def test_driver_slows_write_against_ideal_lines(write, value):
    bench, case = write
    slowdown = bench[f"write{value}_ns"] / case[f"write{value}_ideal_ns"]
    assert 1.0 < slowdown < DRIVER_SLOWDOWN, (value, slowdown)
