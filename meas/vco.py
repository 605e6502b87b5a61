"""Oscillator waveform measurements"""

import math

import numpy as np

# Settling rules
HALVES_PPM = 20.0
VT_DRIFT_V = 0.5e-3
AMPLITUDE_STEP = 0.05
MIN_CYCLES = 8
MIN_PEAK_V = 1e-3
ENVELOPE_RANGE = (2e-3, 40e-3)
MIN_FIT_CYCLES = 3
SEED_SPAN = 0.5e-9


class MeasureError(Exception):
    """A waveform or a table that gives no trustworthy figure."""


def load(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names {names}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number ({error})") from error
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite values")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: table[:, index] for index, name in enumerate(names)}


def window(time, start, stop):
    """Index mask of [start, stop], failing when the waveform does not cover it."""
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"waveform spans {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    return (time >= start) & (time <= stop)


def rising_crossings(time, signal):
    """Times of upward zero crossings, linearly interpolated between samples."""
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_peaks(time, signal, start, stop):
    """Half the peak-to-peak value of every whole cycle in the window."""
    mask = window(time, start, stop)
    span_time, span = time[mask], signal[mask]
    edges = rising_crossings(span_time, span)
    if len(edges) < MIN_CYCLES + 1:
        raise MeasureError(f"no settled oscillation: {max(len(edges) - 1, 0)} cycles between {start:.4g} and {stop:.4g} s")
    peaks = []
    for first, last in zip(edges[:-1], edges[1:]):
        cycle = span[(span_time >= first) & (span_time <= last)]
        peaks.append((cycle.max() - cycle.min()) / 2)
    peaks = np.array(peaks)
    if peaks.min() < MIN_PEAK_V:
        raise MeasureError(f"no settled oscillation: a cycle peak of {peaks.min():.3g} V")
    return peaks


def flat(time, signal, start, stop):
    """True when the signal never leaves a band of 2 mV in the window, as a dead oscillator's does."""
    mask = window(time, start, stop)
    return bool(np.ptp(signal[mask]) < 2 * MIN_PEAK_V)


def worst(values):
    """Smallest and largest of a set of figures, whatever their order."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick a worst case from")
    return float(values.min()), float(values.max())


def frequency(time, signal, start, stop, halves_ppm=HALVES_PPM):
    """Settled frequency from whole cycles, checked for drift between the window's halves."""
    peaks = cycle_peaks(time, signal, start, stop)
    mask = window(time, start, stop)
    edges = rising_crossings(time[mask], signal[mask])
    middle = len(edges) // 2
    first = (edges[middle] - edges[0]) / middle
    second = (edges[-1] - edges[middle]) / (len(edges) - 1 - middle)
    drift = abs(first - second) / ((first + second) / 2) * 1e6
    if drift > halves_ppm:
        raise MeasureError(f"frequency not settled: the window's halves differ by {drift:.1f} ppm")
    half = len(peaks) // 2
    step = abs(peaks[:half].mean() - peaks[half:].mean()) / peaks.mean()
    if step > AMPLITUDE_STEP:
        raise MeasureError(f"no settled oscillation: the amplitude moves {100 * step:.1f} % across the window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def startup_time(time, signal, level, stop=None):
    """Start of the first cycle from which every cycle up to stop peaks at or above level."""
    stop = time[-1] if stop is None else stop
    edges = rising_crossings(time, signal)
    edges = edges[edges <= stop]
    if len(edges) < 2:
        raise MeasureError("no oscillation to time")
    peaks = np.array([np.ptp(signal[(time >= first) & (time <= last)]) / 2 for first, last in zip(edges[:-1], edges[1:])])
    low = np.nonzero(peaks < level)[0]
    if len(low) == 0:
        return float(edges[0])
    if low[-1] == len(peaks) - 1:
        raise MeasureError(f"the oscillation never holds {level:.4g} V")
    return float(edges[low[-1] + 1])


def envelope_tau(time, signal, low=ENVELOPE_RANGE[0], high=ENVELOPE_RANGE[1]):
    """Time constant of an oscillation's exponential growth from low to high volts.

    Each whole cycle gives one envelope point (half its peak-to-peak, at its middle). The fit takes
    the unbroken run of cycles between low and high just before the first cycle that reaches high,
    and regresses the logarithm of the envelope on time.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 3:
        raise MeasureError("an envelope needs a time and a signal of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("NaN or infinite values in the waveform")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not 0 < low < high:
        raise MeasureError("the envelope range needs 0 < low < high")

    # one point for every whole cycle
    edges = rising_crossings(time, signal)
    if len(edges) < 2:
        raise MeasureError("no oscillation to fit an envelope to")
    middles = (edges[:-1] + edges[1:]) / 2
    envelope = np.array([np.ptp(signal[(time >= first) & (time <= last)]) / 2 for first, last in zip(edges[:-1], edges[1:])])

    # cycles from the last one under low up to the first one at high
    reached = np.nonzero(envelope >= high)[0]
    if len(reached) == 0:
        raise MeasureError(f"the envelope never grows to {1e3 * high:g} mV (largest {1e3 * envelope.max():.3g} mV)")
    top = reached[0]
    under = np.nonzero(envelope[:top] < low)[0]
    bottom = under[-1] + 1 if len(under) else 0
    if top - bottom < MIN_FIT_CYCLES:
        raise MeasureError(f"only {top - bottom} cycles between {1e3 * low:g} and {1e3 * high:g} mV, too few to fit")

    slope = np.polyfit(middles[bottom:top], np.log(envelope[bottom:top]), 1)[0]
    if slope <= 0:
        raise MeasureError("the envelope does not grow between the fit's limits")
    return float(1 / slope)


def seed(time, signal, at, span=SEED_SPAN):
    """Half the peak-to-peak of a signal over span seconds from time at."""
    return float(np.ptp(signal[window(time, at, at + span)]) / 2)


def falls_below(time, signal, level, after=0.0):
    """First time after `after` at which the signal falls through level, linearly interpolated."""
    mask = time >= after
    span_time, span = time[mask], signal[mask] - level
    index = np.nonzero((span[:-1] >= 0) & (span[1:] < 0))[0]
    if len(index) == 0:
        raise MeasureError(f"the signal never falls below {level:.4g} V after {after:.4g} s")
    first = index[0]
    fraction = span[first] / (span[first] - span[first + 1])
    return float(span_time[first] + fraction * (span_time[first + 1] - span_time[first]))


def steady(time, signal, start, stop, limit=VT_DRIFT_V, name="VT", oscillation=None):
    """Fail when a control voltage drifts by more than limit in the window.

    The control is averaged over whole cycles of the oscillation where one is given, else over
    eight equal segments, so ripple at the oscillation's harmonics does not count as drift.
    """
    mask = window(time, start, stop)
    if oscillation is None:
        bounds = np.linspace(start, stop, 9)
    else:
        bounds = rising_crossings(time[mask], oscillation[mask])
        if len(bounds) < 3:
            raise MeasureError(f"too few cycles to average {name} over")
    means = np.array([average(time, signal, low, high) for low, high in zip(bounds[:-1], bounds[1:])])
    movement = np.ptp(means)
    if movement > limit:
        raise MeasureError(f"{name} moves {1e3 * movement:.3f} mV in the window (limit {1e3 * limit:.3f} mV)")
    return float(means.mean())


def average(time, signal, start, stop):
    """Time average over the window, trapezoidal."""
    mask = window(time, start, stop)
    return float(np.trapezoid(signal[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def box_tc(temperatures, frequencies, reference=27.0):
    """Box-method TC in ppm/C and the signed least-squares slope in ppm/C."""
    temperatures = np.asarray(temperatures, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if temperatures.size < 2 or temperatures.size != frequencies.size:
        raise MeasureError("a TC needs two or more temperatures, each with one frequency")
    if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise MeasureError("a TC needs finite, positive frequencies")
    if np.ptp(temperatures) <= 0:
        raise MeasureError("a TC needs two different temperatures")
    order = np.argsort(temperatures)
    temperatures, frequencies = temperatures[order], frequencies[order]
    nominal = float(np.interp(reference, temperatures, frequencies))
    box = np.ptp(frequencies) / (nominal * np.ptp(temperatures)) * 1e6
    slope = np.polyfit(temperatures, frequencies, 1)[0] / nominal * 1e6
    return float(box), float(slope)


def crossing(points, target):
    """VT where a tuning curve sampled at (VT, frequency) points reaches target, or None.

    The curve is interpolated linearly on the first segment that brackets the target.
    """
    points = sorted(points)
    if len(points) < 2 or not all(np.isfinite(value) and value > 0 for _, value in points):
        raise MeasureError("a tuning curve needs two or more finite, positive frequencies")
    for (low, f_low), (high, f_high) in zip(points[:-1], points[1:]):
        if (f_low - target) * (f_high - target) <= 0 and f_low != f_high:
            return low + (target - f_low) * (high - low) / (f_high - f_low)
    return None


def choose_setting(curves, target, centre):
    """Code and VT of the setting nearest centre among the codes whose curve reaches target.

    curves maps each code to its (VT, frequency) points. A code that never reaches target is
    never chosen, whatever its frequency at centre.
    """
    settings = {}
    for code, points in curves.items():
        tune = crossing(points, target)
        if tune is not None:
            settings[code] = tune
    if not settings:
        raise MeasureError(f"no code reaches {target / 1e9:g} GHz")
    code = min(sorted(settings), key=lambda key: abs(settings[key] - centre))
    return code, settings[code]


def leeson(noise_factor, power_w, loaded_q, f0, offset, flicker_corner, temperature=27.0):
    """Leeson's phase noise in dBc/Hz."""
    if min(noise_factor, power_w, loaded_q, f0, offset) <= 0 or flicker_corner < 0:
        raise MeasureError("Leeson's expression needs positive F, Ps, QL, f0 and offset")
    kt = 1.380649e-23 * (temperature + 273.15)
    value = (2 * noise_factor * kt / power_w) * (1 + (f0 / (2 * loaded_q * offset)) ** 2) * (1 + flicker_corner / offset)
    return 10 * math.log10(value)


def fm_noise(gain, density, offset):
    """Phase noise in dBc/Hz from a control voltage's noise, through a tuning gain in Hz/V.

    The density is one-sided in V^2/Hz. Narrowband FM gives L = K^2 S / (2 fm^2).
    """
    values = (gain, density, offset)
    if not all(math.isfinite(value) for value in values) or min(values) < 0:
        raise MeasureError("the FM term needs finite, non-negative gain, density and offset")
    if offset == 0 or gain == 0 or density == 0:
        raise MeasureError("the FM term needs a non-zero gain, density and offset")
    return 10 * math.log10(gain ** 2 * density / (2 * offset ** 2))
