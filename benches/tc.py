"""Frequency TC at the setting nearest 2.5 GHz"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import vco  # noqa: E402
from meas.post import settled_frequency  # noqa: E402

TARGET = 2.5e9
REFERENCE = 27.0
TEMPERATURES = [0.0, 53.0, 79.0, 105.0]
TUNE_RANGE = (0.1, 1.1)
SEARCH_STEPS = 4
TOLERANCE = 0.5e6

DECK = """* Snavel frequency at one setting and temperature
{header}
.temp {temperature}
.include {netlist}
.param vtune={tune} bit0={bit0} bit1={bit1}
.include benches/powered.sp
{single}
.control
set wr_vecnames
set wr_singlescale
save v(xdut.tp) v(xdut.tn) v(vt)
tran 1p 30n 0 2p
let vtank = v(xdut.tp) - v(xdut.tn)
wrdata {name}.dat vtank v(vt)
.endc
.end
"""

# The single-varactor tank takes the comparison varactor in place of the compensated one,
# whose definition in the netlist is renamed out of the way.
SINGLE = """.include benches/varactor_single.sp
.subckt varactor P N VT VSS
XS P N VT VSS varactor_single
.ends varactor
"""


def environment():
    try:
        return Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise SystemExit(f"tc: {error.args[0]} is not set; run this bench through signoff")


class Bench:
    def __init__(self, single):
        self.folder, header, self.netlist = environment()
        # Drop the corner's own temperature, since every run sets its own.
        self.header = re.sub(r"(?im)^\.temp\b.*$", "", header.read_text())
        self.single = SINGLE if single else ""
        if single:
            text, count = re.subn(r"(?im)^(\.subckt|\.ends)\s+varactor\b", r"\1 varactor_compensated", self.netlist.read_text())
            if count != 2:
                raise SystemExit(f"tc: found {count} lines of the varactor's definition in {self.netlist}, not 2")
            self.netlist = self.folder / "cells_single.spice"
            self.netlist.write_text(text)
        self.runs = 0
        self.known = {}

    def frequency(self, code, tune, temperature):
        """Settled frequency of one run, in Hz."""
        key = (code, round(tune, 6), temperature)
        if key not in self.known:
            self.known[key] = self.simulate(code, tune, temperature)
        return self.known[key]

    def simulate(self, code, tune, temperature):
        self.runs += 1
        name = f"run{self.runs:02d}"
        deck = DECK.format(header=self.header, temperature=temperature, netlist=self.netlist, tune=f"{tune:.6f}",
                           bit0=code % 2, bit1=code // 2, single=self.single, name=name)
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"(?im)^\s*error\b|timestep too small|aborted", result.stdout + result.stderr):
            raise vco.MeasureError(f"ngspice failed on {name} (code {code}, VT {tune:.4f} V, {temperature} C); see {name}.log")
        value = settled_frequency(vco.load(self.folder / f"{name}.dat"))
        print(f"{name}: code {code}, VT {tune:.4f} V, {temperature:g} C: {value / 1e9:.6f} GHz", file=sys.stderr)
        return value


def search(bench):
    """Code and VT whose frequency at 27 C lies nearest 2.5 GHz."""
    middle = sum(TUNE_RANGE) / 2
    code, _ = vco.nearest([(code, bench.frequency(code, middle, REFERENCE)) for code in range(4)], TARGET)
    low, high = TUNE_RANGE
    f_low, f_high = bench.frequency(code, low, REFERENCE), bench.frequency(code, high, REFERENCE)
    if (f_low - TARGET) * (f_high - TARGET) > 0:
        return vco.nearest([(low, f_low), (high, f_high)], TARGET)[0], code
    for _ in range(SEARCH_STEPS):
        tune = low + (TARGET - f_low) * (high - low) / (f_high - f_low)
        value = bench.frequency(code, tune, REFERENCE)
        if abs(value - TARGET) < TOLERANCE:
            break
        if (value - TARGET) * (f_low - TARGET) < 0:
            high, f_high = tune, value
        else:
            low, f_low = tune, value
    return tune, code


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--single", action="store_true", help="use the single-PMOS comparison varactor")
    arguments = parser.parse_args()
    bench = Bench(arguments.single)
    try:
        tune, code = search(bench)
        reference = bench.frequency(code, tune, REFERENCE)
        temperatures = [REFERENCE] + TEMPERATURES
        frequencies = [reference] + [bench.frequency(code, tune, temperature) for temperature in TEMPERATURES]
        box, slope = vco.box_tc(temperatures, frequencies, REFERENCE)
    except vco.MeasureError as error:
        print(f"tc: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"vt_v = {tune:.4f}")
    print(f"f27_ghz = {reference / 1e9:.6f}")
    print(f"slope_ppm = {slope:.3f}")
    print(f"tc_ppm = {box:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
