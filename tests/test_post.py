"""Tests of the start-up judged at every setting"""

import shutil
from pathlib import Path

import pytest

from meas import post, vco

SETTINGS = Path(__file__).parent / "cases" / "settings"
NOMINAL = "startup_2_0.1.dat"


@pytest.fixture
def runs(tmp_path, monkeypatch):
    """A run folder holding the eight healthy runs, at 1.08 V."""
    for path in SETTINGS.glob("startup_*.dat"):
        shutil.copy(path, tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    return tmp_path


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def replace(folder, case):
    shutil.copy(SETTINGS / case, folder / NOMINAL)


# Healthy runs

def test_weakest_and_latest_settings_are_found(runs, capsys):
    post.startup_settings()
    out, err = capsys.readouterr()
    values = figures(out)
    assert set(values) == {"vbuf_min_mv", "t_start_max_ns", "tau_env_max_ns", "seed_min_mv", "pc_off_max_ns",
                           "precharge_error_max_mv"}
    assert values["vbuf_min_mv"] == pytest.approx(220, abs=3)
    assert "smallest peak at code 1, VT 1.1 V" in err
    # 1 mV exp(t / 8.3 ns) reaches 0.2 V at 44.0 ns, and the cycle holding it starts up to one period before
    assert 42.0 < values["t_start_max_ns"] < 44.5
    assert "latest start at code 3, VT 1.1 V" in err


def test_slowest_growth_and_precharge_are_found(runs, capsys):
    post.startup_settings()
    out, err = capsys.readouterr()
    values = figures(out)
    # the tank grows by e every 8.3 ns at code 3, VT 1.1 V, and every 5 ns elsewhere
    assert values["tau_env_max_ns"] == pytest.approx(8.3, rel=0.03)
    assert "slowest growth at code 3, VT 1.1 V" in err
    assert values["pc_off_max_ns"] == pytest.approx(12.9, abs=0.01)
    assert values["precharge_error_max_mv"] == pytest.approx(2.0, abs=0.01)
    assert values["seed_min_mv"] > 1


def test_run_without_the_tank_gives_no_growth_figures(runs, capsys):
    wave = vco.load(runs / NOMINAL)
    names = [name for name in wave if name != "vtank"]
    (runs / NOMINAL).write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{wave[name][row]:.9e}" for name in names)
                                                                 for row in range(len(wave["time"]))) + "\n")
    post.startup_settings()
    out, err = capsys.readouterr()
    assert "tau_env_max_ns" not in out
    assert "code 2, VT 0.1 V: no envelope time constant or seed: the run did not save vtank" in err


def test_every_run_is_reported(runs, capsys):
    post.startup_settings()
    err = capsys.readouterr().err
    for code in range(4):
        for tune in post.START_POINTS:
            assert f"code {code}, VT {tune} V: smallest peak" in err


# Runs that must fail the rows

def test_late_start_fails_both_rows(runs, capsys):
    replace(runs, "late.dat")
    post.startup_settings()
    values = figures(capsys.readouterr().out)
    assert values["t_start_max_ns"] > 55
    assert values["vbuf_min_mv"] < 200


@pytest.mark.parametrize("case", ["dead.dat", "weak.dat"])
def test_run_that_never_holds_the_level_is_an_error(runs, capsys, case):
    replace(runs, case)
    with pytest.raises(vco.MeasureError, match="code 2, VT 0.1 V"):
        post.startup_settings()
    assert "t_start_max_ns" not in capsys.readouterr().out


def test_dead_run_is_named(runs, capsys):
    replace(runs, "dead.dat")
    with pytest.raises(vco.MeasureError):
        post.startup_settings()
    assert "code 2, VT 0.1 V: no oscillation" in capsys.readouterr().err


def test_dead_run_exits_non_zero(runs):
    replace(runs, "dead.dat")
    assert post.main(["post", "startup_settings"]) == 1


# Runs that do not match the bench

def test_missing_run_fails(runs):
    (runs / NOMINAL).unlink()
    with pytest.raises(vco.MeasureError, match=r"missing \[\(2, 0\.1\)\]"):
        post.startup_settings()


def test_no_runs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(vco.MeasureError, match="missing"):
        post.startup_settings()


def test_unexpected_run_fails(runs):
    shutil.copy(runs / NOMINAL, runs / "startup_2_0.6.dat")
    with pytest.raises(vco.MeasureError, match=r"unexpected \[\(2, 0\.6\)\]"):
        post.startup_settings()


def test_run_at_another_vt_fails(runs, capsys):
    shutil.copy(runs / "startup_2_1.1.dat", runs / NOMINAL)
    with pytest.raises(vco.MeasureError):
        post.startup_settings()
    assert "VT sits at 1.1000 V, not 0.1 V" in capsys.readouterr().err


def test_run_at_another_code_fails(runs, capsys):
    shutil.copy(runs / "startup_3_0.1.dat", runs / NOMINAL)
    with pytest.raises(vco.MeasureError):
        post.startup_settings()
    assert "the bits give code 3" in capsys.readouterr().err


def test_garbled_run_fails(runs, capsys):
    shutil.copy(SETTINGS.parent / "text.dat", runs / NOMINAL)
    with pytest.raises(vco.MeasureError):
        post.startup_settings()
    assert "code 2, VT 0.1 V" in capsys.readouterr().err


def test_stray_run_file_fails(runs):
    shutil.copy(runs / NOMINAL, runs / "startup_2_0.1_old.dat")
    with pytest.raises(vco.MeasureError, match="not a run of the bench"):
        post.startup_settings()
