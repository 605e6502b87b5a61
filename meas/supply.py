"""Supply pushing and slow supply ramps"""

import re
import sys

import numpy as np

from meas import post, vco
from meas.post import SETTLED_WINDOW, folder, settled_frequency, supply

# Pushing runs
STEP_TIME = 30e-9
STEP_WINDOW = (32e-9, 50e-9)
LATE_WINDOW = (40e-9, 50e-9)
SUPPLY_OFFSETS = (-0.02, 0.02)
STEPS = (0.02, -0.02)
TUNE_POINTS = (0.575, 0.625)
STEP_TOLERANCE = 0.1
SUPPLY_TOLERANCE = 1e-3

# Supply noise and ripple budget
OFFSETS = {100e3: "100k", 1e6: "1m", 10e6: "10m"}
PLATEAU = 10e6
NOISE_DBC = -120.0
SPUR_DBC = -60.0

# Ramp runs
RAMPS_US = (1, 10, 100)
TOLERANCES = (1e-3, 10e-3)
DIP_BOTTOMS = (0.8, 0.6, 0.5, 0.4)
DIP_LEVEL = 0.05
DIP_LEAD = 100e-9
FIRED = 0.5
BIAS = re.compile(r"^(q[pn])_bias_op = ([-+\d.eE]+)$", re.M)


def labelled(value):
    """Run-name spelling of a bench value, as ngspice's foreach writes it."""
    return f"{value:g}"


def load(name):
    wave = vco.load(folder() / name)
    wave["name"] = name
    return wave


# ---- pushing ----

def transfer():
    """Frequency and complex transfer from the supply to the coupled node."""
    table = load("bias_ac.dat")
    for name in ("frequency", "hr", "hi"):
        if name not in table:
            raise vco.MeasureError(f"bias_ac.dat has no column {name}")
    return table["frequency"], table["hr"] + 1j * table["hi"]


def bias_corner(frequency, response):
    """DC transfer and the corner where |H(f) - H(0)| reaches half of 1 - H(0)."""
    dc = response[0].real
    if abs(response[0].imag) > 1e-3 * abs(dc) or abs(response[1] - response[0]) > 1e-3 * abs(dc):
        raise vco.MeasureError(f"the sweep starts above the bias corner: H = {response[0]:.4f} at {frequency[0]:g} Hz")
    moving = np.abs(response - dc)
    half = (1 - dc) / 2
    above = np.nonzero(moving >= half)[0]
    if len(above) == 0:
        raise vco.MeasureError(f"|H(f) - H(0)| never reaches {half:.4f} up to {frequency[-1]:g} Hz")
    index = above[0]
    if index == 0:
        raise vco.MeasureError("the coupled node follows the supply at the sweep's first point")
    share = (half - moving[index - 1]) / (moving[index] - moving[index - 1])
    return dc, float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share)


def moving_part(frequency, response, offset):
    """|H(f) - H(0)| at one offset, interpolated on a log frequency scale."""
    if not frequency[0] <= offset <= frequency[-1]:
        raise vco.MeasureError(f"the AC sweep does not reach {offset:g} Hz")
    return float(np.interp(np.log(offset), np.log(frequency), np.abs(response - response[0].real)))


def frequency_after(wave, start, stop):
    """Mean frequency over whole cycles of the tank between start and stop, and the drift between its halves."""
    time = wave["time"]
    vco.cycle_peaks(time, wave["vtank"], start, stop)
    mask = vco.window(time, start, stop)
    edges = vco.rising_crossings(time[mask], wave["vtank"][mask])
    middle = len(edges) // 2
    first = middle / (edges[middle] - edges[0])
    second = (len(edges) - 1 - middle) / (edges[-1] - edges[middle])
    return (len(edges) - 1) / (edges[-1] - edges[0]), second - first


def measured(wave, label, function, *arguments):
    try:
        return function(wave, *arguments)
    except vco.MeasureError as error:
        raise vco.MeasureError(f"{wave['name']} ({label}): {error}") from error


def pushing():
    nominal = supply()

    # read the DC pushing from powered starts
    points = {}
    for offset in SUPPLY_OFFSETS:
        wave = load(f"dc_{labelled(offset)}.dat")
        level = vco.average(wave["time"], wave["v(vdd)"], *SETTLED_WINDOW)
        if abs(level - nominal - offset) > SUPPLY_TOLERANCE:
            raise vco.MeasureError(f"{wave['name']}: the supply sits at {level:.4f} V, not {nominal + offset:.4f} V")
        points[offset] = (level, measured(wave, "powered start", settled_frequency))
    steps = {step: load(f"step_{labelled(step)}.dat") for step in STEPS}
    before = [measured(wave, "before the step", settled_frequency) for wave in steps.values()]
    centre = float(np.mean(before))
    if abs(before[0] - before[1]) > 1e-6 * centre:
        raise vco.MeasureError(f"the step runs disagree before their steps: {before[0] / 1e9:.6f} and {before[1] / 1e9:.6f} GHz")
    for offset, (level, frequency) in sorted(points.items()):
        print(f"VDD {level:.4f} V: {frequency / 1e9:.6f} GHz", file=sys.stderr)
    print(f"VDD {nominal:.4f} V: {centre / 1e9:.6f} GHz", file=sys.stderr)
    (low, f_low), (high, f_high) = (points[offset] for offset in SUPPLY_OFFSETS)
    dc_gain = (f_high - f_low) / (high - low)

    # read the fast pushing from steps of the settled oscillation
    fast = []
    for step, wave in steps.items():
        time, level = wave["time"], wave["v(vdd)"]
        moved = vco.average(time, level, *STEP_WINDOW) - vco.average(time, level, *SETTLED_WINDOW)
        if abs(moved / step - 1) > STEP_TOLERANCE:
            raise vco.MeasureError(f"{wave['name']}: the supply moves {moved * 1e3:.2f} mV, not {step * 1e3:g} mV")
        frequency, drift = measured(wave, "after the step", frequency_after, *STEP_WINDOW)
        before = settled_frequency(wave)
        gain = (frequency - before) / moved
        fast.append(gain)
        late, _ = measured(wave, "late after the step", frequency_after, *LATE_WINDOW)
        kick = vco.average(time, wave["v(vt)"], STEP_TIME, STEP_WINDOW[0]) - vco.average(time, wave["v(vt)"], *SETTLED_WINDOW)
        print(f"step {step * 1e3:+g} mV: {before / 1e9:.6f} to {frequency / 1e9:.6f} GHz, {gain / 1e6:+.1f} MHz/V "
              f"(halves of the window {drift / 1e3:+.1f} kHz apart), {(late - before) / moved / 1e6:+.1f} MHz/V "
              f"from 10 to 20 ns after the step, VT {kick * 1e3:+.2f} mV in the first 2 ns", file=sys.stderr)
    fast_gain = float(np.mean(fast))

    # read the tuning gain at the same setting
    tunes = []
    for tune in TUNE_POINTS:
        wave = load(f"vt_{labelled(tune)}.dat")
        tunes.append((vco.average(wave["time"], wave["v(vt)"], *SETTLED_WINDOW), measured(wave, f"VT {tune} V", settled_frequency)))
    (tune_low, f_tune_low), (tune_high, f_tune_high) = tunes
    kvco = (f_tune_high - f_tune_low) / (tune_high - tune_low)

    # find the bias corner of the coupled nodes
    frequency, response = transfer()
    dc, corner = bias_corner(frequency, response)
    plateau = moving_part(frequency, response, PLATEAU)
    print(f"coupled node: H(0) = {dc:.4f}, |H - H(0)| = {plateau:.4f} at {PLATEAU / 1e6:g} MHz "
          f"and {moving_part(frequency, response, frequency[-1]):.4f} at {frequency[-1] / 1e6:g} MHz", file=sys.stderr)

    print(f"f_ghz = {centre / 1e9:.6f}")
    print(f"pushing_dc_mhz_per_v = {dc_gain / 1e6:.2f}")
    print(f"pushing_fast_mhz_per_v = {fast_gain / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"h_dc = {dc:.4f}")
    print(f"pushing_corner_khz = {corner / 1e3:.2f}")
    budget(frequency, response, plateau, dc_gain, fast_gain)


def blend(dc_gain, fast_gain, moving, plateau):
    """Pushing where the coupled node's moving part |H(f) - H(0)| is the given value."""
    # K(f) = K_dc + (K_fast - K_dc) |H(f) - H(0)| / |H(10 MHz) - H(0)|, as the step reads the coupling's division, not 1 - H(0)
    return dc_gain + (fast_gain - dc_gain) * moving / plateau


def supply_noise(offset, gain, level=NOISE_DBC):
    """Supply noise density in V/rtHz whose FM alone gives level at the offset."""
    # L = 10 log(Kv^2 Sv / (2 fm^2)), so Sv = 2 fm^2 10^(L/10) / Kv^2
    return offset * np.sqrt(2 * 10 ** (level / 10)) / abs(gain)


def ripple(offset, gain, level=SPUR_DBC):
    """Peak sinusoidal supply ripple in V that gives a spur at level, narrow-band FM."""
    # spur = beta / 2 with beta = Kv V / fm, so V = 2 fm 10^(spur/20) / Kv
    return 2 * offset * 10 ** (level / 20) / abs(gain)


def budget(frequency, response, plateau, dc_gain, fast_gain):
    """Pushing, supply noise and ripple at each offset."""
    for offset, label in OFFSETS.items():
        gain = blend(dc_gain, fast_gain, moving_part(frequency, response, offset), plateau)
        print(f"pushing_{label}_mhz_per_v = {gain / 1e6:.2f}")
        print(f"supply_noise_{label}_nv_rthz = {supply_noise(offset, gain) * 1e9:.2f}")
        print(f"ripple_60dbc_{label}_uv = {ripple(offset, gain) * 1e6:.2f}")


# ---- ramps ----

def final_bias():
    """Coupled nodes' bias from the .op at the full supply."""
    path = folder() / "bias.txt"
    try:
        found = dict(BIAS.findall(path.read_text()))
    except OSError as error:
        raise vco.MeasureError(f"{path}: {error.strerror}") from error
    if set(found) != {"qp", "qn"}:
        raise vco.MeasureError(f"{path} gives no qp and qn bias")
    return {f"v(xv.{name})": float(value) for name, value in found.items()}


def settling(time, signal, level, start, tolerance):
    """Time after start until the signal stays within tolerance of level to the end of the run."""
    after = time >= start
    outside = np.nonzero(after & (np.abs(signal - level) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise vco.MeasureError(f"still {1e3 * abs(signal[-1] - level):.2f} mV from the bias at the end of the run")
    # interpolate the last exit from the band
    error = np.abs(signal[last:last + 2] - level) - tolerance
    share = error[0] / (error[0] - error[1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def ramp_end(wave, nominal, length):
    """Time at which the supply reaches its full value, checked against the ramp's length."""
    time = wave["time"]
    reached = np.nonzero(wave["v(vdd)"] >= nominal * (1 - 1e-6))[0]
    if len(reached) == 0:
        raise vco.MeasureError(f"{wave['name']}: the supply never reaches {nominal:g} V")
    end = float(time[reached[0]])
    if abs(end / length - 1) > 0.01:
        raise vco.MeasureError(f"{wave['name']}: the supply reaches {nominal:g} V at {end * 1e6:.3f} us, not {length * 1e6:g} us")
    return end


def ramp():
    nominal = supply()
    bias = final_bias()
    print(f"final bias from the .op at {nominal:g} V: QP {bias['v(xv.qp)']:.5f} V, QN {bias['v(xv.qn)']:.5f} V", file=sys.stderr)
    print(f"q_bias_v = {np.mean(list(bias.values())):.5f}")
    for length in RAMPS_US:
        wave = load(f"ramp_{length}us.dat")
        time = wave["time"]
        end = ramp_end(wave, nominal, length * 1e-6)
        during = time <= end
        peaks = {name: float(wave[f"v(xv.{name})"][during].max()) for name in ("dump", "pc")}
        levels, settles = {}, {tolerance: [] for tolerance in TOLERANCES}
        for node, level in bias.items():
            levels[node] = float(np.interp(end, time, wave[node]))
            for tolerance in TOLERANCES:
                try:
                    settles[tolerance].append(settling(time, wave[node], level, end, tolerance))
                except vco.MeasureError as error:
                    raise vco.MeasureError(f"{wave['name']}, {node}: {error}") from error
            print(f"{length} us ramp: {node} at {levels[node]:.4f} V at the ramp's end against {level:.4f} V, "
                  f"within 1 mV {settles[TOLERANCES[0]][-1] * 1e6:.2f} us later", file=sys.stderr)
        residue = max((levels[node] - bias[node] for node in bias), key=abs)
        print(f"dump_peak_{length}us_mv = {peaks['dump'] * 1e3:.2f}")
        print(f"pc_peak_{length}us_mv = {peaks['pc'] * 1e3:.2f}")
        print(f"q_end_{length}us_v = {max(levels.values()):.4f}")
        print(f"residue_{length}us_mv = {residue * 1e3:.2f}")
        for tolerance in TOLERANCES:
            print(f"settle_{tolerance * 1e3:g}mv_{length}us_us = {max(settles[tolerance]) * 1e6:.2f}")
    for bottom in DIP_BOTTOMS:
        dip(nominal, bias, bottom)


def dip(nominal, bias, bottom):
    """Precharge pulses and coupled nodes after a 100 ns dip of the settled supply."""
    name = f"dip_{labelled(bottom)}.dat"
    wave = load(name)
    time, level = wave["time"], wave["v(vdd)"]
    low = np.nonzero(level < nominal - DIP_LEVEL)[0]
    low = low[time[low] > 20e-6]
    if len(low) == 0:
        raise vco.MeasureError(f"{name}: the supply never dips")
    start, stop = float(time[low[0]]), float(time[low[-1]])
    reached = float(level[low].min())
    if abs(reached - bottom) > 1e-3:
        raise vco.MeasureError(f"{name}: the supply dips to {reached:.4f} V, not {bottom} V")
    for node, value in bias.items():
        if abs(np.interp(start - DIP_LEAD, time, wave[node]) - value) > TOLERANCES[0]:
            raise vco.MeasureError(f"{name}: {node} is not within 1 mV of its bias when the dip starts")
    after = time >= start
    peaks = {pulse: float(wave[f"v(xv.{pulse})"][after].max()) for pulse in ("dump", "pc")}
    shifts, residues, settles = [], [], []
    for node, value in bias.items():
        shifts.append(float(max(wave[node][after] - value, key=abs)))
        residues.append(float(np.interp(stop + DIP_LEAD, time, wave[node]) - value))
        try:
            settles.append(settling(time, wave[node], value, stop, TOLERANCES[0]))
        except vco.MeasureError as error:
            raise vco.MeasureError(f"{name}, {node}: {error}") from error
    state = {pulse: "fires" if peak > FIRED * nominal else "stays low" for pulse, peak in peaks.items()}
    print(f"dip to {reached:.3f} V for {(stop - start) * 1e9:.0f} ns: DUMP {state['dump']}, PC {state['pc']}", file=sys.stderr)
    label = f"{bottom * 1e3:.0f}mv"
    print(f"dip_{label}_dump_peak_mv = {peaks['dump'] * 1e3:.2f}")
    print(f"dip_{label}_pc_peak_mv = {peaks['pc'] * 1e3:.2f}")
    print(f"dip_{label}_q_shift_mv = {max(shifts, key=abs) * 1e3:.2f}")
    print(f"dip_{label}_residue_mv = {max(residues, key=abs) * 1e3:.2f}")
    print(f"dip_{label}_settle_1mv_us = {max(settles) * 1e6:.2f}")


BENCHES = {"pushing": pushing, "ramp": ramp}


def main(argv):
    return post.main(argv, BENCHES, "meas.supply")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
