"""Fit of the Verilog-A model's coefficients from a table of transistor runs

For band code k at tuning voltage x (V) and temperature T (C) the model's frequency is
    f_k(x, T) = sum of aki x^i + (T - tref) sum of bki x^i, for i from 0 to 4,
and its differential output peak ampk. Each code's ten coefficients come from one least-squares
solve over that code's rows; the amplitude is the mean of the code's rows at tref, and the output
level, supply current and reference resistance are means over every row at tref.
"""

import csv
import math
import re

import numpy as np

CODES = range(4)
ORDER = 4            # of the polynomial in VT at tref
SLOPE_ORDER = 4      # of the temperature slope in VT
TREF = 27.0
COLUMNS = ("code", "vt_v", "temp_c", "f_hz", "amp_v")
# Ranges that a column of a Snavel table must keep; a swapped or misread column leaves them.
RANGES = {"code": (0, 3), "vt_v": (-0.2, 1.5), "temp_c": (-60.0, 200.0), "f_hz": (1e9, 5e9), "amp_v": (1e-3, 3.0),
          "vcm_v": (0.0, 1.5), "isup_a": (1e-4, 0.1), "riref_ohm": (10.0, 1e6)}
# Optional columns, averaged at tref into the card's scalars
SCALARS = {"vcm": "vcm_v", "isup": "isup_a", "riref": "riref_ohm"}


class FitError(Exception):
    pass


def read_table(path):
    """Rows of a CSV table with the named columns, checked against their ranges."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from error
    with handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise FitError(f"{path}: missing column {', '.join(missing)}")
        names = COLUMNS + tuple(column for column in SCALARS.values() if column in reader.fieldnames)
        try:
            rows = [{name: float(row[name]) for name in names} for row in reader]
        except (TypeError, ValueError) as error:
            raise FitError(f"{path}: a value that is not a number ({error})") from error
    check(rows)
    return rows


def check(rows):
    if not rows:
        raise FitError("an empty table")
    for name, (low, high) in RANGES.items():
        values = [row[name] for row in rows if name in row]
        if name in COLUMNS and len(values) != len(rows) or 0 < len(values) < len(rows):
            raise FitError(f"column {name} is missing from some rows")
        outside = [value for value in values if not (math.isfinite(value) and low <= value <= high)]
        if outside:
            raise FitError(f"column {name} holds {outside[0]:g}, outside {low:g} to {high:g}: a swapped or misread column")
    codes = [row["code"] for row in rows]
    if any(code != round(code) for code in codes):
        raise FitError("column code holds a value that is not a whole number")


def design(vt, temp, tref=TREF):
    """The fit's matrix: powers of VT, then the temperature step times powers of VT."""
    vt, step = np.asarray(vt, dtype=float), np.asarray(temp, dtype=float) - tref
    columns = [vt ** power for power in range(ORDER + 1)] + [step * vt ** power for power in range(SLOPE_ORDER + 1)]
    return np.column_stack(columns)


def fit(rows, tref=TREF):
    """Coefficients a{k}{i}, b{k}{j}, amp{k} for every code, from checked rows."""
    check(rows)
    coefficients = {}
    for code in CODES:
        mine = [row for row in rows if round(row["code"]) == code]
        at_tref = [row for row in mine if abs(row["temp_c"] - tref) < 1e-6]
        elsewhere = [row for row in mine if abs(row["temp_c"] - tref) >= 1e-6]
        tunes = {round(row["vt_v"], 6) for row in at_tref}
        hot_tunes = {round(row["vt_v"], 6) for row in elsewhere}
        if len(tunes) < ORDER + 1 or len(hot_tunes) < SLOPE_ORDER + 1:
            raise FitError(f"code {code}: {len(tunes)} VT points at {tref:g} C and {len(hot_tunes)} at other temperatures; "
                           f"the polynomial needs {ORDER + 1} and {SLOPE_ORDER + 1}: the table is too short")
        matrix = design([row["vt_v"] for row in mine], [row["temp_c"] for row in mine], tref)
        target = np.array([row["f_hz"] for row in mine])
        solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
        if rank < matrix.shape[1]:
            raise FitError(f"code {code}: the table does not determine the polynomial (rank {rank} of {matrix.shape[1]})")
        for power in range(ORDER + 1):
            coefficients[f"a{code}{power}"] = float(solution[power])
        for power in range(SLOPE_ORDER + 1):
            coefficients[f"b{code}{power}"] = float(solution[ORDER + 1 + power])
        coefficients[f"amp{code}"] = float(np.mean([row["amp_v"] for row in at_tref]))
    at_tref = [row for row in rows if abs(row["temp_c"] - tref) < 1e-6]
    for key, column in SCALARS.items():
        if at_tref and column in at_tref[0]:
            coefficients[key] = float(np.mean([row[column] for row in at_tref]))
    coefficients["tref"] = tref
    return coefficients


def frequency(coefficients, code, vt, temp):
    """The model's frequency in Hz at a whole code, as the Verilog-A computes it."""
    step = temp - coefficients["tref"]
    value = sum(coefficients[f"a{code}{power}"] * vt ** power for power in range(ORDER + 1))
    return value + step * sum(coefficients[f"b{code}{power}"] * vt ** power for power in range(SLOPE_ORDER + 1))


def write_card(coefficients, path, name="snavel_vco_fit", comment=""):
    """A .model card of the coefficients for ngspice with the compiled model loaded."""
    lines = [f"* {line}" for line in comment.splitlines()]
    lines.append(f".model {name} snavel_vco")
    lines += [f"+ {key}={value:.10g}" for key, value in coefficients.items()]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_card(path):
    """Coefficients of a card that write_card made."""
    text = open(path).read()
    found = dict(re.findall(r"^\+\s*(\w+)=(\S+)\s*$", text, re.M))
    needed = [f"a{code}{power}" for code in CODES for power in range(ORDER + 1)]
    needed += [f"b{code}{power}" for code in CODES for power in range(SLOPE_ORDER + 1)]
    needed += [f"amp{code}" for code in CODES] + list(SCALARS) + ["tref"]
    missing = [key for key in needed if key not in found]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    return {key: float(value) for key, value in found.items()}
