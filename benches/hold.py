"""Hold ranges of the four bands from 0 to 105 C inside the pump window"""

import os
import sys

import runs
from meas import hold, vco

CODES = range(4)
TEMPERATURES = [0.0, 27.0, 53.0, 79.0, 105.0]


def main():
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SystemExit("hold: SIGNOFF_VDD is not set to a number; run this bench through signoff")
    bench = runs.PoweredRuns("hold")
    try:
        low, high = hold.pump_window(supply)
        print(f"pump window at {supply:g} V: VT {low} to {high} V", file=sys.stderr)
        settings = [(code, tune, temperature) for code in CODES for tune in (low, high) for temperature in TEMPERATURES]
        points = dict(zip(settings, bench.frequencies(settings)))
        ranges = hold.hold_ranges(points, low, high)
        pairs = hold.overlaps(ranges)
    except vco.MeasureError as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1

    for code, (bottom, top) in ranges.items():
        print(f"code {code} holds {bottom / 1e9:.6f} to {top / 1e9:.6f} GHz", file=sys.stderr)
    for (upper, lower), value in pairs:
        print(f"codes {lower}/{upper} overlap by {value / 1e6:.3f} MHz", file=sys.stderr)
    print(f"vt_high_v = {high:.3f}")
    print(f"hold_overlap_mhz = {min(value for _, value in pairs) / 1e6:.3f}")
    print(f"hold_low_ghz = {min(bottom for bottom, _ in ranges.values()) / 1e9:.6f}")
    print(f"hold_high_ghz = {max(top for _, top in ranges.values()) / 1e9:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
