# ------------------------------------------------------------------------------
# decks.py: ngspice runs of benches and cases for the cross-checks
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from conftest import ROOT

CASES    = Path(ROOT) / "tests" / "cases"
BENCHES  = Path(ROOT) / "benches"
NETLISTS = Path(ROOT) / "build" / "extracted"

VDD = 0.40

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# In the HSPICE compatibility mode ngspice restarts each point of a DC sweep with gmin
# stepping, which loses the branch of a latch, so DC sweeps of latches run without it.
# ngspice takes two threads unless num_threads is set, whatever OMP_NUM_THREADS says.
HSPICE = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
PLAIN  = "set ng_nomodcheck\nset num_threads=1\n"


def figures_of(text):
    return {key: float(value) for key, value
            in re.findall(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", text, re.M)}


def run_ngspice(folder, name, text, init=HSPICE):
    """Run one deck in batch mode in its own folder; any error line fails."""
    (folder / ".spiceinit").write_text(init)
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(output)
    assert done.returncode == 0, output[-2000:]
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    assert not errors, "\n".join(errors)
    return output


def run_bench(folder, bench, cells, post=True):
    """The bench deck behind the header that sign-off puts in front of it, at tt.

    Returns the figures that the deck prints, and those of its analysis when post is set.
    """
    for cell in cells:
        assert (NETLISTS / f"{cell}.spice").exists(), f"no extracted netlist of {cell}"
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    header = [f"* {bench} bench at tt, for a cross-check",
              ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
              ".temp 25",
              f".param vdd = {VDD}"]
    header += [f".include {NETLISTS / cell}.spice" for cell in cells]
    figures = figures_of(run_ngspice(folder, f"{bench}.sp", "\n".join(header + lines[1:]) + "\n"))
    if not post:
        return figures

    done = run_post(bench, folder / f"{bench}.dat")
    assert done.returncode == 0, done.stderr
    figures.update(figures_of(done.stdout))
    return figures


def run_post(bench, *args, env=None):
    """The post command of a bench, outside sign-off, with SIGNOFF_DIR only from env."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    environment.pop("SIGNOFF_DIR", None)
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", f"irvane.study.{bench}", *map(str, args)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def refused(result):
    """A post command that failed with one line on stderr and printed no figure."""
    return result.returncode != 0 and result.stdout == "" and \
        len(result.stderr.strip().splitlines()) == 1


def garble(path, case, row=300):
    """Spoil a written data file: a bad token, a short row or a nan in one row, no
    header, or nothing at all."""
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[row].split()
    if case == "token":
        lines[row] = " ".join(fields[:3] + ["O.2"] + fields[4:]) + "\n"
    elif case == "short_row":
        lines[row] = " ".join(fields[:-1]) + "\n"
    elif case == "nan":
        lines[row] = " ".join(fields[:3] + ["nan"] + fields[4:]) + "\n"
    elif case == "header":
        lines = lines[1:]
    elif case == "empty":
        lines = []
    else:
        raise ValueError(f"no garbling named {case}")
    path.write_text("".join(lines))


def run_case(folder, name, fields, init=HSPICE):
    """Fill the placeholders of one case deck and run it."""
    text = (CASES / name).read_text()
    for key, value in fields.items():
        assert f"@{key}@" in text, key
        text = text.replace(f"@{key}@", value)
    assert "@" not in text, "placeholder left unfilled"
    return figures_of(run_ngspice(folder, name, text, init))
