"""Prescaler figures: the whole VCO at both ends of its range, and the prescaler alone at half the buffer's smallest output"""

import argparse
import itertools
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import runs
from meas import divider, vco

# whole VCO at the top (code 0, VT 0.1 V) and the bottom (code 3, VT 1.1 V) of its range
VCO_SETTINGS = [(0, 0.1), (3, 1.1)]
VCO_WINDOW = (16e-9, 30e-9)

# half the buffer's smallest output of 200 mV, at both ends of the input range
# The coupling networks settle with about 2.5 ns from the start, so the windows open at 16 ns.
HALF_OUTPUT = 0.1
RANGE_ENDS = [2.05e9, 2.9e9]
ALONE_WINDOW = (16e-9, 34e-9)

# smallest input that divides, in two rounds of four amplitudes each, a ratio of about 1.26 apart at the end
SENSE_FREQUENCY = 2.9e9
SENSE_RANGE = (0.005, 0.2)
SENSE_ROUNDS = 2
ROUND_POINTS = 4
CURVE_FREQUENCIES = [1.6e9 + 0.2e9 * k for k in range(11)]

# a slip of one cycle reads 250000 ppm; a divider that divides reads near zero
DIVIDES_PPM = 1000.0

STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

VCO_DECK = """* Snavel VCO with the whole prescaler
{header}
.option klu
.include {netlist}
.param vtune={tune} bit0={bit0} bit1={bit1}
.include benches/powered.sp

* rest of the prescaler, into the counter's first flop on its own supply
.include {stdcell}
Xback lq lqb div4 vddp 0 prescaler_back
Vddc vddc 0 {{vdd}}
Xflop fq fqn div4 fqn vddc vddc 0 sg13g2_dfrbp_1
.ic v(xback.m2)={{vdd-0.3}} v(xback.m2b)={{vdd}}

.control
set wr_vecnames
set wr_singlescale
save v(xdut.tp) v(xdut.tn) v(div4) i(vddp)
tran 1p 30n 0 3p
let vtank = v(xdut.tp) - v(xdut.tn)
let iddp = -i(vddp)
wrdata {name}.dat vtank v(div4) iddp
.endc
.end
"""

# The buffer's output level and the magnitude of its output impedance at the corner, which the
# prescaler-alone runs take as their source resistance; the tail at code 2 biases the buffer from IREF
BUFFER_DECK = """* Snavel buffer output impedance
{header}
.include {netlist}
Vsup vdd 0 {{vdd}}
Iref 0 iref 250u
Rref iref 0 1meg
Vsource s 0 0.5
Vbit0 b0 0 0
Vbit1 b1 0 {{vdd}}
Xtail iref s vb b0 b1 0 tail
Xbuf vdd vdd outp outn vb vdd 0 buffer
Iprobe 0 outp dc 0 ac 1

.control
op
let level = v(outp)
echo "level_v = $&level"
ac lin 1 2.5g 2.5g
let impedance = mag(v(outp))
echo "impedance_ohm = $&impedance"
.endc
.end
"""

ALONE_DECK = """* Snavel prescaler alone, from a source with the buffer's output impedance
{header}
.option klu
.include circuits/prescaler.sp
.include {stdcell}

Vddp vddp 0 {{vdd}}
Vcm cm 0 {level:.4f}
Vp sp cm sin(0 {half:.6g} {frequency:.6g})
Vn sn cm sin(0 {minus_half:.6g} {frequency:.6g})
Rp sp ckp {impedance:.2f}
Rn sn ckn {impedance:.2f}

Xdiv ckp ckn div4 vddp 0 prescaler
Vddc vddc 0 {{vdd}}
Xflop fq fqn div4 fqn vddc vddc 0 sg13g2_dfrbp_1

* Start the master latches apart, as noise would in silicon
.ic v(xdiv.xf.m)={{vdd-0.3}} v(xdiv.xf.mb)={{vdd}} v(xdiv.xb.m2)={{vdd-0.3}} v(xdiv.xb.m2b)={{vdd}}
.option method=gear reltol=1e-4

.control
set wr_vecnames
set wr_singlescale
save v(ckp) v(ckn) v(div4) i(vddp)
tran 1p 34n 0 3p
let clock = v(ckp) - v(ckn)
let iddp = -i(vddp)
wrdata {name}.dat clock v(div4) iddp
.endc
.end
"""


class Prescaler:
    def __init__(self):
        self.folder, header, self.netlist = runs.environment("prescaler")
        self.header = header.read_text()
        self.supply = supply()
        self.numbers = itertools.count(1)
        self.level, self.impedance = self.buffer()
        log(f"buffer output: {self.level:.4f} V, {self.impedance:.2f} ohm at 2.5 GHz")

    def buffer(self):
        """The buffer's output level and impedance at the corner."""
        name = self.name("buffer")
        try:
            output = runs.simulate(self.folder, name, BUFFER_DECK.format(header=self.header, netlist=self.netlist),
                                   "the buffer's impedance")
        except vco.MeasureError as error:
            raise SystemExit(f"prescaler: {error}")
        found = dict(re.findall(r"(?m)^(level_v|impedance_ohm) = (\S+)$", output))
        if len(found) != 2:
            raise SystemExit(f"prescaler: the buffer's impedance run printed no level or impedance; see {name}.log")
        level, impedance = float(found["level_v"]), float(found["impedance_ohm"])
        if not (0.2 < level < self.supply and 10 < impedance < 1000):
            raise SystemExit(f"prescaler: the buffer reads {level:g} V and {impedance:g} ohm; see {name}.log")
        return level, impedance

    def name(self, stem):
        # Take each number in one step, since the pool's threads name their runs at once.
        return f"{stem}{next(self.numbers):02d}"

    def simulate(self, deck, name, what):
        runs.simulate(self.folder, name, deck, what)
        return vco.load(self.folder / f"{name}.dat")

    def vco(self, code, tune):
        name = self.name("vco")
        what = f"code {code}, VT {tune} V"
        deck = VCO_DECK.format(header=self.header, netlist=self.netlist, tune=tune, bit0=code % 2, bit1=code // 2,
                               stdcell=STDCELL, name=name)
        wave = self.simulate(deck, name, what)
        figures = self.judge(wave, "vtank", VCO_WINDOW, what)
        log(f"{name}: {what}: {describe(figures)}")
        return figures

    def alone(self, frequency, amplitude):
        name = self.name("alone")
        what = f"{frequency / 1e9:.3f} GHz, {amplitude * 1e3:.2f} mV"
        deck = ALONE_DECK.format(header=self.header, stdcell=STDCELL, half=amplitude / 2, minus_half=-amplitude / 2,
                                 frequency=frequency, level=self.level, impedance=self.impedance, name=name)
        wave = self.simulate(deck, name, what)
        try:
            figures = self.judge(wave, "clock", ALONE_WINDOW, what)
        except vco.MeasureError as error:
            log(f"{name}: {what}: does not divide ({error})")
            return None
        log(f"{name}: {what}: {describe(figures)}")
        return figures

    def judge(self, wave, clock, window, what):
        try:
            figures = divider.division(wave["time"], wave[clock], wave["v(div4)"], self.supply, *window)
            figures["p_w"] = self.supply * vco.average(wave["time"], wave["iddp"], *window)
        except vco.MeasureError as error:
            raise vco.MeasureError(f"{what}: {error}") from error
        return figures

    def divides(self, frequency, amplitude):
        figures = self.alone(frequency, amplitude)
        return figures is not None and figures["ratio_error_ppm"] <= DIVIDES_PPM

    def sensitivity(self, frequency, pool=None):
        """Smallest amplitude that divides, or None where even the largest does not. Each round runs
        ROUND_POINTS amplitudes at once, spaced evenly in log between the last bracket's ends."""
        low, high = SENSE_RANGE
        results = {}
        for _ in range(SENSE_ROUNDS):
            points = [low * (high / low) ** (k / ROUND_POINTS) for k in range(ROUND_POINTS, 0, -1)]
            points = [point for point in points if point not in results]
            found = list((pool.map if pool else map)(lambda amplitude: self.divides(frequency, amplitude), points))
            results.update(zip(points, found))
            if not results[SENSE_RANGE[1]]:
                return None
            smallest = divider.smallest_dividing(results)
            below = [amplitude for amplitude in results if amplitude < smallest]
            low, high = (max(below), smallest) if below else (low, smallest)
        return divider.smallest_dividing(results)


def supply():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        return float(text)
    except ValueError:
        raise SystemExit(f"prescaler: SIGNOFF_VDD is {text!r}, not a number; run this bench through signoff")


def log(line):
    sys.stderr.write(line + "\n")


def describe(figures):
    return (f"{figures['f_in_hz'] / 1e9:.4f} GHz in, {figures['f_out_hz'] / 1e6:.3f} MHz out, "
            f"error {figures['ratio_error_ppm']:.1f} ppm, duty {100 * figures['duty_min']:.2f} to "
            f"{100 * figures['duty_max']:.2f} %, edges {figures['rise_s'] * 1e12:.1f}/{figures['fall_s'] * 1e12:.1f} ps, "
            f"{figures['p_w'] * 1e3:.3f} mW")


def figures(bench):
    with ThreadPoolExecutor(runs.JOBS) as pool:
        whole = [pool.submit(bench.vco, code, tune) for code, tune in VCO_SETTINGS]
        ends = [pool.submit(bench.alone, frequency, HALF_OUTPUT) for frequency in RANGE_ENDS]
        smallest = bench.sensitivity(SENSE_FREQUENCY, pool)
        whole = [job.result() for job in whole]
        ends = [job.result() for job in ends]
    if smallest is None:
        raise vco.MeasureError(f"no division at {SENSE_FREQUENCY / 1e9:.3f} GHz even at {SENSE_RANGE[1] * 1e3:.0f} mV")
    for frequency, result in zip(RANGE_ENDS, ends):
        if result is None:
            raise vco.MeasureError(f"no division at {frequency / 1e9:.3f} GHz with {HALF_OUTPUT * 1e3:.0f} mV")
    judged = whole + ends
    print(f"div_f_low_ghz = {min(result['f_in_hz'] for result in whole) / 1e9:.6f}")
    print(f"div_f_high_ghz = {max(result['f_in_hz'] for result in whole) / 1e9:.6f}")
    print(f"div_ratio_err_ppm = {max(result['ratio_error_ppm'] for result in judged):.2f}")
    print(f"div_sense_mv = {smallest * 1e3:.2f}")
    print(f"p_div_mw = {max(result['p_w'] for result in whole) * 1e3:.4f}")
    print(f"div_duty_min_pct = {100 * min(result['duty_min'] for result in judged):.3f}")
    print(f"div_duty_max_pct = {100 * max(result['duty_max'] for result in judged):.3f}")
    print(f"div_edge_ps = {max(max(result['rise_s'], result['fall_s']) for result in judged) * 1e12:.2f}")


def curve(bench):
    with ThreadPoolExecutor(runs.JOBS) as pool:
        results = [bench.sensitivity(frequency, pool) for frequency in CURVE_FREQUENCIES]
    for frequency, smallest in zip(CURVE_FREQUENCIES, results):
        found = f"{smallest * 1e3:.2f} mV" if smallest is not None else f"none up to {SENSE_RANGE[1] * 1e3:.0f} mV"
        log(f"sensitivity at {frequency / 1e9:.3f} GHz: {found}")
    inside = [smallest for frequency, smallest in zip(CURVE_FREQUENCIES, results) if RANGE_ENDS[0] <= frequency <= RANGE_ENDS[1]]
    if None in inside:
        raise vco.MeasureError("no division at a frequency inside the input range")
    print(f"div_sense_range_mv = {max(inside) * 1e3:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--curve", action="store_true", help="smallest dividing input against frequency")
    arguments = parser.parse_args()
    bench = Prescaler()
    try:
        curve(bench) if arguments.curve else figures(bench)
    except vco.MeasureError as error:
        print(f"prescaler: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
