"""Tests of the tuning gain read from the tuning bench's runs"""

import shutil
import sys
from pathlib import Path

import pytest

from meas import post, vco

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tuning_gain  # noqa: E402

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_integrator_cases as cases  # noqa: E402

RUN = CASES / "tuning"


@pytest.fixture
def run(tmp_path):
    """A writable copy of the 32-run case."""
    folder = tmp_path / "ss_hot"
    shutil.copytree(RUN, folder)
    return folder


# Known answers

def test_every_frequency_is_read():
    points = tuning_gain.read_run(RUN)
    assert set(points) == {(code, tune) for code in range(4) for tune in post.TUNING_POINTS}
    for (code, tune), value in points.items():
        assert value == pytest.approx(cases.tuning_frequency(code, tune), rel=1e-7)


def test_segment_gains_follow_each_code():
    points = tuning_gain.read_run(RUN)
    for code in range(4):
        gains = tuning_gain.segment_gains([(tune, points[code, tune]) for tune in post.TUNING_POINTS])
        assert [(low, high) for low, high, _ in gains] == list(zip(post.TUNING_POINTS[:-1], post.TUNING_POINTS[1:]))
        for low, high, gain in gains:
            # the slope of a parabola over a segment is its derivative at the middle
            expected = -cases.LINEAR - cases.SQUARES[code] * (low + high)
            assert gain == pytest.approx(expected, abs=2e3)


def test_overlaps_within_the_pump_window():
    overlaps = dict(tuning_gain.pump_overlaps(tuning_gain.read_run(RUN)))
    low, high = post.PUMP_WINDOW
    assert set(overlaps) == {(3, 2), (2, 1), (1, 0)}
    for (lower, upper), value in overlaps.items():
        expected = cases.tuning_frequency(lower, low) - cases.tuning_frequency(upper, high)
        assert value == pytest.approx(expected, abs=2e3)
    assert min(overlaps, key=overlaps.get) == (3, 2)


def test_report_prints_every_code_and_the_summary(run, capsys):
    assert tuning_gain.main([str(run)]) == 0
    out = capsys.readouterr().out
    for code in range(4):
        assert f"gain ss_hot vdd=1.08 code={code}: 0.1-0.2=" in out
    # the pump window holds the segments from 0.2 to 0.9 V
    assert ("summary ss_hot vdd=1.08 temp=105: |gain| 72.0 to 430.0, within the pump window 100.0 to 360.0, "
            "overlap_pump 10.000") in out


def test_signoff_output_folder_is_searched_in_corner_order(tmp_path):
    folders = [tmp_path / "own" / "spec" / "tuning" / name for name in ("tt_vdd_1.08", "ss_hot", "ff_cold")]
    for folder in folders:
        shutil.copytree(RUN, folder)
    assert tuning_gain.run_folders(tmp_path / "own") == folders


# Failures

def test_missing_file_fails_and_names_it(run, capsys):
    (run / "tuning_2_0.45.dat").unlink()
    with pytest.raises(vco.MeasureError, match="tuning_2_0.45.dat"):
        tuning_gain.read_run(run)
    assert tuning_gain.main([str(run)]) == 1
    captured = capsys.readouterr()
    assert "tuning_2_0.45.dat" in captured.err
    assert "summary" not in captured.out


def test_unreadable_file_fails(run):
    text = (run / "tuning_1_0.6.dat").read_text().splitlines()
    (run / "tuning_1_0.6.dat").write_text("\n".join(text[:50] + ["2.1e-08 oscillating 0.6 0.15"] + text[51:]) + "\n")
    with pytest.raises(vco.MeasureError, match="tuning_1_0.6.dat.*not a number"):
        tuning_gain.read_run(run)


def test_empty_file_fails(run):
    (run / "tuning_3_1.1.dat").write_text("")
    with pytest.raises(vco.MeasureError, match="tuning_3_1.1.dat"):
        tuning_gain.read_run(run)


def test_unexpected_run_fails(run):
    shutil.copy(run / "tuning_0_0.1.dat", run / "tuning_0_0.15.dat")
    with pytest.raises(vco.MeasureError, match="tuning_0_0.15.dat"):
        tuning_gain.read_run(run)


def test_deck_without_supply_fails(run):
    (run / "run.sp").write_text("* no supply\n.temp 105\n.end\n")
    with pytest.raises(vco.MeasureError, match="vdd"):
        tuning_gain.conditions(run)


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(vco.MeasureError, match="no run of the tuning bench"):
        tuning_gain.run_folders(tmp_path)
