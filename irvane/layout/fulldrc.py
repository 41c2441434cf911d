# ------------------------------------------------------------------------------
# fulldrc.py: the kit KLayout deck with front-end rules on
# ------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

KIT_DECK_RELPATH = Path("sky130A", "libs.tech", "klayout", "drc", "sky130A.lydrc")

# FEOL is switched on, because the kit ships with it off and a plain run never
# checks wells, implants, threshold layers, poly or diffusion (lvtn.4b, n/psdm.8).
FEOL_OFF_LINE = "FEOL    = false # front-end-of-line checks"
FEOL_ON_LINE  = "FEOL    = true # front-end-of-line checks (switched on by irvane.layout.fulldrc)"

# The copy takes the top cell by name, as sky130A_mr.drc of the kit does,
# because source($input) stops on a GDS with several top cells.
SOURCE_KIT_LINE = "source($input)"
SOURCE_TOP_LINE = "source($input, $top_cell)"

# The kit deck sets verbose(true) and calls info() at the head of each section. The
# copy keeps both, because the log is where a run shows the sections it entered.
VERBOSE_LINE = "verbose(true)"
LOG_SECTIONS = ("DRC section", "FEOL section", "BEOL section", "OFFGRID-ANGLES section")

# The kit asks for threads(4), lowered to 2 because the CI machine has 2 cores.
DEFAULT_THREADS   = 2
DEFAULT_TIMEOUT_S = 600
MAX_PLACES        = 3

# A group counts as run when these categories are in the report, because the deck
# writes one for every output() call, marker or not. The first and last rules of
# each block catch a run cut short.
GROUP_SENTINELS: dict[str, tuple[str, ...]] = {
    "FEOL": (
        "dnwell.2", "nwell.1", "lvtn.1", "lvtn.4b", "difftap.1", "poly.1a",
        "nsdm.1", "psdm.1", "n/psdm.8", "licon.1", "capm.11",
        "hvi.1", "rfdiode.2",
    ),
    "BEOL": ("li.1", "m1.1", "m2.1", "m5.1", "pad.2"),
    "OFFGRID": ("dnwell_OFFGRID", "nsdm_OFFGRID", "m1_OFFGRID", "areaid_re_OFFGRID"),
}

_ASSIGN_RE = {name: re.compile(rf"^\s*{name}\s*=") for name in ("FEOL", "BEOL", "OFFGRID")}
_ON_RE = {name: re.compile(rf"^\s*{name}\s*=\s*true\b") for name in ("FEOL", "BEOL", "OFFGRID")}
_THREADS_RE = re.compile(r"^threads\(\s*\d+\s*\)\s*$")
_VERBOSE_RE = re.compile(r"^\s*verbose\s*\(")


class FullDrcError(RuntimeError):
    """The deck cannot be written or used as asked."""


class ReportError(RuntimeError):
    """A KLayout report database is missing or cannot be read."""


# ------------------------------------------------------------------------------
# deck copy
# ------------------------------------------------------------------------------

def kit_deck_path() -> Path:
    """Path of the kit deck under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise FullDrcError("PDK_ROOT is not set: cannot find the kit deck "
                           f"$PDK_ROOT/{KIT_DECK_RELPATH.as_posix()}")
    path = Path(root) / KIT_DECK_RELPATH
    if not path.is_file():
        raise FullDrcError(f"kit deck not found: {path} (PDK_ROOT={root})")
    return path


def _assignments(lines: list[str], name: str) -> list[int]:
    return [i for i, line in enumerate(lines) if _ASSIGN_RE[name].match(line)]


def _verbose_on(lines: list[str]) -> bool:
    return [line.strip() for line in lines if _VERBOSE_RE.match(line)] == [VERBOSE_LINE]


def make_full_deck(text: str, threads: int | None = DEFAULT_THREADS) -> str:
    """Return the kit deck text with FEOL on, raising FullDrcError on any surprise."""
    # Rules that the kit leaves commented out stay off. nwell.4 belongs to the block run,
    # where abutting cells tap the wells, and the diff part of licon.16 fails on series stacks.
    newline = "\r\n" if "\r\n" in text else "\n"
    lines = text.split(newline)

    # FEOL switch
    feol_at = [i for i, line in enumerate(lines) if line.rstrip() == FEOL_OFF_LINE]
    if len(feol_at) != 1:
        raise FullDrcError(
            f"the FEOL switch line {FEOL_OFF_LINE!r} was found {len(feol_at)} times "
            "in the kit deck (expected exactly once): the kit changed, refusing to "
            "write a deck that might run without front-end rules")
    feol_assign = _assignments(lines, "FEOL")
    if feol_assign != feol_at:
        raise FullDrcError(
            f"FEOL is assigned on lines {[i + 1 for i in feol_assign]} of the kit deck, "
            f"not only on line {feol_at[0] + 1}: a later assignment could switch the "
            "front-end rules off again")

    # BEOL and OFFGRID already on
    # The kit's backend_flow tests are assignments (one misspelt as bakend_flow), yet the AL
    # rules run and the CU rules do not. Note that m3.7 and m4.7 sit in CU blocks and never run.
    for name in ("BEOL", "OFFGRID"):
        at = _assignments(lines, name)
        if len(at) != 1 or not _ON_RE[name].match(lines[at[0]]):
            raise FullDrcError(
                f"{name} is not switched on exactly once in the kit deck "
                f"(assignments on lines {[i + 1 for i in at]}): the kit changed")
    lines[feol_at[0]] = FEOL_ON_LINE

    # section log
    if not _verbose_on(lines):
        raise FullDrcError(
            f"the kit deck does not set {VERBOSE_LINE} exactly once: the kit changed, "
            "and the run log could not show which rule sections ran")

    # top cell by name
    source_at = [i for i, line in enumerate(lines) if line.strip() == SOURCE_KIT_LINE]
    top_at = [i for i, line in enumerate(lines) if line.strip() == SOURCE_TOP_LINE]
    if len(source_at) == 1 and not top_at:
        line = lines[source_at[0]]
        lines[source_at[0]] = line[: len(line) - len(line.lstrip())] + SOURCE_TOP_LINE
    elif not (len(top_at) == 1 and not source_at):
        raise FullDrcError(
            f"the deck's input line {SOURCE_KIT_LINE!r} was not found exactly once: "
            "the kit changed how it takes its input")

    # threads
    if threads is not None:
        if not isinstance(threads, int) or isinstance(threads, bool) or threads < 1:
            raise FullDrcError(f"threads must be a positive integer, not {threads!r}")
        th_at = [i for i, line in enumerate(lines) if _THREADS_RE.match(line)]
        if len(th_at) == 1:
            lines[th_at[0]] = f"threads({threads})"
    return newline.join(lines)


def write_deck(out_path: str | os.PathLike, threads: int | None = DEFAULT_THREADS) -> Path:
    """Write the run-time copy of the kit deck with FEOL on."""
    out = Path(out_path)
    if out.suffix != ".lydrc":
        raise FullDrcError(f"{out}: the copy must end in .lydrc (KLayout reads the "
                           "XML macro form by that suffix)")
    kit = kit_deck_path()
    text = make_full_deck(kit.read_text(encoding="utf-8"), threads=threads)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text, encoding="utf-8")
    tmp.replace(out)
    return out


def check_deck(deck_path: Path) -> None:
    """Refuse a deck that would not run the front-end rules."""
    if not deck_path.is_file():
        raise FullDrcError(f"deck not found: {deck_path} (write it with --write-deck)")
    lines = deck_path.read_text(encoding="utf-8", errors="replace").splitlines()
    for name in ("FEOL", "BEOL", "OFFGRID"):
        at = _assignments(lines, name)
        if len(at) != 1 or not _ON_RE[name].match(lines[at[0]]):
            raise FullDrcError(f"{deck_path}: {name} is not switched on exactly once; "
                               "use a copy made by write_deck")
    if not any(line.strip() == SOURCE_TOP_LINE for line in lines):
        raise FullDrcError(f"{deck_path}: deck does not take $top_cell; "
                           "use a copy made by write_deck")
    if not _verbose_on(lines):
        raise FullDrcError(f"{deck_path}: deck does not set {VERBOSE_LINE} exactly once, "
                           "so its log cannot show the sections run; use a copy made by write_deck")


# ------------------------------------------------------------------------------
# report database
# ------------------------------------------------------------------------------

@dataclass
class Report:
    top_cell: str
    categories: list[str]
    markers: dict[str, list[str]]   # category -> places, one per item

    @property
    def marker_count(self) -> int:
        return sum(len(p) for p in self.markers.values())


def _category_names(node: ET.Element | None, prefix: str = "") -> list[str]:
    names: list[str] = []
    if node is None:
        return names
    for cat in node.findall("category"):
        name = prefix + (cat.findtext("name") or "")
        names.append(name)
        names.extend(_category_names(cat.find("categories"), name + "."))
    return names


def _item_category(raw: str) -> str:
    raw = raw.strip()
    # KLayout quotes names with special characters and joins nested names with dots.
    parts = re.findall(r"'((?:[^'\\]|\\.)*)'|([^.']+)", raw)
    if not parts:
        return raw
    return ".".join(q or p for q, p in parts)


def parse_report(path: str | os.PathLike) -> Report:
    """Read a KLayout report database (.lyrdb)."""
    p = Path(path)
    if not p.is_file():
        raise ReportError(f"report not found: {p}")
    try:
        root = ET.parse(p).getroot()
    except (ET.ParseError, OSError, UnicodeDecodeError) as exc:
        raise ReportError(f"report cannot be parsed: {p}: {exc}") from exc
    if root.tag != "report-database":
        raise ReportError(f"{p}: not a KLayout report database (root <{root.tag}>)")
    categories = _category_names(root.find("categories"))
    markers: dict[str, list[str]] = {}
    items = root.find("items")
    for item in (items.findall("item") if items is not None else []):
        cat = _item_category(item.findtext("category") or "?")
        cell = (item.findtext("cell") or "").strip()
        values = [(v.text or "").strip() for v in item.iter("value")]
        place = "; ".join(v for v in values if v) or "(no geometry)"
        markers.setdefault(cat, []).append(f"{cell}: {place}" if cell else place)
    return Report(top_cell=(root.findtext("top-cell") or "").strip(),
                  categories=categories, markers=markers)


def check_report(report: Report, cell_name: str | None = None) -> list[str]:
    """Problems that make a report unacceptable as evidence of a full run."""
    problems: list[str] = []
    if not report.categories:
        problems.append("report has no rule categories: the deck did not run its rules")
        return problems
    have = set(report.categories)
    for group, sentinels in GROUP_SENTINELS.items():
        missing = [s for s in sentinels if s not in have]
        if missing:
            problems.append(f"{group} rules did not run: categories missing from the "
                            f"report: {', '.join(missing)}")
    if cell_name is not None and report.top_cell != cell_name:
        problems.append(f"report top cell is {report.top_cell!r}, not {cell_name!r}")
    return problems


# ------------------------------------------------------------------------------
# klayout run
# ------------------------------------------------------------------------------

@dataclass
class DrcResult:
    cell: str
    gds: Path
    report: Path
    log: Path
    elapsed_s: float = 0.0
    returncode: int | None = None
    markers: dict[str, list[str]] = field(default_factory=dict)
    problems: list[str] = field(default_factory=list)

    @property
    def marker_count(self) -> int:
        return sum(len(p) for p in self.markers.values())

    @property
    def passed(self) -> bool:
        return not self.problems and self.marker_count == 0 and self.returncode == 0

    def summary(self) -> str:
        state = "clean" if self.passed else "FAIL"
        return (f"{self.cell}: {self.marker_count} marker(s), "
                f"{self.elapsed_s:.1f} s, {state}")

    def details(self, max_places: int = MAX_PLACES) -> list[str]:
        out: list[str] = []
        for cat in sorted(self.markers):
            places = self.markers[cat]
            out.append(f"  {cat}: {len(places)}")
            for place in places[:max_places]:
                out.append(f"      at {place}")
            if len(places) > max_places:
                out.append(f"      ... {len(places) - max_places} more")
        out.extend(f"  error: {p}" for p in self.problems)
        if not self.passed and (self.report.exists() or self.log.exists()):
            out.append(f"  report: {self.report}  log: {self.log}")
        return out


def _klayout() -> str | None:
    exe = os.environ.get("KLAYOUT", "").strip() or "klayout"
    return shutil.which(exe)


def run(gds_path: str | os.PathLike, cell_name: str, deck_path: str | os.PathLike,
        report_path: str | os.PathLike, timeout_s: int = DEFAULT_TIMEOUT_S) -> DrcResult:
    """Run the full deck on one GDS, putting every DRC failure in the result instead of raising."""
    gds, deck, report = Path(gds_path), Path(deck_path), Path(report_path)
    log = report.with_suffix(".log")
    res = DrcResult(cell=cell_name, gds=gds, report=report, log=log)
    if isinstance(timeout_s, bool) or not isinstance(timeout_s, int) or timeout_s <= 0:
        raise ValueError(f"timeout_s must be a positive integer of seconds, not {timeout_s!r}")

    # inputs
    t0 = time.monotonic()
    try:
        check_deck(deck)
    except FullDrcError as exc:
        res.problems.append(str(exc))
        return res
    if not gds.is_file():
        res.problems.append(f"GDS not found: {gds}")
        return res
    if not cell_name:
        res.problems.append("no top cell name given")
        return res
    exe = _klayout()
    if exe is None:
        res.problems.append("klayout not found on PATH (or $KLAYOUT)")
        return res

    # klayout
    # Old reports are removed first, to avoid a failed run passing on them.
    report.parent.mkdir(parents=True, exist_ok=True)
    for stale in (report, log):
        stale.unlink(missing_ok=True)
    cmd = [exe, "-b", "-r", str(deck.resolve()),
           "-rd", f"input={gds.resolve()}",
           "-rd", f"report={report.resolve()}",
           "-rd", f"top_cell={cell_name}"]
    try:
        with open(log, "w", encoding="utf-8", errors="replace") as fh:
            proc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=timeout_s,
                                  check=False)
        res.returncode = proc.returncode
    except subprocess.TimeoutExpired:
        res.elapsed_s = time.monotonic() - t0
        res.problems.append(f"klayout timed out after {timeout_s} s")
        return res
    except OSError as exc:
        res.elapsed_s = time.monotonic() - t0
        res.problems.append(f"klayout could not start: {exc}")
        return res
    res.elapsed_s = time.monotonic() - t0

    # outcome
    if res.returncode < 0:
        res.problems.append(f"klayout crashed (signal {-res.returncode})")
    elif res.returncode != 0:
        res.problems.append(f"klayout exited with code {res.returncode}: "
                            f"{_last_error(log)}")
    try:
        rep = parse_report(report)
    except ReportError as exc:
        res.problems.append(str(exc))
        return res
    res.markers = rep.markers
    res.problems.extend(check_report(rep, cell_name))
    res.problems.extend(_check_log(log))
    return res


def _last_error(log: Path) -> str:
    try:
        lines = log.read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError:
        return "(no log)"
    errors = [line.strip() for line in lines if "ERROR" in line]
    return errors[0] if errors else (lines[-1].strip() if lines else "(empty log)")


def _check_log(log: Path) -> list[str]:
    """Problems unless the log names every section of the deck."""
    try:
        text = log.read_text(encoding="utf-8", errors="replace")
    except OSError as exc:
        return [f"log cannot be read: {log}: {exc}"]
    # A log with no section line at all is refused as well. check_deck has already
    # seen verbose(true), and a silent log means the deck did not run as written.
    lines = {line.strip() for line in text.splitlines()}
    missing = [s for s in LOG_SECTIONS if s not in lines]
    return [f"log {log} never entered: {', '.join(missing)}"] if missing else []


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(
        prog="python -m irvane.layout.fulldrc",
        description="Full SKY130A KLayout DRC (kit deck with FEOL on) of leaf-cell GDS files; "
                    "each GDS's top cell is its file stem.")
    ap.add_argument("--deck", required=True, type=Path,
                    help="run-time deck copy, e.g. build/drc/sky130A_full.lydrc")
    ap.add_argument("--write-deck", action="store_true",
                    help="write the deck copy from $PDK_ROOT's kit deck")
    ap.add_argument("--threads", type=int, default=DEFAULT_THREADS,
                    help=f"threads() in the written copy (default {DEFAULT_THREADS})")
    ap.add_argument("--report-dir", type=Path, default=None,
                    help="where CELL.full.lyrdb and CELL.full.log go (default: the deck's folder)")
    ap.add_argument("--timeout", type=int, default=DEFAULT_TIMEOUT_S,
                    help=f"seconds per cell before the run counts as failed (default {DEFAULT_TIMEOUT_S})")
    ap.add_argument("gds", nargs="*", type=Path, help="GDS files to check")
    args = ap.parse_args(argv)

    # deck copy
    if args.write_deck:
        try:
            out = write_deck(args.deck, threads=args.threads)
        except FullDrcError as exc:
            print(f"fulldrc: {exc}", file=sys.stderr)
            return 1
        print(f"fulldrc: wrote {out} (FEOL on, threads({args.threads}))")
        if not args.gds:
            return 0
    elif not args.gds:
        ap.error("give GDS files to check, or --write-deck")
    if args.timeout <= 0:
        ap.error("--timeout must be a positive number of seconds")

    # cells
    report_dir = args.report_dir or args.deck.parent
    failed = 0
    for gds in args.gds:
        cell = gds.stem
        res = run(gds, cell, args.deck, report_dir / f"{cell}.full.lyrdb", args.timeout)
        print(res.summary(), flush=True)
        if not res.passed:
            failed += 1
            for line in res.details():
                print(line)
    total = len(args.gds)
    print(f"fulldrc: {total - failed}/{total} cells clean")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
