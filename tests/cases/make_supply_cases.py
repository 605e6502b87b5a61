"""Run folders for the supply tests"""
# This script generates every file in tests/cases/supply/. Run it from the project root: python3 tests/cases/make_supply_cases.py

from pathlib import Path

import numpy as np

FOLDER = Path(__file__).parent / "supply"
SUPPLY = 1.2

# Pushing runs: a 1.2 GHz tone, 10 MHz/V at DC, 200 MHz/V after a step, -200 MHz/V against VT
TONE = 1.2e9
DC_GAIN = 10e6
FAST_GAIN = 200e6
TUNING_GAIN = -200e6
H_DC = 0.15
H_HIGH = 0.85
CORNER = 50e3

# Ramp runs: residues at each ramp's end, relaxing with one time constant
BIAS = 0.17
RESIDUES = {1: 0.7, 10: 0.25, 100: 0.025}
TAU = 3.5e-6
DIPS = [(0.8, 0.015, 0.03, 0.012), (0.6, 0.08, 0.28, 0.1), (0.5, 0.3, 1.0, 0.15), (0.4, 1.2, 1.2, 0.003)]


def write(path, header, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(FOLDER.parent)}")


def tone(time, frequency):
    """Phase-continuous triangle whose frequency is given at every sample.

    A triangle is straight through its zero crossings, so interpolated crossings carry no error.
    """
    phase = np.concatenate([[0.0], np.cumsum(2 * np.pi * frequency[1:] * np.diff(time))])
    return 0.3 * 2 / np.pi * np.arcsin(np.sin(phase + 0.41))


def powered(name, stop, supply, frequency, tune=0.6):
    """A powered run written as the pushing bench writes it: vtank v(vt) qcm v(vdd)."""
    time = np.arange(0, stop + 1e-15, 1 / TONE / 16)
    level = supply(time)
    write(FOLDER / "pushing" / name, ["time", "vtank", "v(vt)", "qcm", "v(vdd)"],
          [time, tone(time, frequency(level)), np.full_like(time, tune), np.full_like(time, H_DC * SUPPLY), level])


# DC runs 20 mV either side
for offset in (-0.02, 0.02):
    powered(f"dc_{offset:g}.dat", 30e-9, lambda time, offset=offset: np.full_like(time, SUPPLY + offset),
            lambda level: TONE + DC_GAIN * (level - SUPPLY))

# Steps at 30 ns; the tone follows the supply at the fast gain from the step on
for step in (0.02, -0.02):
    powered(f"step_{step:g}.dat", 50e-9, lambda time, step=step: SUPPLY + step * np.clip((time - 30e-9) / 100e-12, 0, 1),
            lambda level: TONE + FAST_GAIN * (level - SUPPLY))

# VT 25 mV either side
for tune in (0.575, 0.625):
    powered(f"vt_{tune:g}.dat", 30e-9, lambda time: np.full_like(time, SUPPLY),
            lambda level, tune=tune: TONE + TUNING_GAIN * (tune - 0.6) + 0 * level, tune)

# First-order transfer from the supply to the coupled node
frequency = np.logspace(1, 9, 161)
slope = 1j * frequency / CORNER
response = (H_DC + H_HIGH * slope) / (1 + slope)
write(FOLDER / "pushing" / "bias_ac.dat", ["frequency", "hr", "hi"], [frequency, response.real, response.imag])

# Ramps: the coupled nodes and pulses during each ramp, then the relaxation
ramp = FOLDER / "ramp"
ramp.mkdir(parents=True, exist_ok=True)
(ramp / "bias.txt").write_text(f"qp_bias_op = {BIAS}\nqn_bias_op = {BIAS}\n")
print("wrote supply/ramp/bias.txt")
for length, residue in RESIDUES.items():
    end = length * 1e-6
    time = np.concatenate([np.linspace(0, end, 200, endpoint=False), end + np.linspace(0, 80e-6, 801)])
    level = SUPPLY * np.minimum(time / end, 1)
    node = np.where(time < end, (BIAS + residue) * level / SUPPLY, BIAS + residue * np.exp(-(time - end) / TAU))
    pulse = np.where(time < end, level / SUPPLY, 0)
    write(ramp / f"ramp_{length}us.dat", ["time", "v(vdd)", "v(xv.qp)", "v(xv.qn)", "v(xv.dump)", "v(xv.pc)"],
          [time, level, node, node - 1e-4 * (time >= end), 0.05 * pulse, 0.1 * pulse])

# Dips for 100 ns at 70 us, 1 ns edges: bottom, DUMP and PC peaks, residue 100 ns after the dip
coarse = np.arange(0, 130e-6, 200e-9)
fine = np.arange(69.9e-6, 70.3e-6, 2e-9)
time = np.sort(np.concatenate([coarse[(coarse < fine[0] - 1e-9) | (coarse > fine[-1] + 1e-9)], fine]))
for bottom, dump, pc, residue in DIPS:
    corners = [0, 10e-6, 70e-6, 70.001e-6, 70.101e-6, 70.102e-6, 130e-6]
    level = np.interp(time, corners, [0, SUPPLY, SUPPLY, bottom, bottom, SUPPLY, SUPPLY])
    node = np.where(time < 70e-6, BIAS, BIAS - 0.3)
    node = np.where(time >= 70.102e-6, BIAS + residue * np.exp(-(time - 70.002e-6) / TAU), node)
    node = np.where(time < 10e-6, BIAS * level / SUPPLY, node)
    pulse = np.where((time >= 70e-6) & (time < 70.2e-6), 1.0, 0.0)
    write(ramp / f"dip_{bottom:g}.dat", ["time", "v(vdd)", "v(xv.qp)", "v(xv.qn)", "v(xv.dump)", "v(xv.pc)"],
          [time, level, node, node, dump * pulse, pc * pulse])
