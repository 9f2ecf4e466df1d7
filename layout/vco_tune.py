import os, sys
kp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.insert(0, os.path.join(kp, "python")); sys.path.insert(0, os.path.join(kp, "python/pycell4klayout-api/source/python"))
import klayout.db as db
import sg13g2_pycell_lib

L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
     "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0),
     "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0)}
PIN = {"M1": (8, 2), "M2": (10, 2), "M3": (30, 2), "M4": (50, 2), "M5": (67, 2), "TM1": (126, 2), "TM2": (134, 2)}
TXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25), "M5": (67, 25), "TM1": (126, 25), "TM2": (134, 25)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
VIAS = ["V1", "V2", "V3", "V4", "TV1", "TV2"]
VIA_RULE = {"V1": (0.19, 0.22, 0.05), "V2": (0.19, 0.22, 0.05), "V3": (0.19, 0.22, 0.05), "V4": (0.19, 0.22, 0.05),
            "TV1": (0.42, 0.42, 0.42), "TV2": (0.9, 1.06, 0.5)}   # size, space, enclosure used on both sides
VIA_ARRAY = {"V1": 0.29, "V2": 0.29, "V3": 0.29, "V4": 0.29}

ly = db.Layout()
ly.dbu = 0.001

def U(v):
    return int(round(v * 1000))

def layer(name):
    return ly.layer(*L[name]) if name in L else ly.layer(*name)

def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.Box(U(min(x1, x2)), U(min(y1, y2)), U(max(x1, x2)), U(max(y1, y2))))

def vias(cell, x1, y1, x2, y2, lo, hi):
    """Via arrays filling the rectangle on every level from metal lo to metal hi, with the metals drawn."""
    i0, i1 = METALS.index(lo), METALS.index(hi)
    for m in METALS[i0:i1 + 1]:
        box(cell, m, x1, y1, x2, y2)
    for v in VIAS[i0:i1]:
        s, sp, enc = VIA_RULE[v]
        w, h = x2 - x1 - 2 * enc, y2 - y1 - 2 * enc
        nx, ny = max(1, int((w + sp) // (s + sp))), max(1, int((h + sp) // (s + sp)))
        spy = sp
        if nx > 3 and ny > 3 and v in VIA_ARRAY:
            # arrays beyond 3 x 3 need the wider space in one direction
            spy = VIA_ARRAY[v]
            ny = max(1, int((h + spy) // (s + spy)))
        ox = x1 + (x2 - x1 - (nx * s + (nx - 1) * sp)) / 2
        oy = y1 + (y2 - y1 - (ny * s + (ny - 1) * spy)) / 2
        for i in range(nx):
            for j in range(ny):
                box(cell, v, ox + i * (s + sp), oy + j * (s + spy), ox + i * (s + sp) + s, oy + j * (s + spy) + s)

def pin(cell, metal, net, x1, y1, x2, y2):
    box(cell, metal, x1, y1, x2, y2)
    box(cell, PIN[metal], x1, y1, x2, y2)
    cell.shapes(layer(TXT[metal])).insert(db.Text(net, db.Trans(db.Point(U((x1 + x2) / 2), U((y1 + y2) / 2)))))
    cell.shapes(layer(PIN[metal])).insert(db.Text(net, db.Trans(db.Point(U((x1 + x2) / 2), U((y1 + y2) / 2)))))

def pcell(name, **p):
    return ly.create_cell(name, "SG13_dev", {k: v for k, v in p.items()})

def place(parent, child, x, y, mirror=False):
    t = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, db.Vector(U(x), U(y)))
    parent.insert(db.CellInstArray(child.cell_index(), t))

def shapes_of(cell, name):
    out = []
    for s in cell.begin_shapes_rec(layer(name)):
        if not s.shape().is_text():
            out.append(s.shape().bbox().transformed(s.trans()).to_dtype(ly.dbu))
    return out

_mos = {}
def mos(kind, w, l, ng):
    """A kit MOS PCell with its straps: gate poly bar and Metal1 below, drains joined on Metal1 above,
    sources on a Metal2 strip across the fingers. Returns the cell and its port boxes."""
    key = (kind, w, l, ng)
    if key in _mos:
        return _mos[key]
    c = ly.create_cell("%s_w%g_l%g_ng%d" % (kind, w, l, ng))
    dev = pcell(kind, w="%gu" % w, l="%gu" % l, ng=str(ng))
    place(c, dev, 0, 0)
    wf = w / ng
    cols = sorted(set(shapes_of(dev, "M1")), key=lambda b: b.left)
    polys = sorted(set(shapes_of(dev, "GatPoly")), key=lambda b: b.left)
    gx1, gx2 = polys[0].left, polys[-1].right
    n = max(1, int((gx2 - gx1 - 0.14 + 0.18) // 0.34))
    x0 = (gx1 + gx2) / 2 - (n * 0.16 + (n - 1) * 0.18) / 2
    box(c, "GatPoly", min(gx1, x0 - 0.07), -0.52, max(gx2, x0 + n * 0.34 - 0.18 + 0.07), -0.18)
    for i in range(n):
        box(c, "Cont", x0 + i * 0.34, -0.43, x0 + i * 0.34 + 0.16, -0.27)
    box(c, "M1", min(gx1, x0 - 0.05), -0.48, max(gx2, x0 + n * 0.34 - 0.18 + 0.05), -0.22)
    ports = {"g": (min(gx1, x0 - 0.05), -0.48, max(gx2, x0 + n * 0.34 - 0.18 + 0.05), -0.22)}
    dcols, scols = cols[1::2], cols[0::2]
    for b in dcols:
        box(c, "M1", b.left, b.top - 0.01, b.right, wf + 0.60)
    box(c, "M1", dcols[0].left, wf + 0.30, dcols[-1].right, wf + 0.60)
    ports["d"] = (dcols[0].left, wf + 0.30, dcols[-1].right, wf + 0.60)
    ny = max(1, int((wf - 0.1 + 0.22) // 0.5))
    y0 = wf / 2 - ((ny - 1) * 0.5) / 2
    for b in scols:
        xc = (b.left + b.right) / 2
        for j in range(ny):
            yc = y0 + j * 0.5
            box(c, "M1", xc - 0.145, yc - 0.145, xc + 0.145, yc + 0.145)
            box(c, "V1", xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)
    sy1, sy2 = max(0, y0 - 0.15), min(wf, y0 + (ny - 1) * 0.5 + 0.15)
    if sy2 - sy1 < 0.3:
        sy1, sy2 = wf / 2 - 0.15, wf / 2 + 0.15
    box(c, "M2", scols[0].left - 0.07, sy1, scols[-1].right + 0.07, sy2)
    ports["s"] = (scols[0].left - 0.07, sy1, scols[-1].right + 0.07, sy2)
    _mos[key] = (c, ports)
    return c, ports

def tap(cell, kind, x1, y1, x2, y2):
    """A substrate (kind 'p') or well (kind 'n') tie: Activ with a contact array under Metal1. An n tie's
    NWell is the caller's, drawn at least 0.24 um around it."""
    box(cell, "Activ", x1, y1, x2, y2)
    if kind == "p":
        box(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    nx = max(1, int((x2 - x1 - 0.14 + 0.18) // 0.34))
    ny = max(1, int((y2 - y1 - 0.14 + 0.18) // 0.34))
    ox = (x1 + x2) / 2 - (nx * 0.34 - 0.18) / 2
    oy = (y1 + y2) / 2 - (ny * 0.34 - 0.18) / 2
    for i in range(nx):
        for j in range(ny):
            box(cell, "Cont", ox + i * 0.34, oy + j * 0.34, ox + i * 0.34 + 0.16, oy + j * 0.34 + 0.16)
    box(cell, "M1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)

def ring(cell, kind, x1, y1, x2, y2, w=0.6):
    """A closed tie ring of width w whose outer edge is the given rectangle."""
    tap(cell, kind, x1, y1, x2, y1 + w)
    tap(cell, kind, x1, y2 - w, x2, y2)
    tap(cell, kind, x1, y1 + w - 0.02, x1 + w, y2 - w + 0.02)
    tap(cell, kind, x2 - w, y1 + w - 0.02, x2, y2 - w + 0.02)
    for b in [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)]:
        box(cell, "M1", b[0] + 0.02, b[1] + 0.02, b[2] - 0.02, b[3] - 0.02)


# SWITCHED BANK
# Units are placed in one column on the tank's axis; drains (bp) leave on the left, sources (bn) on the right, so
# the two halves' wiring mirrors about the axis.
BITS = [  # cap side, unit width, unit fingers, units
    (5.8, 32, 16, 1),
    (8.2, 64, 32, 1),
    (11.6, 64, 32, 2),
    (16.4, 64, 32, 4),
]
FINGER = 2.0
UNIT_PITCH = 3.2
HALF_ARRAY = (32 * 0.51 + 0.3) / 2       # widest unit
BUS = (HALF_ARRAY + 0.6, HALF_ARRAY + 2.0)
RES_X = HALF_ARRAY + 2.95                # resistor centre
RAIL = (HALF_ARRAY + 3.5, HALF_ARRAY + 4.1)
CAP_X = HALF_ARRAY + 5.3                 # inner MIM edge
TANK = (HALF_ARRAY + 5.3 + 16.4 + 2.0, HALF_ARRAY + 5.3 + 16.4 + 5.0)


def gate_via(cell, x, y1, y2):
    """Metal1 gate strap up to Metal4 at x; the strap is 0.26 um tall, so Via1 sits with 0.035 um above and below."""
    yc = (y1 + y2) / 2
    box(cell, "V1", x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
    for m, v in [("M2", "V2"), ("M3", "V3")]:
        box(cell, m, x - 0.145, yc - 0.25, x + 0.145, yc + 0.25)
        box(cell, v, x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)


def switch_unit(w, ng):
    """One bank switch: drains and sources on paired Metal2 and Metal3 strips across the fingers."""
    c = ly.create_cell("bank_switch_w%g" % w)
    dev = pcell("nmos", w="%gu" % w, l="0.13u", ng=str(ng))
    place(c, dev, 0, 0)
    cols = sorted(set(shapes_of(dev, "M1")), key=lambda b: b.left)
    polys = sorted(set(shapes_of(dev, "GatPoly")), key=lambda b: b.left)
    gx1, gx2 = polys[0].left, polys[-1].right
    box(c, "GatPoly", gx1, -0.52, gx2, -0.18)
    n = int((gx2 - gx1 - 0.14 + 0.18) // 0.34)
    x0 = (gx1 + gx2) / 2 - (n * 0.34 - 0.18) / 2
    for i in range(n):
        box(c, "Cont", x0 + i * 0.34, -0.43, x0 + i * 0.34 + 0.16, -0.27)
    box(c, "M1", gx1, -0.48, gx2, -0.22)
    for strip, cset in [((1.15, 1.85), cols[1::2]), ((0.15, 0.85), cols[0::2])]:
        yc = (strip[0] + strip[1]) / 2
        for b in cset:
            xc = (b.left + b.right) / 2
            box(c, "M1", xc - 0.145, yc - 0.145, xc + 0.145, yc + 0.145)
            box(c, "V1", xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)
            box(c, "V2", xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)
    return c, (gx1, gx2), dev.dbbox().width()


def draw_bit(top, k, y0):
    side, w, ng, units = BITS[k]
    unit, gate_span, width = switch_unit(w, ng)
    ux = -width / 2
    y_inv, y_unit = y0 + 1.6, y0 + 3.8
    yr = y_inv + 1.35
    bus_top = max(y_unit + (units - 1) * UNIT_PITCH + 2.0, yr + 7.45)
    top_y = max(bus_top, y0 + side + 2.4) + 0.6
    band_x = -1.5 + k

    # switch units and their strips
    for j in range(units):
        yu = y_unit + j * UNIT_PITCH
        place(top, unit, ux, yu)
        for m in ["M2", "M3"]:
            box(top, m, -BUS[1], yu + 1.15, ux + width, yu + 1.85)   # bp
            box(top, m, ux, yu + 0.15, BUS[1], yu + 0.85)            # bn
        gate_via(top, band_x, yu - 0.48, yu - 0.22)

    # bp and bn buses, Metal3 to Metal5
    for sign in (-1, 1):
        vias(top, sign * BUS[0], y_unit, sign * BUS[1], bus_top, "M3", "M5")

    # bias driver
    inv_n, pn = mos("nmos", 0.5, 0.13, 1)
    inv_p, pp = mos("pmos", 0.5, 0.13, 1)
    place(top, inv_n, -4.0, y_inv)
    place(top, inv_p, 3.2, y_inv)
    box(top, "M1", -4.0 + pn["g"][0], y_inv - 0.48, 3.2 + pp["g"][2], y_inv - 0.22)
    gate_via(top, band_x, y_inv - 0.48, y_inv - 0.22)
    box(top, "M1", -RES_X - 0.23, y_inv + 0.8, RES_X + 0.23, y_inv + 1.1)       # bias
    box(top, "NWell", 2.7, y_inv - 0.6, 6.2, y_inv + 1.6)
    tap(top, "n", 4.6, y_inv - 0.3, 5.6, y_inv + 0.5)
    box(top, "M2", 3.2 + pp["s"][0], y_inv + pp["s"][1], 5.4, y_inv + pp["s"][3])
    vias(top, 4.8, y_inv - 0.2, 5.4, y_inv + 0.6, "M1", "M3")
    box(top, "M3", 4.8, y0, 5.4, y_inv + 0.6)
    box(top, "M2", -4.0 + pn["s"][0], y0 + 0.1, -4.0 + pn["s"][2], y_inv + pn["s"][3])
    vias(top, -4.0 + pn["s"][0], y0 + 0.05, -4.0 + pn["s"][2], y0 + 0.55, "M1", "M2")

    # supplies along the row
    tap(top, "p", -RAIL[1], y0, RAIL[1], y0 + 0.6)
    box(top, "M3", -RAIL[1], y0, RAIL[1], y0 + 0.6)
    for sign in (-1, 1):
        vias(top, sign * RAIL[0], y0, sign * RAIL[1], y0 + 0.6, "M1", "M2")

    # bias resistors
    res = pcell("rhigh", w="0.5u", l="7u", b="0")
    for sign in (-1, 1):
        place(top, res, sign * RES_X - 0.25, yr)
        box(top, "M1", sign * RES_X - 0.23, y_inv + 0.8, sign * RES_X + 0.23, yr - 0.15)
        x1, x2 = sorted((sign * (RES_X - 0.23), sign * BUS[0]))
        vias(top, x1, yr + 7.0, x2, yr + 7.45, "M1", "M3")

    # capacitor pair and feeds
    cap = pcell("cmim", w="%gu" % side, l="%gu" % side)
    yc = (y0 + 0.6 + top_y) / 2 - side / 2
    for sign in (-1, 1):
        xm = -CAP_X - side if sign < 0 else CAP_X
        place(top, cap, xm, yc)
        x1, x2 = sorted((sign * BUS[0], sign * (CAP_X - 0.6)))
        box(top, "M5", x1, yc - 0.6 + side * 0.15, x2, yc + side * 0.85 + 0.6)
        x1, x2 = sorted((sign * (CAP_X + 0.38), sign * TANK[1]))
        box(top, "TM1", x1, yc + 0.38, x2, yc + side - 0.38)

    return top_y, band_x


def draw_bank(top, y0):
    """Bits 3 to 0 upwards from y0, then the fixed capacitor; returns the top edge and each bit's band line."""
    lines = {}
    y = y0
    for k in (3, 2, 1, 0):
        y_next, bx = draw_bit(top, k, y)
        lines[k] = (bx, y + 1.6)
        y = y_next
    return y, lines


def draw_fixed(top, y0):
    """The fixed capacitor on the axis, top plate to outp on the left, bottom plate to outn on the right."""
    side = 18.3
    cap = pcell("cmim", w="%gu" % side, l="%gu" % side)
    yc = y0 + 0.6
    place(top, cap, -side / 2, yc)
    box(top, "TM1", -TANK[1], yc + 0.38, side / 2 - 0.38, yc + side - 0.38)
    box(top, "M5", side / 2, yc - 0.6 + side * 0.15, TANK[1], yc + side * 0.85 + 0.6)
    vias(top, TANK[0], yc - 0.6 + side * 0.15, TANK[1], yc + side * 0.85 + 0.6, "M5", "TM1")
    return yc + side + 0.6


# GATE BIAS AND VARACTOR SUPPLY
GBIAS_SIDE = 41.0     # c6 in four, as one MIM may hold at most 5625 um2


def draw_gate_bias(top, x0, y0):
    """c6 as a 2 x 2 grid of MIMs from (x0, y0), bottom plates on one Metal5 sheet (vss); returns the gbias and
    vss pads on Metal4 at the grid's left edge."""
    pitch = GBIAS_SIDE + 2.4
    cap = pcell("cmim", w="%gu" % GBIAS_SIDE, l="%gu" % GBIAS_SIDE)
    for i in range(2):
        for j in range(2):
            place(top, cap, x0 + 0.6 + i * pitch, y0 + 0.6 + j * pitch)
    box(top, "M5", x0, y0, x0 + pitch + GBIAS_SIDE + 1.2, y0 + pitch + GBIAS_SIDE + 1.2)
    mid = x0 + 0.6 + GBIAS_SIDE + 1.2
    for j in range(2):
        box(top, "TM1", x0 + 0.98, y0 + 10 + j * pitch, x0 + pitch + GBIAS_SIDE + 0.22, y0 + 30 + j * pitch)
    box(top, "TM1", mid - 10, y0 + 0.98, mid + 10, y0 + pitch + GBIAS_SIDE + 0.22)
    return y0 + pitch + GBIAS_SIDE + 1.2


# MODE CONTROL AND WELL NETWORK
def put(parent, child, x, y, flip=False):
    """Place child at (x, y), mirrored about the x axis when flip is set."""
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Trans.M0 if flip else db.Trans.R0, db.Vector(U(x), U(y)))))


def via(cell, x, y, lo, hi, h=0.29):
    vias(cell, x - 0.145, y - h / 2, x + 0.145, y + h / 2, lo, hi)


def gate_pad(cell, g, x, y, flip=False):
    """Poly under the gate contact. The strap of a single 0.13 um finger leaves its contact bare."""
    s = -1 if flip else 1
    box(cell, "GatPoly", x + g[0] - 0.02, y - 0.52 * s, x + g[2] + 0.02, y - 0.18 * s)


def draw_mode():
    cell = ly.create_cell("vco_tune_mode")
    width, height = 48.0, 40.0

    # LOGIC ROWS
    # NMOS row upright, PMOS row mirrored, so the drains meet across the channel between them.
    y_n, y_p = 13.0, 21.8
    vss_y, vdda_y = 11.9, 22.9
    tracks = ["filt", "filt_b", "hard_b", "fall_off", "hard_pg", "hard_ng", "hard_off", "fall_pg", "fall_ng", "hard"]
    track_y = {net: 15.0 + 0.5 * i for i, net in enumerate(tracks)}
    reach = {net: [] for net in tracks}
    reach["filt"].append(0.145)
    reach["hard"].append(0.145)

    # A "stack" column is the lower NMOS of a NAND; its drain feeds the source of the "top" column beside it.
    columns = [  # nmos w, pmos w, l, gate, drain, style
        (0.5, 0.5, 0.13, "filt", "filt_b", "inv"),         # xm6n xm6p
        (0.5, 0.5, 0.13, "hard", "hard_b", "inv"),         # xm5n xm5p
        (1.0, 0.5, 0.13, "fall_off", None, "stack"),       # xm10m xm10q
        (1.0, 0.5, 0.13, "hard", "hard_pg", "top"),        # xm10n xm10p
        (0.5, 1.0, 0.13, "hard_pg", "hard_ng", "inv"),     # xm11n xm11p
        (0.5, 0.5, 0.5, "hard_ng", "hard_off", "inv"),     # xm12n xm12p
        (1.0, 0.5, 0.13, "hard_off", None, "stack"),       # xm13m xm13q
        (1.0, 0.5, 0.13, "hard_b", "fall_pg", "top"),      # xm13n xm13p
        (0.5, 1.0, 0.13, "fall_pg", "fall_ng", "inv"),     # xm14n xm14p
        (0.5, 0.5, 0.5, "fall_ng", "fall_off", "inv"),     # xm15n xm15p
    ]
    xs = [3.0]
    for c in columns[:-1]:
        xs.append(xs[-1] + (2.0 if c[2] > 0.2 else 1.6))

    for i, (wn, wp, l, gate, drain, style) in enumerate(columns):
        x = xs[i]
        ndev, n = mos("nmos", wn, l, 1)
        pdev, p = mos("pmos", wp, l, 1)
        put(cell, ndev, x, y_n)
        put(cell, pdev, x, y_p, flip=True)
        gate_pad(cell, n["g"], x, y_n)
        gate_pad(cell, p["g"], x, y_p, flip=True)
        dx = x + (n["d"][0] + n["d"][2]) / 2
        gx = x + n["d"][2] + 0.455

        # gate strap out to a shared Metal2 riser
        box(cell, "M1", x + n["g"][0], y_n + n["g"][1], gx + 0.145, y_n + n["g"][3])
        box(cell, "M1", x + p["g"][0], y_p - p["g"][3], gx + 0.145, y_p - p["g"][1])
        via(cell, gx, y_n - 0.35, "M1", "M2")
        via(cell, gx, y_p + 0.35, "M1", "M2")
        box(cell, "M2", gx - 0.145, y_n - 0.35, gx + 0.145, y_p + 0.35)
        via(cell, gx, track_y[gate], "M2", "M3")
        reach[gate].append(gx)

        # sources to the rails
        s = n["s"]
        if style != "top":
            box(cell, "M2", x + s[0], vss_y - 0.145, x + s[2], y_n + s[3])
            via(cell, x + 0.15, vss_y, "M1", "M2")
        s = p["s"]
        box(cell, "M2", x + s[0], y_p - s[3], x + s[2], vdda_y + 0.145)
        via(cell, x + 0.15, vdda_y, "M1", "M2")

        # drains
        if style == "stack":
            nxt = xs[i + 1]
            box(cell, "M1", x + n["d"][0], y_n + n["d"][1], nxt + 0.3, y_n + n["d"][3])
            via(cell, nxt + 0.15, y_n + n["d"][1] + 0.15, "M1", "M2")
            box(cell, "M2", nxt, y_n + 0.1, nxt + 0.3, y_n + n["d"][3] - 0.005)
            box(cell, "M1", x + p["d"][0], y_p - p["d"][3], nxt + p["d"][2], y_p - p["d"][1])
        else:
            box(cell, "M1", x + n["d"][0], y_n + n["d"][1], x + n["d"][2], y_p - p["d"][1])
            via(cell, dx, track_y[drain], "M1", "M2", 0.56)
            via(cell, dx, track_y[drain], "M2", "M3")
            reach[drain].append(dx)

    # rails with their ties
    tap(cell, "p", 2.6, vss_y - 0.3, 20.6, vss_y + 0.3)
    tap(cell, "n", 2.6, vdda_y - 0.3, 20.6, vdda_y + 0.3)
    box(cell, "NWell", 2.36, 20.4, 20.84, vdda_y + 0.54)
    box(cell, "M1", 0, vss_y - 0.28, width, vss_y + 0.28)
    box(cell, "M1", 0, vdda_y - 0.28, width, vdda_y + 0.28)

    # WELL NETWORK
    # Transmission gates in one row under a vss guard ring. The net well takes the shared middle drain of
    # xm9n/xm9p and the single drain of xm8n/xm8p, so its diffusion stays small, and it rises straight to its pad.
    t0, y_t = 33.0, 34.4
    x_n7 = t0
    x_p7 = x_n7 + 2.12
    x_tap_a = x_p7 + 1.72
    x_p8 = x_tap_a + 0.76
    x_n8 = x_p8 + 1.61
    x_n9 = x_n8 + 1.41
    x_p9 = x_n9 + 2.12
    x_tap_b = x_p9 + 1.72
    gates = [("nmos", 4, 2, x_n7, "filt_b"), ("pmos", 4, 2, x_p7, "filt"),
             ("pmos", 2, 1, x_p8, "hard_pg"), ("nmos", 2, 1, x_n8, "hard_ng"),
             ("nmos", 4, 2, x_n9, "fall_ng"), ("pmos", 4, 2, x_p9, "fall_pg")]
    for kind, w, ng, x, gate in gates:
        dev, d = mos(kind, w, 0.13, ng)
        put(cell, dev, x, y_t)
        gate_pad(cell, d["g"], x, y_t)
        gx = x + (d["g"][0] + d["g"][2]) / 2
        box(cell, "M1", gx - 0.2, y_t - 0.495, gx + 0.2, y_t - 0.205)
        via(cell, gx, y_t - 0.35, "M1", "M2")
        box(cell, "M2", gx - 0.145, track_y[gate], gx + 0.145, y_t - 0.35)
        via(cell, gx, track_y[gate], "M2", "M3")
        reach[gate].append(gx)

    # n ties, fed from the vdda rail below
    box(cell, "NWell", x_p7 - 0.31, y_t - 0.31, x_p8 + 1.12, y_t + 2.31)
    box(cell, "NWell", x_p9 - 0.31, y_t - 0.31, x_tap_b + 0.6, y_t + 2.31)
    for x in (x_tap_a, x_tap_b):
        tap(cell, "n", x, y_t, x + 0.36, y_t + 2.0)
        via(cell, x + 0.18, y_t + 0.25, "M1", "M2")
        box(cell, "M2", x + 0.035, vdda_y, x + 0.325, y_t + 0.25)
        via(cell, x + 0.18, vdda_y, "M1", "M2")

    # drains: wdiv on xm7, well on xm8 and xm9
    box(cell, "M1", 32.45, y_t + 2.3, x_p7 + 0.74, y_t + 2.6)
    box(cell, "M1", x_p8 + 0.58, y_t + 2.3, x_p9 + 0.74, y_t + 2.6)

    # sources: wfilt on xm7 and xm8, vvar on xm9
    box(cell, "M2", 31.405, y_t + 1.2, x_n8 + 0.3, y_t + 1.6)
    box(cell, "M2", x_n9, y_t + 1.2, x_p9 + 1.32, y_t + 1.6)

    # divider and filter resistors, turned so their heads face the row
    # The bent rhigh takes l per leg, and extraction adds 1.18 um per bend, so l is (L - 1.18 b) / (b + 1).
    r7 = pcell("rhigh", w="0.5u", l="10.35u", b="5")  # 68 um in six legs
    r6 = pcell("rhigh", w="0.5u", l="10.41u", b="1")  # 22 um in two legs
    r5 = pcell("rhigh", w="0.5u", l="3.4u")
    rot = db.Trans.R180
    for r, x in ((r7, 31.8), (r6, 26.9), (r5, 24.72)):
        cell.insert(db.CellInstArray(r.cell_index(), db.Trans(rot, db.Vector(U(x), U(36.3)))))

    # wdiv joins xm7 drains, xr5, xr6 and xr7 on Metal2
    via(cell, 32.6, y_t + 2.45, "M1", "M2")
    for x in (28.15, 26.65, 24.47):
        via(cell, x, 36.58, "M1", "M2")
    box(cell, "M2", 24.325, 36.435, 32.745, 36.995)

    # xr7 far end down to the wfilt strap
    box(cell, "M1", 31.32, 35.65, 31.78, 36.71)
    via(cell, 31.55, y_t + 1.4, "M1", "M2")

    # xr6 to the ring, xr5 to the vdda rail
    box(cell, "M1", 25.74, 36.45, 26.2, 37.5)
    via(cell, 24.47, 32.62, "M1", "M2")
    box(cell, "M2", 24.325, vdda_y, 24.615, 32.62)
    via(cell, 24.47, vdda_y, "M1", "M2")

    # guard ring, tied to the vss rail on its right side
    ring(cell, "p", 22.9, 23.8, 46.0, 38.0)
    via(cell, 45.7, 24.1, "M1", "M2")
    box(cell, "M2", 45.555, vss_y, 45.845, 24.1)
    via(cell, 45.7, vss_y, "M1", "M2")

    # CHANNEL TRACKS
    for net, xs_net in reach.items():
        y = track_y[net]
        box(cell, "M3", min(xs_net) - 0.145, y - 0.145, max(xs_net) + 0.145, y + 0.145)

    # RESERVOIR CAPACITOR
    # c5 covers the logic and the well network. Its bottom plate is vss, so it also screens them from above.
    c5 = pcell("cmim", w="36.5u", l="36.5u")
    put(cell, c5, 5.6, 0.6)
    vias(cell, 27.0, 23.8, 27.6, 24.4, "M1", "M5")

    # wfilt up to the top plate past the plate edge
    wx = x_p7 + 0.66
    via(cell, wx, y_t + 1.4, "M2", "M3")
    box(cell, "M3", wx - 0.145, y_t + 1.4, wx + 0.145, 38.66)
    vias(cell, wx - 0.31, 38.35, wx + 0.31, 38.97, "M3", "M5")
    box(cell, "TV1", wx - 0.21, 38.45, wx + 0.21, 38.87)
    box(cell, "TM1", wx - 0.82, 36.5, wx + 0.82, 39.3)

    # PADS
    ports = {"vss": [], "vdda": []}
    for x in (0.0, width - 1.5):
        for net, y in (("vss", vss_y), ("vdda", vdda_y)):
            vias(cell, x, y - 0.5, x + 1.5, y + 0.5, "M1", "M3")
            ports[net].append(("M3", (x, y - 0.5, x + 1.5, y + 0.5)))
    for net in ("hard", "filt"):
        y = track_y[net]
        box(cell, "M3", 0, y - 0.5, 1.5, y + 0.5)
        ports[net] = [("M3", (0, y - 0.5, 1.5, y + 0.5))]

    # well and vvar straight up to the top edge
    wx = x_n8 + 0.66
    via(cell, wx, y_t + 2.45, "M1", "M2")
    box(cell, "M2", wx - 0.145, y_t + 2.305, wx + 0.415, y_t + 2.595)
    via(cell, wx, y_t + 2.45, "M2", "M3")
    box(cell, "M3", wx - 0.145, y_t + 2.45, wx + 0.145, height - 1.4)
    box(cell, "M3", wx - 0.7, height - 1.4, wx + 0.7, height)
    ports["well"] = [("M3", (wx - 0.7, height - 1.4, wx + 0.7, height))]
    vx = x_p9 + 0.66
    via(cell, vx, y_t + 1.4, "M2", "M3")
    box(cell, "M3", vx - 0.145, y_t + 1.4, vx + 0.145, height - 1.4)
    box(cell, "M3", vx - 0.7, height - 1.4, vx + 0.7, height)
    ports["vvar"] = [("M3", (vx - 0.7, height - 1.4, vx + 0.7, height))]
    return cell, ports


# VARACTORS
def draw_varactors():
    cell = ly.create_cell("vco_tune_var")

    def both(name, x1, y1, x2, y2):
        box(cell, name, x1, y1, x2, y2)
        box(cell, name, -x1, y1, -x2, y2)

    def both_vias(x1, y1, x2, y2, lo, hi):
        vias(cell, x1, y1, x2, y2, lo, hi)
        vias(cell, -x2, y1, -x1, y2, lo, hi)

    def put(child, x, y, flip=False):
        # left copy as given, right copy mirrored about x = 0; flip turns the child upside down
        for rot, dx in [(db.Trans.M0 if flip else db.Trans.R0, x), (db.Trans.R180 if flip else db.Trans.M90, -x)]:
            cell.insert(db.CellInstArray(child.cell_index(), db.Trans(rot, db.Vector(U(dx), U(y)))))

    # VARACTOR ARRAY
    # Both rows share one n-well on the axis, with well ties at the centre and at both ends so that no
    # finger is more than 7.5 um from a tie. This keeps the well from debiasing after a strike.
    pmos, port = mos("pmos", 32, 0.5, 16)
    x0, a = -15.28, 7.0                      # left device origin, row A bottom
    b = a + 4.9                              # row B is flipped so both rows share one drain bar
    put(pmos, x0, a)                         # xm4p, xm4n
    put(pmos, x0, b, flip=True)              # xm16p, xm16n
    xt = x0 - 1.12                           # end tie left edge
    tap(cell, "n", -0.3, a, 0.3, b)
    tap(cell, "n", xt, a, xt + 0.5, b)
    tap(cell, "n", -xt - 0.5, a, -xt, b)
    box(cell, "NWell", xt - 0.24, a - 0.31, -xt + 0.24, b + 0.31)
    both("pSD", x0 - 0.18, a - 0.3, x0 + 14.56, b + 0.3)

    # vvar plate
    both("M2", x0, a + 0.1, x0 + 14.38, b - 0.1)
    box(cell, "M2", x0 + 14.38, a + 3.15, -x0 - 14.38, b - 0.1)
    for i in range(13):
        x = x0 + 1.2 + i
        both("V1", x - 0.095, a + 2.355, x + 0.095, a + 2.545)
    both_vias(3.4, 0, 4.6, 1.2, "M2", "M3")
    both("M2", 3.7, 0, 4.3, a + 0.5)

    # well bar and pad
    vias(cell, -0.3, a + 2.15, 0.3, a + 2.75, "M1", "M3")
    both_vias(xt, a + 2.15, xt + 0.5, a + 2.75, "M1", "M3")
    box(cell, "M3", xt, a + 2.15, -xt, a + 2.75)
    box(cell, "M3", -0.3, 0, 0.3, a + 2.75)
    box(cell, "M3", -0.6, 0, 0.6, 1.2)

    # GUARD RING
    # The p+ ring on vss closes around the well and the gate resistors.
    ring(cell, "p", -19.5, 2.0, 19.5, 16.8)
    both("M1", -50, 0.4, -18.9, 1.2)
    both("M1", -19.5, 0.4, -18.9, 2.6)
    both_vias(-50, 0, -48.5, 2.0, "M1", "M3")

    # GATE RESISTORS
    # The gate nets touch no diffusion and stay inside the guard ring up to their Metal5 drop.
    res = pcell("rhigh", w="0.5u", l="1.8u")
    put(res, -1.2, 3.7)                      # xr4p, xr4n
    put(res, -1.2, 13.3)                     # xr9p, xr9n
    both("M1", -1.5, 5.65, -0.72, a - 0.22)
    both("M1", -1.5, b + 0.22, -0.72, 13.15)
    both("M1", -1.18, 15.25, -0.72, 16.3)

    # gbias joins on the axis
    box(cell, "M1", -1.18, 3.29, 1.18, 3.55)
    vias(cell, -0.25, 3.22, 0.25, 3.62, "M1", "M2")
    box(cell, "M2", -0.25, 0.2, 0.25, 3.62)
    box(cell, "M2", -2.6, 0.2, 2.6, 1.0)
    both_vias(1.4, 0, 2.6, 1.2, "M2", "M3")

    # gate straps to Metal5
    both("M1", -18.3, a - 0.48, x0 + 0.34, a - 0.22)
    both("M1", -18.3, b + 0.22, x0 + 0.34, b + 0.48)
    both_vias(-18.3, a - 0.75, -17.5, a + 0.05, "M1", "M5")
    both_vias(-18.3, b - 0.05, -17.5, b + 0.75, "M1", "M5")

    # COUPLING CAPACITORS
    cap = pcell("cmim", w="17u", l="17u")
    put(cap, -46.9, 1.6)                     # xc4p, xc4n
    put(cap, -46.9, 21.4)                    # xc8p, xc8n
    both("M5", -29.3, a - 0.75, -17.5, a + 0.05)
    both("M5", -18.3, b - 0.05, -17.5, 21.6)
    both("M5", -29.3, 20.8, -17.5, 21.6)
    both("TM1", -50, 4.0, -45.8, 40.0)

    ports = {"outp": [("TM1", (-50, 4.0, -48.0, 40.0))], "outn": [("TM1", (48.0, 4.0, 50, 40.0))],
             "gbias": [("M3", (-2.6, 0, -1.4, 1.2)), ("M3", (1.4, 0, 2.6, 1.2))],
             "vvar": [("M3", (-4.6, 0, -3.4, 1.2)), ("M3", (3.4, 0, 4.6, 1.2))],
             "well": [("M3", (-0.6, 0, 0.6, 1.2))],
             "vss": [("M3", (-50, 0, -48.5, 2.0)), ("M3", (48.5, 0, 50, 2.0))]}
    return cell, ports


# FLOORPLAN
# From the bottom: the gate-bias capacitor, the mode and well network cell under the varactors' well, the
# varactors, the fixed capacitor and the bank. The supply rails run up the left side, vtune enters on the right.
def draw_top():
    top = ly.create_cell("vco_tune")
    rail_vss, rail_vdda = (-50.0, -48.5), (-53.0, -51.5)

    # gate-bias capacitor, its vss tab to the rail
    grid_top = draw_gate_bias(top, -42.8, 0.0)
    box(top, "M5", rail_vss[0], 70.0, -42.8, 75.0)
    vias(top, rail_vss[0], 70.0, rail_vss[1], 75.0, "M2", "M5")

    # mode and well network, its well pad on the axis
    mode, mp = draw_mode()
    pad = mp["well"][0][1]
    ax, ay = -(pad[0] + pad[2]) / 2, grid_top + 3.0
    place(top, mode, ax, ay)
    at = lambda net, i=0: [v + o for v, o in zip(mp[net][i][1], (ax, ay, ax, ay))]

    # varactors
    var, vp = draw_varactors()
    yb = ay + 40.0 + 5.0
    place(top, var, 0, yb)
    vt = lambda net, i=0: [v + o for v, o in zip(vp[net][i][1], (0, yb, 0, yb))]

    # well and vvar between the two cells
    w, v = at("well"), vt("well")
    box(top, "M3", -0.3, w[1], 0.3, v[3])
    w, v = at("vvar"), vt("vvar", 1)
    box(top, "M3", max(w[0], v[0]), w[1], min(w[2], v[2]), v[3])
    box(top, "M3", v[0], yb - 1.5, 46.0, yb - 0.7)

    # gbias down the right side to the capacitor grid
    g = vt("gbias", 1)
    vias(top, g[0], g[1], g[2], g[3], "M3", "M4")
    box(top, "M4", g[0], yb - 3.5, g[2], g[3])
    box(top, "M4", g[0], yb - 3.5, 20.5, yb - 2.7)
    box(top, "M4", 19.5, grid_top + 1.0, 20.5, yb - 2.7)
    vias(top, 19.0, grid_top + 1.0, 21.0, grid_top + 2.6, "M4", "TM1")
    box(top, "TM1", 19.0, grid_top - 6.0, 21.0, grid_top + 2.6)

    # gate-bias divider
    r10 = pcell("rhigh", w="0.5u", l="10.1u", b="0")
    r11 = pcell("rhigh", w="0.5u", l="4.2u", b="0")
    place(top, r10, 24.0, ay + 25.0)
    place(top, r11, 27.0, ay + 30.9)
    box(top, "M1", 24.02, ay + 35.15, 27.48, ay + 35.51)
    vias(top, 24.02, ay + 35.15, 24.48, ay + 35.8, "M1", "M4")
    box(top, "M4", 20.0, ay + 35.2, 24.48, ay + 35.8)

    # supplies on the right of the mode cell
    s, d = at("vss", 1), at("vdda", 1)
    box(top, "M2", s[0], s[1], 44.0, s[3])
    box(top, "M3", d[0], d[1], 24.48, d[3])
    vias(top, 24.02, ay + 24.2, 24.48, ay + 24.85, "M1", "M3")
    box(top, "M3", 24.02, d[1], 24.48, ay + 24.85)
    vias(top, 27.02, ay + 30.1, 27.48, ay + 30.75, "M1", "M2")
    box(top, "M2", 27.02, s[1], 27.48, ay + 30.75)

    # varactor decoupling capacitor and feed resistor
    c7 = pcell("cmim", w="11.6u", l="11.6u")
    place(top, c7, 32.0, ay + 26.0)
    vias(top, 42.0, ay + 25.6, 44.0, ay + 26.6, "M2", "M5")
    box(top, "M2", 43.0, s[1], 44.0, ay + 26.6)
    vias(top, 36.0, ay + 39.2, 38.0, ay + 40.8, "M3", "TM1")
    box(top, "TM1", 36.0, ay + 37.0, 38.0, ay + 40.8)
    box(top, "M3", 36.5, ay + 40.8, 37.5, yb - 0.7)
    r8 = pcell("rppd", w="0.5u", l="1.3u", b="0")
    place(top, r8, 45.5, ay + 34.0)
    vias(top, 45.52, ay + 35.15, 45.98, ay + 35.75, "M1", "M3")
    box(top, "M3", 45.5, ay + 35.15, 46.0, yb - 0.7)
    vias(top, 45.52, ay + 33.2, 45.98, ay + 33.85, "M1", "M3")
    box(top, "M3", 45.52, ay + 33.2, 57.0, ay + 33.85)
    pin(top, "M3", "vtune", 56.0, ay + 33.2, 57.0, ay + 33.85)

    # supplies and controls on the left of the mode cell
    s, d = at("vss"), at("vdda")
    box(top, "M3", rail_vss[0], s[1], s[2], s[3])
    vias(top, rail_vss[0], s[1], rail_vss[1], s[3], "M2", "M3")
    box(top, "M3", rail_vdda[0], d[1], d[2], d[3])
    for net in ("hard", "filt"):
        p = at(net)
        box(top, "M3", -57.0, p[1], p[2], p[3])
        pin(top, "M3", net, -57.0, p[1], -56.0, p[3])
    v = vt("vss")
    vias(top, v[0], v[1], v[2], v[3], "M2", "M3")

    # fixed capacitor and bank
    y_fixed = yb + 44.0
    box(top, "TM1", -50.0, yb + 40.0, -TANK[0], yb + 42.0)
    box(top, "TM1", TANK[0], yb + 40.0, 50.0, yb + 42.0)
    y_bank = draw_fixed(top, y_fixed) + 1.0
    y_top, lines = draw_bank(top, y_bank)
    for k, (bx, yl) in lines.items():
        box(top, "M4", bx - 0.25, yl - 0.6, bx + 0.25, y_top)
        pin(top, "M4", "band%d" % k, bx - 0.25, y_top - 1.0, bx + 0.25, y_top)
    for sign in (-1, 1):
        box(top, "M2", sign * RAIL[0], y_bank, sign * RAIL[1], y_top)
        box(top, "M3", sign * RAIL[0], y_bank, sign * RAIL[1], y_top)
        box(top, "TM1", sign * TANK[0], yb + 40.0, sign * TANK[1], y_top)
    box(top, "M2", rail_vss[0], y_bank, -RAIL[0], y_bank + 0.6)
    box(top, "M3", rail_vdda[0], y_bank, -RAIL[0], y_bank + 0.6)
    box(top, "M2", rail_vss[0], 70.0, rail_vss[1], y_bank + 0.6)
    box(top, "M3", rail_vdda[0], d[1], rail_vdda[1], y_bank + 0.6)

    # PORTS
    pin(top, "TM1", "outp", -TANK[1], y_top - 2.0, -TANK[0], y_top)
    pin(top, "TM1", "outn", TANK[0], y_top - 2.0, TANK[1], y_top)
    pin(top, "M2", "vss", -RAIL[1], y_top - 1.0, -RAIL[0], y_top)
    pin(top, "M3", "vdda", RAIL[0], y_top - 1.0, RAIL[1], y_top)
    return top


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vco_tune.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    top = draw_top()
    ly.write(out)
    print("%s: %.1f x %.1f um" % (out, top.dbbox().width(), top.dbbox().height()))
