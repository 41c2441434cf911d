# ------------------------------------------------------------------------------
# test_fulldrc.py: full KLayout DRC runs and the deck copy
# ------------------------------------------------------------------------------

from __future__ import annotations

import os
import random
import stat
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import klayout.db as kdb

from conftest import gds_records
from irvane.layout import fulldrc
from irvane.layout.fulldrc import (DrcResult, FullDrcError, Report, ReportError, check_report,
                                   make_full_deck, parse_report, run, write_deck)
from irvane.layout.layers import MET1, NSDM, LVTN

REPO = Path(__file__).resolve().parents[1]

# GDS record type
GDS_UNITS = 0x03


def make_gds(path: Path, cell: str, shapes: list[tuple[tuple[int, int], tuple[float, ...]]]) -> Path:
    """Write one top cell with boxes (um) on (layer, datatype) pairs."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    for (layer, dtype), box in shapes:
        top.shapes(ly.layer(layer, dtype)).insert(kdb.DBox(*box))
    ly.write(str(path))
    return path


def gds_head(path: Path) -> bytes:
    """Bytes of a GDS up to the end of its UNITS record."""
    for kind, _, end in gds_records(path):
        if kind == GDS_UNITS:
            return path.read_bytes()[:end]
    raise ValueError(f"{path}: no UNITS record")


def kit_deck_text() -> str:
    return fulldrc.kit_deck_path().read_text(encoding="utf-8")


# ------------------------------------------------------------------------------
# klayout runs, all at once
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drc(tmp_path_factory):
    """Run every klayout case of the module in parallel, because each takes 5 to 9 s."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the full DRC tests need the SKY130A kit")
    assert fulldrc._klayout(), "klayout not found on PATH"
    d = tmp_path_factory.mktemp("fulldrc")
    deck = write_deck(d / "sky130A_full.lydrc")
    gds = {
        # a lone legal met1 rectangle
        "clean": make_gds(d / "clean.gds", "clean", [(MET1, (0, 0, 1.0, 1.0))]),
        # met1 0.135 um wide, m1.1 asks 0.14
        "m1_narrow": make_gds(d / "m1_narrow.gds", "m1_narrow", [(MET1, (0, 0, 0.135, 2.0))]),
        # nsdm and lvtn 0.375 um wide, nsdm.1 and lvtn.1 ask 0.38
        "feol_narrow": make_gds(d / "feol_narrow.gds", "feol_narrow",
                                [(NSDM, (0, 0, 0.375, 2.0)), (LVTN, (5.0, 0, 5.375, 2.0))]),
        # the same at exactly 0.38 um
        "feol_limit": make_gds(d / "feol_limit.gds", "feol_limit",
                               [(NSDM, (0, 0, 0.38, 2.0)), (LVTN, (5.0, 0, 5.38, 2.0))]),
        # top cell not named as asked
        "wrong_top": make_gds(d / "wrong_top.gds", "not_the_stem", [(MET1, (0, 0, 1.0, 1.0))]),
    }

    # garbled streams
    noise = random.Random(130).randbytes(4096)
    gds["garbage"] = d / "garbage.gds"
    gds["garbage"].write_bytes(noise)
    gds["header_garbage"] = d / "header_garbage.gds"
    gds["header_garbage"].write_bytes(gds_head(gds["clean"]) + noise)

    def job_run(name, cell=None, timeout_s=120):
        return run(gds[name], cell or name, deck, d / "reports" / f"{name}.{timeout_s}.lyrdb",
                   timeout_s)

    def job_kit():
        # unchanged kit deck, FEOL off
        rep = d / "kit" / "feol_narrow.lyrdb"
        rep.parent.mkdir()
        proc = subprocess.run(["klayout", "-b", "-r", str(fulldrc.kit_deck_path()),
                               "-rd", f"input={gds['feol_narrow']}", "-rd", f"report={rep}"],
                              capture_output=True, text=True, timeout=120, check=False)
        return proc.returncode, rep

    def job_cli():
        proc = subprocess.run([sys.executable, "-m", "irvane.layout.fulldrc", "--deck", str(deck),
                               "--report-dir", str(d / "cli"), str(gds["clean"]),
                               str(gds["m1_narrow"])],
                              capture_output=True, text=True, timeout=300, cwd=REPO, check=False)
        return proc

    jobs = {
        "clean": lambda: job_run("clean"),
        "m1_narrow": lambda: job_run("m1_narrow"),
        "feol_narrow": lambda: job_run("feol_narrow"),
        "feol_limit": lambda: job_run("feol_limit"),
        "wrong_top": lambda: job_run("wrong_top", cell="wrong_top"),
        "garbage": lambda: job_run("garbage"),
        "header_garbage": lambda: job_run("header_garbage"),
        "timeout": lambda: job_run("clean", timeout_s=1),
        "kit": job_kit,
        "cli": job_cli,
    }
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
    workers = max(2, min(4, cores or 2))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {k: pool.submit(f) for k, f in jobs.items()}
        results = {k: f.result() for k, f in futures.items()}
    results["deck"] = deck
    results["gds"] = gds
    return results


def test_clean_layout_passes(drc):
    res = drc["clean"]
    assert res.passed, res.details()
    assert res.marker_count == 0
    assert res.returncode == 0
    assert not res.problems
    # every rule group reported
    rep = parse_report(res.report)
    assert {"lvtn.4b", "n/psdm.8", "m1.1", "m1_OFFGRID"} <= set(rep.categories)
    assert rep.top_cell == "clean"


def test_met1_just_under_width_fails(drc):
    res = drc["m1_narrow"]
    assert not res.passed
    assert set(res.markers) == {"m1.1"}, res.details()
    assert res.marker_count == 1


def test_front_end_violation_fails(drc):
    res = drc["feol_narrow"]
    assert not res.passed
    assert set(res.markers) == {"nsdm.1", "lvtn.1"}, res.details()


def test_front_end_at_limit_passes(drc):
    res = drc["feol_limit"]
    assert res.passed, res.details()


def test_kit_deck_misses_front_end_violation(drc):
    """The kit deck as shipped misses the front-end fault, and its report is refused."""
    rc, rep_path = drc["kit"]
    assert rc == 0
    rep = parse_report(rep_path)
    assert rep.marker_count == 0
    problems = check_report(rep, "feol_narrow")
    assert any(p.startswith("FEOL rules did not run") for p in problems), problems


def test_wrong_top_cell_fails(drc):
    res = drc["wrong_top"]
    assert not res.passed
    assert res.returncode not in (None, 0)


@pytest.mark.parametrize("name, reason", [("garbage", "Stream has unknown format"),
                                          ("header_garbage", "Unexpected end-of-file")])
def test_garbled_gds_fails_with_reason(drc, name, reason):
    res = drc[name]
    assert not res.passed
    assert res.returncode == 1
    assert any(p.startswith("klayout exited with code 1: ERROR: ") and reason in p
               and str(res.gds.resolve()) in p for p in res.problems), res.problems
    assert f"report not found: {res.report}" in res.problems


@pytest.mark.parametrize("rule", ["lvtn.4b", "n/psdm.8"])
def test_report_missing_one_front_end_rule_fails(drc, rule):
    clean = parse_report(drc["clean"].report)
    assert rule in clean.categories
    report = Report(top_cell="clean", categories=[c for c in clean.categories if c != rule],
                    markers={})
    assert check_report(report, "clean") == [
        f"FEOL rules did not run: categories missing from the report: {rule}"]


def test_timeout_fails(drc):
    res = drc["timeout"]
    assert not res.passed
    assert any("timed out" in p for p in res.problems), res.problems


def test_cli_reports_each_cell_and_fails_on_any_marker(drc):
    proc = drc["cli"]
    assert proc.returncode == 1, proc.stdout + proc.stderr
    lines = proc.stdout.splitlines()
    assert any(line.startswith("clean: 0 marker(s), ") and line.endswith("clean") for line in lines)
    assert any(line.startswith("m1_narrow: 1 marker(s), ") and "FAIL" in line for line in lines)
    assert "  m1.1: 1" in lines
    assert "      at m1_narrow: edge-pair: (0,0;0,2)|(0.135,2;0.135,0)" in lines


# ------------------------------------------------------------------------------
# the deck copy
# ------------------------------------------------------------------------------

def test_written_deck_changes_only_switch_source_and_threads(tmp_path):
    kit = kit_deck_text().splitlines()
    out = write_deck(tmp_path / "full.lydrc").read_text(encoding="utf-8").splitlines()
    assert len(kit) == len(out)
    changed = {(a.strip(), b.strip()) for a, b in zip(kit, out) if a != b}
    assert changed == {
        (fulldrc.FEOL_OFF_LINE, fulldrc.FEOL_ON_LINE),
        ("source($input)", "source($input, $top_cell)"),
        ("threads(4)", "threads(2)"),
    }
    assert "BEOL    = true # back-end-of-line checks" in out
    assert "OFFGRID = true # manufacturing grid/angle checks" in out


def _fake_kit(tmp_path: Path, text: str, monkeypatch) -> Path:
    deck = tmp_path / "pdk" / fulldrc.KIT_DECK_RELPATH
    deck.parent.mkdir(parents=True)
    deck.write_text(text, encoding="utf-8")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return deck


def test_deck_without_feol_line_fails(tmp_path, monkeypatch):
    text = kit_deck_text().replace(fulldrc.FEOL_OFF_LINE + "\n", "")
    _fake_kit(tmp_path, text, monkeypatch)
    with pytest.raises(FullDrcError, match="FEOL switch line"):
        write_deck(tmp_path / "out.lydrc")
    assert not (tmp_path / "out.lydrc").exists()


def test_deck_with_feol_line_twice_fails(tmp_path, monkeypatch):
    text = kit_deck_text().replace(fulldrc.FEOL_OFF_LINE,
                                   fulldrc.FEOL_OFF_LINE + "\n" + fulldrc.FEOL_OFF_LINE)
    _fake_kit(tmp_path, text, monkeypatch)
    with pytest.raises(FullDrcError, match="found 2 times"):
        write_deck(tmp_path / "out.lydrc")


def test_deck_switching_feol_off_again_fails():
    text = kit_deck_text().replace("# klayout setup", "FEOL = false\n# klayout setup", 1)
    with pytest.raises(FullDrcError, match="FEOL is assigned"):
        make_full_deck(text)


def test_deck_with_beol_off_fails():
    text = kit_deck_text().replace("BEOL    = true", "BEOL    = false")
    with pytest.raises(FullDrcError, match="BEOL"):
        make_full_deck(text)


def test_deck_without_verbose_is_refused(tmp_path):
    text = kit_deck_text().replace("verbose(true)", "verbose(false)")
    with pytest.raises(FullDrcError, match=r"verbose\(true\)"):
        make_full_deck(text)
    quiet = tmp_path / "quiet.lydrc"
    quiet.write_text(write_deck(tmp_path / "full.lydrc").read_text(encoding="utf-8")
                     .replace("verbose(true)", "verbose(false)"), encoding="utf-8")
    with pytest.raises(FullDrcError, match=r"verbose\(true\)"):
        fulldrc.check_deck(quiet)


def test_pdk_root_unset_or_deck_missing_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FullDrcError, match="PDK_ROOT is not set"):
        write_deck(tmp_path / "out.lydrc")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FullDrcError, match="kit deck not found"):
        write_deck(tmp_path / "out.lydrc")


def test_cli_write_deck(tmp_path):
    out = tmp_path / "drc" / "sky130A_full.lydrc"
    assert fulldrc.main(["--deck", str(out), "--write-deck"]) == 0
    assert fulldrc.FEOL_ON_LINE in out.read_text(encoding="utf-8")


# ------------------------------------------------------------------------------
# run failures without klayout
# ------------------------------------------------------------------------------

@pytest.fixture
def deck(tmp_path):
    return write_deck(tmp_path / "full.lydrc")


def test_missing_gds_fails(tmp_path, deck, capsys):
    res = run(tmp_path / "nothere.gds", "nothere", deck, tmp_path / "r.lyrdb", 60)
    assert not res.passed
    assert any("GDS not found" in p for p in res.problems)
    assert fulldrc.main(["--deck", str(deck), str(tmp_path / "nothere.gds")]) == 1
    assert "nothere: 0 marker(s)" in capsys.readouterr().out


def test_kit_deck_itself_is_refused(tmp_path):
    gds = make_gds(tmp_path / "c.gds", "c", [(MET1, (0, 0, 1, 1))])
    res = run(gds, "c", fulldrc.kit_deck_path(), tmp_path / "r.lyrdb", 60)
    assert not res.passed
    assert any("FEOL is not switched on" in p for p in res.problems)


def test_timeout_must_be_positive_int(tmp_path, deck):
    for bad in (1.5, "10", 0, -3, True):
        with pytest.raises(ValueError):
            run(tmp_path / "c.gds", "c", deck, tmp_path / "r.lyrdb", bad)


# ------------------------------------------------------------------------------
# report parsing
# ------------------------------------------------------------------------------

CLEAN_REPORT_HEAD = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>{top}</top-cell>
 <categories>
{cats}
 </categories>
 <cells><cell><name>{top}</name></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""


def report_xml(top: str = "c", categories=None, items: str = "") -> str:
    if categories is None:
        categories = [s for group in fulldrc.GROUP_SENTINELS.values() for s in group]
    cats = "\n".join(f"  <category><name>{c}</name><categories/></category>" for c in categories)
    return CLEAN_REPORT_HEAD.format(top=top, cats=cats, items=items)


def test_parser_rejects_garbled_and_missing_reports(tmp_path):
    bad = tmp_path / "bad.lyrdb"
    bad.write_bytes(b"<report-database><categories><category>\x00\xff garbage")
    with pytest.raises(ReportError, match="cannot be parsed"):
        parse_report(bad)
    other = tmp_path / "other.lyrdb"
    other.write_text("<?xml version='1.0'?><html/>")
    with pytest.raises(ReportError, match="not a KLayout report database"):
        parse_report(other)
    with pytest.raises(ReportError, match="report not found"):
        parse_report(tmp_path / "absent.lyrdb")


def test_empty_report_fails(tmp_path):
    p = tmp_path / "empty.lyrdb"
    p.write_text(report_xml(categories=[]))
    rep = parse_report(p)
    assert rep.categories == [] and rep.marker_count == 0
    assert check_report(rep, "c") == [
        "report has no rule categories: the deck did not run its rules"]


def test_report_without_feol_categories_fails(tmp_path):
    p = tmp_path / "beol.lyrdb"
    p.write_text(report_xml(categories=list(fulldrc.GROUP_SENTINELS["BEOL"])
                            + list(fulldrc.GROUP_SENTINELS["OFFGRID"])))
    problems = check_report(parse_report(p), "c")
    assert len(problems) == 1 and problems[0].startswith("FEOL rules did not run")


def test_parser_counts_items_per_category(tmp_path):
    item = ("  <item><category>'{c}'</category><cell>c</cell><multiplicity>1</multiplicity>"
            "<values><value>edge-pair: ({x},0;{x},2)|(0.1,2;0.1,0)</value></values></item>")
    items = "\n".join(item.format(c=c, x=x) for c, x in
                      [("n/psdm.8", 0), ("n/psdm.8", 1), ("lvtn.4b", 2)])
    p = tmp_path / "items.lyrdb"
    p.write_text(report_xml(items=items))
    rep = parse_report(p)
    assert {k: len(v) for k, v in rep.markers.items()} == {"n/psdm.8": 2, "lvtn.4b": 1}
    assert rep.markers["lvtn.4b"][0] == "c: edge-pair: (2,0;2,2)|(0.1,2;0.1,0)"
    assert check_report(rep, "c") == []
    assert check_report(rep, "d") == ["report top cell is 'c', not 'd'"]


# ------------------------------------------------------------------------------
# marker details
# ------------------------------------------------------------------------------

def test_details_show_three_places_in_full(tmp_path):
    res = DrcResult(cell="rf_stcell", gds=tmp_path / "rf_stcell.gds",
                    report=tmp_path / "rf_stcell.lyrdb", log=tmp_path / "rf_stcell.log",
                    returncode=0)
    res.markers = {
        "n/psdm.8": [f"rf_stcell: polygon: (1.{i}05,0.17;1.{i}05,2.53;3.{i}75,2.53;3.{i}75,0.17)"
                     for i in range(3)],
        "m1.1": [f"rf_stcell: edge-pair: ({i}.345,0.17;{i}.345,2.53)|({i}.48,2.53;{i}.48,0.17)"
                 for i in range(5)],
        "lvtn.4b": ["rf_stcell/rf_rport: edge-pair: (0.5,0.6;0.5,1.6)|(0.68,1.6;0.68,0.6)"],
    }
    assert res.details() == [
        "  lvtn.4b: 1",
        "      at rf_stcell/rf_rport: edge-pair: (0.5,0.6;0.5,1.6)|(0.68,1.6;0.68,0.6)",
        "  m1.1: 5",
        "      at rf_stcell: edge-pair: (0.345,0.17;0.345,2.53)|(0.48,2.53;0.48,0.17)",
        "      at rf_stcell: edge-pair: (1.345,0.17;1.345,2.53)|(1.48,2.53;1.48,0.17)",
        "      at rf_stcell: edge-pair: (2.345,0.17;2.345,2.53)|(2.48,2.53;2.48,0.17)",
        "      ... 2 more",
        "  n/psdm.8: 3",
        "      at rf_stcell: polygon: (1.005,0.17;1.005,2.53;3.075,2.53;3.075,0.17)",
        "      at rf_stcell: polygon: (1.105,0.17;1.105,2.53;3.175,2.53;3.175,0.17)",
        "      at rf_stcell: polygon: (1.205,0.17;1.205,2.53;3.275,2.53;3.275,0.17)",
    ]


# ------------------------------------------------------------------------------
# stand-in klayout
# ------------------------------------------------------------------------------

# what the kit deck logs with verbose(true)
SECTIONS_LOG = "DRC section\nFEOL section\nBEOL section\nFEOL section\nOFFGRID-ANGLES section"


@pytest.fixture
def fake_klayout(tmp_path, monkeypatch):
    """A klayout that logs $FAKE_LOG, copies $FAKE_REPORT, exits with $FAKE_RC or $FAKE_SIGNAL."""
    exe = tmp_path / "fake-klayout"
    exe.write_text(
        "#!/bin/sh\n"
        "for a in \"$@\"; do case \"$a\" in report=*) rep=\"${a#report=}\";; esac; done\n"
        "printf '%s\\n' \"$FAKE_LOG\"\n"
        "[ -n \"$FAKE_REPORT\" ] && cp \"$FAKE_REPORT\" \"$rep\"\n"
        "[ -n \"$FAKE_SIGNAL\" ] && kill -\"$FAKE_SIGNAL\" $$\n"
        "echo 'ERROR: fake failure' >&2\n"
        "exit \"${FAKE_RC:-0}\"\n")
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("KLAYOUT", str(exe))
    gds = make_gds(tmp_path / "c.gds", "c", [(MET1, (0, 0, 1, 1))])
    return gds


def _fake_run(tmp_path, deck, gds, monkeypatch, report_text=None, rc=0, signal=None,
              log_text=SECTIONS_LOG):
    monkeypatch.setenv("FAKE_LOG", log_text)
    if report_text is not None:
        src = tmp_path / "src.lyrdb"
        src.write_text(report_text)
        monkeypatch.setenv("FAKE_REPORT", str(src))
    else:
        monkeypatch.delenv("FAKE_REPORT", raising=False)
    monkeypatch.setenv("FAKE_RC", str(rc))
    if signal:
        monkeypatch.setenv("FAKE_SIGNAL", signal)
    else:
        monkeypatch.delenv("FAKE_SIGNAL", raising=False)
    return run(gds, "c", deck, tmp_path / "out" / "c.lyrdb", 60)


def test_run_accepts_complete_clean_report(tmp_path, deck, fake_klayout, monkeypatch):
    res = _fake_run(tmp_path, deck, fake_klayout, monkeypatch, report_xml())
    assert res.passed, res.problems


def test_run_fails_when_log_misses_front_end(tmp_path, deck, fake_klayout, monkeypatch):
    log_text = SECTIONS_LOG.replace("FEOL section\n", "")
    res = _fake_run(tmp_path, deck, fake_klayout, monkeypatch, report_xml(), log_text=log_text)
    assert not res.passed
    assert res.problems == [f"log {res.log} never entered: FEOL section"]


def test_run_fails_when_log_names_no_section(tmp_path, deck, fake_klayout, monkeypatch):
    res = _fake_run(tmp_path, deck, fake_klayout, monkeypatch, report_xml(), log_text="")
    assert not res.passed
    assert res.problems == [f"log {res.log} never entered: DRC section, FEOL section, "
                            "BEOL section, OFFGRID-ANGLES section"]


def test_missing_or_unreadable_log_fails(tmp_path):
    absent = tmp_path / "absent.log"
    problems = fulldrc._check_log(absent)
    assert len(problems) == 1 and problems[0].startswith(f"log cannot be read: {absent}: ")
    problems = fulldrc._check_log(tmp_path)
    assert len(problems) == 1 and problems[0].startswith(f"log cannot be read: {tmp_path}: ")


def test_run_fails_on_missing_garbled_or_empty_report(tmp_path, deck, fake_klayout, monkeypatch):
    res = _fake_run(tmp_path, deck, fake_klayout, monkeypatch, None)
    assert not res.passed and any("report not found" in p for p in res.problems)
    res = _fake_run(tmp_path, deck, fake_klayout, monkeypatch, "<report-database><items>")
    assert not res.passed and any("cannot be parsed" in p for p in res.problems)
    res = _fake_run(tmp_path, deck, fake_klayout, monkeypatch, report_xml(categories=[]))
    assert not res.passed and any("no rule categories" in p for p in res.problems)


def test_run_fails_on_stale_report(tmp_path, deck, fake_klayout, monkeypatch):
    out = tmp_path / "out" / "c.lyrdb"
    out.parent.mkdir()
    out.write_text(report_xml())          # a clean report from some earlier run
    res = _fake_run(tmp_path, deck, fake_klayout, monkeypatch, None)
    assert not res.passed and any("report not found" in p for p in res.problems)


def test_run_fails_on_exit_code_or_crash(tmp_path, deck, fake_klayout, monkeypatch):
    res = _fake_run(tmp_path, deck, fake_klayout, monkeypatch, report_xml(), rc=1)
    assert not res.passed
    assert any("exited with code 1" in p and "fake failure" in p for p in res.problems)
    res = _fake_run(tmp_path, deck, fake_klayout, monkeypatch, report_xml(), signal="SEGV")
    assert not res.passed and any("crashed" in p for p in res.problems)
