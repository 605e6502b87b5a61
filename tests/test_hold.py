"""Tests of the hold ranges over temperature"""

import math

import pytest

from meas import hold, vco

TEMPERATURES = [0.0, 27.0, 53.0, 79.0, 105.0]
LOW, HIGH = 0.2, 0.9
# band centres 2.7, 2.55, 2.4 and 2.25 GHz, half a span of 80 MHz, drift -5 MHz over the range
CENTRES = [2.70e9, 2.55e9, 2.40e9, 2.25e9]
HALF_SPAN = 80e6
DRIFT = -5e6 / 105


def frequency(code, tune, temperature):
    edge = HALF_SPAN if math.isclose(tune, LOW) else -HALF_SPAN
    return CENTRES[code] + edge + DRIFT * temperature


def points(temperatures=TEMPERATURES, tunes=(LOW, HIGH)):
    return {(code, tune, temperature): frequency(code, tune, temperature)
            for code in range(4) for tune in tunes for temperature in temperatures}


# Known answers

def test_each_band_holds_its_ends_over_temperature():
    ranges = hold.hold_ranges(points(), LOW, HIGH)
    for code, (bottom, top) in ranges.items():
        # the top end is lowest hot, the bottom end highest cold
        assert bottom == pytest.approx(CENTRES[code] - HALF_SPAN)
        assert top == pytest.approx(CENTRES[code] + HALF_SPAN - 5e6)


def test_overlap_loses_the_drift():
    pairs = dict(hold.overlaps(hold.hold_ranges(points(), LOW, HIGH)))
    # adjacent centres 150 MHz apart, spans of 160 MHz, less 5 MHz of drift
    assert pairs[(0, 1)] == pytest.approx(5e6)
    assert pairs[(2, 3)] == pytest.approx(5e6)
    assert len(pairs) == 3


def test_overlap_is_not_the_27_c_overlap():
    single = hold.overlaps(hold.hold_ranges(points([27.0, 27.0 + 1e-9]), LOW, HIGH))
    assert min(value for _, value in single) > 9.9e6


def test_window_follows_the_supply():
    assert hold.pump_window(1.08) == (0.2, 0.9)
    assert hold.pump_window(1.2) == (0.2, 1.02)
    assert hold.pump_window(1.32) == (0.2, 1.1)


# Worst case in both orders

@pytest.mark.parametrize("temperatures", [TEMPERATURES, TEMPERATURES[::-1]])
def test_worst_temperature_in_either_order(temperatures):
    ranges = hold.hold_ranges(points(temperatures), LOW, HIGH)
    assert ranges[1] == pytest.approx((CENTRES[1] - HALF_SPAN, CENTRES[1] + HALF_SPAN - 5e6))


def test_bands_in_either_order():
    ranges = hold.hold_ranges(points(), LOW, HIGH)
    reversed_ranges = dict(reversed(list(ranges.items())))
    assert hold.overlaps(ranges) == hold.overlaps(reversed_ranges)


def test_a_gap_is_negative():
    values = points()
    for temperature in TEMPERATURES:
        values[2, LOW, temperature] -= 20e6
    pairs = dict(hold.overlaps(hold.hold_ranges(values, LOW, HIGH)))
    # the top of band 2 comes down, so it overlaps band 1 less
    assert pairs[(1, 2)] == pytest.approx(-15e6)
    assert pairs[(2, 3)] == pytest.approx(5e6)


# Missing or garbled input

def test_swapped_window_fails():
    with pytest.raises(vco.MeasureError, match="does not fall"):
        hold.hold_ranges(points(), HIGH, LOW)


def test_missing_temperature_fails():
    values = points()
    del values[3, HIGH, 53.0]
    with pytest.raises(vco.MeasureError, match="same two or more temperatures"):
        hold.hold_ranges(values, LOW, HIGH)


def test_one_temperature_fails():
    with pytest.raises(vco.MeasureError):
        hold.hold_ranges(points([27.0]), LOW, HIGH)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -2.4e9])
def test_garbled_frequency_fails(bad):
    values = points()
    values[0, LOW, 79.0] = bad
    with pytest.raises(vco.MeasureError):
        hold.hold_ranges(values, LOW, HIGH)


def test_no_points_fail():
    with pytest.raises(vco.MeasureError):
        hold.hold_ranges({}, LOW, HIGH)


def test_one_band_has_no_overlap():
    with pytest.raises(vco.MeasureError):
        hold.overlaps({0: (2.6e9, 2.7e9)})


def test_supply_without_window_fails():
    with pytest.raises(vco.MeasureError):
        hold.pump_window(0.3)
