"""Run folders for the tuning gain and IREF TC tests"""
# This script generates tests/cases/tuning/ and tests/cases/iref_tc/. Run it from the project root:
# python3 tests/cases/make_integrator_cases.py

from pathlib import Path

import numpy as np

FOLDER = Path(__file__).parent
TUNING_POINTS = [0.1, 0.2, 0.3, 0.45, 0.6, 0.75, 0.9, 1.1]
# Each code's frequency at VT 0 in Hz, spaced unevenly so the smallest overlap is between codes 2 and 3,
# and its own curvature so a code mixed up with another shows
BASES = [2.75e9, 2.62e9, 2.495e9, 2.36e9]
LINEAR = 30e6
SQUARES = [200e6, 180e6, 160e6, 140e6]
SUPPLY = 1.08
TEMPERATURE = 105
TEMPERATURES = [0, 27, 53, 79, 105]
# Box TC of the flat-IREF curve and its change per ppm/K of IREF, both in ppm/C
FLAT_SLOPE = -6.0
SLOPE_GAIN = 8.5e-3
CENTRE = 2.5e9
# Buffer peak at 27 C in mV, and its fall in ppm/K with a flat IREF
OUTPUT = 337.7
OUTPUT_FALL = 2500.0


def tuning_frequency(code, tune):
    return BASES[code] - LINEAR * tune - SQUARES[code] * tune**2


def write_tuning():
    """32 powered runs from 19.8 to 30.2 ns, sampled six times a cycle so every crossing lands alike."""
    folder = FOLDER / "tuning"
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text(f"* Tuning case\n.temp {TEMPERATURE}\n.param vdd={SUPPLY}\n.end\n")
    for code in range(4):
        for tune in TUNING_POINTS:
            frequency = tuning_frequency(code, tune)
            step = 1 / (6 * frequency)
            time = 19.8e-9 + step * np.arange(int(10.4e-9 / step) + 1)
            wave = 0.3 * np.sin(2 * np.pi * frequency * (time - 19.8e-9) + 0.37)
            lines = ["time vtank v(vt) qcm"] + [f"{moment:.10e} {value:.4f} {tune:g} 0.15" for moment, value in zip(time, wave)]
            (folder / f"tuning_{code}_{tune:g}.dat").write_text("\n".join(lines) + "\n")
    print(f"wrote {folder} (32 runs)")


def write_iref_tc():
    """Command logs of three tc runs at one corner, each curve a straight line in temperature."""
    for coefficient in (0.0, 3300.0, -3100.0):
        folder = FOLDER / "iref_tc" / "spec" / "tc" / f"tt_iref_tc_{coefficient}_vdd_1.2"
        folder.mkdir(parents=True, exist_ok=True)
        slope = FLAT_SLOPE + SLOPE_GAIN * coefficient
        lines = [f"iref_tc_ppm = {coefficient:g}"]
        # a survey run at another setting, then the chosen setting at each temperature
        lines += ["run01: code 0, VT 0.6000 V, 27 C: 2.686563 GHz, output 390.9 mV"]
        for number, temperature in enumerate(TEMPERATURES, start=2):
            frequency = CENTRE * (1 + slope * 1e-6 * (temperature - 27)) / 1e9
            output = OUTPUT * (1 + (coefficient - OUTPUT_FALL) * 1e-6 * (temperature - 27))
            lines += [f"run{number:02d}: code 1, VT 0.7597 V, {temperature} C: {frequency:.6f} GHz, output {output:.1f} mV"]
        lines += ["code = 1", "vt_v = 0.7597"]
        lines += [f"f{temperature}_ghz = {CENTRE * (1 + slope * 1e-6 * (temperature - 27)) / 1e9:.6f}" for temperature in TEMPERATURES]
        lines += [f"slope_ppm = {slope:.3f}", f"tc_ppm = {abs(slope):.3f}"]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
        print(f"wrote {folder / 'command.log'}")


if __name__ == "__main__":
    write_tuning()
    write_iref_tc()
