# ------------------------------------------------------------------------------
# test_study_corners.py: corner report from bench run folders
# ------------------------------------------------------------------------------

import os

import pytest

from irvane.study import corners

LIMITS = """
[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.40
temp    = 25

[[spec]]
name   = "hold_snm"
figure = "butterfly.hold_snm_mv"
min    = 150

[[spec]]
name    = "hysteresis_vs_supply"
figure  = "hysteresis.hysteresis_mv"
min     = 10
at      = {vdd = [0.2]}
stretch = true
"""

CONFIG = """
include = "{limits}"

[[goal]]
figure = "readlevel.rbl_read1_mv"
min    = 360

[[goal]]
figure = "readlevel.rbl_read0_mv"
max    = 40

[[goal]]
figure = "write.q_write1_mv"
min    = 200

[[goal]]
figure = "write.qb_write1_mv"
max    = 200

[[goal]]
figure = "readlevel.read1_ns"

[[corner]]
name    = "fs_125"
process = "fs"
vdd     = 0.40
temp    = 125
"""

GOOD = {
    "butterfly":  "hold_snm_mv = 200.0\nread_snm_mv = 200.0\n"
                  "hold_snm_6t_mv = 160.0\nread_snm_6t_mv = 160.0\n",
    "hysteresis": "hysteresis_mv = 80.0\nrising_mv = 270.0\nfalling_mv = 190.0\n"
                  "hysteresis_lag_mv = 0.1\n",
    "readlevel":  "rbl_read1_mv = 399.0\nrbl_read0_mv = 1.0\nread1_ns = 1500\nread0_ns = 800\n"
                  "rbl_read1_drift_mv = 0.1\nrbl_read0_drift_mv = 0.1\n",
    "write":      "".join(f"write{v}{k}_ns = 200\nq_write{v}{k}_mv = {399 if v else 1}\n"
                          f"qb_write{v}{k}_mv = {1 if v else 399}\n"
                          for v in (1, 0) for k in ("", "_6t")),
}


def make_run(tmp_path, figures=None, skip=()):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "corners.toml"
    config.write_text(CONFIG.format(limits=limits))
    run = tmp_path / "run"
    for bench, text in GOOD.items():
        for corner in ("tt", "fs_125"):
            if (bench, corner) in skip:
                continue
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("Circuit: trial\n")
            body = (figures or {}).get((bench, corner), text)
            (folder / "post.log").write_text(body)
    for corner in ("tt", "fs_125"):
        folder = run / "spec" / "hysteresis" / f"{corner}_vdd_0.2"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("hysteresis_mv = 14.5\n")
    return config, run


def report(tmp_path, config, run):
    out = tmp_path / "corners.rst"
    status = corners.main(["--config", str(config), "--run", str(run), "--out", str(out),
                           "--note", "a trial run"])
    return status, (out.read_text() if out.exists() else "")


def misses_of(text):
    part = text.split("Misses")[-1]
    return [line.split() for line in part.splitlines()
            if line.split() and line.split()[0] in corners.BENCHES]


# ------------------------------------------------------------------------------
# figures and criteria
# ------------------------------------------------------------------------------

def test_clean_run_has_no_miss(tmp_path):
    config, run = make_run(tmp_path)
    status, text = report(tmp_path, config, run)
    assert status == 0
    assert "No figure misses its criterion." in text
    assert "a trial run" in text
    assert "14.5" in text


# one case each side of every bound: (bench, corner, figure, figure in GOOD, value, missed)
BOUND_CASES = [
    ("butterfly", "fs_125", "hold_snm_mv", "200.0", 149.9, True),
    ("butterfly", "fs_125", "hold_snm_mv", "200.0", 150.1, False),
    ("readlevel", "fs_125", "rbl_read0_mv", "1.0", 40.1, True),
    ("readlevel", "fs_125", "rbl_read0_mv", "1.0", 39.9, False),
    ("readlevel", "tt", "rbl_read1_mv", "399.0", 359.9, True),
    ("readlevel", "tt", "rbl_read1_mv", "399.0", 360.1, False),
]


@pytest.mark.parametrize("bench, corner, figure, good, value, missed", BOUND_CASES)
def test_figure_just_past_its_bound(tmp_path, bench, corner, figure, good, value, missed):
    text = GOOD[bench].replace(f"{figure} = {good}", f"{figure} = {value}")
    assert f"{figure} = {value}" in text
    config, run = make_run(tmp_path, {(bench, corner): text})
    status, report_text = report(tmp_path, config, run)
    assert status == 0
    assert ([bench, corner, figure, f"{value:.1f}"] in misses_of(report_text)) == missed


def test_time_never_reached_is_a_miss(tmp_path):
    figures = {("readlevel", "fs_125"): GOOD["readlevel"].replace("rbl_read0_mv = 1.0", "rbl_read0_mv = 353")
                                                         .replace("read0_ns = 800\n", "")}
    config, run = make_run(tmp_path, figures)
    status, text = report(tmp_path, config, run)
    assert status == 0
    found = misses_of(text)
    assert ["readlevel", "fs_125", "read0_ns", "not", "reached"] in found
    assert ["readlevel", "fs_125", "rbl_read0_mv", "353.0"] in found
    assert not [row for row in found if row[1] == "tt"]


def test_write_level_on_the_wrong_side(tmp_path):
    figures = {("write", "tt"): GOOD["write"].replace("q_write1_mv = 399", "q_write1_mv = 150")
                                             .replace("qb_write1_mv = 1\n", "qb_write1_mv = 250\n")}
    config, run = make_run(tmp_path, figures)
    status, text = report(tmp_path, config, run)
    found = misses_of(text)
    assert ["write", "tt", "q_write1_mv", "150.0"] in found
    assert ["write", "tt", "qb_write1_mv", "250.0"] in found


# ------------------------------------------------------------------------------
# runs that cannot be read
# ------------------------------------------------------------------------------

def test_bench_missing_at_a_corner_fails(tmp_path):
    config, run = make_run(tmp_path, skip={("write", "fs_125")})
    status, text = report(tmp_path, config, run)
    assert status == 1
    assert text == ""


def test_missing_configuration_fails(tmp_path):
    config, run = make_run(tmp_path)
    os.remove(config)
    status, text = report(tmp_path, config, run)
    assert status == 1


def test_garbled_figure_is_not_read(tmp_path):
    figures = {("butterfly", "tt"): GOOD["butterfly"].replace("hold_snm_mv = 200.0",
                                                              "hold_snm_mv = 2OO.0")}
    config, run = make_run(tmp_path, figures)
    status, text = report(tmp_path, config, run)
    assert ["butterfly", "tt", "hold_snm_mv", "none"] in misses_of(text)
