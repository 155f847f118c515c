"""Quiescent current at a corner, and against the mismatch-free typical run.

    iq_bench.py [--include CELLS.spice ...] [--no-typical]

--include adds a block's schematic that the sign-off netlist does not hold (a configuration
that lists the drawn output stage alone); --no-typical runs the corner's deck alone and
prints iq_ua without the ratio.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from spice_run import deck_body, simulate

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/iq.sp"

# mismatch-free typical: tt models and passives, 27 C, 1.20 V, the corner's solver options
TYPICAL = """.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
{options}
.temp 27
.param vdd=1.2
"""


def main():
    parser = argparse.ArgumentParser(description="quiescent-current bench of one output stage")
    parser.add_argument("--include", action="append", default=[],
                        help="schematic to include beside the sign-off netlist (relative to the project)")
    parser.add_argument("--no-typical", action="store_true",
                        help="skip the typical reference run and the ratio")
    options = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlists = [os.environ["SIGNOFF_NETLIST"]]
    for path in options.include:
        if not (ROOT / path).is_file():
            sys.exit(f"iq_bench: no file {path}")
        netlists.append(str(ROOT / path))
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")

    # run the corner's sample, then the typical reference
    body = deck_body(DECK)
    simulate(folder, "corner", header, netlists, body, "iq.dat")
    command = [sys.executable, str(ROOT / "scripts/quiescent.py"), "--dir", str(folder)]
    if not options.no_typical:
        solver = "\n".join(line for line in header.split("\n") if line.lower().startswith(".option"))
        simulate(folder, "typical", TYPICAL.format(models=models, options=solver), netlists,
                 body.replace("wrdata iq.dat", "wrdata iq_typical.dat"), "iq_typical.dat")
        command += ["--typical", "iq_typical.dat"]

    # extract the current, and its ratio to the typical one
    done = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
