# ------------------------------------------------------------------------------
# build.py: generate, finish and abstract the leaf cells
# ------------------------------------------------------------------------------

import argparse
import importlib
import sys
import time
from pathlib import Path

from . import draw, lef, postprocess

# generator module of each cell, imported only when its cell is built
GENERATORS = {
    "rf_stcell": "stcell",
    "rf_rport":  "rport",
    "rf_6tcell": "sixtcell",
    "rf_wldrv":  "wldrv",
    "rf_abuf":   "abuf",
    "rf_cgate":  "cgate",
    "rf_wdrv":   "wdrv",
    "rf_olatch": "olatch",
}


def build(name, out_dir):
    generator = importlib.import_module(f"{__package__}.{GENERATORS[name]}")
    record = generator.CELL
    library = draw.new_library(name)
    generator.draw(library)

    raw = out_dir / "raw" / f"{name}.gds"
    gds = out_dir / "gds" / f"{name}.gds"
    lef_path = out_dir / "lef" / f"{name}.lef"
    for path in (raw, gds, lef_path):
        path.parent.mkdir(parents=True, exist_ok=True)

    draw.export_raw(library, raw)
    postprocess.finish(raw, gds, name, (0.0, 0.0, record.width, record.height))
    lef.write_lef(gds, name, record.ports, lef_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="build leaf-cell layouts and LEF")
    parser.add_argument("cells", nargs="+", choices=sorted(GENERATORS))
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)

    for name in args.cells:
        start = time.monotonic()
        build(name, Path(args.out))
        print(f"{name}: built in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
