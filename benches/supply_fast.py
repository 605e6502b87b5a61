#!/usr/bin/env python3
"""Supply figures for the PLL integrator"""

import argparse
import re
import sys
from pathlib import Path

RAMPS_US = (1, 10, 100)
DIP_BOTTOMS_MV = (800, 600, 500, 400)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[\d.]+(?:e[-+]?\d+)?)$", re.M)


def figures(folder, bench, corner):
    """Figures and the whole log that the bench's post printed in one run folder."""
    path = Path(folder) / "spec" / bench / corner / "post.log"
    try:
        text = path.read_text()
    except OSError as error:
        sys.exit(f"supply_fast: {path}: {error.strerror}")
    values = {}
    for name, value in FIGURE.findall(text):
        if name in values:
            sys.exit(f"supply_fast: {path} prints {name} twice")
        values[name] = float(value)
    if "measurement failed" in text or not values:
        sys.exit(f"supply_fast: {path} holds no figures of a finished measurement")
    # drop the line naming the run folder, which holds the checkout's own path
    return values, "\n".join(line for line in text.splitlines() if not line.startswith("measuring "))


def need(values, name, where):
    if name not in values:
        sys.exit(f"supply_fast: {where} gives no {name}")
    return values[name]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pushing", help="run folder of signoff sim ... pushing")
    parser.add_argument("ramp", help="run folder of signoff sim ... ramp")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()

    # print both benches' logs whole
    pushing, text = figures(arguments.pushing, "pushing", arguments.corner)
    print(f"---- pushing at {arguments.corner}")
    print(text.rstrip())
    ramp, text = figures(arguments.ramp, "ramp", arguments.corner)
    print(f"---- ramp at {arguments.corner}")
    print(text.rstrip())

    # convert the ramps' residues to frequency with the tuning gain
    # The varactor follows V(COM) - V(Q), so a residue d on the coupled nodes acts as VT moved by -d.
    print(f"---- frequency after the ramps at {arguments.corner}")
    gain = abs(need(pushing, "kvco_mhz_per_v", "the pushing run"))
    print(f"df_per_mv_mhz = {gain * 1e-3:.3f}")
    for length in RAMPS_US:
        residue = need(ramp, f"residue_{length}us_mv", "the ramp run")
        wait = need(ramp, f"settle_1mv_{length}us_us", "the ramp run")
        print(f"df_end_{length}us_mhz = {gain * abs(residue) * 1e-3:.2f}")
        print(f"wait_band_search_{length}us_us = {wait:.2f}")
    for bottom in DIP_BOTTOMS_MV:
        residue = need(ramp, f"dip_{bottom}mv_residue_mv", "the ramp run")
        wait = need(ramp, f"dip_{bottom}mv_settle_1mv_us", "the ramp run")
        print(f"df_dip_{bottom}mv_mhz = {gain * abs(residue) * 1e-3:.2f}")
        print(f"wait_band_search_dip_{bottom}mv_us = {wait:.2f}")


if __name__ == "__main__":
    main()
