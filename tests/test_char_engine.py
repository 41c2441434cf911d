# ------------------------------------------------------------------------------
# test_char_engine.py: libngspice engine on a small RC deck
# ------------------------------------------------------------------------------

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT

CASES  = Path(ROOT) / "tests" / "cases"
RUNNER = CASES / "engine_run.py"
RC     = CASES / "engine_rc.sp"

RESISTANCE  = 1e3
CAPACITANCE = 1e-9


def run_case(tmp_path, mode, deck=RC):
    # libngspice holds one circuit per process, so every case gets its own interpreter
    command = [sys.executable, str(RUNNER), mode, str(deck), str(tmp_path / "spice")]
    # libngspice and numpy both start OpenMP threads, so hold each run to one
    single = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(command, cwd=tmp_path, env=single, capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if line.startswith("result ")]
    assert done.returncode == 0 and len(lines) == 1, done.stdout + done.stderr
    return json.loads(lines[0][len("result "):])


def broken_deck(tmp_path, line):
    text = RC.read_text()
    assert text.count(".option") == 1
    deck = tmp_path / "broken.sp"
    deck.write_text(text.replace(".option", f"{line}\n.option"))
    return deck


# ------------------------------------------------------------------------------
# good runs
# ------------------------------------------------------------------------------

def test_rc_delay(tmp_path):
    result = run_case(tmp_path, "run")
    assert result["stage"] is None, result
    expected = math.log(2) * RESISTANCE * CAPACITANCE
    assert abs(result["delay"] - expected) <= 0.01 * expected


def test_missing_vector(tmp_path):
    result = run_case(tmp_path, "missing")
    assert result["stage"] == "run"
    assert "v(nowhere)" in result["error"]


def test_second_instance(tmp_path):
    assert run_case(tmp_path, "second")["stage"] == "second"


# ------------------------------------------------------------------------------
# broken decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "x2 out 0 nosubckt",
    "q2 out in 0 nomodel",
    "r2 in out 1k 2k 3k",
    "v2 in2 0 sin(",
    ".param width=",
], ids=["unknown_subckt", "unknown_model", "extra_value", "open_paren", "empty_param"])
def test_broken_deck_refused_on_load(tmp_path, line):
    result = run_case(tmp_path, "run", broken_deck(tmp_path, line))
    assert result["stage"] == "load", result


def test_dropped_element_refused(tmp_path):
    result = run_case(tmp_path, "run", broken_deck(tmp_path, "r2 in out"))
    assert result["stage"] in ("load", "run"), result
