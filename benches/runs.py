"""Powered runs of the whole VCO for the command benches"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import vco  # noqa: E402
from meas.post import IREF, SETTLED_WINDOW, settled_frequency  # noqa: E402

# Set POWERED_JOBS lower when two command benches share the machine's cores.
JOBS = int(os.environ.get("POWERED_JOBS", "4"))
REFERENCE_TEMPERATURE = 27.0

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
save v(xdut.tp) v(xdut.tn) v(vt) v(outp) v(outn) v(iref) i(vsup) {bias_nodes}
{iref}tran 1p 30n 0 3p
let vtank = v(xdut.tp) - v(xdut.tn)
let vbuf = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let isup = -i(vsup)
let qcm = {bias}
wrdata {name}.dat vtank vbuf vcm isup v(iref) v(vt) qcm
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


def iref_coefficient(bench):
    """IREF's temperature coefficient in ppm/K, from SIGNOFF_IREF_TC (signoff sim --at iref_tc=K), 0 if unset."""
    text = os.environ.get("SIGNOFF_IREF_TC", "0")
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"{bench}: SIGNOFF_IREF_TC is {text!r}, not a number of ppm/K")
    if not abs(value) < 1e5:
        raise SystemExit(f"{bench}: SIGNOFF_IREF_TC of {value:g} ppm/K is out of range")
    return value


def reference_current(coefficient, temperature):
    """IREF at a temperature, rising coefficient ppm/K from its value at 27 C."""
    return IREF * (1 + coefficient * 1e-6 * (temperature - REFERENCE_TEMPERATURE))


def iref_line(coefficient, temperature):
    """Control line that sets IREF for the run, empty for a flat IREF so the deck stays as it was."""
    if not coefficient:
        return ""
    return f"alter iref dc = {reference_current(coefficient, temperature):.9e}\n"


def environment(bench):
    try:
        return Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise SystemExit(f"{bench}: {error.args[0]} is not set; run this bench through signoff")


def simulate(folder, name, deck, what):
    """Run one deck in the bench's folder and return ngspice's output, failing on any error."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"(?im)^\s*error\b|timestep too small|aborted", output):
        raise vco.MeasureError(f"ngspice failed on {name} ({what}); see {name}.log")
    return output


class PoweredRuns:
    """Settled frequency and output figures of (code, VT, temperature) settings, each simulated once."""

    def __init__(self, bench, single=False):
        self.folder, header, self.netlist = environment(bench)
        # Drop the corner's own temperature, since every run sets its own.
        self.header = re.sub(r"(?im)^\.temp\b.*$", "", header.read_text())
        self.single = SINGLE if single else ""
        self.bias_nodes, self.bias = BIAS[single]
        if single:
            text, count = re.subn(r"(?im)^(\.subckt|\.ends)\s+varactor\b", r"\1 varactor_compensated", self.netlist.read_text())
            if count != 2:
                raise SystemExit(f"{bench}: found {count} lines of the varactor's definition in {self.netlist}, not 2")
            self.netlist = self.folder / "cells_single.spice"
            self.netlist.write_text(text)
        self.iref_tc = iref_coefficient(bench)
        self.runs = 0
        self.known = {}

    def results(self, settings):
        """Figures of each setting, simulated in parallel where not yet known."""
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

    def frequencies(self, settings):
        return [result["f_hz"] for result in self.results(settings)]

    def frequency(self, code, tune, temperature):
        return self.frequencies([(code, tune, temperature)])[0]

    def simulate(self, code, tune, temperature, name):
        current = reference_current(self.iref_tc, temperature)
        deck = DECK.format(header=self.header, temperature=temperature, netlist=self.netlist, tune=f"{tune:.6f}",
                           bit0=code % 2, bit1=code // 2, single=self.single, name=name,
                           bias_nodes=self.bias_nodes, bias=self.bias, iref=iref_line(self.iref_tc, temperature))
        simulate(self.folder, name, deck, f"code {code}, VT {tune:.4f} V, {temperature} C")
        where = f"{name} (code {code}, VT {tune:.4f} V, {temperature} C)"
        try:
            figures = settled(vco.load(self.folder / f"{name}.dat"), current)
        except vco.MeasureError as error:
            raise vco.MeasureError(f"{where}: {error}") from error
        # Write each line in one call, since print() from the pool's threads can join two lines.
        sys.stderr.write(f"{name}: code {code}, VT {tune:.4f} V, {temperature:g} C: {figures['f_hz'] / 1e9:.6f} GHz, "
                         f"output {figures['amp_v'] * 1e3:.1f} mV\n")
        return figures


def settled(wave, current=IREF):
    """Frequency, output peak and DC figures of a powered run over its settled window."""
    time, (start, stop) = wave["time"], SETTLED_WINDOW
    frequency = settled_frequency(wave)
    peaks = vco.cycle_peaks(time, wave["vbuf"], start, stop)
    return {"f_hz": frequency, "amp_v": float(peaks.mean()),
            "vcm_v": vco.average(time, wave["vcm"], start, stop),
            "isup_a": vco.average(time, wave["isup"], start, stop),
            "riref_ohm": vco.average(time, wave["v(iref)"], start, stop) / current}
