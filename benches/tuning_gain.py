#!/usr/bin/env python3
"""Tuning gain against VT"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import vco  # noqa: E402
from meas.post import PUMP_WINDOW, TUNING_POINTS, settled_frequency, smallest_overlap  # noqa: E402

CODES = range(4)
ORDER = ("tt", "ss_hot", "ss_cold", "ff_cold")
SUPPLY = re.compile(r"(?im)^\.param\s+vdd\s*=\s*([\d.eE+-]+)\s*$")
TEMPERATURE = re.compile(r"(?im)^\.temp\s+([\d.eE+-]+)\s*$")


def run_folders(folder):
    """Run folders of the tuning bench under a signoff sim output folder, or the folder itself."""
    folder = Path(folder)
    if list(folder.glob("tuning_*.dat")):
        return [folder]
    found = [path for path in (folder / "spec" / "tuning").glob("*") if path.is_dir()]
    found.sort(key=lambda path: (ORDER.index(corner(path)) if corner(path) in ORDER else len(ORDER), path.name))
    if not found:
        raise vco.MeasureError(f"{folder} holds no run of the tuning bench")
    return found


def corner(folder):
    return folder.name.split("_vdd_")[0]


def in_window(start, stop):
    return PUMP_WINDOW[0] <= start and stop <= PUMP_WINDOW[1]


def conditions(folder):
    """Supply and temperature of a run, from its deck."""
    deck = folder / "run.sp"
    try:
        text = deck.read_text()
    except OSError as error:
        raise vco.MeasureError(f"{deck}: {error.strerror}") from error
    supply, temperature = SUPPLY.search(text), TEMPERATURE.search(text)
    if not supply or not temperature:
        raise vco.MeasureError(f"{deck} sets no .param vdd or no .temp")
    return float(supply[1]), float(temperature[1])


def read_run(folder):
    """Settled frequency in Hz of every (code, VT) of one run, failing on any missing or unreadable file."""
    expected = {(code, tune): folder / f"tuning_{code}_{tune:g}.dat" for code in CODES for tune in TUNING_POINTS}
    missing = [path.name for path in expected.values() if not path.is_file()]
    if missing:
        raise vco.MeasureError(f"{folder}: missing {', '.join(missing)}")
    unexpected = sorted(set(path.name for path in folder.glob("tuning_*.dat")) - {path.name for path in expected.values()})
    if unexpected:
        raise vco.MeasureError(f"{folder}: runs the bench does not make: {', '.join(unexpected)}")
    points = {}
    for key, path in expected.items():
        try:
            points[key] = settled_frequency(vco.load(path))
        except vco.MeasureError as error:
            raise vco.MeasureError(f"{path}: {error}") from error
    return points


def segment_gains(curve):
    """Gain in Hz/V of each segment between adjacent VT points of a [(VT, Hz)] curve."""
    curve = sorted(curve)
    return [(low, high, (f_high - f_low) / (high - low)) for (low, f_low), (high, f_high) in zip(curve[:-1], curve[1:])]


def pump_overlaps(points):
    """Overlap in Hz of each pair of adjacent bands within the charge pump's VT window."""
    bands = {}
    for code in CODES:
        values = [points[code, tune] for tune in TUNING_POINTS if PUMP_WINDOW[0] <= tune <= PUMP_WINDOW[1]]
        bands[code] = vco.worst(values)
    ordered = sorted(CODES, key=lambda code: bands[code])
    overlaps = [((lower, upper), bands[lower][1] - bands[upper][0]) for lower, upper in zip(ordered[:-1], ordered[1:])]
    smallest = smallest_overlap(list(bands.values()))
    if abs(min(value for _, value in overlaps) - smallest) > 1.0:
        raise vco.MeasureError("the overlaps of adjacent bands disagree with smallest_overlap")
    return overlaps


def report(folder):
    """Print one run's frequencies, gains and overlaps; return its summary row."""
    supply, temperature = conditions(folder)
    points = read_run(folder)
    label = f"{corner(folder)} vdd={supply:g}"
    print(f"run {label} temp={temperature:g}: {folder}", flush=True)
    every, pump = [], []
    for code in CODES:
        curve = [(tune, points[code, tune]) for tune in TUNING_POINTS]
        gains = segment_gains(curve)
        low, high = vco.worst([abs(gain) for _, _, gain in gains])
        pump_low, pump_high = vco.worst([abs(gain) for start, stop, gain in gains if in_window(start, stop)])
        every += [low, high]
        pump += [pump_low, pump_high]
        print(f"frequency {label} code={code}: " + ", ".join(f"{tune:g}={value / 1e9:.6f}" for tune, value in curve) + " GHz")
        print(f"gain {label} code={code}: " + ", ".join(f"{start:g}-{stop:g}={gain / 1e6:.1f}" for start, stop, gain in gains)
              + f" MHz/V, |gain| {low / 1e6:.1f} to {high / 1e6:.1f}, within the pump window {pump_low / 1e6:.1f} to {pump_high / 1e6:.1f}")
    overlaps = pump_overlaps(points)
    worst = min(value for _, value in overlaps)
    print(f"overlap_pump {label}: " + ", ".join(f"codes {lower}/{upper}={value / 1e6:.3f}" for (lower, upper), value in overlaps)
          + f", smallest={worst / 1e6:.3f} MHz")
    return label, temperature, vco.worst(every), vco.worst(pump), worst


def main(folders):
    try:
        rows = [report(folder) for argument in folders for folder in run_folders(argument)]
    except vco.MeasureError as error:
        print(f"tuning_gain: {error}", file=sys.stderr)
        return 1

    # summarise every run
    window = f"VT {PUMP_WINDOW[0]:g} to {PUMP_WINDOW[1]:g} V"
    print(f"summary: |gain| over every code and segment (MHz/V), the same within the pump window ({window}), "
          "and the smallest overlap of adjacent bands within that window (MHz)")
    for label, temperature, (low, high), (pump_low, pump_high), worst in rows:
        print(f"summary {label} temp={temperature:g}: |gain| {low / 1e6:.1f} to {high / 1e6:.1f}, "
              f"within the pump window {pump_low / 1e6:.1f} to {pump_high / 1e6:.1f}, overlap_pump {worst / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: tuning_gain.py RUN_FOLDER...")
    sys.exit(main(sys.argv[1:]))
