"""Tests of the supply pushing and ramp measurements"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import supply, vco

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "supply"
TAU = 3.5e-6


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def run_folder(tmp_path, monkeypatch, bench):
    folder = tmp_path / bench
    shutil.copytree(CASES / bench, folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return folder


@pytest.fixture
def pushing(tmp_path, monkeypatch):
    return run_folder(tmp_path, monkeypatch, "pushing")


@pytest.fixture
def ramp(tmp_path, monkeypatch):
    return run_folder(tmp_path, monkeypatch, "ramp")


# Budget formulas

def test_noise_and_ripple_at_one_megahertz():
    # 200 MHz/V at 1 MHz: sqrt(2e-12) * 1e6 / 2e8 and 2 * 1e6 * 1e-3 / 2e8
    assert supply.supply_noise(1e6, 200e6) == pytest.approx(7.0711e-9, rel=1e-4)
    assert supply.ripple(1e6, 200e6) == pytest.approx(10e-6, rel=1e-9)
    assert supply.supply_noise(1e6, -200e6) == supply.supply_noise(1e6, 200e6)


def test_blend_runs_from_dc_to_fast():
    assert supply.blend(10e6, 200e6, 0.0, 0.7) == pytest.approx(10e6)
    assert supply.blend(10e6, 200e6, 0.7, 0.7) == pytest.approx(200e6)
    assert supply.blend(10e6, 200e6, 0.35, 0.7) == pytest.approx(105e6)


def test_corner_of_a_first_order_transfer():
    frequency = np.logspace(1, 9, 321)
    slope = 1j * frequency / 50e3
    dc, corner = supply.bias_corner(frequency, (0.15 + 0.85 * slope) / (1 + slope))
    # 0.7 x / sqrt(1 + x^2) = 0.425 at x = 0.7641
    assert dc == pytest.approx(0.15)
    assert corner == pytest.approx(0.7641 * 50e3, rel=2e-3)


def test_sweep_starting_above_the_corner_fails():
    frequency = np.logspace(4, 9, 101)
    slope = 1j * frequency / 50e3
    with pytest.raises(vco.MeasureError, match="starts above the bias corner"):
        supply.bias_corner(frequency, (0.15 + 0.85 * slope) / (1 + slope))


def test_settling_of_an_exponential():
    time = np.linspace(0, 50e-6, 5001)
    signal = 0.2 + 0.25 * np.exp(-time / TAU)
    assert supply.settling(time, signal, 0.2, 0.0, 1e-3) == pytest.approx(TAU * math.log(250), rel=1e-4)
    assert supply.settling(time, signal, 0.2, 30e-6, 1e-3) == 0.0


def test_settling_never_reached_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(vco.MeasureError, match="at the end of the run"):
        supply.settling(time, 0.2 + 0.25 * np.exp(-time / TAU), 0.2, 0.0, 1e-3)


# Pushing bench

def test_pushing_reads_the_known_gains(pushing, capsys):
    supply.pushing()
    out, err = capsys.readouterr()
    values = figures(out)
    assert values["pushing_dc_mhz_per_v"] == pytest.approx(10, abs=0.05)
    assert values["pushing_fast_mhz_per_v"] == pytest.approx(200, abs=0.5)
    assert values["kvco_mhz_per_v"] == pytest.approx(-200, abs=0.5)
    assert values["h_dc"] == pytest.approx(0.15, abs=1e-4)
    assert values["pushing_corner_khz"] == pytest.approx(38.2, abs=0.3)
    assert values["supply_noise_1m_nv_rthz"] == pytest.approx(7.08, abs=0.05)
    assert values["ripple_60dbc_1m_uv"] == pytest.approx(10.0, abs=0.05)
    # at 100 kHz the moving part is 0.7 x 2 / sqrt(5) of its high-frequency value
    assert values["pushing_100k_mhz_per_v"] == pytest.approx(10 + 190 * 2 / math.sqrt(5), abs=0.5)
    assert len(re.findall(r"\+200.0 MHz/V from 10 to 20 ns after the step, VT [-+]0.00 mV in the first 2 ns", err)) == 2
    assert "step +20 mV" in err and "step -20 mV" in err


def test_missing_step_run_fails(pushing):
    (pushing / "step_-0.02.dat").unlink()
    with pytest.raises(vco.MeasureError, match="step_-0.02.dat"):
        supply.pushing()


def test_supply_that_does_not_step_fails(pushing):
    path = pushing / "step_0.02.dat"
    lines = path.read_text().splitlines()
    flat = [lines[0]] + [" ".join(line.split()[:-1] + ["1.2"]) for line in lines[1:]]
    path.write_text("\n".join(flat) + "\n")
    with pytest.raises(vco.MeasureError, match="the supply moves -?0.00 mV, not 20 mV"):
        supply.pushing()


def test_powered_start_at_the_wrong_supply_fails(pushing, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    with pytest.raises(vco.MeasureError, match="dc_-0.02.dat: the supply sits at 1.1800 V, not 1.0600 V"):
        supply.pushing()


def test_garbled_run_fails_with_exit_status(pushing, capsys):
    path = pushing / "dc_0.02.dat"
    lines = path.read_text().splitlines()
    lines[50] = "1e-9 oscillating 0.6 0.18 1.22"
    path.write_text("\n".join(lines) + "\n")
    assert supply.main(["supply", "pushing"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "not a number" in err


# Ramp bench

def test_ramps_read_residue_and_settling(ramp, capsys):
    supply.ramp()
    values = figures(capsys.readouterr().out)
    assert values["q_bias_v"] == pytest.approx(0.17)
    for length, residue in ((1, 0.7), (10, 0.25), (100, 0.025)):
        assert values[f"residue_{length}us_mv"] == pytest.approx(residue * 1e3, abs=0.1)
        assert values[f"settle_1mv_{length}us_us"] == pytest.approx(TAU * math.log(residue / 1e-3) * 1e6, abs=0.02)
        assert values[f"settle_10mv_{length}us_us"] == pytest.approx(TAU * math.log(residue / 1e-2) * 1e6, abs=0.02)
        assert values[f"dump_peak_{length}us_mv"] == pytest.approx(50, abs=0.5)
        assert values[f"pc_peak_{length}us_mv"] == pytest.approx(100, abs=1)


@pytest.mark.parametrize("bottom, dump, pc, residue, state", [
    (800, 15, 30, 12, "DUMP stays low, PC stays low"),
    (500, 300, 1000, 150, "DUMP stays low, PC fires"),
    (400, 1200, 1200, 3, "DUMP fires, PC fires"),
])
def test_dip_reads_pulses_and_residue(ramp, capsys, bottom, dump, pc, residue, state):
    supply.ramp()
    out, err = capsys.readouterr()
    values = figures(out)
    # the case's relaxation starts at 70.002 us, the dip's end is read at 70.100 us and its residue 100 ns later
    assert values[f"dip_{bottom}mv_dump_peak_mv"] == pytest.approx(dump)
    assert values[f"dip_{bottom}mv_pc_peak_mv"] == pytest.approx(pc)
    assert values[f"dip_{bottom}mv_q_shift_mv"] == pytest.approx(-300)
    assert values[f"dip_{bottom}mv_residue_mv"] == pytest.approx(residue * math.exp(-0.198 / 3.5), abs=0.05)
    assert values[f"dip_{bottom}mv_settle_1mv_us"] == pytest.approx(TAU * math.log(residue) * 1e6 - 0.098, abs=0.02)
    assert f"dip to {bottom / 1e3:.3f} V for 98 ns: {state}" in err


def test_missing_dip_fails(ramp):
    (ramp / "dip_0.5.dat").unlink()
    with pytest.raises(vco.MeasureError, match="dip_0.5.dat"):
        supply.ramp()


def test_bias_without_qn_fails(ramp):
    (ramp / "bias.txt").write_text("qp_bias_op = 0.17\n")
    with pytest.raises(vco.MeasureError, match="no qp and qn bias"):
        supply.ramp()


def test_run_too_short_to_settle_fails(ramp):
    path = ramp / "ramp_1us.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:400]) + "\n")
    with pytest.raises(vco.MeasureError, match="ramp_1us.dat, v\\(xv.qp\\): still"):
        supply.ramp()


# Integrator record

def post_logs(tmp_path, monkeypatch, capsys):
    """Run folders laid out as signoff sim leaves them, with the posts' logs of the cases."""
    logs = {}
    for bench, function in (("pushing", supply.pushing), ("ramp", supply.ramp)):
        run_folder(tmp_path / "cases", monkeypatch, bench)
        function()
        out, err = capsys.readouterr()
        folder = tmp_path / bench / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(err + out)
        logs[bench] = folder / "post.log"
    return logs


def integrator(tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "supply_fast.py"), str(tmp_path / "pushing"),
                           str(tmp_path / "ramp")], capture_output=True, text=True)


def test_record_converts_residues_to_frequency(tmp_path, monkeypatch, capsys):
    post_logs(tmp_path, monkeypatch, capsys)
    result = integrator(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures("\n".join(line for line in result.stdout.splitlines() if " = " in line and ":" not in line))
    assert values["df_end_10us_mhz"] == pytest.approx(50, abs=0.1)
    assert values["wait_band_search_10us_us"] == pytest.approx(values["settle_1mv_10us_us"])
    assert values["df_per_mv_mhz"] == pytest.approx(0.2)


def test_record_of_a_failed_measurement_fails(tmp_path, monkeypatch, capsys):
    logs = post_logs(tmp_path, monkeypatch, capsys)
    logs["ramp"].write_text("measurement failed: dip.dat: the supply never dips\n")
    result = integrator(tmp_path)
    assert result.returncode != 0
    assert "no figures of a finished measurement" in result.stderr


def test_record_without_a_run_fails(tmp_path, monkeypatch, capsys):
    logs = post_logs(tmp_path, monkeypatch, capsys)
    logs["pushing"].unlink()
    result = integrator(tmp_path)
    assert result.returncode != 0
    assert "post.log" in result.stderr
