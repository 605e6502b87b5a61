"""Tests of the TC against IREF's temperature coefficient"""

import shutil
import sys
from pathlib import Path

import pytest

from meas import vco

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import iref_tc  # noqa: E402

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_integrator_cases as cases  # noqa: E402

RUNS = CASES / "iref_tc"
LIMIT = 40.0


@pytest.fixture
def runs(tmp_path):
    """A writable copy of the three tt runs."""
    shutil.copytree(RUNS, tmp_path / "runs")
    return tmp_path / "runs"


def log(folder, coefficient):
    return folder / "spec" / "tc" / f"tt_iref_tc_{coefficient}_vdd_1.2" / "command.log"


# Known answers

def test_limit_is_the_tc_row():
    assert iref_tc.tc_limit() == LIMIT


def test_runs_are_read_by_coefficient():
    found = iref_tc.collect(RUNS, ["tt"])
    assert set(found) == {"tt"}
    assert sorted(found["tt"]) == [-3100.0, 0.0, 3300.0]
    assert found["tt"][3300.0]["tc_ppm"] == pytest.approx(cases.FLAT_SLOPE + cases.SLOPE_GAIN * 3300, abs=1e-3)


def test_outputs_of_the_chosen_setting_are_read():
    figures = iref_tc.collect(RUNS, ["tt"])["tt"][0.0]
    # the survey run at code 0 is left out
    assert figures["output_mv"] == pytest.approx([cases.OUTPUT * (1 - cases.OUTPUT_FALL * 1e-6 * (temperature - 27)) for temperature in cases.TEMPERATURES], abs=0.06)


def test_missing_output_fails(runs):
    path = log(runs, 0.0)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if " 105 C:" not in line) + "\n")
    with pytest.raises(vco.MeasureError, match="no output at the chosen setting at 105 C"):
        iref_tc.collect(runs, ["tt"])


def test_model_reproduces_each_run():
    runs = iref_tc.collect(RUNS, ["tt"])["tt"]
    model = iref_tc.curves(runs)
    for coefficient, figures in runs.items():
        box, slope = iref_tc.modelled_tc(model, coefficient)
        assert box == pytest.approx(figures["tc_ppm"], abs=0.01)
        assert slope == pytest.approx(figures["slope_ppm"], abs=0.01)


def test_slope_gain_of_straight_lines():
    gain, miss = iref_tc.slope_gain(iref_tc.collect(RUNS, ["tt"])["tt"])
    assert gain == pytest.approx(cases.SLOPE_GAIN, rel=1e-3)
    assert miss < 0.01


def test_curve_is_interpolated_between_runs():
    model = iref_tc.curves(iref_tc.collect(RUNS, ["tt"])["tt"])
    box, slope = iref_tc.modelled_tc(model, 1650.0)
    assert slope == pytest.approx(cases.FLAT_SLOPE + cases.SLOPE_GAIN * 1650, abs=0.01)
    assert box == pytest.approx(abs(slope), abs=0.01)


def test_range_meets_the_limit_at_both_ends():
    model = iref_tc.curves(iref_tc.collect(RUNS, ["tt"])["tt"])
    low, high = iref_tc.allowed_range(model, LIMIT)
    # the box TC of a straight curve is the magnitude of its slope
    assert low == pytest.approx((-LIMIT - cases.FLAT_SLOPE) / cases.SLOPE_GAIN, abs=5)
    assert high == pytest.approx((LIMIT - cases.FLAT_SLOPE) / cases.SLOPE_GAIN, abs=5)


COEFFICIENTS = [0.0, 3300.0, -3100.0]


def test_report_prints_the_range(capsys):
    assert iref_tc.main(str(RUNS), COEFFICIENTS, ["tt"]) == 0
    out = capsys.readouterr().out
    assert ("range at tt: tc_ppm within 40 ppm/C for IREF's coefficient from -4000 (extrapolated) "
            "to 5412 (extrapolated) ppm/K") in out


def test_only_ends_beyond_the_runs_are_marked():
    assert iref_tc.describe(-1884.4, 6802.0, [-3100.0, 0.0, 3300.0]) == "-1884 to 6802 (extrapolated) ppm/K"
    assert iref_tc.describe(None, 2000.0, [-3100.0, 3300.0]) == "below -20000 to 2000 ppm/K"


# Failures

def test_missing_corner_fails(capsys):
    assert iref_tc.main(str(RUNS), COEFFICIENTS, ["tt", "ss_hot"]) == 1
    captured = capsys.readouterr()
    assert "tc runs at ss_hot" in captured.err
    assert "range at" not in captured.out


def test_missing_coefficient_fails(runs, capsys):
    shutil.rmtree(log(runs, -3100.0).parent)
    assert iref_tc.main(str(runs), COEFFICIENTS, ["tt"]) == 1
    captured = capsys.readouterr()
    assert "not [-3100.0, 0.0, 3300.0]" in captured.err
    assert "range" not in captured.out


def test_missing_figure_fails(runs):
    path = log(runs, 3300.0)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("f79_ghz")) + "\n")
    with pytest.raises(vco.MeasureError, match="f79_ghz"):
        iref_tc.collect(runs, ["tt"])


def test_coefficient_not_applied_fails(runs):
    path = log(runs, 3300.0)
    path.write_text(path.read_text().replace("iref_tc_ppm = 3300", "iref_tc_ppm = 0"))
    with pytest.raises(vco.MeasureError, match="ran with IREF at 0 ppm/K"):
        iref_tc.collect(runs, ["tt"])


def test_different_settings_fail(runs):
    path = log(runs, -3100.0)
    path.write_text(path.read_text().replace("0.7597", "0.7601"))
    with pytest.raises(vco.MeasureError, match="different settings"):
        iref_tc.curves(iref_tc.collect(runs, ["tt"])["tt"])


def test_single_run_fails(runs):
    for coefficient in (3300.0, -3100.0):
        shutil.rmtree(log(runs, coefficient).parent)
    with pytest.raises(vco.MeasureError, match="two or more runs"):
        iref_tc.curves(iref_tc.collect(runs, ["tt"])["tt"])
