"""Tests of the prescaler's division, duty cycle and edge measurement"""

import numpy as np
import pytest

from meas import divider, vco

SUPPLY = 1.2
CLOCK = 2.5e9
STEP = 1e-12
SPAN = (2e-9, 30e-9)


def output_wave(time, period, duty, rise, fall, delay=50e-12):
    """Rail-to-rail square wave with linear edges, high for `duty` of each period from `delay`."""
    phase = np.mod(time - delay, period)
    high = duty * period
    wave = np.where(phase < high, SUPPLY, 0.0)
    rising = phase < rise
    wave = np.where(rising, SUPPLY * phase / rise, wave)
    falling = (phase >= high) & (phase < high + fall)
    return np.where(falling, SUPPLY * (1 - (phase - high) / fall), wave)


def case(ratio=4, duty=0.52, rise=40e-12, fall=20e-12):
    time = np.arange(0, 32e-9, STEP)
    clock = 0.2 * np.sin(2 * np.pi * CLOCK * time)
    return time, clock, output_wave(time, ratio / CLOCK, duty, rise, fall)


# Known answers

def test_exact_division_by_four():
    result = divider.division(*case(), SUPPLY, *SPAN)
    assert result["ratio_error_ppm"] < 20
    assert result["f_out_hz"] == pytest.approx(CLOCK / 4, rel=1e-5)
    assert result["f_in_hz"] == pytest.approx(CLOCK, rel=1e-5)


def test_duty_and_edges():
    result = divider.division(*case(duty=0.52, rise=40e-12, fall=20e-12), SUPPLY, *SPAN)
    # half-supply points sit half an edge into each edge: 20 ps late on the rise, 10 ps on the fall
    duty = 0.52 + (10e-12 - 20e-12) / (4 / CLOCK)
    assert result["duty_min"] == pytest.approx(duty, abs=1e-3)
    assert result["duty_max"] == pytest.approx(duty, abs=1e-3)
    # 10 to 90 % of a linear edge is 0.8 of it
    assert result["rise_s"] == pytest.approx(32e-12, rel=0.05)
    assert result["fall_s"] == pytest.approx(16e-12, rel=0.05)


def test_division_by_two_is_an_error():
    result = divider.division(*case(ratio=2), SUPPLY, *SPAN)
    # twice the frequency against the clock's quarter
    assert result["ratio_error_ppm"] == pytest.approx(1e6, rel=1e-3)


def test_one_slipped_cycle_reads_a_quarter():
    time, clock, output = case()
    # stretch one period to five clock cycles by holding the output low for one more cycle
    period = 4 / CLOCK
    start = 50e-12 + 10 * period
    shifted = output_wave(time - 1 / CLOCK, period, 0.52, 40e-12, 20e-12)
    output = np.where(time >= start + 0.52 * period, shifted, output)
    result = divider.division(time, clock, output, SUPPLY, *SPAN)
    assert result["ratio_error_ppm"] == pytest.approx(250000, rel=1e-3)


def test_inverted_output_swaps_the_duty():
    time, clock, output = case(duty=0.45)
    result = divider.division(time, clock, SUPPLY - output, SUPPLY, *SPAN)
    # the inverted wave rises on the 20 ps fall and falls on the 40 ps rise
    assert result["duty_min"] == pytest.approx(0.55 + (20e-12 - 10e-12) / (4 / CLOCK), abs=1e-3)


# Worst case in both orders

@pytest.mark.parametrize("order", [(0.47, 0.53), (0.53, 0.47)])
def test_duty_extremes_in_either_order(order):
    time = np.arange(0, 32e-9, STEP)
    clock = 0.2 * np.sin(2 * np.pi * CLOCK * time)
    period = 4 / CLOCK
    first = output_wave(time, period, order[0], 30e-12, 30e-12)
    second = output_wave(time, period, order[1], 30e-12, 30e-12)
    # alternate the two duties period by period
    index = np.floor((time - 50e-12) / period).astype(int) % 2
    output = np.where(index == 0, first, second)
    result = divider.division(time, clock, output, SUPPLY, *SPAN)
    assert result["duty_min"] == pytest.approx(0.47, abs=3e-3)
    assert result["duty_max"] == pytest.approx(0.53, abs=3e-3)


@pytest.mark.parametrize("values", [[0.005, 0.01, 0.02, 0.04], [0.04, 0.02, 0.01, 0.005]])
def test_smallest_dividing_in_either_order(values):
    divides = {0.005: False, 0.01: True, 0.02: True, 0.04: True}
    results = {value: divides[value] for value in values}
    assert divider.smallest_dividing(results) == 0.01


def test_smallest_dividing_stops_at_the_first_miss_from_the_top():
    results = {0.005: True, 0.01: False, 0.02: True, 0.04: True}
    assert divider.smallest_dividing(results) == 0.02


# Missing or garbled input

def test_no_division_at_the_largest_amplitude_fails():
    with pytest.raises(vco.MeasureError):
        divider.smallest_dividing({0.01: True, 0.2: False})


def test_no_amplitudes_fail():
    with pytest.raises(vco.MeasureError):
        divider.smallest_dividing({})


def test_flat_output_fails():
    time, clock, _ = case()
    with pytest.raises(vco.MeasureError):
        divider.division(time, clock, np.zeros_like(time), SUPPLY, *SPAN)


def test_nan_fails():
    time, clock, output = case()
    output[5000] = np.nan
    with pytest.raises(vco.MeasureError):
        divider.division(time, clock, output, SUPPLY, *SPAN)


def test_short_waveform_fails():
    time, clock, output = case()
    with pytest.raises(vco.MeasureError):
        divider.division(time, clock, output, SUPPLY, 2e-9, 40e-9)


def test_unequal_lengths_fail():
    time, clock, output = case()
    with pytest.raises(vco.MeasureError):
        divider.division(time, clock[:-10], output, SUPPLY, *SPAN)
