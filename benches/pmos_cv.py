#!/usr/bin/env python3
# PMOS C-V map: runs benches/pmos_cv.sp at tt, ss and ff and generates doc/plots/pmos_cv.png
# Needs ngspice, numpy and matplotlib. Data goes to build/cv/.
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pmos_cv.sp"
BUILD = ROOT / "build" / "cv"
PLOT = ROOT / "doc" / "plots" / "pmos_cv.png"
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
CORNERS = ["tt", "ss", "ff"]
TEMPS = [0, 27, 105]


def write_spiceinit():
    osdi = Path(PDK) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi '{osdi / name}.osdi'" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    (BUILD / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_corner(corner):
    deck = BUILD / f"pmos_cv_{corner}.sp"
    deck.write_text(DECK.read_text().replace("cornerMOSlv.lib mos_tt", f"cornerMOSlv.lib mos_{corner}"))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(BUILD), PDK_ROOT=PDK)
    result = subprocess.run(["ngspice", "-b", str(deck)], env=env, cwd=BUILD,
                            capture_output=True, text=True, timeout=600)
    (BUILD / f"pmos_cv_{corner}.log").write_text(result.stdout + result.stderr)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("cv ")]
    if len(rows) != 131 * len(TEMPS):
        sys.exit(f"pmos_cv: {corner} gave {len(rows)} points, see {BUILD}/pmos_cv_{corner}.log")
    data = np.array(rows, dtype=float)
    bias = data[data[:, 0] == TEMPS[0], 1]
    cap = {t: data[data[:, 0] == t, 2] for t in TEMPS}
    return bias, cap


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    write_spiceinit()

    # run the three process corners
    maps = {}
    for corner in CORNERS:
        print(f"pmos_cv: running {corner}", flush=True)
        maps[corner] = run_corner(corner)

    # save the table and the box slope
    table = []
    for corner, (bias, cap) in maps.items():
        box = (cap[105] - cap[0]) / (cap[27] * 105) * 1e6
        maps[corner] = (bias, cap, box)
        for i, v in enumerate(bias):
            table.append([CORNERS.index(corner), v, cap[0][i], cap[27][i], cap[105][i], box[i]])
    np.savetxt(BUILD / "pmos_cv.txt", np.array(table), fmt="%.6g",
               header="corner(0=tt,1=ss,2=ff) vgw_V c0_F c27_F c105_F box_ppm_per_K")

    # plot capacitance and box slope
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.4), sharex=True)
    styles = {"tt": "-", "ss": "--", "ff": ":"}
    colours = {0: "tab:blue", 27: "tab:green", 105: "tab:red"}
    for corner, (bias, cap, box) in maps.items():
        for t in TEMPS:
            top.plot(bias, cap[t] * 1e15, styles[corner], color=colours[t], lw=1,
                     label=f"{corner} {t} C")
        bottom.plot(bias, box, styles[corner], color="k", lw=1, label=corner)
    top.set_ylabel("C (fF), w=10u l=0.2u ng=10")
    top.legend(fontsize=6, ncol=3)
    top.grid(alpha=0.3)
    bottom.set_ylabel("box dC/dT, 0 to 105 C (ppm/K)")
    bottom.set_xlabel("gate-to-well voltage (V)")
    bottom.set_ylim(-1000, 3000)
    bottom.axhline(0, color="grey", lw=0.5)
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    fig.suptitle("sg13_lv_pmos, D=S=B, 2.5 GHz", fontsize=10)
    fig.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(PLOT, dpi=64)
    print(f"pmos_cv: wrote {PLOT} and {BUILD / 'pmos_cv.txt'}")

    # print the regions at typical
    bias, cap, box = maps["tt"]
    for v in (-1.2, -0.8, -0.4, -0.3, 0.0, 0.3, 0.6, 0.8, 1.0, 1.2):
        i = int(np.argmin(abs(bias - v)))
        line = " ".join(f"{c} {maps[c][2][i]:7.0f}" for c in CORNERS)
        print(f"pmos_cv: vgw {v:5.2f} V  C27 {cap[27][i] * 1e15:6.2f} fF  box ppm/K: {line}")


if __name__ == "__main__":
    main()
