"""Frequency TC at the setting nearest 2.5 GHz"""

import argparse
import sys

import runs
from meas import vco

TARGET = 2.5e9
CENTRE = 0.6
REFERENCE = 27.0
TEMPERATURES = [0.0, 53.0, 79.0, 105.0]
SURVEY = [0.1, 0.35, 0.6, 0.85, 1.1]
WINDOW = [0.35, 0.6, 0.85]
NOMINAL_CODE = 2
SEARCH_STEPS = 4
TOLERANCE = 0.5e6


class Bench(runs.PoweredRuns):
    def tc(self, code, tune):
        """Box TC and signed slope in ppm/C at one setting."""
        temperatures = [REFERENCE] + TEMPERATURES
        frequencies = self.frequencies([(code, tune, temperature) for temperature in temperatures])
        return vco.box_tc(temperatures, frequencies, REFERENCE)


def survey(bench):
    """Survey points of each code, taken outward from VT 0.6 V only as far as the choice needs.

    Each code starts at the centre and its lower neighbour, then grows toward the end nearer
    2.5 GHz until it brackets the target, runs out of points, or can only cross farther from
    the centre than a crossing already found. On monotonic curves this picks what the whole
    survey would, in about half the runs.
    """
    middle = SURVEY.index(CENTRE)
    spans = {code: (middle - 1, middle) for code in range(4)}
    curves = {code: [] for code in range(4)}
    wanted = [(code, index) for code in range(4) for index in (middle, middle - 1)]
    while wanted:
        values = bench.frequencies([(code, SURVEY[index], REFERENCE) for code, index in wanted])
        for (code, index), value in zip(wanted, values):
            curves[code].append((SURVEY[index], value))
            low, high = spans[code]
            spans[code] = (min(low, index), max(high, index))
        found = {code: vco.crossing(points, TARGET) for code, points in curves.items()}
        nearest = min((abs(tune - CENTRE) for tune in found.values() if tune is not None), default=float("inf"))
        wanted = []
        for code, (low, high) in spans.items():
            if found[code] is not None:
                continue
            f_low, f_high = dict(curves[code])[SURVEY[low]], dict(curves[code])[SURVEY[high]]
            end, step = (low, -1) if abs(f_low - TARGET) < abs(f_high - TARGET) else (high, 1)
            if 0 <= end + step < len(SURVEY) and abs(SURVEY[end] - CENTRE) < nearest:
                wanted.append((code, end + step))
    return curves


def search(bench):
    """Code and VT of the 2.5 GHz setting nearest VT 0.6 V at 27 C, among the codes that reach it."""
    curves = survey(bench)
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
    bench = Bench("tc", arguments.single)
    print(f"iref_tc_ppm = {bench.iref_tc:g}")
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
        box, slope = bench.tc(code, tune)
        temperatures = sorted([REFERENCE] + TEMPERATURES)
        curve = bench.frequencies([(code, tune, temperature) for temperature in temperatures])
    except vco.MeasureError as error:
        print(f"tc: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"vt_v = {tune:.4f}")
    for temperature, frequency in zip(temperatures, curve):
        print(f"f{temperature:g}_ghz = {frequency / 1e9:.6f}")
    print(f"slope_ppm = {slope:.3f}")
    print(f"tc_ppm = {box:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
