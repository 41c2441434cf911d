# ------------------------------------------------------------------------------
# waves.py: ngspice wrdata reader and bench post command
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

LEAST_ROWS = 3

# Reversals up to this size are clamped. The slow sweeps of the benches reverse by up to
# about 0.1 mV at -40 C, and by 3 to 5 mV at 125 C where a node overshoots inside one
# time step as the inverter switches, which moves no square. Anything larger is refused,
# because a quasi-static sweep of these cells is monotonic and a broken bench reverses by
# far more.
NOISE = 10e-3

# supply ripple allowed in a bench that holds it constant, as a share of the supply
SUPPLY_SPREAD = 1e-3


class WaveError(Exception):
    pass


# ------------------------------------------------------------------------------
# files
# ------------------------------------------------------------------------------

def read(path):
    """Columns of a file written by wrdata under wr_singlescale and wr_vecnames."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise WaveError("file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"cannot read the file ({error.__class__.__name__})") from None

    numbered = [(n, line.split()) for n, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise WaveError("file is empty")
    number, names = numbered[0]
    if names[0] != "time":
        raise WaveError(f"line {number} is not a header of vector names starting with time")
    if len(set(names)) != len(names):
        raise WaveError("header names a vector twice")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise WaveError(f"line {number} holds {len(fields)} values for {len(names)} vectors")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"line {number} is not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < LEAST_ROWS:
        raise WaveError(f"file is cut short after {len(rows)} data rows")

    table = np.array(rows).T
    falls = np.flatnonzero(np.diff(table[0]) < 0)
    if falls.size:
        raise WaveError(f"time falls after data row {falls[0] + 1}")
    return dict(zip(names, table))


def write(path, time, columns):
    """Write columns in the same layout, for test data and hand checks."""
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" " + " ".join(f"{name:<15s}" for name in names).rstrip() + "\n")
        for row in table:
            handle.write(" " + " ".join(f"{value:.8e}" for value in row) + "\n")


# ------------------------------------------------------------------------------
# columns
# ------------------------------------------------------------------------------

def column(data, name):
    if name not in data:
        raise WaveError(f"no column {name}")
    return data[name]


def supply(data):
    level = column(data, "supply")
    middle = float(np.median(level))
    if not middle > 0:
        raise WaveError("supply is not positive")
    if np.ptp(level) > SUPPLY_SPREAD * middle:
        raise WaveError(f"supply moves by {np.ptp(level) * 1e3:.3f} mV")
    return middle


def monotonic(name, wave, rising):
    """The wave clamped to its running extreme, once no reversal exceeds NOISE."""
    extreme = np.maximum.accumulate(wave) if rising else np.minimum.accumulate(wave)
    reversal = float(np.max(np.abs(extreme - wave)))
    if reversal > NOISE:
        direction = "falls back" if rising else "rises back"
        raise WaveError(f"{name} {direction} by {reversal * 1e3:.3f} mV")
    return extreme


# ------------------------------------------------------------------------------
# post command
# ------------------------------------------------------------------------------

def main(bench, file_name, measure, argv=None):
    """Print the figures of one bench run, or one line on stderr and a non-zero exit."""
    parser = argparse.ArgumentParser(prog=f"python3 -m irvane.study.{bench}",
                                     description=f"{bench} figures from {file_name}")
    parser.add_argument("path", nargs="?",
                        help=f"data file (default $SIGNOFF_DIR/{file_name})")
    args = parser.parse_args(argv)

    path = args.path
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print(f"{bench}: error: SIGNOFF_DIR is not set and no file was named",
                  file=sys.stderr)
            return 1
        path = os.path.join(folder, file_name)

    try:
        figures = measure(read(path))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise WaveError(f"{name} is not finite")
    except WaveError as error:
        print(f"{bench}: error: {path}: {error}", file=sys.stderr)
        return 1

    # add 0.0 after rounding so that a small negative figure prints as 0.0, not -0.0
    for name, value in figures.items():
        print(f"{name} = {round(value, 1) + 0.0:.1f}")
    return 0
