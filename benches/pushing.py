#!/usr/bin/env python3
"""Supply pushing at the nominal setting"""
# Reads spec/values.csv of `signoff sim ... startup --at vdd=A,B` and prints the slope of the
# settled frequency against the supply. Run by `make supply`.

import csv
import re
import sys
from pathlib import Path


def main(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"pushing: {path} is missing")
    points = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "function" or row["value"] in ("", "nan"):
                continue
            supply = re.search(r"vdd=([\d.]+)", row["where"])
            if not supply:
                sys.exit(f"pushing: no supply in {row['where']!r}")
            points[float(supply[1])] = float(row["value"])
    if len(points) != 2:
        sys.exit(f"pushing: expected two supplies in {path}, found {sorted(points)}")
    (low, f_low), (high, f_high) = sorted(points.items())
    print(f"f_ghz at {low:g} V = {f_low:.6f}")
    print(f"f_ghz at {high:g} V = {f_high:.6f}")
    print(f"pushing_mhz_per_v = {(f_high - f_low) * 1e3 / (high - low):.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: pushing.py RUN_FOLDER")
    main(sys.argv[1])
