#!/usr/bin/env python3
"""Cutoff drift at one code from 27 C to 0 C and to 70 C, at the corner's process and supply."""
import os
import pathlib
import re
import subprocess
import sys

from lecbiquad.measure import cutoff_hz
from lecbiquad.post import transfer

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPERATURES = (27, 0, 70)

DECK = """lecbiquad drift at {temp} C
{header}
.temp {temp}
.include {netlist}
.param ramp=1u
.include {root}/spice/lecbiquad.spice
.include {root}/benches/common.sp
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
.control
set num_threads=1
op
ac dec 20 100 1e9
write ac.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
"""


def cutoff_at(temp, folder):
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    header = re.sub(r"(?im)^\.temp\b.*$", "", header)
    run = folder / f"drift_{temp}"
    run.mkdir(parents=True, exist_ok=True)
    deck = run / "drift.sp"
    deck.write_text(DECK.format(temp=temp, header=header, netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True, text=True)
    (run / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?m)^Error", result.stdout + result.stderr):
        raise RuntimeError(f"ngspice failed at {temp} C, see {run / 'run.log'}")
    return cutoff_hz(*transfer(run, "ac.raw"))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        cutoffs = {temp: cutoff_at(temp, folder) for temp in TEMPERATURES}
    except Exception as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    drifts = [100 * (cutoffs[temp] / cutoffs[27] - 1) for temp in TEMPERATURES[1:]]
    worst = max(drifts, key=abs)
    for temp in TEMPERATURES:
        print(f"fc_{temp}c_hz = {cutoffs[temp]:.6g}")
    print(f"fc_drift_pct = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
