#!/usr/bin/env python3
"""Start-up yield of a mismatch run"""
# Reads spec/values.csv of `signoff sim ... startup --samples N` and prints the yield of the
# start-up row at 180 mV. Run by `make mc`, which records the output in doc/mc_ss_hot.txt.

import csv
import sys
from pathlib import Path

LIMIT_MV = 180.0


def main(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"mc_yield: {path} is missing")
    with open(path) as handle:
        values = [float(row["value"]) for row in csv.DictReader(handle)
                  if row["row"] == "startup_mismatch" and row["value"] not in ("", "nan")]
    if not values:
        sys.exit(f"mc_yield: no start-up sample in {path}")
    passing = sum(value >= LIMIT_MV for value in values)
    print(f"samples = {len(values)}")
    print(f"passing = {passing}")
    print(f"yield_pct = {100 * passing / len(values):.1f}")
    print(f"smallest_mv = {min(values):.2f}")
    print(f"largest_mv = {max(values):.2f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/mc")
