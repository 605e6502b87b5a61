"""Tests of the model's coefficient fit"""

import csv
from pathlib import Path

import pytest

from model import fit

CASES = Path(__file__).parent / "cases"
TUNES = [0.1, 0.35, 0.6, 0.85, 1.1]
TEMPERATURES = [27.0, 105.0]
# Each code's own polynomial, so a code mixed up with another shows
FREQUENCY = {
    0: [2.79e9, 1.13e8, -2.95e8, -7.3e7, 5.3e7],
    1: [2.63e9, 1.19e8, -3.30e8, 4.6e7, -4.2e6],
    2: [2.50e9, 5.8e7, -1.29e8, -1.59e8, 8.0e7],
    3: [2.39e9, 6.9e7, -1.76e8, -5.6e7, 3.3e7],
}
SLOPE = {
    0: [-2.45e5, 1.75e6, -4.32e6, 4.19e6, -1.33e6],
    1: [-1.86e5, 1.12e6, -2.70e6, 2.51e6, -7.3e5],
    2: [-2.50e5, 1.58e6, -4.06e6, 4.15e6, -1.42e6],
    3: [-2.05e5, 1.09e6, -2.79e6, 2.81e6, -9.2e5],
}
AMPLITUDE = {0: 0.337, 1: 0.302, 2: 0.387, 3: 0.348}
SCALARS = {"vcm": 0.624, "isup": 4.5e-3, "riref": 3126.0}
RELATIVE = 1e-6


def polynomial(code, tune, temperature, slope=SLOPE):
    at_tref = sum(value * tune ** power for power, value in enumerate(FREQUENCY[code]))
    return at_tref + (temperature - fit.TREF) * sum(value * tune ** power for power, value in enumerate(slope[code]))


def table(tunes=TUNES, temperatures=TEMPERATURES, slope=SLOPE):
    """Rows of the bench's grid sampled from the known polynomial."""
    rows = []
    for temperature in temperatures:
        for code in fit.CODES:
            for tune in tunes:
                rows.append({"code": code, "vt_v": tune, "temp_c": temperature,
                             "f_hz": polynomial(code, tune, temperature, slope), "amp_v": AMPLITUDE[code],
                             "vcm_v": SCALARS["vcm"], "isup_a": SCALARS["isup"], "riref_ohm": SCALARS["riref"]})
    return rows


def write_csv(path, rows, header=None):
    names = list(rows[0])
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header or names)
        for row in rows:
            writer.writerow([row[name] for name in names])
    return path


def known():
    coefficients = {f"a{code}{power}": value for code, values in FREQUENCY.items() for power, value in enumerate(values)}
    coefficients.update({f"b{code}{power}": value for code, values in SLOPE.items() for power, value in enumerate(values)})
    coefficients.update({f"amp{code}": value for code, value in AMPLITUDE.items()})
    coefficients.update(SCALARS)
    coefficients["tref"] = fit.TREF
    return coefficients


def misses(got, want, relative=RELATIVE):
    """Keys whose values differ by more than relative, each with both values."""
    return [f"{key}: got {got.get(key)!r}, want {value!r}" for key, value in want.items()
            if key not in got or abs(got[key] - value) > relative * abs(value)]


# Known answers

def test_fit_recovers_the_polynomial():
    found = misses(fit.fit(table()), {key: value for key, value in known().items() if key[0] in "ab"})
    assert not found, "coefficients off the known polynomial:\n" + "\n".join(found)


def test_fit_recovers_amplitudes_and_scalars():
    expected = {key: value for key, value in known().items() if key[0] not in "ab"}
    found = misses(fit.fit(table()), expected)
    assert not found, "amplitudes or scalars off:\n" + "\n".join(found)


def test_fit_from_a_csv_file(tmp_path):
    rows = fit.read_table(write_csv(tmp_path / "table.csv", table()))
    found = misses(fit.fit(rows), known())
    assert not found, "fit of the written table off:\n" + "\n".join(found)


def test_fit_follows_a_flipped_slope():
    flipped = {code: [-value for value in values] for code, values in SLOPE.items()}
    coefficients = fit.fit(table(slope=flipped))
    for code in fit.CODES:
        for power in range(fit.SLOPE_ORDER + 1):
            got, want = coefficients[f"b{code}{power}"], flipped[code][power]
            assert abs(got - want) <= RELATIVE * abs(want), f"b{code}{power}: got {got:g}, want {want:g}"


@pytest.mark.parametrize("temperature", [0.0, 27.0, 60.0, 105.0])
def test_frequency_matches_the_polynomial(temperature):
    coefficients = known()
    for code in fit.CODES:
        for tune in [0.1, 0.225, 0.6, 0.975, 1.1]:
            got, want = fit.frequency(coefficients, code, tune, temperature), polynomial(code, tune, temperature)
            assert abs(got / want - 1) < 1e-9, f"code {code}, VT {tune} V, {temperature} C: {got:.1f} Hz, want {want:.1f} Hz"


def test_fitted_frequency_between_the_grid_points():
    coefficients = fit.fit(table())
    for code in fit.CODES:
        for tune in [0.225, 0.475, 0.725, 0.975]:
            for temperature in [0.0, 60.0]:
                got, want = fit.frequency(coefficients, code, tune, temperature), polynomial(code, tune, temperature)
                assert abs(got / want - 1) < 1e-8, f"code {code}, VT {tune} V, {temperature} C: {got:.1f} Hz, want {want:.1f} Hz"


def test_tolerance_catches_a_doubled_or_flipped_slope():
    for factor in (2.0, -1.0):
        wrong = {code: [factor * value for value in values] for code, values in SLOPE.items()}
        shifted = [abs(polynomial(code, 0.1, 105.0, wrong) / polynomial(code, 0.1, 105.0) - 1)
                   for code in fit.CODES]
        assert min(shifted) > 1e3 * RELATIVE, f"a slope times {factor:g} moves the frequency only {min(shifted):.2e}"


# Card

def test_card_round_trip(tmp_path):
    path = tmp_path / "fit.mod"
    coefficients = fit.fit(table())
    fit.write_card(coefficients, path, comment="Generated by the fit's tests\nsecond line")
    text = path.read_text()
    assert text.startswith("* Generated by the fit's tests\n* second line\n.model snavel_vco_fit snavel_vco\n"), text[:200]
    found = misses(fit.read_card(path), coefficients, relative=1e-9)
    assert not found, "card round trip off:\n" + "\n".join(found)


def test_committed_card_reads():
    coefficients = fit.read_card(CASES / "model_tt.mod")
    assert coefficients["tref"] == fit.TREF
    assert 2.3e9 < fit.frequency(coefficients, 2, 0.6, 27.0) < 2.7e9


@pytest.mark.parametrize("key", ["amp2", "vcm", "isup", "riref", "b31"])
def test_card_without_a_parameter_fails(tmp_path, key):
    path = tmp_path / "fit.mod"
    fit.write_card({name: value for name, value in known().items() if name != key}, path)
    with pytest.raises(fit.FitError, match=key):
        fit.read_card(path)


# Tables that must fail

def test_swapped_columns_fail(tmp_path):
    rows = table()
    header = [{"f_hz": "vt_v", "vt_v": "f_hz"}.get(name, name) for name in rows[0]]
    with pytest.raises(fit.FitError, match="swapped"):
        fit.read_table(write_csv(tmp_path / "swapped.csv", rows, header))


def test_missing_column_fails(tmp_path):
    rows = [{name: value for name, value in row.items() if name != "amp_v"} for row in table()]
    with pytest.raises(fit.FitError, match="amp_v"):
        fit.read_table(write_csv(tmp_path / "missing.csv", rows))


@pytest.mark.parametrize("value", ["2.5GHz", "", "nan"])
def test_bad_value_fails(tmp_path, value):
    rows = table()
    rows[7]["f_hz"] = value
    with pytest.raises(fit.FitError):
        fit.read_table(write_csv(tmp_path / "bad.csv", rows))


def test_four_tunes_too_short():
    with pytest.raises(fit.FitError, match="too short"):
        fit.fit(table(tunes=TUNES[:4]))


def test_one_temperature_too_short():
    with pytest.raises(fit.FitError, match="too short"):
        fit.fit(table(temperatures=[27.0]))


def test_no_row_at_tref_fails():
    with pytest.raises(fit.FitError, match="too short"):
        fit.fit(table(temperatures=[0.0, 105.0]))


def test_one_code_short_fails():
    rows = [row for row in table() if not (row["code"] == 3 and row["temp_c"] == 105.0 and row["vt_v"] == 0.6)]
    with pytest.raises(fit.FitError, match="code 3"):
        fit.fit(rows)
