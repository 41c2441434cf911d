# ------------------------------------------------------------------------------
# engine_run.py: one libngspice case of the engine tests
# ------------------------------------------------------------------------------

import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from irvane.char import measure  # noqa: E402
from irvane.char.engine import Spice, SpiceError  # noqa: E402

STEP = 10e-9
STOP = 10e-6


def report(**fields):
    # ngspice writes a few lines straight to stdout, so the result line carries a marker
    print("result " + json.dumps(fields), flush=True)


def main(mode, deck, folder):
    spice = Spice(folder)
    stage = "second"
    try:
        if mode == "second":
            Spice(folder, "second.log")
            report(stage=None)
            return

        stage = "load"
        spice.load(deck)

        stage = "run"
        names = ["v(in)", "v(out)"] + (["v(nowhere)"] if mode == "missing" else [])
        result = spice.tran(STEP, STOP, names)
        delay, _ = measure.delay(result["time"], result["v(in)"], result["v(out)"], 1.0,
                                 "rise", "rise")
        report(stage=None, delay=delay, points=len(result["time"]))
    except SpiceError as error:
        report(stage=stage, error=str(error))
    finally:
        spice.close()


if __name__ == "__main__":
    main(*sys.argv[1:4])
