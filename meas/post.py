"""Figures from the benches' waveforms"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from meas import divider, spice, vco

# Windows and levels
START_LEVEL = 0.2
STARTUP_WINDOW = (50e-9, 70e-9)
SETTLED_WINDOW = (20e-9, 30e-9)
TUNING_POINTS = [0.1, 0.2, 0.3, 0.45, 0.6, 0.75, 0.9, 1.1]
START_POINTS = [0.1, 1.1]
SETTING_TOLERANCE = 5e-3
# PC counts as fallen below this fraction of VDD
PC_OFF = 0.1
TUNING_SENSE = -1
# VT that a charge pump on 1.08 V reaches
PUMP_WINDOW = (0.2, 0.9)
IREF = 250e-6
OFFSET = 1e6
# Band changes of the bench, from code to code, and its bits' tolerance as a share of VDD
BAND_CHANGES = {(3, 0), (1, 0)}
BIT_TOLERANCE = 0.02
# A bit's source has started to change once it moves by this much
BIT_MOVES = 1e-3
# Span at the end of a band change run over which the tank must oscillate and the plates rise
RECHARGE_SPAN = 5e-9

# Varactor bias resistors of the open-loop copy, by group; the drawn varactor's pieces go to the last
VARACTOR_RESISTORS = re.compile(r"onoise_n\.xopen\.xv\.[^.]+\.nr1$")
BIAS_GROUPS = {
    "VT source (Rtuneo)": ["onoise_rtuneo"],
    "common node feed (XRC)": ["onoise_n.xopen.xv.xrc.nr1"],
}
OTHER_GROUP = "coupled node feeds, divider and precharge resistors"
THERMAL_MATCH = 0.05


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise vco.MeasureError("SIGNOFF_VDD is not set to a number") from error


def settled_frequency(wave):
    """Frequency of a powered run's tank over the settled window, with the varactor's bias checked for drift."""
    time, (start, stop) = wave["time"], SETTLED_WINDOW
    settled_bias(wave, start, stop, wave["vtank"])
    return vco.frequency(time, wave["vtank"], start, stop)


def settled_bias(wave, start, stop, oscillation):
    """Fail when VT or the varactor's coupled nodes drift in the window."""
    for name, label in (("v(vt)", "VT"), ("qcm", "the coupled nodes")):
        if name not in wave:
            raise vco.MeasureError(f"the run did not save {name}")
        vco.steady(wave["time"], wave[name], start, stop, name=label, oscillation=oscillation)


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
    settled_bias(wave, start, stop, wave["vbuf"])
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
    prescaler(wave, start, stop)


def prescaler(wave, start, stop):
    """Division of the whole prescaler from the buffer's output, and its supply's power."""
    time = wave["time"]
    figures = divider.division(time, wave["vbuf"], wave["v(div4)"], supply(), start, stop)
    print(f"div_ratio_err_ppm = {figures['ratio_error_ppm']:.2f}")
    print(f"p_div_mw = {supply() * vco.average(time, wave['iddp'], start, stop) * 1e3:.4f}")


def startup_settings():
    runs = {}
    for path in sorted(folder().glob("startup_*_*.dat")):
        try:
            code, tune = path.stem.split("_")[1:]
            runs[int(code), float(tune)] = path
        except ValueError as error:
            raise vco.MeasureError(f"{path.name} is not a run of the bench") from error
    expected = {(code, tune) for code in range(4) for tune in START_POINTS}
    if set(runs) != expected:
        raise vco.MeasureError(f"start-up runs do not match the bench's settings: missing {sorted(expected - set(runs))}, "
                               f"unexpected {sorted(set(runs) - expected)}")

    # judge every run before failing on any, so the log shows them all
    peaks, starts, growths, errors = {}, {}, {}, []
    for code, tune in sorted(expected):
        label = f"code {code}, VT {tune} V"
        try:
            wave = vco.load(runs[code, tune])
            peaks[code, tune], starts[code, tune] = settled_start(wave, code, tune)
        except vco.MeasureError as error:
            print(f"{label}: {error}", file=sys.stderr)
            errors.append(label)
            continue
        started = starts[code, tune]
        when = "never holds 200 mV" if started is None else f"holds 200 mV from {started * 1e9:.3f} ns"
        print(f"{label}: smallest peak {peaks[code, tune] * 1e3:.2f} mV, {when}", file=sys.stderr)
        try:
            growths[code, tune] = growth(wave)
        except vco.MeasureError as error:
            print(f"{label}: no envelope time constant or seed: {error}", file=sys.stderr)
            continue
        tau, seed, fallen, offset = growths[code, tune]
        print(f"{label}: envelope time constant {tau * 1e9:.3f} ns, seed {seed * 1e3:.3f} mV when PC has fallen at "
              f"{fallen * 1e9:.2f} ns, coupled nodes {offset * 1e3:+.2f} mV from their bias", file=sys.stderr)
    if errors:
        raise vco.MeasureError(f"no trustworthy start-up at {'; '.join(errors)}")

    smallest, _ = vco.worst(list(peaks.values()))
    weakest = min(peaks, key=peaks.get)
    print(f"smallest peak at code {weakest[0]}, VT {weakest[1]} V", file=sys.stderr)
    print(f"vbuf_min_mv = {smallest * 1e3:.2f}")
    growth_figures(growths, expected)
    late = sorted(setting for setting, started in starts.items() if started is None)
    if late:
        raise vco.MeasureError("no start-up time, since the buffer never holds 200 mV at "
                               + "; ".join(f"code {code}, VT {tune} V" for code, tune in late))
    slowest = max(starts, key=starts.get)
    print(f"latest start at code {slowest[0]}, VT {slowest[1]} V", file=sys.stderr)
    print(f"t_start_max_ns = {starts[slowest] * 1e9:.3f}")


def growth(wave):
    """Envelope time constant of the tank, its seed when PC has fallen, that time, and the coupled nodes' error then."""
    for name in ("vtank", "pc", "qcm", "vq"):
        if name not in wave:
            raise vco.MeasureError(f"the run did not save {name}")
    time, level = wave["time"], PC_OFF * supply()
    tau = vco.envelope_tau(time, wave["vtank"])

    # PC falls once it has been high
    high = np.nonzero(wave["pc"] > (1 - PC_OFF) * supply())[0]
    if len(high) == 0:
        raise vco.MeasureError("PC never rises")
    fallen = vco.falls_below(time, wave["pc"], level, after=time[high[0]])
    seed = vco.seed(time, wave["vtank"], fallen)

    # PC's edge kicks the divider through the wiring, so its settled level is the bias
    bias = vco.average(time, wave["vq"], *STARTUP_WINDOW)
    return tau, seed, fallen, float(np.interp(fallen, time, wave["qcm"])) - bias


def growth_figures(growths, expected):
    """Print the slowest growth, the smallest seed, the latest PC and the largest precharge error over the settings."""
    missing = sorted(expected - set(growths))
    if missing:
        print("no growth figures, since " + "; ".join(f"code {code}, VT {tune} V" for code, tune in missing)
              + " gave none", file=sys.stderr)
        return
    slowest = max(growths, key=lambda setting: growths[setting][0])
    print(f"slowest growth at code {slowest[0]}, VT {slowest[1]} V", file=sys.stderr)
    print(f"tau_env_max_ns = {growths[slowest][0] * 1e9:.3f}")
    print(f"seed_min_mv = {min(values[1] for values in growths.values()) * 1e3:.4f}")
    print(f"pc_off_max_ns = {max(values[2] for values in growths.values()) * 1e9:.3f}")
    print(f"precharge_error_max_mv = {max(abs(values[3]) for values in growths.values()) * 1e3:.3f}")


def settled_start(wave, code, tune):
    """Smallest buffer peak from 50 ns and start-up time of one run, or None for a run that never holds the level."""
    time, (start, stop) = wave["time"], STARTUP_WINDOW
    check_setting(wave, code, tune, start, stop)
    if vco.flat(time, wave["vbuf"], start, stop):
        print(f"code {code}, VT {tune} V: no oscillation, the output stays within 2 mV", file=sys.stderr)
        return np.ptp(wave["vbuf"][vco.window(time, start, stop)]) / 2, None
    settled_bias(wave, start, stop, wave["vbuf"])
    smallest, _ = vco.worst(vco.cycle_peaks(time, wave["vbuf"], start, stop))
    try:
        return smallest, vco.startup_time(time, wave["vbuf"], START_LEVEL, stop)
    except vco.MeasureError:
        return smallest, None


def check_setting(wave, code, tune, start, stop):
    """Fail when a run's VT or bits are not those its name gives."""
    for name in ("v(vt)", "v(b0)", "v(b1)"):
        if name not in wave:
            raise vco.MeasureError(f"the run did not save {name}")
    time, level = wave["time"], supply() / 2
    held = vco.average(time, wave["v(vt)"], start, stop)
    if abs(held - tune) > SETTING_TOLERANCE:
        raise vco.MeasureError(f"VT sits at {held:.4f} V, not {tune} V")
    bits = [int(vco.average(time, wave[name], start, stop) > level) for name in ("v(b0)", "v(b1)")]
    if bits[0] + 2 * bits[1] != code:
        raise vco.MeasureError(f"the bits give code {bits[0] + 2 * bits[1]}")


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


def band_change():
    """Largest device voltage from a band change on, and the bits' fastest edge at the pins."""
    instances = spice.devices(folder() / "flat.lst")
    runs = {}
    for path in sorted(folder().glob("band_change_*.raw")):
        try:
            start, end = (int(code) for code in path.stem.split("_")[2:])
        except ValueError as error:
            raise vco.MeasureError(f"{path.name} is not a run of the bench") from error
        runs[start, end] = path
    if set(runs) != BAND_CHANGES:
        raise vco.MeasureError(f"band change runs do not match the bench's: found {sorted(runs)}")

    largest, edges = 0.0, []
    for (start, end), path in sorted(runs.items()):
        label = f"code {start} to {end}"
        vectors = spice.read_raw(path)
        time = vectors["time"]
        try:
            change, fastest = bit_change(vectors, start, end)
            tank = spice.node(vectors, "xdut.tp") - spice.node(vectors, "xdut.tn")
            vco.cycle_peaks(time, tank, time[-1] - RECHARGE_SPAN, time[-1])
            recharging(vectors, start, end)
        except vco.MeasureError as error:
            raise vco.MeasureError(f"{label}: {error}") from error
        value, where = spice.stress(vectors, instances, time >= change)
        print(f"{label} from {change * 1e9:.2f} ns: fastest edge at the pins {fastest * 1e9:.3f} ns, "
              f"largest device voltage {value:.3f} V at {where}", file=sys.stderr)
        largest = max(largest, value)
        edges.append(fastest)
    print(f"stress_v = {largest:.4f}")
    print(f"bit_edge_ns = {min(edges) * 1e9:.3f}")


def bit_change(vectors, start, end):
    """Start of the change at the bits' sources, and the fastest 10 to 90 % edge of a changing bit at its pin."""
    time, level = vectors["time"], supply()
    first, fastest = None, np.inf
    for bit in range(2):
        before, after = (start >> bit) & 1, (end >> bit) & 1
        source, pin = spice.node(vectors, f"bit{bit}"), spice.node(vectors, f"b{bit}")
        for value, held, when in ((before, source[0], "at the start"), (after, source[-1], "at the end")):
            if abs(held - value * level) > BIT_TOLERANCE * level:
                raise vco.MeasureError(f"bit {bit}'s source sits at {held:.3f} V {when}, not {value * level:.3f} V")
        if before == after:
            continue
        leaves = np.nonzero(np.abs(source - before * level) > BIT_MOVES)[0]
        moved = time[max(leaves[0] - 1, 0)]
        first = moved if first is None else min(first, moved)
        # a rising edge is timed as the falling edge of the pin's negative
        sign = 1 if before else -1
        leaves_at, arrives_at = (vco.falls_below(time, sign * pin, sign * share * level, moved)
                                 for share in ((0.9, 0.1) if before else (0.1, 0.9)))
        fastest = min(fastest, arrives_at - leaves_at)
    if first is None:
        raise vco.MeasureError("no bit changes")

    # the pins read the codes before the change and at the end
    for code, span in ((start, (first - RECHARGE_SPAN, first)), (end, (time[-1] - RECHARGE_SPAN, time[-1]))):
        read = sum(int(vco.average(time, spice.node(vectors, f"b{bit}"), *span) > level / 2) << bit for bit in range(2))
        if read != code:
            raise vco.MeasureError(f"the pins read code {read} from {span[0] * 1e9:.2f} ns, not {code}")
    return first, fastest


def recharging(vectors, start, end):
    """Fail when a released plate's lowest level still falls at the end of the run."""
    time = vectors["time"]
    released = [bit for bit in range(2) if (start >> bit) & 1 and not (end >> bit) & 1]
    for bit in released:
        for side in ("p", "n"):
            plate = spice.node(vectors, f"xdut.xc.xk.{side}{bit}")
            earlier = plate[vco.window(time, time[-1] - 2 * RECHARGE_SPAN, time[-1] - RECHARGE_SPAN)].min()
            later = plate[vco.window(time, time[-1] - RECHARGE_SPAN, time[-1])].min()
            if later <= earlier:
                raise vco.MeasureError(f"plate {side}{bit} still falls at the end of the run, so its pull-up's "
                                       "largest voltage may come later")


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
    bands, windows, steps = [], [], []
    for code in codes:
        curve = [points[code, tune] for tune in TUNING_POINTS]
        print(f"code {code}: " + " ".join(f"{value / 1e9:.4f}" for value in curve) + " GHz", file=sys.stderr)
        bands.append(vco.worst(curve))
        windows.append(vco.worst([points[code, tune] for tune in TUNING_POINTS if PUMP_WINDOW[0] <= tune <= PUMP_WINDOW[1]]))
        steps += [TUNING_SENSE * (later - earlier) for earlier, later in zip(curve[:-1], curve[1:])]
    print(f"f_low_ghz = {min(low for low, _ in bands) / 1e9:.6f}")
    print(f"f_high_ghz = {max(high for _, high in bands) / 1e9:.6f}")
    print(f"overlap_mhz = {smallest_overlap(bands) / 1e6:.3f}")
    print(f"overlap_pump_mhz = {smallest_overlap(windows) / 1e6:.3f}")
    print(f"fall_min_mhz = {vco.worst(steps)[0] / 1e6:.3f}")


def smallest_overlap(bands):
    """Smallest overlap of adjacent bands, each given as its (lowest, highest) frequency."""
    bands = sorted(bands)
    return vco.worst([lower[1] - upper[0] for lower, upper in zip(bands[:-1], bands[1:])])[0]


def pn():
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    kt = 1.380649e-23 * (temperature + 273.15)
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
    leeson = vco.leeson(factor, power, loaded_q, carrier, OFFSET, corner, temperature)

    # add the FM by the varactor's bias noise
    tuning_density = tuning_noise(kt)
    gain = tuning_gain()
    fm = vco.fm_noise(abs(gain), tuning_density, OFFSET)
    total = 10 * np.log10(10 ** (leeson / 10) + 10 ** (fm / 10))

    print(f"f0_ghz = {f0 / 1e9:.5f}")
    print(f"rp_ohm = {rp:.2f}")
    print(f"ql = {loaded_q:.3f}")
    print(f"noise_factor = {factor:.3f}")
    print(f"fc_khz = {corner / 1e3:.2f}")
    print(f"ps_uw = {power * 1e6:.2f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"sx_nv_rthz = {np.sqrt(tuning_density) * 1e9:.3f}")
    print(f"pn_leeson_dbc = {leeson:.2f}")
    print(f"pn_fm_dbc = {fm:.2f}")
    print(f"pn_1m_dbc = {total:.2f}")


def tuning_noise(kt):
    """Density of the varactor's tuning variable at the offset in V^2/Hz, its bias resistors checked.

    Rtuneo and XRC are in series on the VT path, so each must give 4kTR through the gain from VT.
    """
    table = spice.read_raw(folder() / "tuning_noise.raw")
    frequency = table["frequency"]
    if not frequency[0] <= OFFSET <= frequency[-1]:
        raise vco.MeasureError(f"the tuning noise sweep does not reach {OFFSET / 1e6:g} MHz")

    def at_offset(name):
        if name not in table:
            raise vco.MeasureError(f"tuning_noise.raw has no vector {name}")
        return float(np.interp(OFFSET, frequency, table[name]))

    total = at_offset("onoise_spectrum")
    gain = total / at_offset("inoise_spectrum")

    # compare the series resistors with 4kTR
    source = at_offset("onoise_rtuneo")
    expected = np.sqrt(4 * kt * at_offset("rtune_ohm")) * gain
    if abs(source / expected - 1) > THERMAL_MATCH:
        raise vco.MeasureError(f"Rtuneo gives {source * 1e9:.3f} nV/rtHz at the tuning variable, where 4kTR gives {expected * 1e9:.3f}")
    feed = at_offset("onoise_n.xopen.xv.xrc.nr1")
    expected = source * np.sqrt(at_offset("rc_ohm") / at_offset("rtune_ohm"))
    if abs(feed / expected - 1) > THERMAL_MATCH:
        raise vco.MeasureError(f"XRC gives {feed * 1e9:.3f} nV/rtHz at the tuning variable, where 4kTR gives {expected * 1e9:.3f}")

    # report each group's share
    print(f"tuning variable at {OFFSET / 1e6:g} MHz: {total * 1e9:.3f} nV/rtHz, {gain:.4f} V/V from VT", file=sys.stderr)
    remainder = total ** 2
    named = {name for names in BIAS_GROUPS.values() for name in names}
    others = sorted(name for name in table if VARACTOR_RESISTORS.match(name) and name not in named)
    for group, names in [*BIAS_GROUPS.items(), (OTHER_GROUP, others)]:
        part = sum(at_offset(name) ** 2 for name in names)
        if not part > 0:
            raise vco.MeasureError(f"the {group} makes no noise in the .noise run")
        remainder -= part
        print(f"  {group}: {np.sqrt(part) * 1e9:.3f} nV/rtHz, {100 * part / total ** 2:.1f} %", file=sys.stderr)
    print(f"  other sources: {100 * remainder / total ** 2:.1f} %", file=sys.stderr)
    return total ** 2


def tuning_gain():
    """Carrier slope against VT in Hz/V from the runs 25 mV either side of the nominal setting."""
    points = []
    for name in ("pn_tran_low.dat", "pn_tran.dat", "pn_tran_high.dat"):
        wave = vco.load(folder() / name)
        try:
            carrier = settled_frequency(wave)
        except vco.MeasureError as error:
            raise vco.MeasureError(f"{name}: {error}") from error
        points.append((vco.average(wave["time"], wave["v(vt)"], *SETTLED_WINDOW), carrier))
    (low_tune, low), (tune, middle), (high_tune, high) = points
    if not low_tune < tune < high_tune:
        raise vco.MeasureError(f"VT of the gain runs is out of order: {low_tune:.4f}, {tune:.4f}, {high_tune:.4f} V")
    lower = (middle - low) / (tune - low_tune)
    upper = (high - middle) / (high_tune - tune)
    print(f"tuning gain {lower / 1e6:.1f} MHz/V below and {upper / 1e6:.1f} MHz/V above VT {tune:.3f} V", file=sys.stderr)
    if lower * upper <= 0:
        raise vco.MeasureError("the tuning curve turns over at the nominal setting")
    return (high - low) / (high_tune - low_tune)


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


BENCHES = {"startup": startup, "startup_settings": startup_settings, "swing": swing, "band_change": band_change,
           "tuning": tuning, "pn": pn}


def main(argv, benches=None, module="meas.post"):
    benches = BENCHES if benches is None else benches
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m {module} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    print(f"measuring {argv[1]} in {folder()}", file=sys.stderr)
    try:
        benches[argv[1]]()
    except vco.MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
