# ------------------------------------------------------------------------------
# test_study_butterfly.py: butterfly noise margins and data checks
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from decks import refused, run_post
from irvane.study import butterfly, waves
from irvane.study.waves import WaveError

VDD    = 0.4
MODES  = ("hold", "rbl0", "rbl1")
STATES = ("s0", "s1")

# figures are in mV
EXACT  = 1e-9


# ------------------------------------------------------------------------------
# transfer curves, as (input, output) vertices with the input rising
# ------------------------------------------------------------------------------

def step(threshold):
    """Ideal inverter switching at a share of the supply."""
    return [(0.0, VDD), (threshold * VDD, VDD), (threshold * VDD, 0.0), (VDD, 0.0)]


def ramp(low, high):
    """Inverter falling in a straight line between two shares of the supply."""
    return [(0.0, VDD), (low * VDD, VDD), (high * VDD, 0.0), (VDD, 0.0)]


def stuck(level):
    return [(0.0, level), (VDD, level)]


def parabola(points):
    x = np.linspace(0.0, VDD, points)
    return list(zip(x, VDD * (1 - (x / VDD) ** 2)))


def state_sweeps(group, state, inverter_a, inverter_b):
    """Both sweeps of one state: inverter_a gives QB from Q, inverter_b gives Q from QB."""
    if state == "s0":
        return {f"{group}_q": inverter_a, f"{group}_qb": inverter_b[::-1]}
    return {f"{group}_q": inverter_a[::-1], f"{group}_qb": inverter_b}


def cell_sweeps(cell, pairs):
    """Every mode and state of a cell; pairs maps (mode, state) or mode to (a, b)."""
    sweeps = {}
    for mode in MODES:
        for state in STATES:
            a, b = pairs.get((mode, state), pairs.get(mode, pairs.get("all")))
            sweeps.update(state_sweeps(f"{cell}_{mode}_{state}", state, a, b))
    return sweeps


def columns(sweeps):
    """Sample every sweep on one time axis that holds every vertex of every sweep."""
    places = {name: np.linspace(0.0, 1.0, len(path)) for name, path in sweeps.items()}
    time = np.unique(np.concatenate([np.linspace(0.0, 1.0, 101), *places.values()]))
    data = {"supply": np.full(time.size, VDD)}
    for name, path in sweeps.items():
        path = np.asarray(path, dtype=float)
        data[f"{name}_in"] = np.interp(time, places[name], path[:, 0])
        data[f"{name}_out"] = np.interp(time, places[name], path[:, 1])
    return time * 1e-3, data


def measured(sweeps):
    _, data = columns(sweeps)
    return butterfly.margins(data)


def near(value_mv):
    return pytest.approx(value_mv, abs=EXACT)


def healthy():
    return cell_sweeps("st", {"all": (step(0.5), step(0.5))})


def write(path, sweeps):
    time, data = columns(sweeps)
    waves.write(path, time, data)
    return path


def run(*args, env=None):
    return run_post("butterfly", *args, env=env)


def printed(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# ------------------------------------------------------------------------------
# known squares
# ------------------------------------------------------------------------------

def test_steps_at_half_supply():
    # lobes are [0, 0.5] x [0.5, 1] and [0.5, 1] x [0, 0.5] of the supply, 200 mV each
    figures = measured(healthy())
    for name in ("hold_snm_mv", "read_snm_mv", "hold_snm_s0_mv", "hold_snm_s1_mv",
                 "read_snm_s0_mv", "read_snm_s1_mv"):
        assert figures[name] == near(200.0)


@pytest.mark.parametrize("a, b, s0, s1", [(0.3, 0.6, 120.0, 240.0), (0.7, 0.4, 240.0, 120.0)],
                         ids=["s0_smaller", "s1_smaller"])
def test_unequal_lobes(a, b, s0, s1):
    # steps at a (QB from Q) and b (Q from QB): s0 is min(a, 1 - b), s1 is min(1 - a, b)
    figures = measured(cell_sweeps("st", {"hold": (step(a), step(b)),
                                          "all": (step(0.5), step(0.5))}))
    assert figures["hold_snm_s0_mv"] == near(s0)
    assert figures["hold_snm_s1_mv"] == near(s1)
    assert figures["hold_snm_mv"] == near(120.0)
    assert figures["read_snm_mv"] == near(200.0)


def test_piecewise_linear_pair():
    # QB falls in a line from 0.2 to 0.8 of the supply and Q steps at 0.4. In shares of the
    # supply the s0 square runs from (0, 0.4) to (0.35, 0.75) and the s1 square from
    # (0.725, 0.125) to (1, 0.4), so the sides are 140 mV and 110 mV.
    figures = measured(cell_sweeps("st", {"all": (ramp(0.2, 0.8), step(0.4))}))
    assert figures["hold_snm_s0_mv"] == near(140.0)
    assert figures["hold_snm_s1_mv"] == near(110.0)
    assert figures["hold_snm_mv"] == near(110.0)


def test_smooth_curves_within_interpolation():
    # For QB = 1 - Q^2 and Q = 1 - QB^2 at 1 V, the side on the line QB - Q = k is
    # (2k + sqrt(5 - 4k) - sqrt(5 + 4k)) / 2, largest at sqrt(p (p - 4)) (p - 4) / 8
    # with p = 1 + sqrt(11), which is 0.0462700 and 18.508 mV at 0.4 V. Chords of a 1 mV
    # grid (401 points) are off by at most h^2 |f''| / 8 = 0.63 uV on each curve at 0.4 V,
    # so 2 uV is allowed.
    p = 1 + math.sqrt(11)
    expected = 1e3 * VDD * math.sqrt(p * (p - 4)) * (p - 4) / 8
    figures = measured(cell_sweeps("st", {"all": (parabola(401), parabola(401))}))
    for state in STATES:
        assert figures[f"hold_snm_{state}_mv"] == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("order", ["rbl0_smaller_s0", "rbl1_smaller_s0"])
def test_read_over_both_bit_line_levels(order):
    # steps (0.3, 0.5) give s0 120 mV, s1 200 mV, steps (0.5, 0.4) give s0 200 mV, s1 160 mV
    first, second = (step(0.3), step(0.5)), (step(0.5), step(0.4))
    if order == "rbl1_smaller_s0":
        first, second = second, first
    figures = measured(cell_sweeps("st", {"hold": (step(0.5), step(0.5)),
                                          "rbl0": first, "rbl1": second}))
    assert figures["read_snm_s0_mv"] == near(120.0)
    assert figures["read_snm_s1_mv"] == near(160.0)
    assert figures["read_snm_mv"] == near(120.0)
    assert figures["hold_snm_mv"] == near(200.0)


@pytest.mark.parametrize("stuck_side, s0, s1", [("b", 0.0, 240.0), ("a", 280.0, 0.0),
                                                ("b_short", 0.0, 240.0)],
                         ids=["q_stuck_high", "qb_stuck_high", "q_stuck_high_short_sweep"])
def test_single_lobe(stuck_side, s0, s1):
    # Q held at the supply leaves no s0 lobe, and the s1 square spans from the step of QB
    # (0.4 of the supply) to the rail. QB held high is the mirror case with Q stepping at 0.3.
    # A sweep of Q that stops at 0.96 of the supply leaves the curves 16 mV apart, which
    # must still read as no lobe rather than a negative one.
    pairs = {"b": (step(0.4), stuck(VDD)), "a": (stuck(VDD), step(0.3)),
             "b_short": (step(0.4)[:-1] + [(0.96 * VDD, 0.0)], stuck(VDD))}
    figures = measured(cell_sweeps("st", {"hold": pairs[stuck_side],
                                          "all": (step(0.5), step(0.5))}))
    assert figures["hold_snm_s0_mv"] == near(s0)
    assert figures["hold_snm_s1_mv"] == near(s1)
    assert figures["hold_snm_mv"] == 0.0


def test_square_at_end_of_span():
    # With Q held at the supply the QB sweep ends at k = QB - Q = 0, the end of the shared
    # span. QB falls in a line from 0.3 to 0.7 of the supply, which it crosses at Q = QB =
    # 0.5, so the s1 gap grows up to that end and is largest there, at 200 mV.
    figures = measured(cell_sweeps("st", {"hold": (ramp(0.3, 0.7), stuck(VDD)),
                                          "all": (step(0.5), step(0.5))}))
    assert figures["hold_snm_s1_mv"] == near(200.0)
    assert figures["hold_snm_s0_mv"] == 0.0


def test_spans_touching_at_one_point():
    # Q swept from 0.96 to 0.04 of the supply with QB held at 0, and QB swept from 0.04 to
    # 0.96 with Q held at 0.08, share the one line k = -0.04 of the supply. There the two
    # curves lie 0.04 of the supply apart in Q, so the s1 square is 16 mV.
    a = [(0.04 * VDD, 0.0), (0.96 * VDD, 0.0)]
    b = [(0.04 * VDD, 0.08 * VDD), (0.96 * VDD, 0.08 * VDD)]
    figures = measured(cell_sweeps("st", {"hold": (a, b), "all": (step(0.5), step(0.5))}))
    assert figures["hold_snm_s1_mv"] == near(16.0)


def test_six_cell_figures():
    sweeps = healthy()
    sweeps.update(cell_sweeps("six", {"all": (step(0.5), step(0.5)),
                                      ("rbl1", "s1"): (step(0.3), step(0.4))}))
    figures = measured(sweeps)
    assert figures["read_snm_6t_s1_mv"] == near(160.0)
    assert figures["read_snm_6t_mv"] == near(160.0)
    assert figures["hold_snm_6t_mv"] == near(200.0)
    assert figures["read_snm_mv"] == near(200.0)


def test_st_only_prints_st_figures():
    assert all("_6t" not in name for name in measured(healthy()))


# ------------------------------------------------------------------------------
# sweep limits
# ------------------------------------------------------------------------------

def swept_end(share):
    sweeps = healthy()
    path = sweeps["st_hold_s0_q"]
    sweeps["st_hold_s0_q"] = path[:-1] + [(share * VDD, path[-1][1])]
    return sweeps


def test_sweep_end_limit():
    assert measured(swept_end(0.96))["hold_snm_s0_mv"] == near(200.0)
    with pytest.raises(WaveError, match="st_hold_s0_q_in"):
        measured(swept_end(0.94))


def swept_start(share):
    sweeps = healthy()
    path = sweeps["st_hold_s1_qb"]
    sweeps["st_hold_s1_qb"] = [(share * VDD, path[0][1])] + path[1:]
    return sweeps


def test_sweep_start_limit():
    assert measured(swept_start(0.04))["hold_snm_s1_mv"] == near(200.0)
    with pytest.raises(WaveError, match="st_hold_s1_qb_in"):
        measured(swept_start(0.06))


def test_sweep_start_on_limit():
    # a start exactly the reach away from its rail is still accepted
    sweeps = healthy()
    path = sweeps["st_hold_s0_q"]
    sweeps["st_hold_s0_q"] = [(butterfly.REACH * VDD, path[0][1])] + path[1:]
    _, data = columns(sweeps)
    assert data["st_hold_s0_q_in"][0] == butterfly.REACH * VDD
    assert butterfly.margins(data)["hold_snm_s0_mv"] == near(200.0)


def test_sweep_from_the_other_state_refused():
    sweeps = healthy()
    sweeps["st_rbl0_s1_q"] = sweeps["st_rbl0_s1_q"][::-1]
    with pytest.raises(WaveError, match="st_rbl0_s1_q_in"):
        measured(sweeps)


def wiggled(size):
    """Piecewise-linear pair with a bump in QB at the corner of the s0 square, (140, 300) mV."""
    sweeps = cell_sweeps("st", {"all": (ramp(0.2, 0.8), step(0.4))})
    path = sweeps["st_hold_s0_q"]
    corner = [(0.14, 0.3), (0.14, 0.3 + size), (0.14, 0.3)]
    sweeps["st_hold_s0_q"] = path[:2] + corner + path[2:]
    return sweeps


def test_noise_limit():
    # reversals up to 10 mV are clamped away and leave the square exactly as it was
    assert measured(wiggled(9.5e-3))["hold_snm_s0_mv"] == near(140.0)
    with pytest.raises(WaveError, match="st_hold_s0_q_out"):
        measured(wiggled(10.5e-3))


def test_noise_clamped_to_running_extreme():
    rising = waves.monotonic("q", np.array([0.0, 1e-3, 0.96e-3, 2e-3]), rising=True)
    falling = waves.monotonic("q", np.array([2e-3, 1e-3, 1.04e-3, 0.0]), rising=False)
    assert rising.tolist() == [0.0, 1e-3, 1e-3, 2e-3]
    assert falling.tolist() == [2e-3, 1e-3, 1e-3, 0.0]


@pytest.mark.parametrize("size, refused", [(9.5e-3, False), (10.5e-3, True)])
def test_noise_limit_on_forced_node(size, refused):
    sweeps = healthy()
    path = sweeps["st_hold_s1_qb"]
    x, y = path[1]
    sweeps["st_hold_s1_qb"] = path[:1] + [(x, y), (x - size, y), (x, y)] + path[2:]
    if refused:
        with pytest.raises(WaveError, match="st_hold_s1_qb_in"):
            measured(sweeps)
    else:
        assert measured(sweeps)["hold_snm_s1_mv"] == near(200.0)


def test_supply_must_hold():
    _, data = columns(healthy())
    data["supply"] = np.linspace(VDD, 0.9 * VDD, data["supply"].size)
    with pytest.raises(WaveError, match="supply"):
        butterfly.margins(data)


def test_supply_spread_on_limit():
    # 0.4000059 V is a supply at which the spread lands exactly on its limit in binary
    # floating point; a spread on the limit is accepted
    _, data = columns(healthy())
    middle, top = 0.4000059, 0.4004059059
    level = np.full(data["supply"].size, middle)
    level[-1] = top
    assert np.ptp(level) == waves.SUPPLY_SPREAD * float(np.median(level))
    assert waves.supply({"supply": level}) == middle
    level[-1] = np.nextafter(top, 1.0)
    with pytest.raises(WaveError, match="supply moves"):
        waves.supply({"supply": level})


# ------------------------------------------------------------------------------
# file reader
# ------------------------------------------------------------------------------

def small_file(path, header, rows):
    path.write_text(" " + header + "\n" + "".join(f" {row}\n" for row in rows))
    return path


ROWS = ["0.0e+00 4.0e-01 0.0e+00", "1.0e-06 4.0e-01 2.0e-01", "2.0e-06 4.0e-01 4.0e-01"]


def test_reader_columns(tmp_path):
    data = waves.read(small_file(tmp_path / "a.dat", "time supply st_in", ROWS + [""]))
    assert list(data) == ["time", "supply", "st_in"]
    assert data["st_in"].tolist() == [0.0, 0.2, 0.4]


def test_reader_row_limit(tmp_path):
    waves.read(small_file(tmp_path / "three.dat", "time supply st_in", ROWS))
    with pytest.raises(WaveError, match="cut short"):
        waves.read(small_file(tmp_path / "two.dat", "time supply st_in", ROWS[:2]))


@pytest.mark.parametrize("header", ["scale supply st_in", "time supply time"],
                         ids=["no_time", "no_singlescale"])
def test_reader_header_refused(tmp_path, header):
    with pytest.raises(WaveError, match="header"):
        waves.read(small_file(tmp_path / "a.dat", header, ROWS))


# ------------------------------------------------------------------------------
# post command
# ------------------------------------------------------------------------------

def test_command_prints_figures(tmp_path):
    sweeps = cell_sweeps("st", {"all": (step(0.5), step(0.5)), "hold": (step(0.3), step(0.6))})
    result = run(write(tmp_path / "butterfly.dat", sweeps))
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures == {"hold_snm_mv": 120.0, "read_snm_mv": 200.0,
                       "hold_snm_s0_mv": 120.0, "hold_snm_s1_mv": 240.0,
                       "read_snm_s0_mv": 200.0, "read_snm_s1_mv": 200.0}


def test_command_single_lobe_prints_zero(tmp_path):
    sweeps = cell_sweeps("st", {"all": (step(0.4), stuck(VDD))})
    result = run(write(tmp_path / "butterfly.dat", sweeps))
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["hold_snm_mv"] == 0.0
    assert figures["hold_snm_s1_mv"] == 240.0


def test_command_reads_signoff_dir(tmp_path):
    write(tmp_path / "butterfly.dat", healthy())
    result = run(env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["hold_snm_mv"] == 200.0


def test_main_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert butterfly.main([]) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert "SIGNOFF_DIR" in err


def good_text(tmp_path):
    return write(tmp_path / "good.dat", healthy()).read_text().splitlines(keepends=True)


def spoil(lines, case):
    header, rows = lines[0], lines[1:]
    fields = rows[5].split()
    if case == "token":
        fields[3] = "4.0e-01x"
        rows[5] = " ".join(fields) + "\n"
    elif case == "short_row":
        rows[5] = " ".join(fields[:-1]) + "\n"
    elif case == "long_row":
        rows[5] = " ".join(fields + ["0.0"]) + "\n"
    elif case == "nan":
        fields[3] = "nan"
        rows[5] = " ".join(fields) + "\n"
    elif case == "inf":
        fields[3] = "-inf"
        rows[5] = " ".join(fields) + "\n"
    elif case == "two_rows":
        rows = rows[:2]
    elif case == "header_only":
        rows = []
    elif case == "empty":
        header, rows = "", []
    elif case == "no_header":
        header = ""
    elif case == "time_falls":
        rows[5] = " ".join(["0.0"] + fields[1:]) + "\n"
    elif case == "no_column":
        names = header.split()
        drop = names.index("st_rbl1_s1_qb_out")
        header = " ".join(n for i, n in enumerate(names) if i != drop) + "\n"
        rows = [" ".join(v for i, v in enumerate(r.split()) if i != drop) + "\n" for r in rows]
    elif case == "no_st":
        header = header.replace("st_", "xx_")
    return [header, *rows]


# the part of the message that shows the check that refused the file
REASONS = {"token": "line 7", "short_row": "line 7", "long_row": "line 7", "nan": "line 7",
           "inf": "line 7", "two_rows": "cut short", "header_only": "cut short",
           "empty": "empty", "no_header": "header", "time_falls": "time falls",
           "no_column": "st_rbl1_s1_qb_out", "no_st": "no st"}


@pytest.mark.parametrize("case", ["token", "short_row", "two_rows", "no_column"])
def test_command_refuses_bad_data(tmp_path, case):
    path = tmp_path / "butterfly.dat"
    path.write_text("".join(spoil(good_text(tmp_path), case)))
    result = run(path)
    assert refused(result)
    assert REASONS[case] in result.stderr


@pytest.mark.parametrize("case", ["long_row", "nan", "inf", "header_only", "empty", "no_header",
                                  "time_falls", "no_st"])
def test_main_refuses_bad_data(tmp_path, capsys, case):
    path = tmp_path / "butterfly.dat"
    path.write_text("".join(spoil(good_text(tmp_path), case)))
    assert butterfly.main([str(path)]) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.strip().splitlines()) == 1
    assert REASONS[case] in err


def test_main_refuses_partial_six_cell(tmp_path, capsys):
    sweeps = cell_sweeps("six", {"all": (step(0.5), step(0.5))})
    time, data = columns({**healthy(), **sweeps})
    del data["six_hold_s0_qb_out"]
    waves.write(tmp_path / "butterfly.dat", time, data)
    assert butterfly.main([str(tmp_path / "butterfly.dat")]) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert "six_hold_s0_qb_out" in err


def test_command_refuses_missing_file(tmp_path):
    result = run(tmp_path / "absent.dat")
    assert refused(result)
    assert "not found" in result.stderr


def test_main_refuses_a_folder(tmp_path, capsys):
    assert butterfly.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""
