#!/usr/bin/env python3
"""The table of cutoff against code that the logic's testbench reads, from the model's runs."""
import csv
import pathlib
import sys

CORNERS = ("tt", "slow_cold", "fast_hot")


def main(folder):
    lines = ["# Cutoff against code for the logic's testbench, written by benches/logic/fc_table.py",
             "# (make caltable) from lecbiquad/model.py at each corner, on block runs of the extracted core.",
             "# corner range code fc_hz"]
    for corner in CORNERS:
        tables = sorted(pathlib.Path(folder, corner).rglob("model_table.csv"))
        if len(tables) != 1:
            sys.exit(f"fc_table: expected one model_table.csv under {folder}/{corner}, found {len(tables)}")
        rows = [row for row in csv.DictReader(line for line in tables[0].open() if not line.startswith("#"))]
        if len(rows) != 128:
            sys.exit(f"fc_table: {tables[0]} has {len(rows)} rows, not 128")
        for row in rows:
            lines.append(f"{corner} {int(float(row['range']))} {int(float(row['code']))} {float(row['fc_hz']):.6g}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1])
