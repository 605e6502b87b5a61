"""Tests of the oscillator measurements"""

from pathlib import Path

import numpy as np
import pytest

from meas import vco

CASES = Path(__file__).parent / "cases"
FREQUENCY = 2.4837e9
AMPLITUDE = 0.2173


def case(name):
    return vco.load(CASES / name)


# Known answers

def test_sine_frequency_within_one_ppm():
    wave = case("sine.dat")
    measured = vco.frequency(wave["time"], wave["vdiff"], 2e-9, 19e-9)
    assert abs(measured / FREQUENCY - 1) < 1e-6


def test_sine_frequency_catches_half_and_double():
    wave = case("sine.dat")
    measured = vco.frequency(wave["time"], wave["vdiff"], 2e-9, 19e-9)
    assert abs(measured / (2 * FREQUENCY) - 1) > 0.4
    assert abs(measured / (FREQUENCY / 2) - 1) > 0.4


def test_sine_peaks_within_half_percent():
    wave = case("sine.dat")
    smallest, largest = vco.worst(vco.cycle_peaks(wave["time"], wave["vdiff"], 2e-9, 19e-9))
    assert abs(smallest / AMPLITUDE - 1) < 5e-3
    assert abs(largest / AMPLITUDE - 1) < 5e-3


def test_peak_is_not_peak_to_peak():
    wave = case("sine.dat")
    smallest, _ = vco.worst(vco.cycle_peaks(wave["time"], wave["vdiff"], 2e-9, 19e-9))
    assert abs(smallest / (2 * AMPLITUDE) - 1) > 0.4


def test_swapped_edge_gives_same_frequency_sign_flip():
    wave = case("sine.dat")
    upright = vco.frequency(wave["time"], wave["vdiff"], 2e-9, 19e-9)
    inverted = vco.frequency(wave["time"], -wave["vdiff"], 2e-9, 19e-9)
    assert abs(inverted / upright - 1) < 1e-6


def test_crossings_are_rising_only():
    time = np.linspace(0, 1, 1001)
    edges = vco.rising_crossings(time, np.sin(2 * np.pi * 4 * time + 0.1))
    assert len(edges) == 4
    assert np.allclose(np.diff(edges), 0.25, atol=1e-6)


def test_startup_time_of_growing_tone():
    wave = case("startup.dat")
    started = vco.startup_time(wave["time"], wave["vdiff"], 0.2)
    # The envelope 1 mV exp(t / 3 ns) reaches 0.2 V at 3 ns ln(200) = 15.9 ns
    assert 15.4e-9 < started < 16.4e-9


def test_supply_average():
    time = np.linspace(0, 10e-9, 1001)
    current = 4e-3 + 1e-3 * np.sin(2 * np.pi * 2.5e9 * time)
    assert abs(vco.average(time, current, 0, 10e-9) - 4e-3) < 1e-6


# Temperature coefficient

def test_box_tc_known_answer():
    temperatures = [0, 27, 53, 79, 105]
    frequencies = [2.5e9 * (1 - 20e-6 * (t - 27)) for t in temperatures]
    box, slope = vco.box_tc(temperatures, frequencies)
    assert abs(box - 20) < 1e-6
    assert abs(slope + 20) < 1e-6


def test_swapped_tc_sign():
    temperatures = [0, 27, 53, 79, 105]
    falling = [2.5e9 * (1 - 30e-6 * (t - 27)) for t in temperatures]
    rising = [2.5e9 * (1 + 30e-6 * (t - 27)) for t in temperatures]
    box_falling, slope_falling = vco.box_tc(temperatures, falling)
    box_rising, slope_rising = vco.box_tc(temperatures, rising)
    assert abs(box_falling - box_rising) < 1e-6
    assert slope_falling < 0 < slope_rising
    assert abs(slope_falling + slope_rising) < 1e-6


def test_box_tc_bowed_curve_counts_the_box():
    temperatures = [0, 27, 53, 79, 105]
    frequencies = [2.5e9 * (1 + 1e-6 * (t - 52.5) ** 2) for t in temperatures]
    box, slope = vco.box_tc(temperatures, frequencies)
    assert box > abs(slope)


def test_box_tc_any_order():
    temperatures = [105, 0, 53, 27, 79]
    frequencies = [2.5e9 * (1 + 10e-6 * (t - 27)) for t in temperatures]
    box, slope = vco.box_tc(temperatures, frequencies)
    assert abs(box - 10) < 1e-6 and abs(slope - 10) < 1e-6


# Worst cases in both orders

def test_worst_in_both_orders():
    assert vco.worst([0.21, 0.19]) == vco.worst([0.19, 0.21]) == (0.19, 0.21)


def test_worst_peak_in_both_orders():
    time = np.arange(0, 20e-9, 2e-12)
    tone = np.sin(2 * np.pi * 2.5e9 * time)
    louder_late = np.where(time < 10e-9, 0.19, 0.21) * tone
    louder_early = np.where(time < 10e-9, 0.21, 0.19) * tone
    first = vco.worst(vco.cycle_peaks(time, louder_late, 1e-9, 19e-9))
    second = vco.worst(vco.cycle_peaks(time, louder_early, 1e-9, 19e-9))
    assert first == pytest.approx(second, abs=1e-9)
    assert first[0] == pytest.approx(0.19, rel=1e-3) and first[1] == pytest.approx(0.21, rel=1e-3)


# Inputs that must fail

@pytest.mark.parametrize("name", ["empty.dat", "truncated.dat", "text.dat", "nan.dat"])
def test_garbled_file_fails(name):
    with pytest.raises(vco.MeasureError):
        vco.load(CASES / name)


def test_missing_file_fails():
    with pytest.raises(vco.MeasureError):
        vco.load(CASES / "absent.dat")


def test_flat_line_fails():
    wave = case("flat.dat")
    with pytest.raises(vco.MeasureError):
        vco.frequency(wave["time"], wave["vdiff"], 2e-9, 19e-9)


def test_drifting_vt_fails():
    wave = case("vt_drift.dat")
    with pytest.raises(vco.MeasureError):
        vco.steady(wave["time"], wave["vt"], 2e-9, 19e-9)


def test_steady_vt_passes():
    wave = case("sine.dat")
    assert vco.steady(wave["time"], wave["vt"], 2e-9, 19e-9) == pytest.approx(0.6)


def test_vt_ripple_is_not_drift():
    time = np.arange(0, 20e-9, 2e-12)
    ripple = 0.6 + 3e-3 * np.sin(2 * np.pi * 5e9 * time)
    assert vco.steady(time, ripple, 2e-9, 19e-9) == pytest.approx(0.6, abs=1e-4)


def test_sliding_frequency_fails():
    wave = case("chirp.dat")
    with pytest.raises(vco.MeasureError):
        vco.frequency(wave["time"], wave["vdiff"], 2e-9, 19e-9)


def test_window_outside_waveform_fails():
    wave = case("sine.dat")
    with pytest.raises(vco.MeasureError):
        vco.frequency(wave["time"], wave["vdiff"], 2e-9, 40e-9)


def test_growing_tone_is_not_settled():
    wave = case("startup.dat")
    with pytest.raises(vco.MeasureError):
        vco.frequency(wave["time"], wave["vdiff"], 2e-9, 19e-9)


def test_tc_needs_two_temperatures():
    with pytest.raises(vco.MeasureError):
        vco.box_tc([27], [2.5e9])
    with pytest.raises(vco.MeasureError):
        vco.box_tc([27, 27], [2.5e9, 2.5e9])


def test_leeson_known_answer():
    # F = 3, Ps = 1 mW, QL = 8, f0 = 2.5 GHz, no flicker, 27 C
    value = vco.leeson(3, 1e-3, 8, 2.5e9, 1e6, 0)
    expected = 10 * np.log10(2 * 3 * 1.380649e-23 * 300.15 / 1e-3 * (1 + (2.5e9 / (16 * 1e6)) ** 2))
    assert value == pytest.approx(expected, abs=1e-9)
    # -166.04 dB from 2FkT/Ps plus 43.88 dB from (f0 / 2 QL df)^2
    assert value == pytest.approx(-122.16, abs=0.05)


def test_vt_ripple_over_whole_cycles():
    time = np.arange(0, 20e-9, 2e-12)
    tone = np.sin(2 * np.pi * 2.6e9 * time)
    ripple = 0.6 + 10e-3 * np.cos(2 * np.pi * 5.2e9 * time)
    assert vco.steady(time, ripple, 2e-9, 19e-9, oscillation=tone) == pytest.approx(0.6, abs=1e-4)
    drifting = ripple + 2e-3 * time / time[-1]
    with pytest.raises(vco.MeasureError):
        vco.steady(time, drifting, 2e-9, 19e-9, oscillation=tone)


def test_flat_line_is_flat_and_sine_is_not():
    flat = case("flat.dat")
    sine = case("sine.dat")
    assert vco.flat(flat["time"], flat["vdiff"], 2e-9, 19e-9)
    assert not vco.flat(sine["time"], sine["vdiff"], 2e-9, 19e-9)


# FM by the varactor's bias noise

def test_fm_noise_known_answer():
    # K = 200 MHz/V and S = 25e-18 V^2/Hz (5 nV/rtHz) give K^2 S = 1 Hz^2/Hz, so L = 1 / (2 fm^2)
    value = vco.fm_noise(200e6, 25e-18, 1e6)
    assert value == pytest.approx(10 * np.log10(1 / (2 * 1e6 ** 2)), abs=1e-9)
    assert value == pytest.approx(-123.01, abs=0.01)


def test_fm_noise_scales_with_gain_density_and_offset():
    reference = vco.fm_noise(200e6, 25e-18, 1e6)
    assert vco.fm_noise(400e6, 25e-18, 1e6) - reference == pytest.approx(20 * np.log10(2), abs=1e-9)
    assert vco.fm_noise(200e6, 50e-18, 1e6) - reference == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert vco.fm_noise(200e6, 25e-18, 2e6) - reference == pytest.approx(-20 * np.log10(2), abs=1e-9)


@pytest.mark.parametrize("gain, density, offset", [
    (float("nan"), 25e-18, 1e6),
    (200e6, float("nan"), 1e6),
    (200e6, 25e-18, float("inf")),
    (200e6, -25e-18, 1e6),
    (-200e6, 25e-18, 1e6),
    (200e6, 25e-18, -1e6),
    (200e6, 25e-18, 0),
])
def test_fm_noise_garbled_inputs_fail(gain, density, offset):
    with pytest.raises(vco.MeasureError):
        vco.fm_noise(gain, density, offset)


# Setting search

def falling(top, gain):
    """A falling tuning curve at the survey's VT points."""
    return [(tune, top - gain * tune) for tune in (0.1, 0.35, 0.6, 0.85, 1.1)]


def test_crossing_interpolates_on_the_bracketing_segment():
    tune = vco.crossing(falling(2.6e9, 0.2e9), 2.5e9)
    assert abs(tune - 0.5) < 1e-9


def test_crossing_of_a_curve_that_misses_is_none():
    assert vco.crossing(falling(2.6e9, 0.05e9), 2.5e9) is None


def test_setting_skips_a_code_that_cannot_reach_the_target():
    # Code 2 is nearest 2.5 GHz at VT 0.6 V (2.4952 GHz) but tops out at 2.4992 GHz.
    curves = {2: falling(2.5e9, 0.008e9), 1: falling(2.54e9, 0.2e9), 3: falling(2.4e9, 0.2e9)}
    assert abs(curves[2][2][1] - 2.5e9) < abs(curves[1][2][1] - 2.5e9)
    code, tune = vco.choose_setting(curves, 2.5e9, 0.6)
    assert code == 1
    assert abs(tune - 0.2) < 1e-9


def test_setting_takes_the_vt_nearest_centre_in_both_orders():
    near, far = falling(2.62e9, 0.2e9), falling(2.57e9, 0.2e9)
    assert vco.choose_setting({0: near, 1: far}, 2.5e9, 0.6) == (0, pytest.approx(0.6))
    assert vco.choose_setting({0: far, 1: near}, 2.5e9, 0.6) == (1, pytest.approx(0.6))


def test_setting_fails_when_no_code_reaches_the_target():
    with pytest.raises(vco.MeasureError):
        vco.choose_setting({0: falling(2.3e9, 0.1e9)}, 2.5e9, 0.6)


def test_crossing_rejects_garbled_curves():
    for curve in ([(0.1, 2.5e9)], [(0.1, float("nan")), (0.6, 2.4e9)], [(0.1, -1.0), (0.6, 2.4e9)]):
        with pytest.raises(vco.MeasureError):
            vco.crossing(curve, 2.5e9)


# Envelope growth and seed

GROWTH_TAU = 1.5e-9


def test_envelope_tau_within_two_percent():
    wave = case("growth.dat")
    tau = vco.envelope_tau(wave["time"], wave["vdiff"])
    assert tau == pytest.approx(GROWTH_TAU, rel=0.02)


def test_envelope_tau_catches_half_and_double():
    wave = case("growth.dat")
    tau = vco.envelope_tau(wave["time"], wave["vdiff"])
    assert abs(tau / (2 * GROWTH_TAU) - 1) > 0.4
    assert abs(tau / (GROWTH_TAU / 2) - 1) > 0.4


def test_envelope_tau_ignores_the_sign():
    wave = case("growth.dat")
    assert vco.envelope_tau(wave["time"], -wave["vdiff"]) == pytest.approx(GROWTH_TAU, rel=0.02)


@pytest.mark.parametrize("name", ["stuck.dat", "flat.dat", "sine.dat"])
def test_envelope_that_never_grows_through_the_range_fails(name):
    wave = case(name)
    with pytest.raises(vco.MeasureError):
        vco.envelope_tau(wave["time"], wave["vdiff"])


def test_decaying_envelope_fails():
    wave = case("growth.dat")
    with pytest.raises(vco.MeasureError):
        vco.envelope_tau(wave["time"], wave["vdiff"][::-1].copy())


def test_envelope_of_garbled_input_fails():
    wave = case("growth.dat")
    time, signal = wave["time"], wave["vdiff"].copy()
    signal[len(signal) // 2] = np.nan
    for args in ((time, signal), (time, wave["vdiff"][:-1]), (time[::-1].copy(), wave["vdiff"]), ([], [])):
        with pytest.raises(vco.MeasureError):
            vco.envelope_tau(*args)


def test_falls_below_known_answer():
    time = np.linspace(0, 20e-9, 2001)
    pulse = np.interp(time, [0, 1e-9, 12e-9, 13e-9], [0, 1.2, 1.2, 0])
    # Falling from 1.2 V over 1 ns, it crosses 0.12 V at 12.9 ns.
    assert vco.falls_below(time, pulse, 0.12, after=1e-9) == pytest.approx(12.9e-9, abs=1e-12)
    with pytest.raises(vco.MeasureError):
        vco.falls_below(time, pulse, 0.12, after=14e-9)


def test_seed_is_half_the_peak_to_peak():
    wave = case("sine.dat")
    assert vco.seed(wave["time"], wave["vdiff"], 5e-9) == pytest.approx(AMPLITUDE, rel=5e-3)
