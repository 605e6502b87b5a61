"""Model against transistors"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import fit  # noqa: E402
from model_fit import CHECK_TUNES, FIT_TUNES, NOMINAL  # noqa: E402

COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
TEMPERATURES = np.linspace(0.0, 105.0, 106)
TUNES = np.linspace(0.1, 1.1, 101)


def read_rows(path):
    with open(path, newline="") as handle:
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
    if not rows:
        raise SystemExit(f"plot: {path} holds no rows")
    return rows


def role(row):
    """Fit or check point, by the VT grids of the model bench."""
    tune = round(row["vt_v"], 6)
    if any(abs(tune - point) < 1e-6 for point in FIT_TUNES):
        return "fit"
    if any(abs(tune - point) < 1e-6 for point in CHECK_TUNES):
        return "check"
    raise SystemExit(f"plot: VT {tune} V is on neither the fit grid nor the check grid")


def plot_tuning(coefficients, rows, corner, path):
    tref = coefficients["tref"]
    figure, axes = plt.subplots(figsize=(6.4, 4.2))

    # draw the model lines and the transistor points at tref
    for code in fit.CODES:
        model = [fit.frequency(coefficients, code, tune, tref) / 1e9 for tune in TUNES]
        axes.plot(TUNES, model, "-", color=COLOURS[code], lw=1, label=f"code {code} model")
        for kind, marker in (("fit", "o"), ("check", "x")):
            points = [(row["vt_v"], row["f_hz"] / 1e9) for row in rows
                      if round(row["code"]) == code and abs(row["temp_c"] - tref) < 1e-6 and role(row) == kind]
            if points:
                tunes, frequencies = zip(*points)
                axes.plot(tunes, frequencies, marker, color=COLOURS[code], ms=5, mfc="none")

    # add legend entries for the point kinds
    axes.plot([], [], "o", color="k", mfc="none", label="transistors, fit point")
    axes.plot([], [], "x", color="k", label="transistors, check point")
    axes.set_xlabel("VT (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Model and extracted core at {corner}, {tref:g} C, model bench", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=64)
    plt.close(figure)
    print(f"wrote {path}")


def plot_temperature(coefficients, rows, corner, path):
    code, tune = NOMINAL
    figure, axes = plt.subplots(figsize=(6.4, 3.6))

    # draw the model line and the nominal setting's transistor points
    model = [fit.frequency(coefficients, code, tune, temperature) / 1e9 for temperature in TEMPERATURES]
    axes.plot(TEMPERATURES, model, "-", color=COLOURS[code], lw=1, label="model")
    points = sorted((row["temp_c"], row["f_hz"] / 1e9) for row in rows
                    if round(row["code"]) == code and abs(row["vt_v"] - tune) < 1e-6)
    if not points:
        raise SystemExit(f"plot: the table holds no run of code {code} at VT {tune} V")
    temperatures, frequencies = zip(*points)
    axes.plot(temperatures, frequencies, "o", color=COLOURS[code], mfc="none", label="transistors, fit point")

    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency (GHz)")
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.set_title(f"Code {code}, VT {tune} V at {corner}: model and extracted core", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=64)
    plt.close(figure)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("card", type=Path, help="card from the model bench (build/model/CORNER.mod)")
    parser.add_argument("table", type=Path, help="its transistor table (build/model/table_CORNER.csv)")
    parser.add_argument("folder", type=Path, help="where the PNGs go")
    arguments = parser.parse_args()

    # read the card and the runs it was fitted to
    coefficients = fit.read_card(arguments.card)
    rows = read_rows(arguments.table)
    fit.check(rows)
    corner = arguments.card.stem
    print(f"plot: {len(rows)} transistor runs against the card of {corner}")

    plot_tuning(coefficients, rows, corner, arguments.folder / "model_tuning.png")
    plot_temperature(coefficients, rows, corner, arguments.folder / "model_temperature.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
