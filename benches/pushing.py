#!/usr/bin/env python3
"""Supply pushing at the nominal setting"""
# Reads the command logs of `signoff sim ... tc_window --at vdd=A,B` and prints the slope of the
# nominal setting's frequency (code 2, VT 0.6 V, 27 C, powered start) against the supply. Run by
# `make supply`.

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^f_60_ghz = ([\d.]+)$", re.M)
SUPPLY = re.compile(r"_vdd_([\d.]+)$")


def main(folder):
    logs = sorted(Path(folder).glob("spec/tc_window/*/command.log"))
    points = {}
    for path in logs:
        supply, figure = SUPPLY.search(path.parent.name), FIGURE.findall(path.read_text())
        if not supply or len(figure) != 1:
            sys.exit(f"pushing: {path} gives no supply or not exactly one f_60_ghz")
        points[float(supply[1])] = float(figure[0])
    if len(points) != 2:
        sys.exit(f"pushing: expected two supplies under {folder}, found {sorted(points)}")
    (low, f_low), (high, f_high) = sorted(points.items())
    print(f"f_ghz at {low:g} V = {f_low:.6f}")
    print(f"f_ghz at {high:g} V = {f_high:.6f}")
    print(f"pushing_mhz_per_v = {(f_high - f_low) * 1e3 / (high - low):.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: pushing.py RUN_FOLDER")
    main(sys.argv[1])
