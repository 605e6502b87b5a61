"""Frequency TC at the setting nearest 2.5 GHz"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import vco  # noqa: E402
from meas.post import settled_frequency  # noqa: E402

TARGET = 2.5e9
CENTRE = 0.6
REFERENCE = 27.0
TEMPERATURES = [0.0, 53.0, 79.0, 105.0]
SURVEY = [0.1, 0.35, 0.6, 0.85, 1.1]
WINDOW = [0.35, 0.6, 0.85]
NOMINAL_CODE = 2
SEARCH_STEPS = 4
TOLERANCE = 0.5e6
JOBS = 4

DECK = """* Snavel frequency at one setting and temperature
{header}
.option klu
.temp {temperature}
.include {netlist}
.param vtune={tune} bit0={bit0} bit1={bit1}
.include benches/powered.sp
{single}
.control
set wr_vecnames
set wr_singlescale
save v(xdut.tp) v(xdut.tn) v(vt) {bias_nodes}
tran 1p 30n 0 3p
let vtank = v(xdut.tp) - v(xdut.tn)
let qcm = {bias}
wrdata {name}.dat vtank v(vt) qcm
.endc
.end
"""

# The single-varactor tank takes the comparison varactor in place of the compensated one,
# whose definition in the netlist is renamed out of the way. Its bias node is the common node,
# which stands in for the coupled nodes in the drift check.
SINGLE = """.include benches/varactor_single.sp
.subckt varactor P N VT VDD VSS
XS P N VT VDD VSS varactor_single
.ends varactor
"""
BIAS = {False: ("v(xdut.xc.xv.qp) v(xdut.xc.xv.qn)", "(v(xdut.xc.xv.qp) + v(xdut.xc.xv.qn)) / 2"),
        True: ("v(xdut.xc.xv.xs.com)", "v(xdut.xc.xv.xs.com)")}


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
        self.bias_nodes, self.bias = BIAS[single]
        if single:
            text, count = re.subn(r"(?im)^(\.subckt|\.ends)\s+varactor\b", r"\1 varactor_compensated", self.netlist.read_text())
            if count != 2:
                raise SystemExit(f"tc: found {count} lines of the varactor's definition in {self.netlist}, not 2")
            self.netlist = self.folder / "cells_single.spice"
            self.netlist.write_text(text)
        self.runs = 0
        self.known = {}

    def frequencies(self, settings):
        """Settled frequencies in Hz of (code, VT, temperature) settings, simulated in parallel."""
        keys = [(code, round(tune, 6), temperature) for code, tune, temperature in settings]
        missing = [key for key in dict.fromkeys(keys) if key not in self.known]
        names = {}
        for key in missing:
            self.runs += 1
            names[key] = f"run{self.runs:02d}"
        with ThreadPoolExecutor(JOBS) as pool:
            results = pool.map(lambda key: self.simulate(*key, names[key]), missing)
            for key, value in zip(missing, results):
                self.known[key] = value
        return [self.known[key] for key in keys]

    def frequency(self, code, tune, temperature):
        return self.frequencies([(code, tune, temperature)])[0]

    def simulate(self, code, tune, temperature, name):
        deck = DECK.format(header=self.header, temperature=temperature, netlist=self.netlist, tune=f"{tune:.6f}",
                           bit0=code % 2, bit1=code // 2, single=self.single, name=name,
                           bias_nodes=self.bias_nodes, bias=self.bias)
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"(?im)^\s*error\b|timestep too small|aborted", result.stdout + result.stderr):
            raise vco.MeasureError(f"ngspice failed on {name} (code {code}, VT {tune:.4f} V, {temperature} C); see {name}.log")
        try:
            value = settled_frequency(vco.load(self.folder / f"{name}.dat"))
        except vco.MeasureError as error:
            raise vco.MeasureError(f"{name} (code {code}, VT {tune:.4f} V, {temperature} C): {error}") from error
        print(f"{name}: code {code}, VT {tune:.4f} V, {temperature:g} C: {value / 1e9:.6f} GHz", file=sys.stderr)
        return value

    def tc(self, code, tune):
        """Box TC and signed slope in ppm/C at one setting."""
        temperatures = [REFERENCE] + TEMPERATURES
        frequencies = self.frequencies([(code, tune, temperature) for temperature in temperatures])
        return vco.box_tc(temperatures, frequencies, REFERENCE)


def search(bench):
    """Code and VT of the 2.5 GHz setting nearest VT 0.6 V at 27 C, among the codes that reach it."""
    survey = [(code, tune, REFERENCE) for code in range(4) for tune in SURVEY]
    values = bench.frequencies(survey)
    curves = {code: [] for code in range(4)}
    for (code, tune, _), value in zip(survey, values):
        curves[code].append((tune, value))
    code, tune = vco.choose_setting(curves, TARGET, CENTRE)
    print(f"survey picks code {code}, VT near {tune:.4f} V", file=sys.stderr)

    # refine the VT of that code by regula falsi on its bracketing segment
    points = sorted(curves[code])
    for (low, f_low), (high, f_high) in zip(points[:-1], points[1:]):
        if low <= tune <= high:
            break
    for _ in range(SEARCH_STEPS):
        value = bench.frequency(code, tune, REFERENCE)
        if abs(value - TARGET) < TOLERANCE:
            break
        if (value - TARGET) * (f_low - TARGET) < 0:
            high, f_high = tune, value
        else:
            low, f_low = tune, value
        tune = low + (TARGET - f_low) * (high - low) / (f_high - f_low)
    return code, tune


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--single", action="store_true", help="use the single-PMOS comparison varactor")
    parser.add_argument("--window", action="store_true", help="TC of the nominal code at VT 0.35, 0.6 and 0.85 V")
    arguments = parser.parse_args()
    bench = Bench(arguments.single)
    try:
        if arguments.window:
            worst = 0.0
            for tune in WINDOW:
                box, slope = bench.tc(NOMINAL_CODE, tune)
                reference = bench.frequency(NOMINAL_CODE, tune, REFERENCE)
                print(f"code {NOMINAL_CODE}, VT {tune} V: box {box:.2f} ppm/C, slope {slope:.2f} ppm/C", file=sys.stderr)
                print(f"f_{round(tune * 100)}_ghz = {reference / 1e9:.6f}")
                print(f"tc_{round(tune * 100)}_ppm = {box:.3f}")
                worst = max(worst, box)
            print(f"tc_ppm = {worst:.3f}")
            return 0
        code, tune = search(bench)
        reference = bench.frequency(code, tune, REFERENCE)
        box, slope = bench.tc(code, tune)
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
