# ------------------------------------------------------------------------------
# test_study_hysteresis.py: ST thresholds from a triangle sweep
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from decks import refused, run_post
from irvane.study import hysteresis, waves
from irvane.study.waves import WaveError

VDD   = 0.4
EXACT = 1e-9

# 777 steps a ramp put neither threshold on a sample
STEPS = 777

# output swing from rail to rail over 2 mV of input, so the half-supply point lies
# between two samples on a straight piece and interpolation is exact
WIDTH = 2e-3

# ideal ST thresholds, and the reference inverter with 1.5 mV of ramp lag each way
UPPER     = 0.25
LOWER     = 0.15
MIDDLE    = 0.20
LAG_SHIFT = 1.5e-3


# ------------------------------------------------------------------------------
# synthetic triangles
# ------------------------------------------------------------------------------

def triangle(peak=VDD, start=0.0, end=0.0, fall=1.0):
    time = np.linspace(0.0, 1.0 + fall, round((1.0 + fall) * STEPS) + 1)
    ramp = np.where(time <= 1.0, start + (peak - start) * time,
                    end + (peak - end) * (1.0 + fall - time) / fall)
    return time, ramp


def inverter(ramp, threshold):
    return VDD * np.clip(0.5 - (ramp - threshold) / WIDTH, 0.0, 1.0)


def schmitt(time, ramp):
    return np.where(time <= 1.0, inverter(ramp, UPPER), inverter(ramp, LOWER))


def lagged(time, ramp):
    # the reference sees the triangle late, so it switches above MIDDLE on the way up and
    # below it on the way down
    slope = abs(ramp[1] - ramp[0]) / (time[1] - time[0])
    return inverter(np.interp(time - LAG_SHIFT / slope, time, ramp), MIDDLE)


def bench(peak=VDD, start=0.0, end=0.0, fall=1.0):
    time, ramp = triangle(peak, start, end, fall)
    data = {"supply": np.full(time.size, VDD), "st_in": ramp, "st_out": schmitt(time, ramp),
            "ref_in": ramp, "ref_out": lagged(time, ramp)}
    return time, data


def near(value_mv):
    return pytest.approx(value_mv, abs=EXACT)


def run(*args, env=None):
    return run_post("hysteresis", *args, env=env)


# ------------------------------------------------------------------------------
# thresholds
# ------------------------------------------------------------------------------

def test_ideal_schmitt_thresholds():
    figures = hysteresis.figures(bench()[1])
    assert figures["rising_mv"] == near(250.0)
    assert figures["falling_mv"] == near(150.0)
    assert figures["hysteresis_mv"] == near(100.0)


def test_reference_lag():
    # 201.5 mV up and 198.5 mV down
    assert hysteresis.figures(bench()[1])["hysteresis_lag_mv"] == near(3.0)


def test_peak_off_centre():
    # the fall takes twice as long as the rise, so the peak is a third of the way along
    time, data = bench(fall=2.0)
    figures = hysteresis.figures(data)
    assert figures["rising_mv"] == near(250.0)
    assert figures["falling_mv"] == near(150.0)


def test_reference_without_lag():
    time, data = bench()
    data["ref_out"] = inverter(data["ref_in"], MIDDLE)
    figures = hysteresis.figures(data)
    assert figures["hysteresis_lag_mv"] == near(0.0)
    assert figures["hysteresis_mv"] == near(100.0)


def test_lower_supply():
    # every level at 0.75 of its value, as in a run at 0.3 V
    time, data = bench()
    figures = hysteresis.figures({name: 0.75 * wave for name, wave in data.items()})
    assert figures["rising_mv"] == near(187.5)
    assert figures["falling_mv"] == near(112.5)
    assert figures["hysteresis_lag_mv"] == near(2.25)


# ------------------------------------------------------------------------------
# triangle limits
# ------------------------------------------------------------------------------

def test_peak_limit():
    assert hysteresis.figures(bench(peak=0.96 * VDD)[1])["hysteresis_mv"] == near(100.0)
    with pytest.raises(WaveError, match="st_in peaks"):
        hysteresis.figures(bench(peak=0.94 * VDD)[1])


def test_return_limit():
    assert hysteresis.figures(bench(end=0.04 * VDD)[1])["hysteresis_mv"] == near(100.0)
    with pytest.raises(WaveError, match="st_in ends"):
        hysteresis.figures(bench(end=0.06 * VDD)[1])


def test_start_limit():
    assert hysteresis.figures(bench(start=0.04 * VDD)[1])["hysteresis_mv"] == near(100.0)
    with pytest.raises(WaveError, match="st_in starts"):
        hysteresis.figures(bench(start=0.06 * VDD)[1])


@pytest.mark.parametrize("side", ["start", "end"])
def test_limit_below_ground(side):
    # the reach is a distance from 0 V, so a triangle that dips under ground counts too
    assert hysteresis.figures(bench(**{side: -0.04 * VDD})[1])["hysteresis_mv"] == near(100.0)
    word = "starts" if side == "start" else "ends"
    with pytest.raises(WaveError, match=f"st_in {word}"):
        hysteresis.figures(bench(**{side: -0.06 * VDD})[1])


def test_reference_triangle_checked_too():
    time, data = bench()
    data["ref_in"] = triangle(peak=0.94 * VDD)[1]
    with pytest.raises(WaveError, match="ref_in peaks"):
        hysteresis.figures(data)


def test_two_triangles_refused():
    time, data = bench()
    half = time.size // 2
    data["st_in"] = np.concatenate((data["st_in"][::2], data["st_in"][1::2][:half]))
    with pytest.raises(WaveError, match="st_in"):
        hysteresis.figures(data)


# ------------------------------------------------------------------------------
# output crossings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("half", ["rising", "falling"])
def test_no_crossing(half):
    time, data = bench()
    keep = time > 1.0 if half == "rising" else time <= 1.0
    data["st_out"] = np.where(keep, data["st_out"], VDD if half == "rising" else 0.0)
    with pytest.raises(WaveError, match="never crosses"):
        hysteresis.figures(data)


@pytest.mark.parametrize("half", ["rising", "falling"])
def test_reference_that_never_switches_leaves_out_the_lag(half, capsys):
    time, data = bench()
    keep = time > 1.0 if half == "rising" else time <= 1.0
    data["ref_out"] = np.where(keep, data["ref_out"], VDD if half == "rising" else 0.0)
    figures = hysteresis.figures(data)
    assert "hysteresis_lag_mv" not in figures
    assert figures["hysteresis_mv"] == near(100.0)
    assert "no lag figure" in capsys.readouterr().err


def test_reference_crossing_twice_still_stops():
    time, data = bench()
    data["ref_out"][int(0.8 * STEPS)] = 0.51 * VDD
    with pytest.raises(WaveError, match="3 times"):
        hysteresis.figures(data)


def glitched(half, level):
    """ST output pulled back to level for one sample, well after it has switched."""
    time, data = bench()
    place = int(0.8 * STEPS) if half == "rising" else int(1.9 * STEPS)
    data["st_out"][place] = level
    return data


@pytest.mark.parametrize("half", ["rising", "falling"])
def test_second_crossing(half):
    # one sample past half the supply crosses twice more
    beyond = 0.51 * VDD if half == "rising" else 0.49 * VDD
    with pytest.raises(WaveError, match="3 times"):
        hysteresis.figures(glitched(half, beyond))


@pytest.mark.parametrize("half", ["rising", "falling"])
def test_glitch_short_of_half_supply(half):
    within = 0.49 * VDD if half == "rising" else 0.51 * VDD
    assert hysteresis.figures(glitched(half, within))["hysteresis_mv"] == near(100.0)


def test_output_not_inverted():
    time, data = bench()
    data["st_out"] = VDD - data["st_out"]
    with pytest.raises(WaveError, match="not inverted"):
        hysteresis.figures(data)


# ------------------------------------------------------------------------------
# post command
# ------------------------------------------------------------------------------

def test_command_prints_figures(tmp_path):
    waves.write(tmp_path / "run.dat", *bench())
    result = run(tmp_path / "run.dat")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["rising_mv = 250.0", "falling_mv = 150.0",
                                          "hysteresis_mv = 100.0", "hysteresis_lag_mv = 3.0"]


def test_command_reads_signoff_dir(tmp_path):
    waves.write(tmp_path / "hysteresis.dat", *bench())
    result = run(env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "hysteresis_mv = 100.0" in result.stdout.splitlines()


def test_command_refuses_missing_column(tmp_path):
    time, data = bench()
    del data["ref_out"]
    waves.write(tmp_path / "run.dat", time, data)
    result = run(tmp_path / "run.dat")
    assert refused(result)
    assert "ref_out" in result.stderr


def test_command_refuses_cut_triangle(tmp_path):
    time, data = bench()
    keep = time < 1.5
    waves.write(tmp_path / "run.dat", time[keep], {k: v[keep] for k, v in data.items()})
    result = run(tmp_path / "run.dat")
    assert refused(result)
    assert "st_in ends" in result.stderr


REASONS = {"token": "line 41", "short_row": "line 41", "two_rows": "cut short",
           "nan": "line 41", "absent": "not found"}


@pytest.mark.parametrize("case", REASONS)
def test_main_refuses_bad_data(tmp_path, capsys, case):
    path = tmp_path / "run.dat"
    waves.write(path, *bench())
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[40].split()
    if case == "token":
        lines[40] = " ".join(fields[:2] + ["O.2"] + fields[3:]) + "\n"
    elif case == "short_row":
        lines[40] = " ".join(fields[:-1]) + "\n"
    elif case == "two_rows":
        lines = lines[:3]
    elif case == "nan":
        lines[40] = " ".join(fields[:2] + ["nan"] + fields[3:]) + "\n"
    path.write_text("".join(lines))
    if case == "absent":
        path.unlink()
    assert hysteresis.main([str(path)]) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.strip().splitlines()) == 1
    assert REASONS[case] in err
