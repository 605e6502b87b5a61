"""Hold ranges of the bands over temperature inside the charge pump's window"""

import math

from meas.vco import MeasureError

# Window that a charge pump on the VCO's own supply reaches
LOW_TUNE = 0.2
HEADROOM = 0.18
TOP_TUNE = 1.1


def pump_window(supply):
    """Lowest and highest VT of the pump window at a supply voltage."""
    if not (math.isfinite(supply) and supply - HEADROOM > LOW_TUNE):
        raise MeasureError(f"a supply of {supply} V leaves no pump window")
    return LOW_TUNE, round(min(supply - HEADROOM, TOP_TUNE), 6)


def hold_ranges(points, low_tune, high_tune):
    """Range of frequencies that each code reaches inside the window at every temperature.

    points maps (code, VT, temperature) to a frequency. Tuning falls as VT rises, so a code
    holds from the highest of its frequencies at the window's top to the lowest of those at
    its bottom. Both ends must be given at the same temperatures, two or more of them.
    """
    codes = sorted({code for code, _, _ in points})
    if not codes:
        raise MeasureError("no hold points")
    ranges = {}
    for code in codes:
        ends = {}
        for tune in (low_tune, high_tune):
            ends[tune] = {temperature: value for (key, at, temperature), value in points.items()
                          if key == code and math.isclose(at, tune, abs_tol=1e-6)}
        if len(ends[low_tune]) < 2 or set(ends[low_tune]) != set(ends[high_tune]):
            raise MeasureError(f"code {code}: the window's ends are not given at the same two or more temperatures")
        values = [*ends[low_tune].values(), *ends[high_tune].values()]
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise MeasureError(f"code {code}: a hold point is not a finite, positive frequency")
        for temperature in ends[low_tune]:
            if ends[high_tune][temperature] >= ends[low_tune][temperature]:
                raise MeasureError(f"code {code}, {temperature:g} C: the frequency does not fall from VT {low_tune} "
                                   f"to {high_tune} V")
        ranges[code] = (max(ends[high_tune].values()), min(ends[low_tune].values()))
    return ranges


def overlaps(ranges):
    """Overlap of each pair of bands adjacent in frequency, as ((upper code, lower code), Hz).

    A band whose hold range is empty (its low end above its high end) still counts with its
    ends as they are, so its overlaps come out negative.
    """
    if len(ranges) < 2:
        raise MeasureError("an overlap needs two or more bands")
    order = sorted(ranges, key=lambda code: sum(ranges[code]), reverse=True)
    return [((upper, lower), ranges[lower][1] - ranges[upper][0]) for upper, lower in zip(order[:-1], order[1:])]
