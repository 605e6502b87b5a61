#!/usr/bin/env python3
"""Start-up yield of a mismatch run"""
# Reads spec/values.csv of `signoff sim ... startup --samples N` and prints the yield of the
# start-up row at 180 mV. Run by `make mc`, which records the output in doc/mc_ss_hot.txt.

import argparse
import csv
import sys
from pathlib import Path

LIMIT_MV = 180.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff/mc")
    parser.add_argument("--samples", type=int, required=True, help="samples the run was asked for")
    arguments = parser.parse_args()
    path = Path(arguments.folder) / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"mc_yield: {path} is missing")

    # read the measured samples
    with open(path) as handle:
        values = [float(row["value"]) for row in csv.DictReader(handle)
                  if row["row"] == "startup_mismatch" and row["value"] not in ("", "nan")]
    if len(values) > arguments.samples:
        sys.exit(f"mc_yield: {len(values)} start-up samples in {path}, more than the {arguments.samples} asked for")

    # A sample that gave no value, such as one whose bias drifts in the window, fails the row.
    unmeasured = arguments.samples - len(values)
    passing = sum(value >= LIMIT_MV for value in values)
    print(f"samples = {arguments.samples}")
    print(f"unmeasured = {unmeasured}")
    print(f"passing = {passing}")
    print(f"yield_pct = {100 * passing / arguments.samples:.1f}")
    if values:
        print(f"smallest_mv = {min(values):.2f}")
        print(f"largest_mv = {max(values):.2f}")
    if unmeasured:
        print(f"mc_yield: {unmeasured} samples gave no value; their logs are in {arguments.folder}/spec/startup", file=sys.stderr)


if __name__ == "__main__":
    main()
