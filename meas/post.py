"""Figures from the benches' waveforms"""

import os
import sys
from pathlib import Path

import numpy as np

from meas import spice, vco

# Windows and levels
START_LEVEL = 0.2
STARTUP_WINDOW = (50e-9, 70e-9)
SETTLED_WINDOW = (20e-9, 30e-9)
TUNING_POINTS = [0.1, 0.35, 0.6, 0.8, 0.9, 1.0, 1.1]
IREF = 250e-6


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise vco.MeasureError("SIGNOFF_VDD is not set to a number") from error


def settled_frequency(wave):
    """Frequency of a powered run's tank over the settled window, with VT checked for drift."""
    time, (start, stop) = wave["time"], SETTLED_WINDOW
    vco.steady(time, wave["v(vt)"], start, stop, oscillation=wave["vtank"])
    return vco.frequency(time, wave["vtank"], start, stop)


def startup():
    wave = vco.load(folder() / "startup.dat")
    time, start, stop = wave["time"], *STARTUP_WINDOW
    power = supply() * (vco.average(time, wave["isup"], start, stop) + IREF)
    if vco.flat(time, wave["vbuf"], start, stop):
        # A VCO that never starts is a result, not an unreadable waveform: no cycle is counted.
        print("no oscillation: the output stays within 2 mV, so no cycle is counted", file=sys.stderr)
        print("f_ghz = 0")
        print(f"vbuf_mv = {np.ptp(wave['vbuf'][vco.window(time, start, stop)]) / 2 * 1e3:.3f}")
        print(f"p_mw = {power * 1e3:.4f}")
        return
    vco.steady(time, wave["v(vt)"], start, stop, oscillation=wave["vbuf"])
    frequency = vco.frequency(time, wave["vbuf"], start, stop)
    smallest, _ = vco.worst(vco.cycle_peaks(time, wave["vbuf"], start, stop))
    tank, _ = vco.worst(vco.cycle_peaks(time, wave["vtank"], start, stop))
    print(f"f_ghz = {frequency / 1e9:.6f}")
    print(f"vbuf_mv = {smallest * 1e3:.2f}")
    try:
        started = vco.startup_time(time, wave["vbuf"], START_LEVEL, stop)
        print(f"t_start_ns = {started * 1e9:.3f}")
    except vco.MeasureError as error:
        print(f"no start-up time: {error}", file=sys.stderr)
    print(f"p_mw = {power * 1e3:.4f}")
    print(f"vtank_mv = {tank * 1e3:.2f}")


def swing():
    instances = spice.devices(folder() / "flat.lst")
    largest_swing, largest_stress = 0.0, 0.0
    runs = sorted(folder().glob("swing_*.raw"))
    found = {tuple(path.stem.split("_")[1:]) for path in runs}
    expected = {(str(code), tune) for code in range(4) for tune in ("1.1", "0.1")}
    if found != expected:
        raise vco.MeasureError(f"swing runs do not match the bench's: found {sorted(found)}")
    for path in runs:
        code, tune = path.stem.split("_")[1:]
        vectors = spice.read_raw(path)
        time, (start, stop) = vectors["time"], SETTLED_WINDOW
        tank = {side: spice.node(vectors, f"xdut.{side}") for side in ("tp", "tn")}
        vco.frequency(time, tank["tp"] - tank["tn"], start, stop)
        for side, wave in tank.items():
            centred = wave - vco.average(time, wave, start, stop)
            _, peak = vco.worst(vco.cycle_peaks(time, centred, start, stop))
            print(f"code {code}, VT {tune} V: {side} peak {1e3 * peak:.1f} mV", file=sys.stderr)
            largest_swing = max(largest_swing, peak)
        value, where = spice.stress(vectors, instances, vco.window(time, start, stop))
        print(f"code {code}, VT {tune} V: largest device voltage {value:.3f} V at {where}", file=sys.stderr)
        largest_stress = max(largest_stress, value)
    print(f"tank_se_mv = {largest_swing * 1e3:.2f}")
    print(f"stress_v = {largest_stress:.4f}")


def tuning():
    points = {}
    for path in sorted(folder().glob("tuning_*.dat")):
        code, tune = path.stem.split("_")[1:]
        try:
            points[int(code), float(tune)] = settled_frequency(vco.load(path))
        except vco.MeasureError as error:
            raise vco.MeasureError(f"code {code}, VT {tune} V: {error}") from error
    expected = {(code, tune) for code in range(4) for tune in TUNING_POINTS}
    if set(points) != expected:
        raise vco.MeasureError(f"tuning runs do not match the bench's points: missing {sorted(expected - set(points))}, "
                               f"unexpected {sorted(set(points) - expected)}")
    codes = sorted({code for code, _ in points})
    bands, rises = [], []
    for code in codes:
        curve = [points[code, tune] for tune in TUNING_POINTS]
        print(f"code {code}: " + " ".join(f"{value / 1e9:.4f}" for value in curve) + " GHz", file=sys.stderr)
        bands.append(vco.worst(curve))
        rises += [later - earlier for earlier, later in zip(curve[:-1], curve[1:])]
    bands.sort()
    overlaps = [lower[1] - upper[0] for lower, upper in zip(bands[:-1], bands[1:])]
    print(f"f_low_ghz = {bands[0][0] / 1e9:.6f}")
    print(f"f_high_ghz = {bands[-1][1] / 1e9:.6f}")
    print(f"overlap_mhz = {vco.worst(overlaps)[0] / 1e6:.3f}")
    print(f"rise_min_mhz = {vco.worst(rises)[0] / 1e6:.3f}")


def pn():
    kt = 1.380649e-23 * (float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15)
    tank = vco.load(folder() / "tank_ac.dat")
    frequency, real, imaginary = tank["frequency"], tank["zr"], tank["zi"]
    crossing = [index for index in range(len(frequency) - 1) if imaginary[index] > 0 >= imaginary[index + 1]]
    if len(crossing) != 1:
        raise vco.MeasureError(f"{len(crossing)} resonances of the open-loop tank between 2 and 3 GHz")
    index = crossing[0]
    share = imaginary[index] / (imaginary[index] - imaginary[index + 1])
    f0 = frequency[index] + share * (frequency[index + 1] - frequency[index])
    rp = real[index] + share * (real[index + 1] - real[index])
    phase = np.unwrap(np.arctan2(imaginary, real))
    slope = abs(phase[index + 1] - phase[index]) / (frequency[index + 1] - frequency[index])
    loaded_q = f0 / 2 * slope
    noise = vco.load(folder() / "tank_noise.dat")
    density = float(np.interp(f0, noise["frequency"], noise["onoise_spectrum"] ** 2))
    factor = density / (4 * kt * rp)
    tail = vco.load(folder() / "tail_noise.dat")
    corner = flicker_corner(tail["frequency"], tail["onoise_spectrum"] ** 2)
    wave = vco.load(folder() / "pn_tran.dat")
    time, (start, stop) = wave["time"], SETTLED_WINDOW
    carrier = settled_frequency(wave)
    amplitude = float(np.mean(vco.cycle_peaks(time, wave["vtank"], start, stop)))
    power = amplitude ** 2 / (2 * rp)
    value = vco.leeson(factor, power, loaded_q, carrier, 1e6, corner, float(os.environ.get("SIGNOFF_TEMP", "27")))
    print(f"f0_ghz = {f0 / 1e9:.5f}")
    print(f"rp_ohm = {rp:.2f}")
    print(f"ql = {loaded_q:.3f}")
    print(f"noise_factor = {factor:.3f}")
    print(f"fc_khz = {corner / 1e3:.2f}")
    print(f"ps_uw = {power * 1e6:.2f}")
    print(f"pn_1m_dbc = {value:.2f}")


def flicker_corner(frequency, density):
    """Frequency where the drain noise falls to twice its white floor between 1 and 20 MHz."""
    band = (frequency >= 1e6) & (frequency <= 20e6)
    if not np.any(band):
        raise vco.MeasureError("the tail noise sweep does not reach 1 to 20 MHz")
    floor = float(density[band].min())
    above = np.nonzero(density > 2 * floor)[0]
    above = above[frequency[above] < 1e6]
    if len(above) == 0:
        return float(frequency[0])
    index = above[-1]
    if index + 1 >= len(frequency):
        raise vco.MeasureError("the tail noise never falls to its white floor")
    low, high = np.log(density[index] / (2 * floor)), np.log(density[index + 1] / (2 * floor))
    share = low / (low - high)
    return float(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))


BENCHES = {"startup": startup, "swing": swing, "tuning": tuning, "pn": pn}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m meas.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    print(f"measuring {argv[1]} in {folder()}", file=sys.stderr)
    try:
        BENCHES[argv[1]]()
    except vco.MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
