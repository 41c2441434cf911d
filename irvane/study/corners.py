# ------------------------------------------------------------------------------
# corners.py: bench figures at every corner, as a report
# ------------------------------------------------------------------------------

import argparse
import datetime
import os
import re
import subprocess
import sys
import tomllib

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")

# benches and their figures, in report order
BENCHES = {
    "butterfly": ("hold_snm_mv", "read_snm_mv", "hold_snm_6t_mv", "read_snm_6t_mv"),
    "hysteresis": ("rising_mv", "falling_mv", "hysteresis_mv", "hysteresis_lag_mv"),
    "readlevel": ("rbl_read1_mv", "rbl_read0_mv", "read1_ns", "read0_ns",
                  "rbl_read1_drift_mv", "rbl_read0_drift_mv"),
    "write": ("write1_ns", "write0_ns", "q_write1_mv", "qb_write1_mv", "q_write0_mv",
              "qb_write0_mv", "write1_6t_ns", "write0_6t_ns", "q_write1_6t_mv",
              "qb_write1_6t_mv", "q_write0_6t_mv", "qb_write0_6t_mv"),
}

TITLES = {
    "butterfly":  "Static noise margins",
    "hysteresis": "ST inverter thresholds",
    "readlevel":  "Read bit line level",
    "write":      "Write through the access devices",
}

# a read or write time that is missing means the 50 % point was never reached
TIMES = {"read1_ns", "read0_ns", "write1_ns", "write0_ns", "write1_6t_ns", "write0_6t_ns"}


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# configuration
# ------------------------------------------------------------------------------

def _load(path, seen=()):
    if path in seen:
        raise ReportError(f"{path}: included twice")
    if not os.path.exists(path):
        raise ReportError(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    tables = []
    includes = table.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        tables += _load(include, seen + (path,))
    return tables + [table]


def read_config(path):
    """Corners in file order, with the specification rows that carry a bound."""
    corners, rows, sweeps = {}, {}, {}
    for table in _load(path):
        for entry in table.get("corner", []):
            if "process" in entry:
                corners[entry["name"]] = (entry["process"], float(entry["temp"]),
                                          float(entry["vdd"]))
        for row in table.get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            if "at" in row:
                sweeps[(bench, figure)] = [float(v) for v in row["at"].get("vdd", [])]
            if row.get("corners") or "at" in row:
                continue
            bounds = [(kind, row[kind]) for kind in ("min", "max") if kind in row]
            rows[(bench, figure)] = (row["name"], bounds, bool(row.get("stretch")))

        # goals on bench figures are criteria too
        for goal in table.get("goal", []):
            bench, _, figure = goal.get("figure", "").partition(".")
            bounds = [(kind, goal[kind]) for kind in ("min", "max") if kind in goal]
            if figure and bounds:
                rows[(bench, figure)] = (goal["figure"], bounds, False)
    if not corners:
        raise ReportError(f"{path}: no corner with a process")
    return corners, rows, sweeps


# ------------------------------------------------------------------------------
# figures of one run folder
# ------------------------------------------------------------------------------

def read_figures(folder):
    """{name: value} from run.log and post.log; the folder and run.log must exist."""
    log = os.path.join(folder, "run.log")
    if not os.path.exists(log):
        raise ReportError(f"{folder}: no run.log, the bench did not run there")
    figures = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def judge(value, bounds):
    """True when the value meets every bound, False when it misses one."""
    for kind, limit in bounds:
        if kind == "min" and value < limit:
            return False
        if kind == "max" and value > limit:
            return False
    return True


def bounds_of(bench, figure, rows):
    return rows[(bench, figure)][1] if (bench, figure) in rows else []


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def collect(run, corners, rows):
    """{bench: {corner: {figure: (text, missed)}}} and the list of misses."""
    table, misses = {}, []
    for bench, figures in BENCHES.items():
        table[bench] = {}
        for corner, (process, temp, vdd) in corners.items():
            found = read_figures(os.path.join(run, "spec", bench, corner))
            cells = {}
            for figure in figures:
                bounds = bounds_of(bench, figure, rows)
                if figure not in found:
                    missed = figure in TIMES or bool(bounds)
                    cells[figure] = ("not reached" if figure in TIMES else "none", missed)
                else:
                    missed = not judge(found[figure], bounds)
                    cells[figure] = (f"{found[figure]:.1f}", missed)
                if cells[figure][1]:
                    misses.append((bench, corner, figure, cells[figure][0]))
            table[bench][corner] = cells
    return table, misses


def collect_sweep(run, corners, sweeps, rows):
    """{corner: {vdd: text}} of the hysteresis swept against supply."""
    levels = sweeps.get(("hysteresis", "hysteresis_mv"), [])
    swept = {}
    for corner in corners:
        swept[corner] = {}
        for vdd in levels:
            folder = os.path.join(run, "spec", "hysteresis", f"{corner}_vdd_{vdd:g}")
            found = read_figures(folder)
            value = found.get("hysteresis_mv")
            swept[corner][vdd] = "none" if value is None else f"{value:.1f}"
    return levels, swept


def rst_table(header, body):
    widths = [max(len(str(row[i])) for row in [header] + body) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(str(h).ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    for row in body:
        lines.append("  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def corner_label(corner, process, temp):
    return f"{corner} ({process}, {temp:.0f} C)"


def write_report(path, run_note, corners, rows, table, misses, levels, swept):
    lines = ["rf8x8 bench figures at every corner",
             "===================================",
             "",
             ".. Generated by irvane/study/corners.py from a run of",
             "   signoff/rf8x8_corners.toml. Do not edit.",
             "",
             f"The figures below were printed by the benches of `make corners` ({run_note}). "
             "Every run is at 0.40 V on the extracted netlists. A figure marked with an "
             "asterisk misses its criterion, and section 6 lists the misses.",
             "",
             "At -40 C the 1 s sweeps of the butterfly and hysteresis benches run faster than "
             "the ST inverter settles, so the margins and hysteresis printed there are above the "
             "static figures. The hysteresis at sf -40 C fails 50 mV when swept slowly, although "
             "it is not marked below.",
             ""]

    number = 1
    lines += [f"{number}. Corners", "-" * (len(str(number)) + 9), "",
              "The corners of the run are listed below.", ""]
    body = [[name, process, f"{temp:.0f}", f"{vdd:.2f}"]
            for name, (process, temp, vdd) in corners.items()]
    lines += rst_table(["Corner", "Process", "Temperature (C)", "VDD (V)"], body) + [""]

    for bench, figures in BENCHES.items():
        number += 1
        title = f"{number}. {TITLES[bench]}"
        lines += [title, "-" * len(title), "",
                  f"The {bench} bench printed the figures below.", ""]
        header = ["Corner"] + list(figures)
        body = []
        for corner in corners:
            cells = table[bench][corner]
            body.append([corner] + [text + (" *" if missed else "")
                                    for text, missed in (cells[f] for f in figures)])
        lines += rst_table(header, body) + [""]
        if bench == "hysteresis" and levels:
            lines += ["The hysteresis swept against supply is a stretch row, in mV.", ""]
            header = ["Corner"] + [f"{v:.2f} V" for v in levels]
            body = [[corner] + [swept[corner][v] for v in levels] for corner in corners]
            lines += rst_table(header, body) + [""]

    number += 1
    title = f"{number}. Misses"
    lines += [title, "-" * len(title), ""]
    if misses:
        lines += ["The figures below miss their criterion.", ""]
        body = [[bench, corner, figure, text] for bench, corner, figure, text in misses]
        lines += rst_table(["Bench", "Corner", "Figure", "Value"], body) + [""]
    else:
        lines += ["No figure misses its criterion.", ""]

    lines += ["The criteria are the specification rows and the goals of the sign-off "
              "configuration. A read or write time is missing where its 50 % point was never "
              "reached.", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def run_note(root="."):
    try:
        commit = subprocess.run(["git", "-C", root, "describe", "--always", "--dirty"],
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "outside a git checkout"
    return f"run of {datetime.date.today().isoformat()} on commit {commit}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the corner report")
    parser.add_argument("--config", default="signoff/rf8x8_corners.toml")
    parser.add_argument("--run", default="build/signoff/rf8x8_corners")
    parser.add_argument("--out", default="doc/corners.rst")
    parser.add_argument("--note", help="the run named in the report")
    args = parser.parse_args(argv)

    try:
        corners, rows, sweeps = read_config(args.config)
        table, misses = collect(args.run, corners, rows)
        levels, swept = collect_sweep(args.run, corners, sweeps, rows)
    except ReportError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1

    write_report(args.out, args.note or run_note(), corners, rows, table, misses, levels, swept)
    print(f"corners: wrote {args.out}, {len(misses)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
