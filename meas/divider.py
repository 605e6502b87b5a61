"""Division, duty cycle and edges of the prescaler's output"""

import numpy as np

from meas.vco import MeasureError, rising_crossings, window

RATIO = 4
MIN_OUTPUT_CYCLES = 6
EDGE_LOW, EDGE_HIGH = 0.1, 0.9


def crossings(time, signal, level, rising=True):
    """Interpolated times at which the signal passes a level upward, or downward."""
    shifted = signal - level if rising else level - signal
    return rising_crossings(time, shifted)


def check_wave(time, signal, name):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 3:
        raise MeasureError(f"{name}: {signal.size} samples against {time.size} times")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError(f"{name}: NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: time does not increase")
    return time, signal


def division(time, clock, output, supply, start, stop, ratio=RATIO):
    """Error of the division in ppm, duty cycle and 10-90 % edges of a rail-to-rail output.

    The clock is the differential input, judged at its zero crossings; the output at half the supply.
    A period of the output that holds other than `ratio` clock cycles counts as an error of the
    cycles missed or added, so a divider that slips once reads as 1/ratio (250000 ppm at 4).
    """
    time, clock = check_wave(time, clock, "clock")
    _, output = check_wave(time, output, "output")
    mask = window(time, start, stop)
    span_time, span_clock, span_output = time[mask], clock[mask], output[mask]

    rises = crossings(span_time, span_output, supply / 2)
    falls = crossings(span_time, span_output, supply / 2, rising=False)
    if len(rises) < MIN_OUTPUT_CYCLES + 1:
        raise MeasureError(f"output: {max(len(rises) - 1, 0)} cycles between {start:.4g} and {stop:.4g} s, "
                           f"fewer than {MIN_OUTPUT_CYCLES}")
    clock_edges = rising_crossings(span_time, span_clock)
    inside = clock_edges[(clock_edges >= rises[0]) & (clock_edges <= rises[-1])]
    if len(inside) < 2:
        raise MeasureError("clock: no cycles under the output's")

    # cycles of the clock in each period of the output
    counts = np.array([np.count_nonzero((clock_edges >= first) & (clock_edges < last))
                       for first, last in zip(rises[:-1], rises[1:])])
    slip = np.abs(counts - ratio).max() / ratio
    output_frequency = (len(rises) - 1) / (rises[-1] - rises[0])
    clock_frequency = (len(inside) - 1) / (inside[-1] - inside[0])
    error = max(abs(ratio * output_frequency - clock_frequency) / clock_frequency, slip) * 1e6

    # duty of each whole period
    duties = []
    for first, last in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < last)]
        if len(fall) != 1:
            raise MeasureError(f"output: {len(fall)} falling edges in the period from {first:.4g} s")
        duties.append((fall[0] - first) / (last - first))

    return {"ratio_error_ppm": float(error), "f_out_hz": float(output_frequency), "f_in_hz": float(clock_frequency),
            "duty_min": float(min(duties)), "duty_max": float(max(duties)),
            "rise_s": edge_time(span_time, span_output, supply, rising=True),
            "fall_s": edge_time(span_time, span_output, supply, rising=False)}


def edge_time(time, signal, supply, rising=True):
    """Slowest 10-90 % transition of the output in the window."""
    low, high = EDGE_LOW * supply, EDGE_HIGH * supply
    starts = crossings(time, signal, low if rising else high, rising)
    ends = crossings(time, signal, high if rising else low, rising)
    times = []
    for begin in starts:
        later = ends[ends > begin]
        if len(later):
            times.append(later[0] - begin)
    if not times:
        raise MeasureError(f"output: no whole {'rising' if rising else 'falling'} edge")
    return float(max(times))


def smallest_dividing(results):
    """Smallest input amplitude from which every larger one divides.

    results maps amplitude to True where the prescaler divided exactly. The largest amplitude
    must divide, so that a prescaler that never divides gives no figure.
    """
    if not results:
        raise MeasureError("no amplitudes were run")
    amplitudes = sorted(results)
    if not results[amplitudes[-1]]:
        raise MeasureError(f"no division even at {amplitudes[-1] * 1e3:.1f} mV")
    smallest = amplitudes[-1]
    for amplitude in reversed(amplitudes):
        if not results[amplitude]:
            break
        smallest = amplitude
    return smallest
