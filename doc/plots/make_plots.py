#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""
# This script generates doc/plots/tuning.png and doc/plots/tc.png from the run folders that
# `signoff run signoff/snavel.toml` leaves in build/signoff/snavel/spec, and doc/plots/tc_corners.png
# from the curves that `make tc-corners` records in doc/tc_corners.txt, and doc/plots/tuning_gain.png
# from the gains that `make tuning-gain` records in doc/tuning_gain.txt, and doc/plots/prescaler_sense.png
# from the curves that `make prescaler-sense` records in doc/prescaler_sense.txt. It needs numpy and matplotlib.

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from meas import vco  # noqa: E402
from meas.post import PUMP_WINDOW, settled_frequency  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "snavel" / "spec"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
STYLES = {"tt": "-", "ss_hot": "--", "ss_cold": "-.", "ff_cold": ":"}
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
RUN_LINE = re.compile(r"run\d+: code (\d), VT ([\d.]+) V, ([\d.]+) C: ([\d.]+) GHz")
CURVE_LINE = re.compile(r"^curve (\w+) (\w+) vdd=[\d.]+: (.*)$", re.M)
TC_CORNERS = ROOT / "doc" / "tc_corners.txt"
GAIN_LINE = re.compile(r"^gain (\w+) vdd=([\d.]+) code=(\d): (.*) MHz/V", re.M)
SEGMENT = re.compile(r"([\d.]+)-([\d.]+)=(-?[\d.]+)")
TUNING_GAIN = ROOT / "doc" / "tuning_gain.txt"
SENSE_LINE = re.compile(r"^sense (\w+) ([\d.]+) GHz: (?:([\d.]+) mV|none)", re.M)
PRESCALER_SENSE = ROOT / "doc" / "prescaler_sense.txt"


def tuning_curves(corner):
    """{code: [(VT, GHz)]} from one corner's tuning run."""
    curves = {}
    for path in sorted((RUNS / "tuning" / corner).glob("tuning_*.dat")):
        code, tune = path.stem.split("_")[1:]
        frequency = settled_frequency(vco.load(path))
        curves.setdefault(int(code), []).append((float(tune), frequency / 1e9))
    return {code: sorted(points) for code, points in curves.items()}


def plot_tuning():
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner in CORNERS:
        for code, points in tuning_curves(corner).items():
            tunes, frequencies = zip(*points)
            axes.plot(tunes, frequencies, STYLES[corner], color=COLOURS[code], marker=".", lw=1,
                      label=f"code {code}" if corner == "tt" else None)
    for corner in CORNERS:
        axes.plot([], [], STYLES[corner], color="k", lw=1, label=corner)
    axes.axhspan(2.3, 2.7, color="grey", alpha=0.12)
    axes.set_xlabel("VT (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning, extracted core, tuning bench", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(PLOTS / "tuning.png", dpi=64)
    print(f"wrote {PLOTS / 'tuning.png'}")


def plot_tc():
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for bench, marker in (("tc", "o"), ("tc_single", "x")):
        for folder in sorted((RUNS / bench).glob("*")):
            text = (folder / "command.log").read_text()
            picked = re.search(r"code = (\d).*?vt_v = ([\d.]+)", text, re.S)
            if not picked:
                raise SystemExit(f"make_plots: {folder / 'command.log'} names no chosen setting")
            points = sorted((float(temperature), float(frequency)) for code, tune, temperature, frequency in RUN_LINE.findall(text)
                            if int(code) == int(picked[1]) and abs(float(tune) - float(picked[2])) < 1e-4)
            points = list(dict(points).items())
            temperatures, frequencies = zip(*points)
            reference = dict(points)[27.0]
            shift = [(frequency / reference - 1) * 1e6 for frequency in frequencies]
            corner = folder.name.split("_vdd")[0]
            axes.plot(temperatures, shift, STYLES.get(corner, "-"), marker=marker, lw=1, label=f"{bench} {corner}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency shift from 27 C (ppm)")
    axes.set_title("Frequency against temperature at 1.2 V, extracted core, tc benches", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "tc.png", dpi=64)
    print(f"wrote {PLOTS / 'tc.png'}")


def plot_tc_corners():
    curves = CURVE_LINE.findall(TC_CORNERS.read_text())
    if not curves:
        raise SystemExit(f"make_plots: {TC_CORNERS} holds no curve")
    figure, panes = plt.subplots(1, 2, figsize=(7.2, 3.6))
    titles = {"tc": "compensated tank (tc)", "tc_single": "single PMOS varactor (tc_single)"}
    for bench, corner, text in curves:
        figures = dict(item.split("=") for item in text.split(", "))
        points = sorted((int(name[1:-4]), float(value)) for name, value in figures.items() if re.fullmatch(r"f\d+_ghz", name))
        temperatures, frequencies = zip(*points)
        reference = dict(points)[27]
        shift = [(frequency / reference - 1) * 1e6 for frequency in frequencies]
        axes = panes[0 if bench == "tc" else 1]
        axes.plot(temperatures, shift, STYLES.get(corner, "-"), color=COLOURS[CORNERS.index(corner)], marker=".", lw=1,
                  label=f"{corner}: {float(figures['tc_ppm']):.1f} ppm/C")
        axes.set_title(titles[bench], fontsize=9)
    for axes in panes:
        axes.set_xlabel("temperature (C)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    panes[0].set_ylabel("frequency shift from 27 C (ppm)")
    figure.suptitle("TC curves at 1.2 V, extracted core, make tc-corners", fontsize=10)
    figure.tight_layout()
    figure.savefig(PLOTS / "tc_corners.png", dpi=64)
    print(f"wrote {PLOTS / 'tc_corners.png'}")


def plot_tuning_gain():
    runs = {}
    for corner, supply, code, text in GAIN_LINE.findall(TUNING_GAIN.read_text()):
        segments = [(float(low), float(high), float(gain)) for low, high, gain in SEGMENT.findall(text)]
        if not segments:
            raise SystemExit(f"make_plots: a gain line of {corner} at {supply} V in {TUNING_GAIN} holds no segment")
        runs.setdefault((corner, supply), {})[int(code)] = segments
    if not runs:
        raise SystemExit(f"make_plots: {TUNING_GAIN} holds no gain line")

    # one panel for each run, one line for each code at the segments' middles
    columns = 3
    rows = (len(runs) + columns - 1) // columns
    figure, panes = plt.subplots(rows, columns, figsize=(7.2, 2.4 * rows), sharex=True, sharey=True, squeeze=False)
    for axes, ((corner, supply), codes) in zip(panes.flat, runs.items()):
        for code, segments in sorted(codes.items()):
            middles = [(low + high) / 2 for low, high, _ in segments]
            axes.plot(middles, [abs(gain) for _, _, gain in segments], color=COLOURS[code], marker=".", lw=1, label=f"code {code}")
        axes.axvspan(*PUMP_WINDOW, color="grey", alpha=0.12)
        axes.set_title(f"{corner}, {supply} V", fontsize=8)
        axes.grid(alpha=0.3)
    for axes in panes.flat[len(runs):]:
        axes.set_visible(False)
    for axes in panes[-1]:
        axes.set_xlabel("VT (V)", fontsize=8)
    for axes in panes[:, 0]:
        axes.set_ylabel("|gain| (MHz/V)", fontsize=8)
    panes[0, 0].legend(fontsize=6)
    figure.suptitle("Tuning gain between adjacent VT points, extracted core, make tuning-gain", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "tuning_gain.png", dpi=64)
    print(f"wrote {PLOTS / 'tuning_gain.png'}")


def plot_prescaler_sense():
    curves = {}
    for corner, frequency, amplitude in SENSE_LINE.findall(PRESCALER_SENSE.read_text()):
        curves.setdefault(corner, []).append((float(frequency), float(amplitude) if amplitude else float("nan")))
    if not curves:
        raise SystemExit(f"make_plots: {PRESCALER_SENSE} holds no sensitivity line")

    # one line for each corner, the input range shaded
    figure, axes = plt.subplots(figsize=(5.6, 3.4))
    for corner, points in curves.items():
        frequencies, amplitudes = zip(*sorted(points))
        axes.semilogy(frequencies, amplitudes, STYLES.get(corner, "-"), marker=".", label=corner)
    axes.axvspan(2.05, 2.9, color="grey", alpha=0.12)
    axes.axhline(100, color="grey", lw=0.8)
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("smallest input that divides (mV, differential peak)", fontsize=8)
    axes.set_title("Prescaler sensitivity, schematic, make prescaler-sense", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "prescaler_sense.png", dpi=72)
    print(f"wrote {PLOTS / 'prescaler_sense.png'}")


if __name__ == "__main__":
    if "--prescaler-sense" in sys.argv[1:]:
        plot_prescaler_sense()
    elif "--tuning-gain" in sys.argv[1:]:
        plot_tuning_gain()
    elif "--tc-corners" in sys.argv[1:]:
        plot_tc_corners()
    else:
        plot_tuning()
        plot_tc()
        plot_tc_corners()
