"""Tests of the device voltage judged from a band change on"""

import numpy as np
import pytest

from meas import post, vco

VDD = 1.32
CHANGE = 20e-9
EDGE = 10e-9
STOP = 60e-9
STEP = 10e-12
FREQUENCY = 2.5e9

# pull-ups of the plates, each between its plate and VDD, and one device across a node that is
# high only before the change
LISTING = """\
   10 : n.xdut.xc.xk.xh0p.nsg13_lv_pmos xdut.xc.xk.p0 b0 vdd vdd xdut.xc.xk.xh0p:sg13g2_lv_pmos_psp
   11 : n.xdut.xc.xk.xh0n.nsg13_lv_pmos xdut.xc.xk.n0 b0 vdd vdd xdut.xc.xk.xh0n:sg13g2_lv_pmos_psp
   12 : n.xdut.xc.xk.xh1p.nsg13_lv_pmos xdut.xc.xk.p1 b1 vdd vdd xdut.xc.xk.xh1p:sg13g2_lv_pmos_psp
   13 : n.xdut.xc.xk.xh1n.nsg13_lv_pmos xdut.xc.xk.n1 b1 vdd vdd xdut.xc.xk.xh1n:sg13g2_lv_pmos_psp
   14 : n.xdut.xc.xs.nsg13_lv_nmos early 0 0 0 xdut.xc.xs:sg13g2_lv_nmos_psp
"""


def write_raw(path, vectors):
    """An ngspice binary raw file of real vectors, time first."""
    names = list(vectors)
    header = ["Title: band change case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def ramp(time, start_level, end_level, start=CHANGE, edge=EDGE):
    """A linear edge from start_level to end_level over edge seconds from start."""
    share = np.clip((time - start) / edge, 0, 1)
    return start_level + share * (end_level - start_level)


def run(start, end, dip=0.4, edge=EDGE, recharge=0.02e9, tank=0.2, early=1.9):
    """Vectors of one band change: each released plate dips by `dip` at the change and then rises."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for bit in range(2):
        before, after = (start >> bit) & 1, (end >> bit) & 1
        level = ramp(time, before * VDD, after * VDD, edge=edge)
        vectors[f"v(bit{bit})"] = level
        vectors[f"v(b{bit})"] = level
        for side in ("p", "n"):
            if before and not after:
                plate = np.where(time < CHANGE, 0.0, -dip + recharge * (time - CHANGE))
            else:
                plate = np.full_like(time, VDD if not before else 0.0)
            vectors[f"v(xdut.xc.xk.{side}{bit})"] = plate
    swing = tank * np.sin(2 * np.pi * FREQUENCY * time)
    vectors["v(xdut.tp)"] = VDD + swing
    vectors["v(xdut.tn)"] = VDD - swing
    vectors["v(early)"] = np.where(time < CHANGE - 1e-9, early, 0.0)
    return vectors


@pytest.fixture
def folder(tmp_path, monkeypatch):
    """A run folder with both band changes, each dipping its plates by 0.4 V."""
    (tmp_path / "flat.lst").write_text(LISTING)
    for start, end in post.BAND_CHANGES:
        write_raw(tmp_path / f"band_change_{start}_{end}.raw", run(start, end))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


# Known answers

def test_pull_up_sees_supply_and_dip(folder, capsys):
    post.band_change()
    values = figures(capsys.readouterr().out)
    assert values["stress_v"] == pytest.approx(VDD + 0.4, abs=2e-3)


def test_edge_is_read_from_ten_to_ninety_percent(folder, capsys):
    post.band_change()
    values = figures(capsys.readouterr().out)
    assert values["bit_edge_ns"] == pytest.approx(0.8 * EDGE * 1e9, abs=0.02)


def test_device_is_named(folder, capsys):
    post.band_change()
    err = capsys.readouterr().err
    assert "code 1 to 0" in err and "xh0p" in err
    assert "code 3 to 0" in err


def test_voltage_before_the_change_is_not_counted(folder, capsys):
    post.band_change()
    values = figures(capsys.readouterr().out)
    assert values["stress_v"] < 1.9


def test_fast_edge_is_read(folder, capsys):
    write_raw(folder / "band_change_1_0.raw", run(1, 0, edge=0.5e-9))
    post.band_change()
    values = figures(capsys.readouterr().out)
    assert values["bit_edge_ns"] == pytest.approx(0.4, abs=0.02)


# Worst case in both orders

@pytest.mark.parametrize("deep", [(3, 0), (1, 0)])
def test_largest_dip_is_found_in_either_run(folder, capsys, deep):
    write_raw(folder / f"band_change_{deep[0]}_{deep[1]}.raw", run(*deep, dip=0.6))
    post.band_change()
    values = figures(capsys.readouterr().out)
    assert values["stress_v"] == pytest.approx(VDD + 0.6, abs=2e-3)


@pytest.mark.parametrize("fast", [(3, 0), (1, 0)])
def test_fastest_edge_is_found_in_either_run(folder, capsys, fast):
    write_raw(folder / f"band_change_{fast[0]}_{fast[1]}.raw", run(*fast, edge=2e-9))
    post.band_change()
    values = figures(capsys.readouterr().out)
    assert values["bit_edge_ns"] == pytest.approx(1.6, abs=0.02)


# Runs that give no figure

def test_rising_bits_fail(folder):
    write_raw(folder / "band_change_3_0.raw", run(0, 3))
    with pytest.raises(vco.MeasureError, match="source sits at"):
        post.band_change()


def test_run_without_change_fails(folder):
    write_raw(folder / "band_change_1_0.raw", run(1, 1))
    with pytest.raises(vco.MeasureError):
        post.band_change()


def test_plates_still_falling_fail(folder):
    write_raw(folder / "band_change_3_0.raw", run(3, 0, recharge=-0.002e9))
    with pytest.raises(vco.MeasureError, match="still falls"):
        post.band_change()


def test_dead_tank_fails(folder):
    write_raw(folder / "band_change_3_0.raw", run(3, 0, tank=0.0))
    with pytest.raises(vco.MeasureError, match="oscillation"):
        post.band_change()


def test_missing_run_fails(folder):
    (folder / "band_change_1_0.raw").unlink()
    with pytest.raises(vco.MeasureError, match="do not match"):
        post.band_change()


def test_stray_run_fails(folder):
    (folder / "band_change_3_x.raw").write_bytes(b"")
    with pytest.raises(vco.MeasureError, match="not a run"):
        post.band_change()


def test_garbled_run_fails(folder):
    (folder / "band_change_3_0.raw").write_text("Title: nothing\nBinary:\nabc")
    with pytest.raises(vco.MeasureError):
        post.band_change()


def test_missing_listing_fails(folder):
    (folder / "flat.lst").unlink()
    with pytest.raises(vco.MeasureError):
        post.band_change()


def test_failure_exits_non_zero(folder):
    (folder / "band_change_1_0.raw").unlink()
    assert post.main(["post", "band_change"]) == 1
