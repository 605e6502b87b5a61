"""ngspice raw files and flattened listings"""

import re

import numpy as np

from meas.vco import MeasureError

DEVICE = re.compile(r"^\s*\d+\s*:\s*(n\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+:sg13g2_lv_[np]mos\S*)", re.I)


def read_raw(path):
    """Vectors of a real binary raw file, by lower-case name."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data where real was expected")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: header without variable or point counts") from error
    start = header.index("Variables:") + 1
    names = [line.split()[1].lower() for line in header[start:start + count]]
    body = np.frombuffer(data[marker + len("Binary:\n"):], dtype="<f8")
    if body.size != count * points:
        raise MeasureError(f"{path}: {body.size} values where {count} x {points} were expected")
    table = body.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite values")
    return {name: table[:, index] for index, name in enumerate(names)}


def devices(path):
    """MOS instances of an expanded listing as (name, drain, gate, source, bulk)."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    found = [DEVICE.match(line).groups()[:5] for line in lines if DEVICE.match(line)]
    if not found:
        raise MeasureError(f"{path}: no MOS device in the listing")
    return found


def node(vectors, name):
    """A node voltage from the raw vectors, ground included."""
    if name in ("0", "gnd"):
        return np.zeros_like(vectors["time"])
    try:
        return vectors[f"v({name})"]
    except KeyError as error:
        raise MeasureError(f"node {name} was not saved") from error


def stress(vectors, instances, mask):
    """Largest gate-source, gate-drain or drain-source voltage of any MOS, and where it was."""
    largest, where = 0.0, None
    for name, drain, gate, source, _ in instances:
        terminals = {"d": node(vectors, drain)[mask], "g": node(vectors, gate)[mask], "s": node(vectors, source)[mask]}
        for first, second in ("gs", "gd", "ds"):
            value = float(np.max(np.abs(terminals[first] - terminals[second])))
            if value > largest:
                largest, where = value, f"{name} v{first}{second}"
    return largest, where
