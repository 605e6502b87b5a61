"""Snavel's drawn core: pair, varactor, bank, tail and buffer, one cell each, with the kit's PCells.

Run from the project's root:
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py [-rd cells=pair,tail]
It writes build/layout/CELL.gds for each cell. The drawing rules used below are the kit's
(SG13G2 layout rules); the numbers beside them name the rule.
"""

import os
import sys
import klayout.db as db

OUT = "build/layout"

# layer: (number, datatype); labels go on purpose 25, pins on purpose 2
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "Metal2": 10, "pSD": 14,
    "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "MIM": 36, "Via3": 49, "Metal4": 50,
    "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "Vmim": 129,
    "TopVia2": 133, "TopMetal2": 134,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# via: (size, space, enclosure below on the narrow sides, on the ends) in um
VIA_RULES = {
    "Cont": (0.16, 0.18, 0.0, 0.05),      # Cnt.a, Cnt.b; M1.c, M1.c1
    "Via1": (0.19, 0.22, 0.01, 0.05),     # V1.a, V1.b; V1.c, V1.c1
    "Via2": (0.19, 0.22, 0.005, 0.05),    # Vn.a, Vn.b; Vn.c, Vn.c1
    "Via3": (0.19, 0.22, 0.005, 0.05),
    "Via4": (0.19, 0.22, 0.005, 0.05),
    "TopVia1": (0.42, 0.42, 0.1, 0.1),    # TV1.a, TV1.b; TV1.c
    "TopVia2": (0.9, 1.06, 0.5, 0.5),     # TV2.a, TV2.b; TV2.c, TV2.d
}
# least width and space of each metal: M1.a/b, Mn.a/b, TM1.a/b, TM2.a/b
METAL_RULES = {"Metal1": (0.16, 0.18), "Metal2": (0.2, 0.21), "Metal3": (0.2, 0.21), "Metal4": (0.2, 0.21),
               "Metal5": (0.2, 0.21), "TopMetal1": (1.64, 1.64), "TopMetal2": (2.0, 2.0)}

DBU = 0.001


def um(value):
    """Round to the 5 nm grid, in database units."""
    return int(round(value / 0.005)) * 5


class Drawing:
    """One cell under construction, with the shared drawing helpers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.lib = db.Library.library_by_name("SG13_dev")
        if self.lib is None:
            raise SystemExit("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH")

    def layer(self, name, purpose=0):
        return self.layout.layer(LAYERS[name], purpose)

    def rect(self, name, x1, y1, x2, y2, purpose=0):
        box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.cell.shapes(self.layer(name, purpose)).insert(box)
        return box

    def pcell(self, kind, x=0.0, y=0.0, rotate=0, mirror=False, **params):
        """Place one of the kit's PCells (values as strings such as '2u') at (x, y) um."""
        declaration = self.lib.layout().pcell_declaration(kind)
        if declaration is None:
            raise SystemExit(f"the kit has no PCell {kind}")
        values = {p.name: params.get(p.name, p.default) for p in declaration.get_parameters()}
        variant = self.layout.add_pcell_variant(self.lib, declaration.id(), values)
        trans = db.Trans(rotate, mirror, um(x), um(y))
        return self.cell.insert(db.CellInstArray(variant, trans))

    def shapes_of(self, instance, name, purpose=0):
        """Boxes of one layer in a placed PCell, in the cell's coordinates (dbu)."""
        child = self.layout.cell(instance.cell_index)
        region = db.Region(child.begin_shapes_rec(self.layer(name, purpose)))
        # the kit's pmos draws its first strip and gate twice, so equal boxes count once
        boxes = {p.bbox().transformed(instance.trans) for p in region.each()}
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def vias(self, via, x1, y1, x2, y2, space=None):
        """An array of one via layer filling the box (um) as its size and space allow; returns the count."""
        size, least, _, _ = VIA_RULES[via]
        space = space or least
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2
        y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2
        for i in range(nx):
            for j in range(ny):
                self.rect(via, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
        return nx * ny

    def stack(self, x1, y1, x2, y2, low, high):
        """Metal from low to high over the box (um), with via arrays between; the box must hold each via
        with its enclosure."""
        first, last = METALS.index(low), METALS.index(high)
        for n in range(first, last + 1):
            self.rect(METALS[n], x1, y1, x2, y2)
        for n in range(first, last):
            _, _, side, end = VIA_RULES[VIAS[n]]
            margin = max(side, end)
            self.vias(VIAS[n], x1 + margin, y1 + margin, x2 - margin, y2 - margin)

    def label(self, net, metal, x1, y1, x2, y2):
        """A port: a pin shape and a text on the metal, inside a shape drawn on that metal."""
        self.rect(metal, x1, y1, x2, y2, purpose=2)
        text = db.Text(net, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
        self.cell.shapes(self.layer(metal, 25)).insert(text)

    def box_um(self, box):
        return (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


def mos_row(d, kind, wf, l, nf, x, y):
    """One row of nf fingers of wf by l (um) from the kit's PCell, with its lower-left diffusion corner at
    (x, y), wired as in most analog rows:
      gate   a GatPoly bar over the top ends, contacted to a Metal1 bar ("g")
      source the even strips run down in Metal1 to a bar under the row ("s")
      drain  the odd strips carry Via1 arrays to Metal2 strips, joined by a Metal2 bar above the gate bar ("d")
    Returns the bars as (x1, y1, x2, y2) um and the row's outline."""
    inst = d.pcell(kind, x, y, w=f"{wf * nf:.4g}u", l=f"{l:.4g}u", ng=str(nf))
    strips = [d.box_um(b) for b in d.shapes_of(inst, "Metal1")]
    gates = [d.box_um(b) for b in d.shapes_of(inst, "GatPoly")]
    if len(strips) != nf + 1 or len(gates) != nf:
        raise SystemExit(f"{kind} PCell w={wf * nf}u ng={nf}: {len(strips)} strips and {len(gates)} gates")
    top = max(g[3] for g in gates)             # poly end, Gat.c (0.18) over the diffusion
    left, right = min(s[0] for s in strips), max(s[2] for s in strips)
    # gate bar: poly 0.30 tall touching every finger's end, at least one contact wide (Cnt.d)
    middle = (gates[0][0] + gates[-1][2]) / 2
    start, stop = min(gates[0][0], middle - 0.15), max(gates[-1][2], middle + 0.15)
    d.rect("GatPoly", start, top, stop, top + 0.30)
    d.vias("Cont", start + 0.07, top + 0.07, stop - 0.07, top + 0.23)
    g = (start + 0.02, top + 0.07, stop - 0.02, top + 0.23)
    d.rect("Metal1", *g)
    # source: even strips down to a Metal1 bar 0.30 under the diffusion (0.30 from the drains' ends, M1.b)
    bottom = y - 0.30
    for s in strips[0::2]:
        d.rect("Metal1", s[0], bottom, s[2], s[1])
    src = (left, bottom - 0.28, right, bottom)
    d.rect("Metal1", *src)
    # drain: odd strips widened to 0.21 for Via1 (V1.c), Metal2 strips up to a bar above the gate bar
    dtop = top + 0.23 + 0.30
    for s in strips[1::2]:
        cx = (s[0] + s[2]) / 2
        d.rect("Metal1", cx - 0.105, s[1], cx + 0.105, s[3])
        d.vias("Via1", cx - 0.095, s[1] + 0.05, cx + 0.095, s[3] - 0.05)
        d.rect("Metal2", cx - 0.105, s[1], cx + 0.105, dtop)
    drains = strips[1::2]
    drn = (drains[0][0] - 0.025, dtop, drains[-1][2] + 0.025, dtop + 0.30)
    d.rect("Metal2", *drn)
    return {"g": g, "s": src, "d": drn, "box": (left - 0.07, src[1], right + 0.07, drn[3])}


# ---------------------------------------------------------------- cells
# Each drawing function takes a Drawing and draws one block with its ports labelled.

# ---- pair (drawn by draw_pair) ----

def ptap(d, x1, y1, x2, y2, contacts=None):
    """A p+ substrate tie over the box (um) under Metal1, contacted over `contacts` (default the box)."""
    d.rect("Activ", x1, y1, x2, y2)
    d.rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)       # pSD.c1
    cx1, cy1, cx2, cy2 = contacts or (x1, y1, x2, y2)
    d.vias("Cont", cx1 + 0.07, cy1 + 0.07, cx2 - 0.07, cy2 - 0.07)
    d.rect("Metal1", x1, y1, x2, y2)


def dummy_finger(d, wf, l, x, y, tie_x):
    """One NMOS finger at (x, y) with gate, source and drain joined in Metal1 and run out to tie_x."""
    inst = d.pcell("nmos", x, y, w=f"{wf:.4g}u", l=f"{l:.4g}u", ng="1")
    gate = d.box_um(d.shapes_of(inst, "GatPoly")[0])
    strips = [d.box_um(b) for b in d.shapes_of(inst, "Metal1")]
    top, cx = gate[3], (gate[0] + gate[2]) / 2
    d.rect("GatPoly", cx - 0.15, top, cx + 0.15, top + 0.30)
    d.rect("Cont", cx - 0.08, top + 0.07, cx + 0.08, top + 0.23)
    d.rect("Metal1", min(tie_x, strips[0][0]), top - 0.38, max(tie_x, strips[-1][2]), top + 0.28)


def span(xa, xb, y1, y2):
    """The box between two x values in either order and y1..y2 (um)."""
    return min(xa, xb), y1, max(xa, xb), y2


def draw_pair(d):
    wf, l, half, pitch = 10.0, 0.13, 10, 0.51
    x0 = -(2 * half * pitch + 0.30) / 2           # left diffusion edge of a row
    edge, tap = 7.6, 6.48                          # cell half width, inner edge of the tap columns
    strap, tower = (0.6, 1.4), (1.7, 3.3)          # |x| of the gate straps (Metal5) and drain towers
    rows = {"top": 17.5, "bottom": 0.0}
    order = {"top": ("P", "N"), "bottom": ("N", "P")}
    side_x = {"P": -1, "N": 1}                     # DP and GN on the left, DN and GP on the right

    # rows of two half devices sharing the middle source, dummies and tap columns at the ends
    bars = {}
    for row, y in rows.items():
        for i, dev in enumerate(order[row]):
            x = x0 + i * half * pitch
            bars[row, i] = b = mos_row(d, "nmos", wf, l, half, x, y)
            b["top"] = b["g"][1] - 0.07
            b["sites"] = [x + 0.15 + k * pitch for k in range(2, half, 2)]
            d.rect("Metal1", b["g"][0], b["top"] + 0.02, b["g"][2], b["top"] + 0.28)
        dummy_finger(d, wf, l, x0 - 1.02, y, -tap - 0.2)
        dummy_finger(d, wf, l, -x0 + 0.21, y, tap + 0.2)
    ytop = bars["top", 0]["d"][1] + 1.9
    for sign in (-1, 1):
        ptap(d, *span(sign * tap, sign * (tap + 0.4), -3.0, rows["top"] + 10.0),
             contacts=span(sign * tap, sign * (tap + 0.4), -2.0, rows["top"] + 10.0))

    # gate contacts up to Metal3 between the drain strips
    def gate_site(cx, top):
        d.vias("Via1", cx - 0.095, top + 0.055, cx + 0.095, top + 0.245)
        d.vias("Via2", cx - 0.095, top + 0.055, cx + 0.095, top + 0.245)
        for metal in ("Metal2", "Metal3"):
            d.rect(metal, cx - 0.195, top - 0.13, cx + 0.195, top + 0.27)

    def gate_strap(dev):
        s = side_x[dev] * -1                       # GP rises beside DN, GN beside DP
        return sorted((s * strap[0], s * strap[1]))

    # bottom row: each half straight up to its gate strap
    for i, dev in enumerate(order["bottom"]):
        b = bars["bottom", i]
        for cx in b["sites"]:
            gate_site(cx, b["top"])
        xs = sorted(b["sites"])
        d.rect("Metal3", xs[0] - 0.3, b["top"] - 0.13, xs[-1] + 0.3, b["top"] + 0.27)
        g1, g2 = gate_strap(dev)
        d.stack(g1, b["top"] - 0.13, g2, b["top"] + 0.27, "Metal3", "Metal5")
        d.rect("Metal5", g1, b["top"] - 0.13, g2, ytop)
        d.label("G" + dev, "Metal5", g1, ytop - 0.8, g2, ytop)

    # top row: the gates cross, one run on the contact row and one over the diffusion below it
    left, right = bars["top", 0], bars["top", 1]
    top = left["top"]
    for cx in left["sites"]:
        gate_site(cx, top)
    for cx in right["sites"][1:]:
        gate_site(cx, top)
    d.rect("Metal3", left["sites"][0] - 0.3, top - 0.13, strap[1], top + 0.27)
    d.stack(strap[0], top - 0.13, strap[1], top + 0.27, "Metal3", "Metal5")
    d.rect("Metal3", -strap[1], top - 1.0, right["sites"][-1] + 0.3, top - 0.5)
    d.rect("Metal3", right["sites"][1] - 0.25, top - 1.0, right["sites"][-1] + 0.3, top + 0.27)
    d.stack(-strap[1], top - 1.0, -strap[0], top - 0.5, "Metal3", "Metal5")

    # top row drains: towers from the drain bars to the TopMetal1 straps
    for i, dev in enumerate(order["top"]):
        dtop = bars["top", i]["d"][1]
        s = side_x[dev]
        d.stack(*span(s * tower[0], s * tower[1], dtop, dtop + 1.5), "Metal2", "TopMetal1")

    # bottom row drains: risers to two Metal4 runs between the rows, crossing to the other side
    dtop = bars["bottom", 0]["d"][1]
    bands = {"P": (dtop + 1.0, dtop + 2.5), "N": (dtop + 4.0, dtop + 5.5)}
    for i, dev in enumerate(order["bottom"]):
        s = side_x[dev]
        y1, y2 = bands[dev]
        rx = sorted((-s * 3.6, -s * 4.5))
        d.stack(rx[0], dtop, rx[1], dtop + 0.8, "Metal2", "Metal3")
        d.rect("Metal3", rx[0], dtop, rx[1], y2)
        d.stack(rx[0], y1, rx[1], y2, "Metal3", "Metal4")
        d.rect("Metal4", *span(-s * 4.5, s * tower[1], y1, y2))
        d.stack(*span(s * tower[0], s * tower[1], y1, y2), "Metal4", "TopMetal1")
        d.rect("TopMetal1", *span(s * 1.0, s * 4.0, y1 - 0.3, ytop))
        d.label("D" + dev, "TopMetal1", *span(s * 1.0, s * 4.0, ytop - 1.0, ytop))

    # sources: Metal2 and Metal3 over each row's source bar, joined by Metal3 columns at the sides
    for row, y in rows.items():
        sb = bars[row, 0]["s"]
        low = y - (1.6 if row == "bottom" else 0.9)
        d.vias("Via1", x0 + 0.1, sb[1] + 0.045, -x0 - 0.1, sb[3] - 0.045)
        d.vias("Via2", x0 + 0.1, sb[1] + 0.045, -x0 - 0.1, sb[3] - 0.045)
        d.rect("Metal2", x0, low, -x0, sb[3])
        d.rect("Metal3", -edge, low, edge, sb[3])
    for sign in (-1, 1):
        d.rect("Metal3", *span(sign * edge, sign * (edge - 1.5), rows["bottom"] - 1.6, rows["top"] - 0.3))
    d.label("S", "Metal3", -1.0, rows["bottom"] - 1.6, 1.0, rows["bottom"] - 0.3)

    # substrate: tap row and Metal1/Metal2 strap along the bottom
    ptap(d, -tap - 0.4, -3.0, tap + 0.4, -2.4)
    for metal in ("Metal1", "Metal2"):
        d.rect(metal, -edge, -3.4, edge, -2.0)
    d.vias("Via1", -edge + 0.1, -3.3, edge - 0.1, -2.1)
    d.label("VSS", "Metal2", -edge, -3.4, edge, -2.0)


# ---- tail (drawn by draw_tail) ----

def unit_row(d, nets, wf, l, x, y, buses, tie):
    """One diffusion of fingers wf by l (um) at (x, y), nets = (strip nets, gate nets) in order.
    Strips named in `buses` (net: (y1, y2) over the row) reach a Metal2 bus there and VSS strips run
    down to a Metal1 bar. The gates of each run of one net share a poly bar and contact pad on top:
    G pads rise in Metal2 to a bus, D pads reach a Metal3 bus, and VSS pads join the outer strip and
    run out by `tie` to the tap columns. Returns the bars and buses (um) by net."""
    strip_nets, gate_nets = nets
    inst = d.pcell("nmos", x, y, w=f"{wf * len(gate_nets):.4g}u", l=f"{l:.4g}u", ng=str(len(gate_nets)))
    strips = [d.box_um(b) for b in d.shapes_of(inst, "Metal1")]
    gates = [d.box_um(b) for b in d.shapes_of(inst, "GatPoly")]
    x1, x2, yt = strips[0][0] - 0.07, strips[-1][2] + 0.07, strips[0][3]
    out = {}

    # strips to their buses, VSS strips down to the bar
    for net, (b1, b2) in buses.items():
        out[net] = d.rect("Metal2", x1, y + b1, x2, y + b2)
    for box, net in zip(strips, strip_nets):
        cx = (box[0] + box[2]) / 2
        if net == "VSS":
            d.rect("Metal1", box[0], y - 0.30, box[2], y)
        elif net in buses:
            b1, b2 = buses[net]
            d.rect("Metal1", cx - 0.105, y + b1, cx + 0.105, y + b2)
            d.vias("Via1", cx - 0.095, y + b1 + 0.05, cx + 0.095, y + b2 - 0.05)
    out["VSS"] = d.rect("Metal1", x1 - tie, y - 0.58, x2 + tie, y - 0.30)

    # gate runs: poly bar, contacts and pad per run of one net
    runs = []
    for gate, net in zip(gates, gate_nets):
        if runs and runs[-1][0] == net:
            runs[-1][2] = gate
        else:
            runs.append([net, gate, gate])
    for net, first, last in runs:
        gl, gr = first[0], last[2]
        d.rect("GatPoly", gl, yt + 0.18, gr, yt + 0.48)
        d.vias("Cont", gl + 0.07, yt + 0.25, gr - 0.07, yt + 0.41)
        d.rect("Metal1", gl + 0.02, yt + 0.20, gr - 0.02, yt + 0.46)
        centres = [(g[0] + g[2]) / 2 for g in gates if gl <= g[0] and g[2] <= gr]
        if net == "VSS":
            at_left = gl < (x1 + x2) / 2
            tie_x = x1 - tie if at_left else x2 + tie
            outer = strips[0][2] if at_left else strips[-1][0]
            d.rect("Metal1", *span(tie_x, outer, yt - 0.30, yt + 0.46))
            d.rect("Metal1", *span(tie_x, gr - 0.02 if at_left else gl + 0.02, yt + 0.20, yt + 0.46))
            continue
        for cx in centres:
            d.vias("Via1", cx - 0.095, yt + 0.235, cx + 0.095, yt + 0.425)
            if net == "G":
                d.rect("Metal2", cx - 0.15, yt + 0.19, cx + 0.15, yt + 1.7)
            else:
                d.rect("Metal2", cx - 0.15, yt + 0.08, cx + 0.15, yt + 0.58)
                d.vias("Via2", cx - 0.095, yt + 0.235, cx + 0.095, yt + 0.425)
    out["D"] = d.rect("Metal3", x1, yt + 0.08, x2, yt + 0.58)
    out["G"] = d.rect("Metal2", x1, yt + 1.2, x2, yt + 1.7)
    return {net: d.box_um(box) for net, box in out.items()}


def draw_tail(d):
    # mirror rows: a dummy at each end, tail pairs (G) around three diode stacks (D) in each row
    diode = ["M2", "M1", "X", "M1", "M2", "VSS"]
    pattern = [("VSS", ["VSS"]), ("G", ["T", "VSS"] * 2), ("D", diode), ("G", ["T", "VSS"] * 3), ("D", diode),
               ("G", ["T", "VSS"] * 3), ("D", diode), ("G", ["T", "VSS"] * 2), ("VSS", ["VSS"])]
    strip_nets = ["VSS"] + [n for _, seq in pattern for n in seq]
    gate_nets = [g for g, seq in pattern for _ in seq]
    wf, l, pitch = 8.0, 0.96, 1.34
    width = len(gate_nets) * pitch + 0.30
    xm = -width / 2
    buses = {"M2": (0.6, 1.6), "M1": (2.2, 3.2), "X": (3.8, 4.8), "T": (5.4, 7.4)}
    tap = 0.21                                     # Activ gap from each row to its tap columns
    rows = {name: unit_row(d, (strip_nets, gate_nets), wf, l, xm, y, buses, tap + 0.2)
            for name, y in (("B", 0.0), ("A", 11.0))}
    edge = -xm + tap + 0.4

    # cascode row: XMCT halves around XMCR, dummies and tap columns at the ends
    yc, cl, gap = 22.5, 0.3, 0.6
    ct = 10 * 0.68 + 0.30
    cr = 2 * 0.68 + 0.30
    segments = [(-cr / 2 - gap - ct, 10), (-cr / 2, 2), (cr / 2 + gap, 10)]
    casc = [mos_row(d, "nmos", 10.0, cl, nf, x, yc) for x, nf in segments]
    ctop = casc[0]["g"][1] - 0.07
    dtop = casc[0]["d"][1]
    left, right = segments[0][0] - 0.4 - 0.98, segments[2][0] + ct + 0.4
    ctap = right + 0.98 + tap
    dummy_finger(d, 10.0, cl, left, yc, -ctap - 0.2)
    dummy_finger(d, 10.0, cl, right, yc, ctap + 0.2)
    for a, b in zip(casc, casc[1:]):
        d.rect("Metal1", a["g"][2], a["g"][1], b["g"][0], a["g"][3])

    # substrate: taps beside every row, a tap row under the cascodes and a VSS strap on the bottom edge
    for sign in (-1, 1):
        top = 24.0 if sign > 0 else 21.35
        ptap(d, *span(sign * (edge - 0.4), sign * edge, -2.4, top), contacts=span(sign * (edge - 0.4),
             sign * edge, -1.6, top))
        d.rect("Metal2", *span(sign * (edge - 0.31), sign * edge, -2.4, 21.35))
        d.vias("Via1", *span(sign * (edge - 0.26), sign * (edge - 0.05), -0.9, 21.3))
        ptap(d, *span(sign * ctap, sign * (ctap + 0.4), 20.95, yc + 10.5),
             contacts=span(sign * ctap, sign * (ctap + 0.4), 21.5, yc + 10.5))
    ptap(d, -edge, 20.95, edge, 21.35, contacts=(-edge + 0.5, 20.95, edge - 0.5, 21.35))
    vss = rows["A"]["VSS"]
    d.rect("Metal2", -edge, vss[1] - 0.42, edge, vss[3])
    d.vias("Via1", -edge + 0.6, vss[1] + 0.045, edge - 0.6, vss[3] - 0.045)
    ptap(d, -edge, -2.4, edge, -2.0)
    d.rect("Metal1", -edge, -2.4, edge, -0.30)
    d.rect("Metal2", -edge, -2.4, edge, -1.0)
    d.vias("Via1", -edge + 0.1, -2.3, edge - 0.1, -1.1)
    d.label("VSS", "Metal2", -edge, -2.4, edge, -1.0)

    # vertical Metal4 straps joining the rows' buses, and T, X and D up to the cascodes
    straps = {"M1": (-8.0, -7.0), "G": (-3.0, -2.0), "X": (-0.5, 0.5), "D": (2.0, 3.0), "M2": (7.0, 8.0),
              "T": (4.38, 5.58)}
    for net, (s1, s2) in straps.items():
        for row in rows.values():
            for x1, x2 in ((s1, s2), (-s2, -s1)) if net == "T" else ((s1, s2),):
                b = row[net]
                d.stack(x1, b[1], x2, b[3], "Metal3" if net == "D" else "Metal2", "Metal4")
    top_of = {"M1": rows["A"]["M1"][3], "M2": rows["A"]["M2"][3], "G": rows["A"]["G"][3],
              "X": yc - 0.3, "T": yc - 0.3, "D": dtop + 0.55}
    for net, (s1, s2) in straps.items():
        for x1, x2 in ((s1, s2), (-s2, -s1)) if net == "T" else ((s1, s2),):
            d.rect("Metal4", x1, rows["B"][net][1], x2, top_of[net])

    # cascode sources (T) and XMCR source (X) down to their straps, Metal2 along the T bars
    for seg in (casc[0], casc[2]):
        bar = seg["s"]
        d.rect("Metal2", bar[0], yc - 0.9, bar[2], bar[3])
        d.vias("Via1", bar[0] + 0.05, bar[1] + 0.045, bar[2] - 0.05, bar[3] - 0.045)
    for x1, x2 in ((4.38, 5.58), (-5.58, -4.38)):
        d.stack(x1, yc - 0.9, x2, yc - 0.3, "Metal2", "Metal4")
    d.rect("Metal1", -0.5, yc - 0.9, 0.5, casc[1]["s"][3])
    d.stack(-0.5, yc - 0.9, 0.5, yc - 0.3, "Metal1", "Metal4")

    # XMCR drain (D) over to its strap in Metal3
    d.rect("Metal2", -0.3, dtop, 0.3, dtop + 0.6)
    d.vias("Via2", -0.2, dtop + 0.1, 0.2, dtop + 0.5)
    d.rect("Metal3", -0.3, dtop + 0.05, 3.0, dtop + 0.55)
    d.vias("Via3", 2.05, dtop + 0.1, 2.95, dtop + 0.5)

    # output: the XMCT drains on a Metal3 strap along the top edge
    for seg in (casc[0], casc[2]):
        x1, _, x2, _ = seg["d"]
        d.rect("Metal2", x1, dtop, x2, dtop + 0.9)
        d.stack(x1, dtop + 0.9, x2, dtop + 2.4, "Metal2", "Metal3")
    d.rect("Metal3", casc[0]["d"][0], dtop + 0.9, casc[2]["d"][2], dtop + 2.4)
    ytop = dtop + 2.4
    d.label("S", "Metal3", -1.0, dtop + 0.9, 1.0, ytop)

    # IREF: the cascode gate bar out past the last strip, up to Metal3
    xs = segments[2][0] + 0.15 + 10 * 0.68
    d.rect("Metal1", casc[2]["g"][2], ctop + 0.02, xs + 0.2, ctop + 0.28)
    d.vias("Via1", xs - 0.095, ctop + 0.055, xs + 0.095, ctop + 0.245)
    d.vias("Via2", xs - 0.095, ctop + 0.055, xs + 0.095, ctop + 0.245)
    d.rect("Metal2", xs - 0.2, ctop - 0.13, xs + 0.2, ctop + 0.27)

    # resistors beside the cascodes, their D ends joined, and the MIM beside them
    yr = 23.5
    res = {"XRL": (11.5, 1.0, 5.0), "XRB": (13.4, 1.0, 1.0), "XR": (15.3, 2.0, 1.0)}
    for x, w, length in res.values():
        d.pcell("rppd", x, yr, w=f"{w:.4g}u", l=f"{length:.4g}u", b="0")
    d.rect("Metal1", res["XRL"][0] + 0.02, yr - 0.43, res["XR"][0] + res["XR"][1] - 0.02, yr - 0.13)
    d.stack(11.6, yr - 0.43, 12.4, yr - 0.13, "Metal1", "Metal3")
    d.rect("Metal3", 11.6, rows["A"]["D"][1], 12.4, yr - 0.13)
    xm_cap = 17.9
    d.pcell("cmim", xm_cap, yr, w="10u", l="10u")

    # IREF from XRL's top to the cascode gate
    d.stack(11.6, yr + 5.13, 12.4, yr + 5.43, "Metal1", "Metal3")
    d.rect("Metal3", xs - 0.2, ctop - 0.13, 12.4, ctop + 0.27)
    d.rect("Metal3", 11.6, yr + 5.13, 12.4, ctop + 0.27)
    d.label("IREF", "Metal3", 9.5, ctop - 0.13, 11.0, ctop + 0.27)

    # VB from XRB's top to the top edge
    d.stack(13.5, yr + 1.13, 14.3, yr + 1.43, "Metal1", "Metal3")
    d.rect("Metal3", 13.5, yr + 1.13, 14.3, ytop)
    d.label("VB", "Metal3", 13.5, ytop - 0.8, 14.3, ytop)

    # G from XR's top to the MIM's top plate and down to the mirror's G bus
    d.stack(15.4, yr + 1.13, 16.9, yr + 1.43, "Metal1", "Metal4")
    d.rect("Metal5", 15.4, yr + 1.13, 16.9, yr + 2.1)
    d.vias("Via4", 15.45, yr + 1.18, 16.85, yr + 1.38)
    d.vias("TopVia1", 15.5, yr + 1.23, 16.8, yr + 2.0)
    d.rect("TopMetal1", 15.0, yr + 0.8, xm_cap + 0.5, yr + 2.5)
    g = rows["A"]["G"]
    d.rect("Metal4", 15.8, g[1], 16.5, yr + 1.43)
    d.stack(15.8, g[1], 16.5, g[3], "Metal2", "Metal4")

    # MIM bottom plate to the right tap column
    d.stack(edge - 0.5, yr - 0.5, edge + 0.1, yr + 0.5, "Metal1", "Metal5")

    # code-3 branch left of the rows: XSX1, XSX0 and XMTX stacked in series, bottom up
    # Each row's drain bar lies on the next row's source bar, joined by a Via1 row.
    xb = -edge - 8.0
    stack = [("XSX1", 5.0, 0.13, 16), ("XSX0", 5.0, 0.13, 16), ("XMTX", 8.0, 0.96, 8)]
    branch, y = {}, -1.0
    for name, wf, length, nf in stack:
        width = nf * (length + 0.38) + 0.30
        branch[name] = mos_row(d, "nmos", wf, length, nf, xb - width / 2, y)
        y += wf + 1.29
    for low, high in zip(stack, stack[1:]):
        src = branch[high[0]]["s"]
        drn = branch[low[0]]["d"]
        x1, x2 = max(src[0], drn[0]), min(src[2], drn[2])
        d.vias("Via1", x1 + 0.05, src[1] + 0.045, x2 - 0.05, src[3] - 0.045)

    # gates out to pads in the gap beside the rows' tap column
    pad = (-edge - 2.05, -edge - 1.45)

    def gate_pad(name, y2):
        g = branch[name]["g"]
        d.rect("Metal1", g[2] - 0.1, g[1], pad[1], g[3])
        d.rect("Metal1", pad[0], g[1], pad[1], y2)

    for name, net in (("XSX1", "B1"), ("XSX0", "B0")):
        g = branch[name]["g"]
        gate_pad(name, g[1] + 0.5)
        d.stack(pad[0], g[1], pad[1], g[1] + 0.5, "Metal1", "Metal2")
        d.label(net, "Metal2", pad[0], g[1], pad[1], g[1] + 0.5)

    # XMTX gate to the mirror's G bus in Metal4
    gbus = rows["A"]["G"]
    gate_pad("XMTX", gbus[3])
    d.stack(pad[0], gbus[1], pad[1], gbus[3], "Metal1", "Metal4")
    d.stack(gbus[0], gbus[1], gbus[0] + 0.6, gbus[3], "Metal2", "Metal4")
    d.rect("Metal4", pad[0], gbus[1], gbus[0] + 0.6, gbus[3])

    # XMTX drain to the T bus of row A in Metal3, down over the row from its drain bar
    tbus = rows["A"]["T"]
    drn = branch["XMTX"]["d"]
    d.stack(drn[0], drn[1], drn[0] + 1.0, drn[3], "Metal2", "Metal3")
    d.rect("Metal3", drn[0], tbus[1], drn[0] + 1.0, drn[3])
    d.rect("Metal3", drn[0], tbus[1], tbus[0] + 0.6, tbus[3])
    d.stack(tbus[0], tbus[1], tbus[0] + 0.6, tbus[3], "Metal2", "Metal3")

    # XSX1 source to the VSS strap, and a tap column on the branch's far side
    tap_x = xb - 5.6 - 0.8
    d.rect("Metal1", tap_x, -2.4, -edge, branch["XSX1"]["s"][3])
    ptap(d, tap_x, -2.4, tap_x + 0.4, drn[3], contacts=(tap_x, -2.0, tap_x + 0.4, drn[3]))


# ---- bank (drawn by draw_bank) ----

class Half:
    """One half of a cell mirrored about x = 0: a point u from the axis is drawn at x = sign * u."""

    def __init__(self, d, sign):
        self.d, self.s = d, sign

    def rect(self, name, u1, y1, u2, y2, purpose=0):
        return self.d.rect(name, self.s * u1, y1, self.s * u2, y2, purpose)

    def vias(self, via, u1, y1, u2, y2):
        x1, x2 = sorted((self.s * u1, self.s * u2))
        return self.d.vias(via, x1, y1, x2, y2)

    def stack(self, u1, y1, u2, y2, low, high):
        x1, x2 = sorted((self.s * u1, self.s * u2))
        spaced_stack(self.d, x1, y1, x2, y2, low, high)

    def pad_stack(self, u, y, low, high):
        pad_stack(self.d, self.s * u, y, low, high)

    def pcell(self, kind, u, y, flip=False, **params):
        """A PCell with its origin at (u, y), mirrored with the half and, if flip, upside down."""
        rotate, mirror = {(1, False): (0, False), (1, True): (0, True),
                          (-1, False): (2, True), (-1, True): (2, False)}[(self.s, flip)]
        return self.d.pcell(kind, self.s * u, y, rotate=rotate, mirror=mirror, **params)

    def boxes(self, inst, name):
        """Merged shapes of one layer of a placed PCell as (u1, y1, u2, y2), nearest the axis first."""
        return sorted((min(self.s * b[0], self.s * b[2]), b[1], max(self.s * b[0], self.s * b[2]), b[3])
                      for b in merged_boxes(self.d, inst, name))


def merged_boxes(d, inst, name):
    """Boxes (um) of one layer of a placed PCell, overlapping copies merged."""
    child = d.layout.cell(inst.cell_index)
    region = db.Region(child.begin_shapes_rec(d.layer(name))).merged()
    return sorted((d.box_um(p.bbox().transformed(inst.trans)) for p in region.each()), key=lambda b: (b[0], b[1]))


def pad_stack(d, x, y, low, high):
    """A 0.52 by 0.29 um pad on each metal from low to high at (x, y), one via between each pair."""
    first, last = METALS.index(low), METALS.index(high)
    for n in range(first, last + 1):
        d.rect(METALS[n], x - 0.26, y - 0.145, x + 0.26, y + 0.145)
    for n in range(first, last):
        d.rect(VIAS[n], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def spaced_stack(d, x1, y1, x2, y2, low, high):
    """Metal from low to high over the box (um); via arrays larger than 3 by 3 need the wider space (V1.b1, Vn.b1)."""
    first, last = METALS.index(low), METALS.index(high)
    for n in range(first, last + 1):
        d.rect(METALS[n], x1, y1, x2, y2)
    for n in range(first, last):
        via = VIAS[n]
        margin = 0.42 if via == "TopVia1" else max(VIA_RULES[via][3], 0.1)
        d.vias(via, x1 + margin, y1 + margin, x2 - margin, y2 - margin, space=None if via == "TopVia1" else 0.29)


# bank floor plan (um); the P half is drawn at x < 0 and the N half mirrors it
BANK = {
    "fixed_u": 14.6, "fixed_y": 7.0, "fixed_rows": 8, "fixed_fingers": 35, "fg_u": 12.8,
    "cap_u": 13.2, "cap1_y": 34.5, "cap0_y": 61.2,
    "gate_u": 7.6, "bit0_u": 8.6, "bit1_u": 9.6, "vdd_x": 6.6, "ptap_u": 10.6,
    "switch_y": 38.0, "switch_pitch": 3.9, "damp_y": 73.0, "strap_y": 79.6,
    "half": 38.3,
}


def bank_fixed(h):
    """XFP or XFN: rows of 2.5 um fingers in pairs that share a gate bar, every strip on the tank."""
    b = BANK
    ua, y0, nf = b["fixed_u"], b["fixed_y"], b["fixed_fingers"]
    pairs = b["fixed_rows"] // 2
    width = nf * 0.58 + 0.30
    tap_u = ua + width + 0.8
    for p in range(pairs):
        base = y0 + 6.5 * p
        lower = h.pcell("pmos", ua, base, w=f"{2.5 * nf:.4g}u", l="0.2u", ng=str(nf))
        upper = h.pcell("pmos", ua, base + 5.66, flip=True, w=f"{2.5 * nf:.4g}u", l="0.2u", ng=str(nf))
        for inst, edge, reach in ((lower, base, -0.1), (upper, base + 5.66, 0.1)):
            for s in h.boxes(inst, "Metal1"):
                h.rect("Metal1", s[0], edge - reach, s[2], edge + reach)
        gates = h.boxes(lower, "GatPoly")

        # join the pair's gates and run them out to the FG spine
        gy = base + 2.68
        h.rect("GatPoly", b["fg_u"] - 0.15, gy, gates[-1][2], gy + 0.30)
        h.vias("Cont", b["fg_u"] - 0.08, gy + 0.07, gates[-1][2] - 0.07, gy + 0.23)
        h.rect("Metal1", b["fg_u"] - 0.2, gy + 0.07, gates[-1][2] - 0.02, gy + 0.23)
        h.rect("Metal1", b["fg_u"] - 0.5, gy + 0.005, b["fg_u"] + 0.5, gy + 0.295)
        h.vias("Via1", b["fg_u"] - 0.45, gy + 0.055, b["fg_u"] + 0.45, gy + 0.245)

    # stack the tank bars between the pairs up to TopMetal1
    for p in range(pairs + 1):
        yb = y0 + 6.5 * p - 0.84
        h.rect("Metal1", ua, yb, tap_u + 0.92, yb + 0.84)
        h.stack(ua, yb, ua + width, yb + 0.84, "Metal1", "Metal5")
        h.vias("TopVia1", ua + 0.1, yb + 0.1, ua + width - 0.1, yb + 0.74)
    top = y0 + 6.5 * pairs
    h.rect("TopMetal1", ua - 0.4, y0 - 1.3, ua + width + 0.4, top + 2.5)
    # The fixed part's RF current flows from one half to the other through FG, so its spine and the
    # crossing are wide and doubled in Metal2 and Metal3 to keep their resistance near 1 ohm.
    h.stack(b["fg_u"] - 0.5, y0 + 2.6, b["fg_u"] + 0.5, top - 3.4, "Metal2", "Metal3")

    # tie the well to the tank along the outer side
    h.rect("pSD", ua - 0.18, y0 - 0.3, ua + width + 0.18, top - 0.54)
    h.pcell("ntap1", tap_u, y0 - 0.84, w="1u", l=f"{6.5 * pairs + 0.84:.4g}u")

    # A row of 35 fingers is too wide for one tap (LU.a, 20 um), so the inner side is tied as well,
    # in pieces that clear the gate crossings by the nBuLay space (NBL.b).
    inner_u = ua - 1.8
    edges = [y0 - 0.84] + [y0 + 6.5 * p + 2.68 + (0.3 if e else 0.0) for p in range(pairs) for e in (0, 1)] + [top]
    for bottom, ceiling in zip(edges[0::2], edges[1::2]):
        bottom, ceiling = bottom + (0.84 if bottom > y0 else 0.0), ceiling - (0.84 if ceiling < top else 0.0)
        h.pcell("ntap1", inner_u, bottom, w="1u", l=f"{ceiling - bottom:.4g}u")
    for p in range(pairs + 1):
        yb = y0 + 6.5 * p - 0.84
        h.rect("Metal1", inner_u + 0.08, yb, ua, yb + 0.84)
    h.rect("NWell", inner_u - 0.4, y0 - 1.24, tap_u + 1.4, top + 0.4)


def bank_caps(h):
    """The two bit caps, top plates joined to the fixed part and to the tank strap in TopMetal1."""
    b = BANK
    u = b["cap_u"]
    for side, y, net_u in ((24.5, b["cap1_y"], b["bit1_u"]), (17.3, b["cap0_y"], b["bit0_u"])):
        h.pcell("cmim", u, y, w=f"{side}u", l=f"{side}u")
        # drop the bottom plate to its plate line
        h.rect("Metal5", net_u - 0.2, y + 1.0, u, y + 2.0)
        h.vias("Via4", net_u - 0.15, y + 1.05, net_u + 0.15, y + 1.95)
    top0 = b["cap0_y"] + 17.3
    h.rect("TopMetal1", u + 0.46, b["cap1_y"] + 24.0, u + 17.3 - 0.46, b["cap0_y"] + 1.0)
    h.rect("TopMetal1", u + 0.46, top0 - 1.0, u + 17.3 - 0.46, b["strap_y"] + 1.0)
    h.rect("TopMetal1", b["gate_u"], b["strap_y"], u + 17.3 - 0.46, b["strap_y"] + 2.0)


def bank_plate_bias(h, u, gate_y, plate_y, plate_u):
    """Pull-up and pull-down of one plate, an inverter on its bit: PMOS 0.3/1 over the ntap, NMOS 0.5/0.13."""
    h.pcell("pmos", u - 0.84, 7.3, w="0.3u", l="1u", ng="1")
    h.pcell("nmos", u - 0.405, 9.6, w="0.5u", l="0.13u", ng="1")

    # join the gates in Metal1
    h.rect("GatPoly", u - 0.15, 7.78, u + 0.15, 8.08)
    h.rect("GatPoly", u - 0.15, 9.12, u + 0.15, 9.42)
    h.rect("Cont", u - 0.08, 7.85, u + 0.08, 8.01)
    h.rect("Cont", u - 0.08, 9.19, u + 0.08, 9.35)
    h.rect("Metal1", u - 0.15, 7.78, u + 0.15, 9.42)

    # join the drains, tie the sources to the ntap and the ptap row
    h.rect("Metal1", u + 0.56, 7.3, u + 0.82, 10.1)
    h.rect("Metal1", u + 0.175, 9.6, u + 0.82, 10.1)
    h.rect("Metal1", u - 0.77, 6.0, u - 0.61, 7.3)
    h.rect("Metal1", u - 0.335, 10.1, u - 0.175, 11.9)

    # lift gate and plate to their Metal3 tracks
    for cu, track in ((u, gate_y), (u + 0.69, plate_y)):
        h.rect("Via1", cu - 0.095, 8.4, cu + 0.095, 8.59)
        h.rect("Metal2", cu - 0.15, 8.35, cu + 0.15, track + 0.15)
        h.rect("Via2", cu - 0.095, track - 0.095, cu + 0.095, track + 0.095)
    h.rect("Metal3", u + 0.44, plate_y - 0.15, plate_u + 0.26, plate_y + 0.15)
    h.rect("Via3", plate_u - 0.095, plate_y - 0.095, plate_u + 0.095, plate_y + 0.095)


def draw_bank(d):
    b = BANK
    halves = (Half(d, -1), Half(d, 1))
    width = b["half"]
    track = {"B1": 10.5, "B0": 11.1, "bit1": 11.7, "bit0": 12.3}

    # draw the supply straps and substrate ties
    d.rect("Metal1", -width, 0.0, width, 2.0)
    d.pcell("ptap1", -width + 0.5, 0.5, w=f"{2 * width - 1.0:.4g}u", l="1u")
    spaced_stack(d, -width, 2.6, width, 4.4, "Metal2", "Metal3")
    d.pcell("ptap1", -10.3, 11.5, w="20.6u", l="1u")
    for h in halves:
        h.pcell("ptap1", b["ptap_u"], 2.5, w="1u", l="58u")
        h.rect("Metal1", b["ptap_u"] + 0.08, 1.5, b["ptap_u"] + 0.92, 3.0)
        h.rect("Metal1", 10.0, 11.68, b["ptap_u"] + 0.5, 12.32)
        h.rect("pSD", 10.2, 11.47, b["ptap_u"] + 0.1, 12.53)

    # place the fixed part, the caps and the FG crossing
    for h in halves:
        bank_fixed(h)
        bank_caps(h)
    spaced_stack(d, -b["fg_u"] + 0.5, 28.33, b["fg_u"] - 0.5, 30.33, "Metal2", "Metal3")
    for metal in ("Metal2", "Metal3"):
        d.rect(metal, -b["fg_u"] - 0.5, 28.33, b["fg_u"] + 0.5, 30.33)

    # bias each plate with an inverter over a shared ntap row
    d.pcell("ntap1", -4.8, 5.3, w="9.6u", l="1u")
    d.rect("NWell", -5.2, 4.9, 5.2, 8.6)
    d.rect("Metal2", -4.6, 2.6, 4.6, 6.1)
    d.vias("Via1", -4.6, 5.5, 4.6, 6.05)
    for h in halves:
        bank_plate_bias(h, 1.6, track["B0"], track["bit0"], b["bit0_u"])
        bank_plate_bias(h, 3.8, track["B1"], track["bit1"], b["bit1_u"])
        h.rect("pSD", 2.4, 7.0, 3.0, 7.9)
    d.rect("Metal3", -3.95, track["B1"] - 0.15, 3.95, track["B1"] + 0.15)
    d.rect("Metal3", -1.75, track["B0"] - 0.15, 1.75, track["B0"] + 0.15)
    d.rect("Metal3", -b["gate_u"] - 0.2, track["B1"] - 0.15, -3.8, track["B1"] + 0.15)
    d.rect("Metal3", 1.6, track["B0"] - 0.15, b["gate_u"] + 0.2, track["B0"] + 0.15)
    d.rect("Via3", -b["gate_u"] - 0.095, track["B1"] - 0.095, -b["gate_u"] + 0.095, track["B1"] + 0.095)
    d.rect("Via3", b["gate_u"] - 0.095, track["B0"] - 0.095, b["gate_u"] + 0.095, track["B0"] + 0.095)

    # fold the FG divider: rsil in 11 series pieces, then two rhigh
    pieces = 11
    for i in range(pieces):
        x = 5.4 - 1.2 * i
        d.pcell("rsil", x, 15.5, w="0.5u", l="13u")
        if i % 2 == 0 and i + 1 < pieces:
            d.rect("Metal1", x - 1.2 + 0.02, 28.57, x + 0.48, 28.83)
        if i % 2 == 1 and i + 1 < pieces:
            d.rect("Metal1", x - 1.2 + 0.02, 15.17, x + 0.48, 15.43)
    d.rect("Metal1", 5.42, 12.0, 5.88, 15.43)
    fg_x = 5.4 - 1.2 * (pieces - 1)
    d.pcell("rhigh", 5.6, 30.6, rotate=1, w="1u", l="2.15u", b="0")
    d.rect("Metal1", fg_x + 0.02, 28.57, -5.73, 29.66)
    d.rect("Metal1", -6.03, 29.0, -5.73, 31.58)
    d.rect("Metal1", -6.03, 30.9, 3.3, 31.3)
    pad_stack(d, -6.15, 29.33, "Metal1", "Metal2")
    d.pcell("rhigh", 5.6, 32.8, w="2u", l="1.6u", b="0")
    d.rect("Metal1", 5.73, 31.5, 6.03, 32.65)
    d.rect("Metal1", 5.62, 34.55, 7.0, 35.2)
    pad_stack(d, b["vdd_x"], 34.9, "Metal1", "Metal4")

    # place the switch rows, bit 1 below bit 0
    rows = [("bit1", 25)] * 4 + [("bit0", 24)] * 2
    line_top = {}
    for r, (bit, nf) in enumerate(rows):
        y = b["switch_y"] + r * b["switch_pitch"]
        row = mos_row(d, "nmos", 2.0, 0.13, nf, -(nf * 0.51 + 0.30) / 2, y)
        plate_u = b[bit + "_u"]
        gate_u = b["gate_u"] if bit == "bit0" else -b["gate_u"]
        g, s, dr = row["g"], row["s"], row["d"]
        d.rect("Metal2", -plate_u - 0.2, dr[1], dr[0], dr[3])
        pad_stack(d, -plate_u, (dr[1] + dr[3]) / 2, "Metal2", "Metal4")
        d.rect("Metal1", s[2], s[1], plate_u + 0.2, s[3])
        pad_stack(d, plate_u, (s[1] + s[3]) / 2, "Metal1", "Metal4")
        if gate_u > 0:
            d.rect("Metal1", g[2], g[1], gate_u + 0.2, g[3])
        else:
            d.rect("Metal1", gate_u - 0.2, g[1], g[0], g[3])
        pad_stack(d, gate_u, g[1] + 0.08, "Metal1", "Metal4")
        line_top[bit] = dr[3]
        line_top["B0" if gate_u > 0 else "B1"] = g[3]

    # place the damping under the tank strap
    ys = b["damp_y"]
    row = mos_row(d, "pmos", 5.0, 0.13, 4, -1.17, ys)
    d.pcell("ntap1", -1.5, ys - 1.8, w="3u", l="1u")
    d.rect("NWell", -2.0, ys - 2.2, 2.0, ys + 5.6)
    d.rect("Metal1", 1.0, ys - 1.62, 7.0, ys - 0.98)
    pad_stack(d, b["vdd_x"], ys - 1.3, "Metal1", "Metal4")
    g, s, dr = row["g"], row["s"], row["d"]
    d.rect("Metal1", -b["gate_u"] - 0.2, g[1], g[0], g[3])
    pad_stack(d, -b["gate_u"], g[1] + 0.08, "Metal1", "Metal4")
    line_top["B1"] = g[3]
    d.rect("Metal1", -11.86, s[1], s[0], s[3])
    d.rect("Metal2", dr[2], dr[1], 11.1, dr[3])
    d.rect("Metal2", 10.7, ys - 0.58, 11.1, dr[3])
    d.rect("Via1", 10.805, ys - 0.535, 10.995, ys - 0.345)
    d.pcell("rppd", 7.5, b["strap_y"] + 0.5, rotate=1, w="0.66u", l="15u", b="0")
    for h in halves:
        h.pcell("rppd", 9.9, ys - 0.15, w="2u", l="4.8u", b="0")
        h.rect("Metal1", 9.94, ys + 4.75, 11.86, b["strap_y"] + 0.18)
        h.rect("Metal1", 7.63, b["strap_y"] + 0.18, 11.9, b["strap_y"] + 1.82)
        h.stack(7.9, b["strap_y"] + 0.18, 9.54, b["strap_y"] + 1.82, "Metal1", "TopMetal1")

    # run the plate, gate and supply lines in Metal4
    d.rect("Metal4", -b["bit1_u"] - 0.2, track["bit1"] - 0.2, -b["bit1_u"] + 0.2, max(line_top["bit1"], b["cap1_y"] + 2.0))
    d.rect("Metal4", b["bit1_u"] - 0.2, track["bit1"] - 0.2, b["bit1_u"] + 0.2, max(line_top["bit1"], b["cap1_y"] + 2.0))
    d.rect("Metal4", -b["bit0_u"] - 0.2, track["bit0"] - 0.2, -b["bit0_u"] + 0.2, b["cap0_y"] + 2.0)
    d.rect("Metal4", b["bit0_u"] - 0.2, track["bit0"] - 0.2, b["bit0_u"] + 0.2, b["cap0_y"] + 2.0)
    d.rect("Metal4", -b["gate_u"] - 0.2, 0.0, -b["gate_u"] + 0.2, line_top["B1"])
    d.rect("Metal4", b["gate_u"] - 0.2, 0.0, b["gate_u"] + 0.2, line_top["B0"])
    d.rect("Metal4", b["vdd_x"] - 0.2, 2.6, b["vdd_x"] + 0.2, ys - 0.98)
    d.vias("Via3", b["vdd_x"] - 0.15, 2.7, b["vdd_x"] + 0.15, 4.3)

    # label the ports
    top = b["strap_y"] + 2.0
    d.label("P", "TopMetal1", -(b["cap_u"] + 16.84), b["strap_y"], -b["gate_u"], top)
    d.label("N", "TopMetal1", b["gate_u"], b["strap_y"], b["cap_u"] + 16.84, top)
    d.label("B0", "Metal4", b["gate_u"] - 0.2, 0.0, b["gate_u"] + 0.2, 1.0)
    d.label("B1", "Metal4", -b["gate_u"] - 0.2, 0.0, -b["gate_u"] + 0.2, 1.0)
    d.label("VSS", "Metal1", -width, 0.0, width, 2.0)
    d.label("VDD", "Metal3", -width, 2.6, width, 4.4)


# ---- varactor (drawn by draw_varactor) ----

PAD = 0.30        # square landing of a via on every metal up to Metal3
STUB = 0.30       # Metal3 riser width
ROW_GAP = 2.2     # from one capacitor row to the next, over the tap and the gate bar
TAP_APART = 0.6   # extra row gap where the tap stands apart from the strips
CHANNEL_STRAPS = (3, 8, 11, 16)   # channel straps sit after these body and gate straps


def mirror_x(s, m1, m2):
    """The x span (um) of a shape drawn at |x| from m1 to m2 on the side s (-1 P, +1 N)."""
    return (min(s * m1, s * m2), max(s * m1, s * m2))


class Risers:
    """Nets as horizontal Metal4 tracks, reached by vertical Metal3 risers from via stacks on the devices."""

    def __init__(self, d):
        self.d = d
        self.tracks = {}
        self.risers = []

    def track(self, net, y, width, low=None, high=None):
        self.tracks[net] = {"y": y, "w": width, "xs": [], "low": low, "high": high}

    def pad(self, net, x, y, metal="Metal1"):
        """A via stack from metal up to Metal3 at (x, y) and a riser from there to the net's track."""
        first = METALS.index(metal)
        for n in range(first, METALS.index("Metal3")):
            # Metal2 pads are widened to its least area (M2.d)
            half = 0.25 if METALS[n] == "Metal2" else PAD / 2
            self.d.rect(METALS[n], x - half, y - PAD / 2, x + half, y + PAD / 2)
            self.d.vias(VIAS[n], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.riser(net, x, y)

    def riser(self, net, x, y, width=STUB, vias=()):
        track = self.tracks[net]
        ty = track["y"]
        low, high = min(y, ty, *vias), max(y, ty, *vias)
        self.d.rect("Metal3", x - width / 2, low - 0.15, x + width / 2, high + 0.15)
        self.d.vias("Via3", x - width / 2 + 0.05, ty - 0.095, x + width / 2 - 0.05, ty + 0.095)
        for vy in vias:
            self.d.vias("Via2", x - width / 2 + 0.05, vy - 0.095, x + width / 2 - 0.05, vy + 0.095)
        track["xs"].append(x)
        self.risers.append((net, x - width / 2, low - 0.15, x + width / 2, high + 0.15))

    def finish(self):
        # check that risers of different nets keep Metal3 apart
        for i, a in enumerate(self.risers):
            for b in self.risers[i + 1:]:
                if a[0] != b[0] and a[1] < b[3] + 0.21 and b[1] < a[3] + 0.21 and a[2] < b[4] + 0.21 \
                        and b[2] < a[4] + 0.21:
                    raise SystemExit(f"risers of {a[0]} and {b[0]} meet near x {a[1]:.2f}, {b[1]:.2f}")
        for net, track in self.tracks.items():
            low = min(track["xs"]) - 0.5 if track["low"] is None else track["low"]
            high = max(track["xs"]) + 0.5 if track["high"] is None else track["high"]
            self.d.rect("Metal4", low, track["y"] - track["w"] / 2, high, track["y"] + track["w"] / 2)


def finger_row(d, kind, wf, l, nf, x, y, tied=False, tap=None, flip=False, gate_end=True):
    """A row of nf fingers of wf by l (um), lower-left diffusion corner at (x, y).
    tied: every strip runs down to the bottom bar (a MOS capacitor); else the even strips are the
    source (bottom bar) and the odd strips the drain (Metal2 bar on top). tap: "merge" puts a tap 1 um
    tall under the bottom bar and joins it, "apart" keeps it on its own. Returns the pad points."""
    inst = d.pcell(kind, x, y, w=f"{wf * nf:.4g}u", l=f"{l:.4g}u", ng=str(nf))
    strips = [d.box_um(b) for b in d.shapes_of(inst, "Metal1")]
    gates = [d.box_um(b) for b in d.shapes_of(inst, "GatPoly")]
    if len(strips) != nf + 1 or len(gates) != nf:
        raise SystemExit(f"{kind} w={wf * nf}u ng={nf}: {len(strips)} strips and {len(gates)} gates")
    centers = [(s[0] + s[2]) / 2 for s in strips]
    left, right = strips[0][0], strips[-1][2]
    top = y + wf + 0.18
    side = 1 if flip else -1
    anchor = centers[-1] if flip else centers[0]
    pads = {}

    # gate bar, stretched past the end strip to hold a pad clear of the drains
    gl, gr = gates[0][0], gates[-1][2]
    if gate_end and flip:
        gr = anchor + 0.60
    elif gate_end:
        gl = anchor - 0.60
    d.rect("GatPoly", gl, top, gr, top + 0.30)
    d.vias("Cont", gl + 0.07, top + 0.07, gr - 0.07, top + 0.23)
    d.rect("Metal1", gl + 0.02, top + 0.02, gr - 0.02, top + 0.28)
    pads["g"] = (anchor + side * 0.45, top + 0.15)
    pads["g_bar"] = (gl + 0.02, top + 0.02, gr - 0.02, top + 0.28)

    # bottom bar, stretched on the gate pad's side for the source pad
    bottom = y - 0.30
    for s in (strips if tied else strips[0::2]):
        d.rect("Metal1", s[0], bottom, s[2], s[1])
    bl, br = left, right
    if gate_end and not tied:
        bl, br = (left, anchor + 1.20) if flip else (anchor - 1.20, right)
    d.rect("Metal1", bl, bottom - 0.28, br, bottom)
    pads["s"] = (anchor + side * 1.05, bottom - 0.14)

    # drains up to a Metal2 bar over the gate bar
    if not tied:
        dtop = top + 0.55
        odd = strips[1::2]
        for s in odd:
            cx = (s[0] + s[2]) / 2
            d.rect("Metal1", cx - 0.105, s[1], cx + 0.105, s[3])
            d.vias("Via1", cx - 0.095, s[1] + 0.05, cx + 0.095, s[3] - 0.05)
            d.rect("Metal2", cx - 0.105, s[1], cx + 0.105, dtop)
        dl, dr = odd[0][0] - 0.025, odd[-1][2] + 0.025
        d.rect("Metal2", dl, dtop, dr, dtop + 0.30)
        pads["d"] = ((dl + dr) / 2, dtop + 0.15)

    # tap under the row
    if tap:
        gap = 0.38 if tap == "merge" else 0.98
        d.pcell("ntap1" if kind == "pmos" else "ptap1", left - 0.07, y - gap - 1.0,
                w=f"{right - left + 0.14:.4g}u", l="1u")
        pads["t"] = (centers[0] if flip else centers[-1], y - gap - 0.5)
        pads["bottom"] = y - gap - 1.0
    else:
        pads["bottom"] = bottom - 0.28
    pads["x"] = (min(left, bl, gl) - 0.07, max(right, br, gr) + 0.07)
    return pads


def mos_capacitor(d, risers, s, m0, y0, wf, l, nf, rows, straps, body, gate, body_up, channel=None):
    """A PMOS capacitor on the side s, rows of nf fingers from |x| = m0, the well on body and every
    strip on body too, or on channel when given. Metal3 straps cross every row, alternately on the body
    and the gate bars, with the channel's straps set between them, and rise to the tracks."""
    width = 0.30 + nf * (l + 0.38)
    x = m0 if s > 0 else -(m0 + width)
    pitch = wf + ROW_GAP + (TAP_APART if channel else 0.0)
    gate_bars, body_bars, channel_bars = [], [], []
    for row in range(rows):
        y = y0 + pitch * row
        pads = finger_row(d, "pmos", wf, l, nf, x, y, tied=True, tap="apart" if channel else "merge",
                          gate_end=False)
        g = pads["g_bar"]
        d.vias("Via1", g[0] + 0.08, g[1] + 0.015, g[2] - 0.08, g[3] - 0.015)
        d.rect("Metal2", *g)
        gate_bars.append((g[1] + g[3]) / 2)
        if channel:
            # strips on their own bar, the tap 0.4 um below it
            d.vias("Via1", x + 0.2, y - 0.535, x + width - 0.2, y - 0.345)
            d.rect("Metal2", x + 0.1, y - 0.58, x + width - 0.1, y - 0.30)
            channel_bars.append(y - 0.44)
            d.vias("Via1", x + 0.2, y - 1.82, x + width - 0.2, y - 1.14)
            d.rect("Metal2", x + 0.1, y - 1.88, x + width - 0.1, y - 1.08)
            body_bars.append(y - 1.48)
        else:
            d.vias("Via1", x + 0.2, y - 1.32, x + width - 0.2, y - 0.36)
            d.rect("Metal2", x + 0.1, y - 1.38, x + width - 0.1, y - 0.30)
            body_bars.append(y - 0.84)
    well_bottom = y0 - (2.29 if channel else 1.62)
    d.rect("NWell", x - 0.31, well_bottom, x + width + 0.31, y0 + pitch * (rows - 1) + wf + 0.31)

    # odd strap count keeps the two sides exact mirrors
    step = width / straps
    for i in range(straps):
        sx = x + step * (i + 0.5)
        if i % 2 == 0:
            far = min(body_bars) if body_up else max(body_bars)
            risers.riser(body, sx, far, width=0.40, vias=body_bars)
        else:
            far = max(gate_bars) if body_up else min(gate_bars)
            risers.riser(gate, sx, far, width=0.40, vias=gate_bars)
    if channel:
        for i in CHANNEL_STRAPS:
            risers.riser(channel, x + step * (i + 1.0), max(channel_bars), width=0.40, vias=channel_bars)


def resistor(d, risers, kind, w, l, pieces, x, ytop, first, second, pitch=None):
    """A resistor of equal vertical pieces in series (b=0), tops at ytop; pads rise from both ends."""
    pitch = pitch or w + 1.0
    heads = []
    for n in range(pieces):
        probe = d.pcell(kind, x + n * pitch, 0, w=f"{w:.4g}u", l=f"{l:.4g}u", b="0")
        boxes = [d.box_um(b) for b in d.shapes_of(probe, "Metal1")]
        lift = ytop - boxes[-1][3]
        probe.delete()
        inst = d.pcell(kind, x + n * pitch, lift, w=f"{w:.4g}u", l=f"{l:.4g}u", b="0")
        heads.append([d.box_um(b) for b in d.shapes_of(inst, "Metal1")])

    # jumpers, alternately over the tops and the bottoms
    for n in range(pieces - 1):
        end = 1 if n % 2 == 0 else 0
        a, b = heads[n][end], heads[n + 1][end]
        d.rect("Metal1", a[0], a[1], b[2], a[3])

    start = heads[0][0]
    last = heads[-1][1 if pieces % 2 else 0]
    cx = (start[0] + start[2]) / 2
    risers.pad(first, cx - 0.25 * w if pieces == 1 else cx, (start[1] + start[3]) / 2)
    ex = (last[0] + last[2]) / 2
    ey = (last[1] + last[3]) / 2
    if pieces == 1 and w < 2.0:
        # narrow head: step the far pad aside so the near riser passes
        d.rect("Metal1", ex, last[1], ex + 1.2, last[3])
        ex += 1.05
    elif pieces == 1:
        ex += 0.25 * w
    risers.pad(second, ex, ey)
    return x + (pieces - 1) * pitch + w


def mim(d, risers, x, ytop, w, l, plus, minus):
    """A cap_cmim whose plate tabs reach up to ytop, where both nets take a via stack to their risers."""
    drop = ytop - 0.85
    base = drop - 1.55 - l
    d.pcell("cmim", x, base, w=f"{w:.4g}u", l=f"{l:.4g}u")
    tx, bx = x + 0.3 * w, x + 0.75 * w
    # top plate: TopMetal1 tab to an island of Metal5 out of the bottom plate
    d.rect("TopMetal1", tx - 0.82, base + l - 1.0, tx + 0.82, drop + 0.82)
    d.vias("TopVia1", tx - 0.21, drop - 0.21, tx + 0.21, drop + 0.21)
    d.rect("Metal5", tx - 0.35, drop - 0.35, tx + 0.35, drop + 0.35)
    d.vias("Via4", tx - 0.095, drop - 0.095, tx + 0.095, drop + 0.095)
    d.rect("Metal4", tx - 0.225, drop - 0.225, tx + 0.225, drop + 0.225)
    # bottom plate: a Metal5 tab
    d.rect("Metal5", bx - 0.35, base + l, bx + 0.35, drop + 0.35)
    d.vias("Via4", bx - 0.095, drop - 0.095, bx + 0.095, drop + 0.095)
    d.rect("Metal4", bx - 0.225, drop - 0.225, bx + 0.225, drop + 0.225)
    for px, net in ((tx, plus), (bx, minus)):
        d.vias("Via3", px - 0.095, drop - 0.095, px + 0.095, drop + 0.095)
        risers.riser(net, px, drop)
    return x + w + 0.6


def inverter(d, risers, x, ytop, vin, vout, pmos=(8.0, 2), nmos=(4.0, 1)):
    """PMOS over an ntap on VDD, NMOS over a ptap on VSS, side by side, each given as (finger width um, fingers)."""
    (pw, pn), (nw, nn) = pmos, nmos
    y = ytop - (pw + 0.18 + 0.85)
    p = finger_row(d, "pmos", pw, 0.13, pn, x, y, tap="merge")
    d.rect("NWell", p["x"][0] - 0.4, p["bottom"] - 0.3, p["x"][1] + 0.4, y + pw + 0.4)
    xn = p["x"][1] + 3.5
    yn = ytop - (nw + 0.18 + 0.85)
    n = finger_row(d, "nmos", nw, 0.13, nn, xn, yn, tap="merge")
    for pads, rail in ((p, "VDD"), (n, "VSS")):
        risers.pad(vin, *pads["g"])
        risers.pad(vout, *pads["d"], metal="Metal2")
        risers.pad(rail, *pads["s"])
    return n["x"][1]


def draw_varactor(d):
    risers = Risers(d)

    # tracks: the gap band's nets on top, the lower band's below them
    risers.track("COM", -0.5, 1.0)
    for n, net in enumerate(["VQ", "VR", "PC", "DUMP"]):
        risers.track(net, -1.7 - 1.2 * n, 0.6)
    risers.track("VSS", -7.1, 2.0)
    risers.track("VDD", -9.5, 2.0)
    for n, net in enumerate(["DS", "CS", "VF", "VT", "PA", "PB"]):
        risers.track(net, -11.3 - 1.2 * n, 0.6)
    lower = -18.9

    # capacitor rows, then the coupled node's track and the coupling caps over them
    y0, rows = 2.5, 5
    pitch = 2.5 + ROW_GAP
    yqp = y0 + rows * (pitch + TAP_APART) + 0.2
    ymim = yqp + 1.7

    # coupling caps, two a side, bottom plate on the tank
    cw, cl = 57.8, 62.5
    risers.track("QP", yqp, 3.0, low=-120.4, high=-0.8)
    risers.track("QN", yqp, 3.0, low=0.8, high=120.4)
    for s, q, tank in ((-1, "QP", "P"), (1, "QN", "N")):
        for m in (3.0, 62.0):
            x = m if s > 0 else -(m + cw)
            d.pcell("cmim", x, ymim, w=f"{cw:.4g}u", l=f"{cl:.4g}u")
        lo, hi = mirror_x(s, 2.4, 120.4)
        d.rect("Metal5", lo, ymim - 0.6, hi, ymim + cl + 0.6)
        lo, hi = mirror_x(s, 3.44, 118.56)
        d.rect("TopMetal1", lo, ymim + 0.44, hi, ymim + cl - 0.44)
        # top plates drop to the coupled node's track at a few points
        for m in (8.0, 24.0, 40.0, 56.0, 72.0, 88.0, 104.0, 116.0):
            cx = s * m
            d.rect("TopMetal1", cx - 0.82, yqp - 0.82, cx + 0.82, ymim + 1.0)
            d.vias("TopVia1", cx - 0.21, yqp - 0.21, cx + 0.21, yqp + 0.21)
            d.rect("Metal5", cx - 0.35, yqp - 0.35, cx + 0.35, yqp + 0.35)
            d.vias("Via4", cx - 0.35, yqp - 0.3, cx + 0.35, yqp + 0.3)
        lo, hi = mirror_x(s, 40.0, 80.0)
        d.label(tank, "Metal5", lo, ymim + cl - 0.4, hi, ymim + cl + 0.6)

        # B devices under the outer cap, A devices at the axis
        mos_capacitor(d, risers, s, 59.4, y0, 2.5, 0.2, 104, rows, 21, q, "COM", body_up=True, channel="VSS")
        mos_capacitor(d, risers, s, 1.0, y0, 2.5, 0.2, 24, rows, 5, "COM", q, body_up=False)

        # coupled node bias resistor, switch and dump in the gap band
        x = 17.5 if s > 0 else -(17.5 + 6.5)
        resistor(d, risers, "rhigh", 0.5, 7.0, 5, x, 17.0, "VQ", q, pitch=1.5)
        width = 0.30 + 16 * 0.51
        sw = finger_row(d, "nmos", 5.0, 0.13, 16, 27.5 if s > 0 else -(27.5 + width), 4.0, tap="apart",
                        flip=s < 0)
        risers.pad("PC", *sw["g"])
        risers.pad("VR", *sw["s"])
        risers.pad("VSS", *sw["t"])
        risers.pad(q, *sw["d"], metal="Metal2")
        width = 0.30 + 2 * 0.51
        dump = finger_row(d, "nmos", 5.0, 0.13, 2, 39.5 if s > 0 else -(39.5 + width), 4.0, tap="merge",
                          flip=s < 0)
        risers.pad("DUMP", *dump["g"])
        risers.pad("VSS", *dump["s"])
        risers.pad(q, *dump["d"], metal="Metal2")

    # kick cap on the P side: top plate straight up to the coupling caps
    kx, ky = -49.8, 10.0
    d.pcell("cmim", kx, ky, w="3.8u", l="3.8u")
    d.rect("TopMetal1", kx + 1.08, ky + 1.0, kx + 2.72, ymim + 1.0)
    d.rect("Metal5", kx + 1.55, ky - 1.8, kx + 2.25, ky)
    d.vias("Via4", kx + 1.805, ky - 1.55, kx + 1.995, ky - 1.36)
    d.rect("Metal4", kx + 1.675, ky - 1.675, kx + 2.125, ky - 1.225)
    d.vias("Via3", kx + 1.805, ky - 1.55, kx + 1.995, ky - 1.36)
    risers.riser("PC", kx + 1.9, ky - 1.45)

    # one well on COM under both A devices
    edge = 1.0 + 0.30 + 24 * (0.2 + 0.38) + 0.31
    d.rect("NWell", -edge, y0 - 1.62, edge, y0 + pitch * (rows - 1) + 2.81)

    # lower band, left to right: dump pulse, replica, divider, common node, precharge pulse
    x = -97.0
    x = mim(d, risers, x, lower, 17.0, 17.0, "DS", "VSS") + 3.0
    x = resistor(d, risers, "rppd", 0.5, 15.0, 1, x, lower - 0.3, "VDD", "DS") + 3.0
    x = inverter(d, risers, x, lower - 0.3, "DS", "DUMP") + 3.0
    x = resistor(d, risers, "rsil", 4.0, 21.0, 1, x, lower - 0.3, "VR", "VF") + 3.0
    xm = finger_row(d, "nmos", 5.0, 0.13, 80, x, lower - 0.3 - 6.03, tap="merge")
    risers.pad("PC", *xm["g"])
    risers.pad("VF", *xm["d"], metal="Metal2")
    risers.pad("VSS", *xm["s"])
    x = xm["x"][1] + 3.0
    x = resistor(d, risers, "rhigh", 20.0, 3.4, 1, x, lower - 0.3, "VDD", "VR") + 3.0
    x = resistor(d, risers, "rhigh", 1.0, 6.65, 1, x, lower - 0.3, "VDD", "VQ") + 3.0
    x = resistor(d, risers, "rsil", 1.0, 23.0, 10, x, lower - 0.3, "VQ", "VSS", pitch=2.0) + 3.0
    x = mim(d, risers, x, lower, 20.0, 20.0, "VQ", "VSS") + 3.8
    x = resistor(d, risers, "rppd", 6.0, 3.0, 1, x, lower - 0.3, "VT", "COM") + 3.0
    x = inverter(d, risers, x, lower - 0.3, "PB", "PC", pmos=(8.0, 2), nmos=(4.0, 6)) + 3.0
    x = inverter(d, risers, x, lower - 0.3, "PA", "PB", pmos=(4.0, 2), nmos=(4.0, 1)) + 3.0
    x = inverter(d, risers, x, lower - 0.3, "CS", "PA", pmos=(4.0, 2), nmos=(2.0, 1)) + 3.0
    x = resistor(d, risers, "rppd", 0.5, 11.0, 5, x, lower - 0.3, "VDD", "CS", pitch=1.5) + 3.0
    mim(d, risers, x, lower, 17.0, 15.0, "CS", "VSS")

    risers.finish()
    for net in ("VSS", "VDD", "VT"):
        t = risers.tracks[net]
        x1 = min(t["xs"]) - 0.5
        d.label(net, "Metal4", x1, t["y"] - t["w"] / 2, x1 + 1.0, t["y"] + t["w"] / 2)


# ---- buffer (drawn by draw_buffer) ----

def draw_buffer(d):
    # floor plan (um): sinks on the bottom, each follower over its sink in its own isolbox
    ws, ls, ns = 8.0, 0.96, 12                      # sink fingers, 12 tail units
    wf, lf, nf = 5.0, 0.13, 8                       # follower fingers
    sink_w = ns * (ls + 0.38) + 0.30
    follow_w = nf * (lf + 0.38) + 0.30
    sink_u = 2.26                                   # inner diffusion edge of a sink row
    centre = sink_u + sink_w / 2                    # each follower stands over its sink's centre
    edge = sink_u + sink_w + 0.21 + (ls + 0.68) + 0.21 + 0.4
    inner = 9.9                                     # isolbox l and w of 12 um less two 1.05 um well rings
    iso_u, iso_y = centre - inner / 2, 11.55        # lower corner of the isolated p-well nearest the axis
    top = iso_y + inner + 2.6
    vdd = (iso_y + inner + 0.35, iso_y + inner + 1.35)
    vb_y = ws + 0.18                                # top of the sink gates

    # substrate: tap columns at the axis and the outer ends, tap row and VSS strap along the bottom
    ptap(d, -0.2, -2.0, 0.2, vb_y + 0.3, contacts=(-0.2, -1.2, 0.2, vb_y - 0.5))
    ptap(d, -edge, -2.0, edge, -1.6)
    d.rect("Metal1", -edge, -2.0, edge, -0.30)
    d.rect("Metal2", -edge, -2.0, edge, -0.9)
    d.vias("Via1", -edge + 0.1, -1.9, edge - 0.1, -1.0)
    d.label("VSS", "Metal2", -edge, -2.0, edge, -0.9)

    for s, side in ((-1, "P"), (1, "N")):
        def at(u, width):
            """Left edge of a box width um wide whose nearer edge lies u um from the axis."""
            return s * u if s > 0 else -(u + width)

        ptap(d, *span(s * (edge - 0.4), s * edge, -2.0, vb_y + 0.3),
             contacts=span(s * (edge - 0.4), s * edge, -1.2, vb_y - 0.5))

        # sink row, a dummy at each end tied to the tap columns
        x = at(sink_u, sink_w)
        sink = mos_row(d, "nmos", ws, ls, ns, x, 0.0)
        dummy_finger(d, ws, ls, at(0.41, ls + 0.68), 0.0, 0.0)
        dummy_finger(d, ws, ls, at(sink_u + sink_w + 0.21, ls + 0.68), 0.0, s * (edge - 0.2))

        # sink gates up to a VB run in Metal3 across the axis
        # The gate bar carries no signal current, so VB is taken at the gap nearest the axis only,
        # which keeps the run from crossing the drain strips (OUTP, OUTN).
        gate_top = sink["g"][1] - 0.07
        d.rect("Metal1", sink["g"][0], gate_top + 0.02, sink["g"][2], gate_top + 0.28)
        cx = x + 0.15 + (2 if s > 0 else ns - 2) * (ls + 0.38)
        d.vias("Via1", cx - 0.095, gate_top + 0.055, cx + 0.095, gate_top + 0.245)
        d.vias("Via2", cx - 0.095, gate_top + 0.055, cx + 0.095, gate_top + 0.245)
        for metal in ("Metal2", "Metal3"):
            d.rect(metal, cx - 0.195, gate_top - 0.13, cx + 0.195, gate_top + 0.27)
        d.rect("Metal3", *span(0.0, cx, gate_top - 0.13, gate_top + 0.27))

        # isolbox: the n-well ring on VDD through its contact ring, the p-well tied to the source
        # The tap ring stands 0.6 um inside the well, since the nBuLay edge lies 0.65 um outside it
        # and must enclose every active in the p-well by 1.24 um (nmosi.b).
        px = at(iso_u, inner)
        d.pcell("isolbox", px, iso_y, w="12u", l="12u", cont_ring="O")
        for y1 in (iso_y + 0.6, iso_y + inner - 1.0):
            ptap(d, px + 0.6, y1, px + inner - 0.6, y1 + 0.4, contacts=(px + 1.0, y1, px + inner - 1.0, y1 + 0.4))
        for x1 in (px + 0.6, px + inner - 1.0):
            ptap(d, x1, iso_y + 0.6, x1 + 0.4, iso_y + inner - 0.6)

        # follower row in the middle of the well, dummies tied to the tap ring
        fx = px + (inner - follow_w) / 2
        fy = iso_y + 1.6
        follower = mos_row(d, "nmos", wf, lf, nf, fx, fy)
        dummy_finger(d, wf, lf, fx - 1.02, fy, px + 0.8)
        dummy_finger(d, wf, lf, fx + follow_w + 0.21, fy, px + inner - 0.8)

        # source bar to the tap ring, and down in Metal2 to the sink drains (OUTP, OUTN)
        d.rect("Metal1", fx, iso_y + 0.6, fx + follow_w, follower["s"][3])
        d.vias("Via1", fx + 0.1, iso_y + 0.65, fx + follow_w - 0.1, follower["s"][3] - 0.05)
        d.rect("Metal2", fx, sink["d"][1], fx + follow_w, follower["s"][3])
        d.label("OUT" + side, "Metal2", fx, sink["d"][3] + 0.3, fx + follow_w, sink["d"][3] + 1.3)

        # follower gates up to Metal3 and out to the top edge beside the well (INP, INN)
        gate_top = follower["g"][1] - 0.07
        d.rect("Metal1", follower["g"][0], gate_top + 0.02, follower["g"][2], gate_top + 0.28)
        sites = [fx + 0.15 + k * (lf + 0.38) for k in range(2, nf, 2)]
        for cx in sites:
            d.vias("Via1", cx - 0.095, gate_top + 0.055, cx + 0.095, gate_top + 0.245)
            d.vias("Via2", cx - 0.095, gate_top + 0.055, cx + 0.095, gate_top + 0.245)
            for metal in ("Metal2", "Metal3"):
                d.rect(metal, cx - 0.195, gate_top - 0.13, cx + 0.195, gate_top + 0.27)
        lane = edge - 2.4
        d.rect("Metal3", *span(s * (lane + 0.8), sites[0] if s > 0 else sites[-1], gate_top - 0.13, gate_top + 0.27))
        d.rect("Metal3", *span(s * lane, s * (lane + 0.8), gate_top - 0.13, top))
        d.label("IN" + side, "Metal3", *span(s * lane, s * (lane + 0.8), top - 0.8, top))

        # drains up to the VDD strap over the well ring, with the ring's top side under it
        drain = follower["d"]
        d.rect("Metal2", drain[0], drain[1], drain[2], vdd[1])
        ring = iso_y + inner + 0.54
        d.vias("Via1", px + 0.2, ring - 0.1, px + inner - 0.2, ring + 0.1)

    d.rect("Metal2", -edge, vdd[0], edge, vdd[1])
    d.label("VDD", "Metal2", -edge, vdd[0], -edge + 1.0, vdd[1])
    d.label("VB", "Metal3", -1.0, vb_y - 0.13, 1.0, vb_y + 0.27)


CELLS = {"pair": draw_pair, "tail": draw_tail, "bank": draw_bank, "varactor": draw_varactor, "buffer": draw_buffer}


def main():
    wanted = [c for c in (globals().get("cells") or ",".join(CELLS)).split(",") if c]
    os.makedirs(OUT, exist_ok=True)
    for name in wanted:
        layout = db.Layout()
        layout.dbu = DBU
        layout.technology_name = "sg13g2"
        d = Drawing(layout, name)
        CELLS[name](d)
        # keep the drawn shapes only: the PCells become plain cells in the GDS
        layout.cleanup()
        layout.write(f"{OUT}/{name}.gds")
        print(f"{name}: {OUT}/{name}.gds")


# klayout -r drops a SystemExit and returns 0, so report it and leave with a failing status
try:
    main()
except SystemExit as error:
    print(error, file=sys.stderr, flush=True)
    os._exit(1)
