"""Waveform cases for the measurement tests"""
# This script generates every .dat file in tests/cases/. Run it from the project root: python3 tests/cases/make_cases.py

from pathlib import Path

import numpy as np

FOLDER = Path(__file__).parent
FREQUENCY = 2.4837e9
AMPLITUDE = 0.2173


def write(name, header, columns, rows=None):
    table = np.column_stack(columns)
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in table[:rows]]
    (FOLDER / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}")


# Known-answer sine, sampled every 8 ps with an odd phase
time = np.arange(0, 20e-9, 8e-12)
sine = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time + 0.37)
vt = np.full_like(time, 0.6)
write("sine.dat", ["time", "vdiff", "vt"], [time, sine, vt])

# Same sine with VT drifting 2 mV across the run
write("vt_drift.dat", ["time", "vdiff", "vt"], [time, sine, 0.6 + 2e-3 * time / time[-1]])

# Oscillation whose frequency slides 200 ppm across the run
slide = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * (time + 100e-6 / 20e-9 * time**2 / 2) + 0.37)
write("chirp.dat", ["time", "vdiff", "vt"], [time, slide, vt])

# Flat line: a tank that never started
write("flat.dat", ["time", "vdiff", "vt"], [time, np.zeros_like(time), vt])

# Start-up: amplitude growing from 1 mV with a 3 ns time constant, capped at 0.3 V
envelope = np.minimum(1e-3 * np.exp(time / 3e-9), 0.3)
write("startup.dat", ["time", "vdiff", "vt"], [time, envelope * np.sin(2 * np.pi * FREQUENCY * time), vt])

# Envelope growth: 0.5 mV growing by e every 1.5 ns from 5 ns, capped at 0.3 V
grown = np.minimum(0.5e-3 * np.exp(np.maximum(time - 5e-9, 0) / 1.5e-9), 0.3)
write("growth.dat", ["time", "vdiff", "vt"], [time, grown * np.sin(2 * np.pi * FREQUENCY * time + 0.37), vt])

# A tone that holds 10 mV and never grows
write("stuck.dat", ["time", "vdiff", "vt"], [time, 10e-3 * np.sin(2 * np.pi * FREQUENCY * time + 0.37), vt])

# Garbled files
(FOLDER / "empty.dat").write_text("")
print("wrote empty.dat")
text = (FOLDER / "sine.dat").read_text().splitlines()
(FOLDER / "truncated.dat").write_text("\n".join(text[:200]) + "\n" + text[200][:20] + "\n")
print("wrote truncated.dat")
(FOLDER / "text.dat").write_text("\n".join(text[:100] + ["1.0e-9 oscillating 0.6"] + text[101:200]) + "\n")
print("wrote text.dat")
(FOLDER / "nan.dat").write_text("\n".join(text[:100] + ["5.0e-10 nan 0.6"] + text[101:200]) + "\n")
print("wrote nan.dat")

# Start-up runs at every setting, as the startup_settings bench writes them
# A slow tone keeps the files small. The post's windows are fixed, so each run spans the full 70 ns.
SETTINGS = FOLDER / "settings"
SETTINGS.mkdir(exist_ok=True)
SLOW = 0.6e9
time = np.arange(0, 70e-9, 1 / SLOW / 20)
HEADER = ["time", "vbuf", "v(vt)", "v(b0)", "v(b1)", "qcm", "vtank", "pc", "vq"]
# PC falls from 1.08 V to VSS between 12 and 13 ns, so it is below 10 % of VDD from 12.9 ns
PC = np.interp(time, [0, 12e-9, 13e-9, 70e-9], [1.08, 1.08, 0, 0])


def start(rise, final):
    """Tone growing from 1 mV by e every rise seconds, capped at final volts."""
    return np.minimum(1e-3 * np.exp(time / rise), final) * np.sin(2 * np.pi * SLOW * time)


def setting(name, code, tune, wave):
    bits = [np.full_like(time, 1.08 * bit) for bit in (code % 2, code // 2)]
    columns = [time, wave, np.full_like(time, tune), *bits, np.full_like(time, 0.13), 1.2 * wave, PC, np.full_like(time, 0.128)]
    write(f"settings/{name}", HEADER, columns)


# Eight healthy runs: 300 mV holding 200 mV near 26 ns, but 220 mV at code 1 and 44 ns at code 3, VT 1.1 V
# The tank is the buffer's wave times 1.2, so its envelope grows by e every 5 ns, or 8.3 ns at code 3, VT 1.1 V.
for code in range(4):
    for tune in (0.1, 1.1):
        rise, final = 5e-9, 0.3
        if (code, tune) == (1, 1.1):
            final = 0.22
        if (code, tune) == (3, 1.1):
            rise = 8.3e-9
        setting(f"startup_{code}_{tune}.dat", code, tune, start(rise, final))

# Replacements for code 2, VT 0.1 V: dead, never reaching 200 mV, and holding 200 mV only from about 57 ns
setting("dead.dat", 2, 0.1, 2e-4 * np.sin(2 * np.pi * SLOW * time))
setting("weak.dat", 2, 0.1, start(5e-9, 0.15))
setting("late.dat", 2, 0.1, start(10.8e-9, 0.25))
