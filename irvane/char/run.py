# ------------------------------------------------------------------------------
# run.py: characterise the leaf cells and write Liberty
# ------------------------------------------------------------------------------

import argparse
import multiprocessing
import os
import sys
import time
import tomllib

from irvane.char import cells, column, libwrite, periphery
from irvane.char.bench import Bench, Corner

LIMITS = "signoff/rf8x8.limits.toml"

# time scale of the index grids against tt at 25 C
TIME_SCALE = {("tt", 25): 1.0, ("ss", 25): 4.0}

# ports in schematic order, inputs, outputs and the procedure of each cell
CELLS = {
    "rf_stcell": ("WBL WBLB WWL Q QB VDD VSS", ("WBL", "WBLB", "WWL"), ("Q", "QB"),
                  cells.storage_cell),
    "rf_rport": ("QB RWL RWLB RBL VDD VSS", ("QB", "RWL", "RWLB"), ("RBL",), cells.read_port),
    "rf_6tcell": ("WBL WBLB WWL Q QB VDD VSS", ("WBL", "WBLB", "WWL"), ("Q", "QB"),
                  cells.storage_cell),
    "rf_wldrv": ("W0 W1 W2 WCK R0 R1 R2 RCK WWL RWL RWLB VDD VSS",
                 ("W0", "W1", "W2", "WCK", "R0", "R1", "R2", "RCK"), ("WWL", "RWL", "RWLB"),
                 periphery.word_line_driver),
    "rf_abuf": ("A CLK AT AF VDD VSS", ("A", "CLK"), ("AT", "AF"), periphery.address_buffer),
    "rf_cgate": ("EN CLK CK VDD VSS", ("EN", "CLK"), ("CK",), periphery.clock_gate),
    "rf_wdrv": ("WD WBL WBLB VDD VSS", ("WD",), ("WBL", "WBLB"), column.write_driver),
    "rf_olatch": ("RBL0 RBL1 HALF RCK RD RBH0 RBH1 VDD VSS", ("RBL0", "RBL1", "HALF", "RCK"),
                  ("RD", "RBH0", "RBH1"), column.output_latch),
}


# cells whose characterisation takes longest, longest first
LONGEST = ("rf_olatch", "rf_stcell", "rf_cgate")


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for entry in table.get("corner", []):
        key = (entry["process"], int(entry["temp"]))
        if key not in TIME_SCALE:
            raise SystemExit(f"char: no time scale for {entry['name']} ({key[0]}, {key[1]} C)")
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                      float(entry["temp"]), TIME_SCALE[key])
    if not found:
        raise SystemExit(f"char: {limits} lists no corner")
    return found


def characterise(job):
    """One cell at one corner, in a process of its own."""
    cell, corner, netlist_dir, run_dir = job
    ports, inputs, outputs, procedure = CELLS[cell]
    folder = os.path.join(run_dir, f"{cell}_{corner.name}")
    start = time.time()
    processor = time.process_time()
    bench = Bench(folder, cell, os.path.join(netlist_dir, f"{cell}.spice"), ports.split(),
                  inputs, outputs, corner)
    try:
        data = procedure(bench, corner)
    finally:
        bench.close()
    runs = bench.spice.runs
    return cell, corner.name, data, runs, time.time() - start, time.process_time() - processor


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the leaf cells, write Liberty")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--corner", action="append")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)

    table = corners()
    chosen = args.corner or list(table)
    for name in chosen:
        if name not in table:
            raise SystemExit(f"char: no corner {name} in {LIMITS}")
    for cell in args.cells:
        if cell not in CELLS:
            raise SystemExit(f"char: no procedure for {cell}")
        if not os.path.exists(os.path.join(args.netlists, f"{cell}.spice")):
            raise SystemExit(f"char: no extracted netlist of {cell} in {args.netlists}")

    start = time.time()
    # the longest runs start first, so that no worker is left with one at the end
    jobs = sorted(((cell, table[name], args.netlists, args.runs)
                   for name in chosen for cell in args.cells),
                  key=lambda job: LONGEST.index(job[0]) if job[0] in LONGEST else len(LONGEST))
    context = multiprocessing.get_context("spawn")
    results = {}
    with context.Pool(args.workers, maxtasksperchild=1) as pool:
        for cell, corner, data, runs, seconds, busy in pool.imap_unordered(characterise, jobs):
            print(f"char: {cell} at {corner}: {runs} runs in {seconds:.0f} s, "
                  f"{busy:.0f} s of processor time")
            for figure, value in sorted(data.figures.items()):
                print(f"char: {cell} at {corner}: {figure} = {value:.4g}")
            results[(cell, corner)] = data

    os.makedirs(args.out, exist_ok=True)
    for name in chosen:
        corner = table[name]
        path = os.path.join(args.out, f"rf8x8_{name}.lib")
        header = [f"rf8x8_{name}.lib: rf8x8 leaf cells at {name}, {corner.vdd:.2f} V, "
                  f"{corner.temp:.0f} C",
                  "Generated by irvane/char/run.py from the netlists of signoff extract.",
                  "Do not edit."]
        libwrite.write(path, corner, [results[(cell, name)] for cell in args.cells], header)
        print(f"char: wrote {path}")

        # figures that Liberty has no place for, such as the write-to-read time
        path = os.path.join(args.out, f"rf8x8_{name}.figures")
        with open(path, "w") as handle:
            handle.write(f"# rf8x8_{name}.figures: leaf-cell figures outside Liberty\n"
                         "# Generated by irvane/char/run.py. Do not edit.\n")
            for cell in args.cells:
                for figure, value in sorted(results[(cell, name)].figures.items()):
                    handle.write(f"{cell} {figure} = {value:.6g}\n")
        print(f"char: wrote {path}")
    print(f"char: {len(jobs)} cell corners with {args.workers} workers in "
          f"{time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
