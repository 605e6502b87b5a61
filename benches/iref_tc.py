#!/usr/bin/env python3
"""Frequency TC against IREF's temperature coefficient"""

import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import vco  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "snavel.limits.toml"
TEMPERATURES = (0, 27, 53, 79, 105)
REFERENCE = 27.0
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
RUN_LINE = re.compile(r"^run\d+: code (\d), VT ([\d.]+) V, ([\d.]+) C: [\d.]+ GHz, output ([\d.]+) mV$", re.M)
FOLDER = re.compile(r"^(\w+?)_iref_tc_(-?[\d.]+)_vdd_([\d.]+)$")
SPAN = 20000.0
STEP = 10.0


def tc_limit():
    """Largest box TC in ppm/C that the specification's tc row allows."""
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row.get("name") == "tc"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise vco.MeasureError(f"{LIMITS} holds no single tc row with a max")
    return float(rows[0]["max"])


def read_log(path, coefficient):
    """Setting, curve and TC figures of one tc run, checked against the coefficient its folder names."""
    figures = dict(FIGURE.findall(path.read_text()))
    names = ["iref_tc_ppm", "code", "vt_v", "slope_ppm", "tc_ppm"] + [f"f{temperature}_ghz" for temperature in TEMPERATURES]
    missing = [name for name in names if name not in figures]
    if missing:
        raise vco.MeasureError(f"{path} gives no {', '.join(missing)}")
    try:
        values = {name: float(figures[name]) for name in names}
    except ValueError as error:
        raise vco.MeasureError(f"{path}: {error}") from error
    if values["iref_tc_ppm"] != coefficient:
        raise vco.MeasureError(f"{path} ran with IREF at {values['iref_tc_ppm']:g} ppm/K, its folder names {coefficient:g}")

    # buffer peaks of the chosen setting's runs
    outputs = {float(temperature): float(output) for code, tune, temperature, output in RUN_LINE.findall(path.read_text())
               if int(code) == values["code"] and abs(float(tune) - values["vt_v"]) < 1e-4}
    missing = [temperature for temperature in TEMPERATURES if temperature not in outputs]
    if missing:
        raise vco.MeasureError(f"{path} gives no output at the chosen setting at {', '.join(f'{value:g}' for value in missing)} C")
    values["output_mv"] = [outputs[temperature] for temperature in TEMPERATURES]
    return values


def collect(folder, corners):
    """{corner: {coefficient: figures}} from the tc runs of the given corners under a folder."""
    found = {}
    for path in sorted(Path(folder).glob("**/spec/tc/*/command.log")):
        where = FOLDER.match(path.parent.name)
        if not where or where[1] not in corners:
            continue
        corner, coefficient = where[1], float(where[2])
        found.setdefault(corner, {})[coefficient] = read_log(path, coefficient)
    return found


def curves(runs):
    """Coefficients of the runs in ascending order and each run's frequency at every temperature."""
    coefficients = sorted(runs)
    if len(coefficients) < 2:
        raise vco.MeasureError(f"a fit against the coefficient needs two or more runs, found {len(coefficients)}")
    settings = {(runs[key]["code"], runs[key]["vt_v"]) for key in coefficients}
    if len(settings) != 1:
        raise vco.MeasureError(f"the runs chose different settings at 27 C: {sorted(settings)}")
    table = np.array([[runs[key][f"f{temperature}_ghz"] for temperature in TEMPERATURES] for key in coefficients])
    return np.array(coefficients), table


def modelled_tc(model, coefficient):
    """Box TC and signed slope in ppm/C of the curve at one coefficient.

    Each temperature's frequency is interpolated linearly between the runs, and carried on
    along the outer segment beyond them.
    """
    coefficients, table = model
    index = int(np.clip(np.searchsorted(coefficients, coefficient) - 1, 0, len(coefficients) - 2))
    share = (coefficient - coefficients[index]) / (coefficients[index + 1] - coefficients[index])
    frequencies = table[index] + share * (table[index + 1] - table[index])
    return vco.box_tc(TEMPERATURES, frequencies, REFERENCE)


def slope_gain(runs):
    """Least-squares change of the signed slope in ppm/C per ppm/K, and its largest miss in ppm/C."""
    coefficients = np.array(sorted(runs))
    slopes = np.array([runs[key]["slope_ppm"] for key in coefficients])
    gain, offset = np.polyfit(coefficients, slopes, 1)
    return float(gain), float(np.max(np.abs(offset + gain * coefficients - slopes)))


def allowed_range(model, limit):
    """Coefficients in ppm/K whose box TC stays within limit, as (low, high); None for an open end."""
    grid = np.arange(-SPAN, SPAN + STEP / 2, STEP)
    inside = np.array([modelled_tc(model, coefficient)[0] <= limit for coefficient in grid])
    if not inside.any():
        raise vco.MeasureError(f"no coefficient within +-{SPAN:g} ppm/K keeps the TC within {limit:g} ppm/C")
    first, last = np.nonzero(inside)[0][[0, -1]]
    if not inside[first:last + 1].all():
        raise vco.MeasureError(f"the coefficients that keep the TC within {limit:g} ppm/C form more than one interval")

    def edge(good, bad):
        for _ in range(40):
            middle = (good + bad) / 2
            if modelled_tc(model, middle)[0] <= limit:
                good = middle
            else:
                bad = middle
        return good

    low = None if first == 0 else edge(grid[first], grid[first - 1])
    high = None if last == len(grid) - 1 else edge(grid[last], grid[last + 1])
    return low, high


def describe(low, high, measured=None):
    """The range in words, each end that lies outside the runs' coefficients marked as extrapolated."""
    def end(value, outside, open_end):
        if value is None:
            return open_end
        mark = " (extrapolated)" if measured and outside(value) else ""
        return f"{value:.0f}{mark}"

    lower = end(low, lambda value: value < min(measured), f"below -{SPAN:g}")
    upper = end(high, lambda value: value > max(measured), f"above {SPAN:g}")
    return f"{lower} to {upper} ppm/K"


def main(folder, coefficients, corners):
    try:
        limit = tc_limit()
        found = collect(folder, corners)
        ranges = []
        for corner in corners:
            runs = found.get(corner, {})
            if sorted(runs) != sorted(coefficients):
                raise vco.MeasureError(f"tc runs at {corner} under {folder} have IREF coefficients {sorted(runs)}, "
                                       f"not {sorted(coefficients)}")

            # print each run
            for coefficient, figures in sorted(runs.items()):
                print(f"tc {corner} iref_tc={coefficient:g}: code={figures['code']:g}, vt_v={figures['vt_v']:.4f}, "
                      + ", ".join(f"f{temperature}_ghz={figures[f'f{temperature}_ghz']:.6f}" for temperature in TEMPERATURES)
                      + f", slope_ppm={figures['slope_ppm']:.3f}, tc_ppm={figures['tc_ppm']:.3f}", flush=True)
                print(f"output {corner} iref_tc={coefficient:g}: "
                      + ", ".join(f"{temperature}={value:.1f}" for temperature, value in zip(TEMPERATURES, figures["output_mv"]))
                      + " mV (mean differential buffer peak)")

            # interpolate between the runs and summarise the slope's dependence
            model = curves(runs)
            gain, miss = slope_gain(runs)
            print(f"fit {corner}: slope_ppm moves {gain * 1e3:.2f} ppm/C for each 1000 ppm/K of IREF "
                  f"(least-squares line, {miss:.2f} ppm/C from the farthest run)")

            low, high = allowed_range(model, limit)
            ranges.append((low, high))
            print(f"range {corner}: tc_ppm within {limit:g} ppm/C for IREF's coefficient from {describe(low, high, sorted(runs))}")
    except vco.MeasureError as error:
        print(f"iref_tc: {error}", file=sys.stderr)
        return 1

    # intersect the corners' ranges
    lows = [low for low, _ in ranges if low is not None]
    highs = [high for _, high in ranges if high is not None]
    low, high = (max(lows) if lows else None), (min(highs) if highs else None)
    if low is not None and high is not None and low > high:
        print(f"iref_tc: no coefficient keeps tc_ppm within {limit:g} ppm/C at every one of {', '.join(corners)}", file=sys.stderr)
        return 1
    print(f"range at {', '.join(corners)}: tc_ppm within {limit:g} ppm/C for IREF's coefficient from {describe(low, high, coefficients)}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: iref_tc.py RUN_FOLDER COEFFICIENT,... CORNER...")
    try:
        coefficients = [float(text) for text in sys.argv[2].split(",")]
    except ValueError:
        sys.exit(f"iref_tc.py: {sys.argv[2]} is not a list of coefficients in ppm/K")
    sys.exit(main(sys.argv[1], coefficients, sys.argv[3:]))
