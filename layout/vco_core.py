#!/usr/bin/env python3
"""Layout of vco_core: the kit's PCells draw the devices, gdstk places and wires them.

Writes build/gds/vco_core.gds. Units are um; the cell is symmetric about x = 0, the tank's axis.
From the top down: the secondary's varactor banks between the sp and sn spines, the primary's
pair and tail, the cross-coupling and tail capacitors, and the V_C driver at the bottom right.
"""
import os
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
PCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(PCELLS), str(PCELLS / "pycell4klayout-api" / "source" / "python")]
import pya  # noqa: E402  (the klayout module, which runs the kit's PCells)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

LAYER = {"activ": 1, "poly": 5, "cont": 6, "m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126,
         "tm2": 134, "v1": 19, "v2": 29, "v3": 49, "v4": 66, "tv1": 125, "tv2": 133, "nwell": 31, "psd": 14}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
# cut between a metal and the next: layer, size, space, enclosure by either metal
# (Via1 to Via4 at 0.29 um, the space of arrays over 3 by 3)
CUT = {"m1": ("v1", 0.19, 0.29, 0.06), "m2": ("v2", 0.19, 0.29, 0.06), "m3": ("v3", 0.19, 0.29, 0.06),
       "m4": ("v4", 0.19, 0.29, 0.06), "m5": ("tv1", 0.42, 0.42, 0.42), "tm1": ("tv2", 0.9, 1.06, 0.5)}
GRID = 0.005

TOP = gdstk.Cell("vco_core")


def snap(v):
    return round(v / GRID) * GRID


def rect(layer, x0, y0, x1, y1, datatype=0):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    TOP.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer], datatype=datatype))


def cuts(lower, x0, y0, x1, y1):
    """Both metals over the box and as many cuts between them as fit inside their enclosure."""
    name, size, space, enc = CUT[lower]
    upper = METALS[METALS.index(lower) + 1]
    rect(lower, x0, y0, x1, y1)
    rect(upper, x0, y0, x1, y1)
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    nx = max(1, int((x1 - x0 - 2 * enc + space) // (size + space)))
    ny = max(1, int((y1 - y0 - 2 * enc + space) // (size + space)))
    if x1 - x0 < size + 2 * enc - 1e-9 or y1 - y0 < size + 2 * enc - 1e-9:
        raise SystemExit(f"layout: no room for {name} in ({x0}, {y0}; {x1}, {y1})")
    sx = x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2
    sy = y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            cx, cy = snap(sx + i * (size + space)), snap(sy + j * (size + space))
            rect(name, cx, cy, cx + size, cy + size)


def stack(lower, upper, x0, y0, x1, y1):
    """Cuts from metal lower up to metal upper over one box."""
    for metal in METALS[METALS.index(lower):METALS.index(upper)]:
        cuts(metal, x0, y0, x1, y1)


def label(metal, text, x0, y0, x1, y1):
    """A port: the metal, its pin shape and the name, in the top cell."""
    rect(metal, x0, y0, x1, y1)
    rect(metal, x0, y0, x1, y1, datatype=2)
    TOP.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=LAYER[metal], texttype=2))


# --- devices from the kit's PCells ---
KIT_LIB = pya.Library.library_by_name("SG13_dev")
KIT_LAYOUT = pya.Layout()
DEVICES = {}


def device(kind, x, y, **params):
    """Place one PCell variant with its origin at (x, y); pins and texts stay out of it."""
    key = (kind, tuple(sorted(params.items())))
    if key not in DEVICES:
        decl = KIT_LIB.layout().pcell_declaration(kind)
        values = {p.name: p.default for p in decl.get_parameters()}
        values.update(params)
        source = KIT_LAYOUT.cell(KIT_LAYOUT.add_pcell_variant(KIT_LIB, decl.id(), values))
        cell = gdstk.Cell(f"{kind}_{len(DEVICES)}")
        for index in KIT_LAYOUT.layer_indexes():
            info = KIT_LAYOUT.get_info(index)
            if info.datatype != 0 or info.layer == 63:
                continue
            shapes = source.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_box() or shape.is_polygon() or shape.is_path() or shape.is_simple_polygon():
                    poly = shape.polygon.transformed(shapes.trans())
                    points = [(p.x * KIT_LAYOUT.dbu, p.y * KIT_LAYOUT.dbu) for p in poly.each_point_hull()]
                    cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                shapes.next()
        DEVICES[key] = cell
    TOP.add(gdstk.Reference(DEVICES[key], (snap(x), snap(y))))


class Mos:
    """A multi-finger MOS PCell at (x, y) with its fingers joined by a poly strap on one side."""

    def __init__(self, kind, x, y, w, l, ng, gate_side):
        device(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        self.x, self.y, self.l, self.ng = x, y, l, ng
        self.wf = w / ng
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.30
        self.stripes = [x + 0.07 + k * self.pitch for k in range(ng + 1)]
        if gate_side > 0:
            py, cy, my = y + self.wf + 0.18, y + self.wf + 0.26, y + self.wf + 0.20
        else:
            py, cy, my = y - 0.50, y - 0.42, y - 0.49
        centres = [x + 0.34 + k * self.pitch + l / 2 for k in range(ng)]
        rect("poly", centres[0] - 0.15, py, centres[-1] + 0.15, py + 0.32)
        for c in centres:
            rect("cont", c - 0.08, cy, c + 0.08, cy + 0.16)
        self.gate = (centres[0] - 0.15, my, centres[-1] + 0.15, my + 0.29)
        rect("m1", *self.gate)

    def stripe(self, k, y0, y1):
        """Stretch source/drain stripe k from the active to y0..y1."""
        s = self.stripes[k]
        rect("m1", s, min(y0, y1, self.y), s + 0.16, max(y0, y1, self.y + self.wf))

    def stripe_via(self, k, y0, y1):
        """A Via1 landing on stripe k between y0 and y1 (within the active)."""
        s = self.stripes[k] + 0.08
        rect("m1", s - 0.155, y0, s + 0.155, y1)
        cuts("m1", s - 0.155, y0, s + 0.155, y1)


# --- secondary: varactor banks between the spines ---
PITCH = 5.6          # varactor column pitch: a 4.78 um unit and 0.82 um between units
COLS = 8             # columns of every bank
SPINE = 3.0          # sp and sn spines: Metal2 to TopMetal1, 3 um wide
X_SPINE = COLS * PITCH / 2 + 0.9 + SPINE / 2
# gate buses, from the row's active centre: 0.8 um apart, which keeps their coupling low
NEAR, FAR = (1.20, 1.70), (2.50, 3.00)


def varactor_row(kind, ya, d, w, types, near):
    """One row of l=0.18u units with 0.5 um fingers, gates toward d (+1 up), source/drain toward -d;
    the bus of net near runs next to the gate straps, the other one beyond it."""
    bus = {near: NEAR, ("sn" if near == "sp" else "sp"): FAR}
    ng = int(round(w / 0.5))
    unit_w = ng * 0.56 + 0.30
    c = ya + 0.25
    xs = []
    for col, net in enumerate(types):
        xu = (col - len(types) / 2) * PITCH + (PITCH - unit_w) / 2
        xs.append(xu)
        unit = Mos(kind, xu, ya, w, 0.18, ng, d)
        for k in range(ng + 1):
            unit.stripe(k, c - d * 0.25, c - d * 0.75)
        lo, hi = bus[net]
        xt = xu + unit_w / 2
        rect("m1", xt - 0.2, c + d * 0.45, xt + 0.2, c + d * hi)
        cuts("m1", xt - 0.2, c + d * lo, xt + 0.2, c + d * hi)
    for net in ("sp", "sn"):
        lo, hi = bus[net]
        left = -X_SPINE if net == "sp" else xs[0]
        right = X_SPINE if net == "sn" else xs[-1] + unit_w
        rect("m2", left, c + d * lo, right, c + d * hi)
    return xs[0], xs[-1] + unit_w


def bank(kind, w, ya, rail_h, index):
    """Two rows about a shared source/drain rail, the sp and sn units in a checkerboard, so that
    each net's units have the bank's centre as their centroid. sp's bus runs next to the units in
    one row and sn's in the other, and the outer buses alternate from bank to bank, so that the
    buses of two banks that meet are of one net. Returns the rail and the top."""
    rail = (ya + 1.0, ya + 1.0 + rail_h)
    ya1 = rail[1] + 0.5
    edges = None
    for r, (y, d) in enumerate(((ya, -1), (ya1, 1))):
        types = ["sp" if (r + col) % 2 == 0 else "sn" for col in range(COLS)]
        edges = varactor_row(kind, y, d, w, types, "sp" if (index + r) % 2 == 0 else "sn")
    rect("m1", edges[0], rail[0], edges[1], rail[1])
    return rail, ya1 + 0.25 + FAR[1]


def next_bank(top):
    """The first row's active of the bank above one whose buses end at top."""
    return top + 0.5 + FAR[1] - 0.25


def mim(x, y, w, l):
    """A MIM capacitor with a TopMetal1 collar 0.65 um past the MIM, so that wires may leave its top
    plate 0.6 um or more from the MIM's edge."""
    device("cmim", x, y, w=f"{w:g}u", l=f"{l:g}u")
    rect("tm1", x - 0.65, y - 0.65, x + w + 0.65, y + l + 0.65)


def ptap_strip(x0, x1, y, step=6.0):
    """Substrate ties along an M1 strip 1.2 um high at y."""
    rect("m1", x0, y, x1, y + 1.2)
    n = int((x1 - x0 - 1) // step) + 1
    for i in range(n):
        device("ptap1", x0 + 0.1 + i * step, y + 0.1, w="1u", l="1u")


def secondary():
    """From the bottom: two NMOS banks (band 1), a PMOS band-0 bank, the PMOS band-offset bank
    with the n-well ties in its rail, a second PMOS band-0 bank."""
    ptap_strip(-22.0, 22.0, -0.1, step=5.5)
    rails = {}
    ya, top = next_bank(1.1), None
    for index, (name, kind, w, rail_h) in enumerate((("n1", "nmos", 3.5, 0.6), ("n2", "nmos", 3.5, 0.6),
                                                     ("p1", "pmos", 4, 0.6), ("o", "pmos", 4, 1.6),
                                                     ("p2", "pmos", 4, 0.6))):
        if name == "p1":
            well = ya - 1.0
        rails[name], top = bank(kind, w, ya, rail_h, index)
        ya = next_bank(top)
    # one n-well under the PMOS banks, tied to vdd in the offset bank's rail
    edge = COLS * PITCH / 2
    rect("nwell", -edge - 0.3, well, edge + 0.3, top - FAR[1] + 1.0)
    for x in (-18.0, -6.0, 6.0, 18.0):
        device("ntap1", x - 0.5, rails["o"][0] + 0.3, w="1u", l="1u")
    label("m1", "vdd", 8.0, rails["o"][0], 10.0, rails["o"][1])
    # vctl: the tuning banks' rails up the axis on Metal3 to the top edge
    y_top = top + 2.5
    for name in ("n1", "n2", "p1", "p2"):
        stack("m1", "m3", -0.3, rails[name][0], 0.3, rails[name][1])
    rect("m3", -0.3, rails["n1"][0], 0.3, y_top)
    label("m3", "vctl", -0.3, y_top - 1.0, 0.3, y_top)
    # spines: every bus joins its spine on Metal2; the stack reaches TopMetal1
    for sign in (-1, 1):
        xc = sign * X_SPINE
        stack("m2", "tm1", xc - SPINE / 2, 1.5, xc + SPINE / 2, y_top)
    label("tm1", "sp", -X_SPINE - SPINE / 2, y_top - 2.0, -X_SPINE + SPINE / 2, y_top)
    label("tm1", "sn", X_SPINE - SPINE / 2, y_top - 2.0, X_SPINE + SPINE / 2, y_top)
    # vdd on Metal4 from the offset rail to below the secondary, on to the V_C driver
    stack("m1", "m4", 19.5, rails["o"][0] + 0.1, 20.5, rails["o"][1] - 0.1)
    rect("m4", 19.5, -3.0, 20.5, rails["o"][1] - 0.1)
    rect("m4", 19.5, -3.0, 33.5, -2.0)


def primary():
    """Pair, tail, bias, the cross-coupling and tail capacitors, the V_C driver, the supplies."""
    # cross-coupled pair, mirrored about the axis; gates on top, sources down to the tail rail,
    # drains through Metal2 up to the TopMetal2 trunks of pp and pn
    pair = {"pp": Mos("nmos", -7.4, -6.0, 20, 0.13, 10, 1), "pn": Mos("nmos", 2.0, -6.0, 20, 0.13, 10, 1)}
    for net, m in pair.items():
        for k in range(11):
            if k % 2 == 0:
                m.stripe(k, -7.0, -6.0)
            else:
                m.stripe_via(k, -5.5, -4.5)
        x0 = m.x + 0.2
        rect("m2", m.x, -5.55, m.x + m.width, -4.45)
        stack("m2", "tm2", x0, -6.4, x0 + 5.0, -3.2)
        rect("tm2", x0, -75.0, x0 + 5.0, -3.2)
        label("tm2", net, x0, -75.0, x0 + 5.0, -73.0)
    rect("m1", -7.4, -7.0, 7.4, -6.5)
    # tail node on Metal5 down the axis to the bottom plate of the tail capacitor
    stack("m1", "m5", -1.0, -7.3, 1.0, -6.2)
    rect("m5", -1.0, -23.4, 1.0, -6.2)

    # tail source, 14 fingers, and the mirror diode beside it on one gate strap (nb)
    tail = Mos("nmos", -6.31, -10.5, 28, 0.5, 14, -1)
    ref = Mos("nmos", 9.0, -10.5, 2, 0.5, 1, -1)
    for k in range(15):
        if k % 2:
            tail.stripe(k, -8.5, -6.75)
        else:
            tail.stripe_via(k, -10.0, -9.0)
    ref.stripe(0, -10.70, -8.5)
    ref.stripe_via(1, -10.0, -9.0)
    rect("poly", tail.gate[2], -11.0, ref.gate[0], -10.68)
    rect("m1", tail.gate[2], -10.99, 19.25, -10.70)
    rect("m2", -9.2, -10.05, 12.0, -8.95)
    # substrate ties at both ends of the tail row, joined on Metal4 to the ties above and below
    for x in (-9.2, 11.0):
        device("ptap1", x, -10.0, w="1u", l="1u")
        stack("m1", "m4", x + 0.1, -9.9, x + 0.9, -9.1)
        rect("m4", x + 0.1, -74.0, x + 0.9, 1.1)
        stack("m1", "m4", x + 0.1, -0.1, x + 0.9, 1.1)

    # class-C gate bias: 15 um poly resistors from ib to each gate strap, the lift resistor to nb
    for sign, net in ((-1, "pp"), (1, "pn")):
        m = pair[net]
        xr = -16.25 if sign < 0 else 15.75
        device("rppd", xr, -18.9, w="0.5u", l="15u", b="0")
        edge = m.gate[0] if sign < 0 else m.gate[2]
        rect("m1", min(edge, xr), m.gate[1], max(edge, xr + 0.5), m.gate[3])
        gx = -14.5 if sign < 0 else 13.0
        stack("m1", "m5", gx, -4.2, gx + 1.5, -3.1)
        rect("m5", gx, -22.0, gx + 1.5, -3.1)
        # gate to the bottom plate of the coupling capacitor on its own side
        rect("m5", min(gx, sign * 30.0), -22.0, max(gx + 1.5, sign * 30.0), -20.5)
        cx = -30.0 if sign < 0 else 28.5
        rect("m5", cx, -23.4, cx + 1.5, -20.5)
        rect("m1", xr, -19.75, xr + 0.5, -19.03)
        stack("m1", "m3", xr, -19.75, xr + 0.5, -19.2)
    device("rppd", 18.75, -18.9, w="0.5u", l="8u", b="0")
    rect("m1", 18.75, -19.75, 19.25, -19.03)
    stack("m1", "m3", 18.75, -19.75, 19.25, -19.2)
    rect("m3", -16.25, -19.75, 19.25, -19.2)
    label("m3", "ib", 0.5, -19.75, 2.5, -19.2)

    # coupling capacitors (top plate on the far drain) and the tail capacitor (top plate on vss)
    mim(-42.0, -40.0, 16, 16)     # pn to gp
    mim(26.0, -40.0, 16, 16)      # pp to gn
    mim(-10.0, -44.0, 20, 20)     # vss to tail
    for x0, y0, xa, xb, xv in ((-7.2, -15.0, -7.2, 34.0, 30.0), (2.2, -19.0, -34.0, 7.2, -34.0)):
        cuts("tm1", x0, y0, x0 + 5.0, y0 + 2.0)
        rect("tm1", xa, y0, xb, y0 + 2.0)
        rect("tm1", xv, -24.0, xv + 4.0, y0 + 2.0)

    # ib to the bias capacitor
    mim(-36.0, -60.0, 10, 10)     # ib to vss
    rect("m3", -16.25, -47.3, -15.75, -19.2)
    rect("m3", -33.0, -47.3, -15.75, -46.7)
    stack("m3", "tm1", -33.0, -47.3, -29.0, -44.7)
    rect("tm1", -33.0, -49.4, -29.0, -44.7)

    # V_C driver: band -> bandb (mbn, mbp) -> sct (mcp, mcn), and the centre-tap capacitor
    mim(23.0, -70.0, 20, 20)      # sct to vss
    mbn = Mos("nmos", 23.0, -46.0, 1, 0.13, 1, -1)
    mbp = Mos("pmos", 25.0, -46.0, 2, 0.13, 1, -1)
    mcp = Mos("pmos", 27.5, -46.0, 8, 0.13, 4, 1)
    mcn = Mos("nmos", 35.0, -46.0, 4, 0.13, 2, 1)
    rect("nwell", 24.4, -46.6, 30.4, -41.6)
    device("ntap1", 27.8, -43.0, w="1u", l="1u")
    cuts("m1", 27.9, -42.9, 28.7, -42.1)
    rect("m2", 27.9, -44.9, 28.7, -42.1)
    # band on the first stage's gates
    rect("m1", mbn.gate[0], mbn.gate[1], mbp.gate[2], mbn.gate[3])
    label("m1", "band", mbn.gate[0], -47.5, mbn.gate[0] + 1.0, mbn.gate[3])
    # bandb: first-stage drains up to the second stage's gate straps
    mbn.stripe(1, -45.0, -43.3)
    mbp.stripe(0, -44.0, -43.3)
    rect("m1", mbn.stripes[1], -43.8, mcp.gate[0], -43.3)
    rect("m1", mcp.gate[2], mcp.gate[1], mcn.gate[0], mcp.gate[3])
    # supplies on Metal2: vdd over the upper half of the PMOS actives, vss over the lower half
    for m, k in ((mbp, 1), (mcp, 0), (mcp, 2), (mcp, 4)):
        m.stripe_via(k, -44.9, -44.4)
    for m, k in ((mbn, 0), (mcn, 0), (mcn, 2)):
        m.stripe_via(k, -45.8, -45.3)
    rect("m2", 25.0, -44.9, 33.5, -44.4)
    rect("m2", 21.5, -45.8, 37.5, -45.3)
    device("ptap1", 21.5, -46.0, w="1u", l="1u")
    cuts("m1", 21.6, -45.9, 22.4, -45.2)
    stack("m2", "m5", 36.5, -46.0, 37.5, -45.1)
    rect("m5", 36.5, -49.4, 37.5, -45.1)
    # sct: second-stage drains down to a bar, up to the capacitor's top plate
    for m, k in ((mcp, 1), (mcp, 3), (mcn, 1)):
        m.stripe(k, -47.0, -44.0)
    rect("m1", mcp.stripes[1], -47.0, 41.5, -46.7)
    stack("m1", "tm1", 38.5, -48.3, 41.5, -46.0)
    rect("tm1", 38.5, -49.4, 41.5, -46.0)
    label("tm1", "sct", 38.5, -47.5, 41.5, -46.0)

    # supplies: vss rail along the bottom edge, Metal1 to Metal5 with ties, TopMetal1 to the tail
    # capacitor's top plate; vdd on Metal4 from the offset rail down to the driver
    ptap_strip(-42.0, 42.0, -74.0, step=7.0)
    stack("m1", "m5", -42.0, -74.0, 42.0, -72.0)
    stack("m5", "tm1", -6.0, -74.0, 6.0, -72.0)
    rect("tm1", -6.0, -74.0, 6.0, -44.6)
    for x in (-32.0, 30.0):
        rect("m5", x, -72.0, x + 2.0, -60.0 if x < 0 else -70.0)
    label("m1", "vss", -2.0, -74.0, 2.0, -72.8)
    rect("m4", 32.5, -44.9, 33.5, -2.0)
    stack("m2", "m4", 32.5, -44.9, 33.5, -44.4)
    # vmid: a port of the cell that this core does not use
    label("m1", "vmid", -41.0, -48.0, -40.0, -47.0)


if __name__ == "__main__":
    secondary()
    primary()
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library("vco_core", unit=1e-6, precision=1e-9)
    lib.add(TOP, *TOP.dependencies(True))
    lib.write_gds(out / "vco_core.gds")
    print(f"layout: wrote {out / 'vco_core.gds'}")
