#!/usr/bin/env python3
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
SOURCES = ("rtl/lecbiquad_cal.sv", "benches/logic/tb_lecbiquad_cal.sv")
CORNERS = ("tt", "slow_cold", "fast_hot")
FIGURES = ("failures", "unknown_outputs")


def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)


def simulate(program, folder, table, corner, sweep):
    log = folder / f"{corner}.log"
    # The bench stops itself on a cycle count.
    run = subprocess.run(["vvp", "-n", str(program), f"+TABLE={table}", f"+CORNER={corner}", *sweep],
                         cwd=ROOT, capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        return corner, None, f"vvp exited with {run.returncode}, see {log}"
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)\s*$", run.stdout, re.M)
        if len(found) != 1:
            return corner, None, f"no line '{name} = N' in {log}"
        figures[name] = int(found[0])
    return corner, figures, None


def main():
    arguments = sys.argv[1:]
    full = "--full" in arguments
    arguments = [argument for argument in arguments if argument != "--full"]
    table = pathlib.Path(arguments[0] if arguments else "benches/logic/fc_table.txt")
    table = (ROOT / table).resolve() if not table.is_absolute() else table
    if not table.is_file():
        fail(f"no table at {table}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")

    if os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = pathlib.Path(tempfile.mkdtemp(prefix="lecbiquad_logic_"))
    folder = folder.resolve()

    program = folder / "tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), *SOURCES],
                           cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0 or not program.is_file():
        fail(f"iverilog failed:\n{build.stdout}{build.stderr}")

    # CORNERS IN PARALLEL
    # By default each corner sweeps every third NDIV, so every NDIV of both ranges is run once
    # at one corner; --full sweeps all of them at every corner, three times as long.
    def sweep(index):
        return [] if full else ["+STRIDE=3", f"+OFFSET={index}"]

    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        results = list(pool.map(lambda item: simulate(program, folder, table, item[1], sweep(item[0])),
                                enumerate(CORNERS)))

    totals = dict.fromkeys(FIGURES, 0)
    for corner, figures, error in results:
        if error:
            fail(f"{corner}: {error}")
        for name in FIGURES:
            totals[name] += figures[name]
        print(f"{corner}: " + ", ".join(f"{name} {figures[name]}" for name in FIGURES), file=sys.stderr)

    for name in FIGURES:
        print(f"{name} = {totals[name]}")


if __name__ == "__main__":
    main()
