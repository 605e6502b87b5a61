"""Magic extraction of a cell with isolboxes"""

# Usage: python3 layout/extract.py build/layout/CELL.gds circuits/CELL.sp build/extracted/CELL.spice
#
# Magic extracts the transistors and wiring capacitance of the flattened layout, with each
# isolated p-well as a net of its own, but it has no isolbox device. The schematic's isolbox
# instances are copied into the netlist, so that their junctions are simulated. Only the kit's
# KLayout LVS deck recognises an isolbox in the layout.

import os
import re
import subprocess
import sys
from pathlib import Path

SCRIPT = """gds readonly true
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
extract do aliases
extract all
ext2spice cthresh 0
ext2spice -o {cell}.magic.spice
quit -noprompt
"""


def subcircuit(schematic, cell):
    """The ports and the isolbox lines of the schematic's .subckt."""
    text = re.sub(r"\n\+", " ", Path(schematic).read_text())
    ports, isolboxes = None, []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        words = line.split()
        if words[:2] == [".subckt", cell]:
            ports = words[2:]
        elif ports and words and words[0][0] in "Xx" and "isolbox" in [word.lower() for word in words]:
            isolboxes.append(line)
    if not ports:
        raise SystemExit(f"extract: no .subckt {cell} in {schematic}")
    return ports, isolboxes


def main():
    gds, schematic, target = map(Path, sys.argv[1:4])
    cell = gds.stem
    work = target.parent / f"magic-{cell}"
    work.mkdir(parents=True, exist_ok=True)

    # run Magic on the flattened layout
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    (work / "extract.tcl").write_text(SCRIPT.format(gds=gds.resolve(), cell=cell))
    with open(work / "extract.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=work,
                       stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, timeout=600, check=True)
    found = work / f"{cell}.magic.spice"
    if not found.exists():
        raise SystemExit(f"extract: Magic wrote no netlist; see {work}/extract.log")

    # keep the devices and the wiring capacitors, named as signoff names them
    devices, capacitors = [], []
    for line in found.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0][0] in "Cc":
            capacitors.append(" ".join([f"Cw{len(capacitors)}", *words[1:]]))
        else:
            devices.append(line)
    if not devices:
        raise SystemExit(f"extract: Magic found no device in {gds}")

    # wrap them in the schematic's ports, with its isolboxes
    ports, isolboxes = subcircuit(schematic, cell)
    lines = [f"* {cell}, extracted by Magic from {gds}, isolboxes from {schematic}",
             f".subckt {cell} {' '.join(ports)}", *devices, *isolboxes, *capacitors, f".ends {cell}"]
    target.write_text("\n".join(lines) + "\n")
    print(f"extract: {target}: {len(devices)} transistors, {len(isolboxes)} isolboxes, {len(capacitors)} capacitors")


main()
