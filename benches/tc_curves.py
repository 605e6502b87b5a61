"""Frequency against temperature of the TC benches' chosen settings"""

import re
import sys
from pathlib import Path

BENCHES = ("tc", "tc_single")
TEMPERATURES = (0, 27, 53, 79, 105)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
FOLDER = re.compile(r"^(\w+?)_vdd_([\d.]+)$")


def curve(path):
    """Chosen setting, frequency at each temperature and TC from one command log."""
    figures = dict(FIGURE.findall(path.read_text()))
    names = ["code", "vt_v"] + [f"f{temperature}_ghz" for temperature in TEMPERATURES] + ["tc_ppm"]
    missing = [name for name in names if name not in figures]
    if missing:
        sys.exit(f"tc_curves: {path} gives no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def main(folder, corners):
    # read every corner's log of both benches
    found = {}
    for path in sorted(Path(folder).glob("**/spec/*/*/command.log")):
        bench, where = path.parent.parent.name, FOLDER.match(path.parent.name)
        if bench in BENCHES and where:
            found[bench, where[1], where[2]] = curve(path)

    # print each curve in full, failing on any that did not run
    for corner in corners:
        for bench in BENCHES:
            runs = [(supply, figures) for (name, place, supply), figures in found.items() if name == bench and place == corner]
            if len(runs) != 1:
                sys.exit(f"tc_curves: {len(runs)} runs of {bench} at {corner} under {folder}, not 1")
            supply, figures = runs[0]
            print(f"curve {bench} {corner} vdd={supply}: " + ", ".join(f"{name}={value}" for name, value in figures.items()))


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: tc_curves.py RUN_FOLDER CORNER...")
    main(sys.argv[1], sys.argv[2:])
