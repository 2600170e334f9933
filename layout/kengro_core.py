import os
import sys

try:
    import pya
except ImportError:
    import klayout.db as pya

# device sizes as in circuits/: kind, w (um), l (um), fingers
DEVICES = {
    # ring stage, true half k and complement half k+4 share the tails
    "mph": ("pmos", 4.0, 0.13, 2),
    "mps": ("pmos", 14.4, 0.3, 4),
    "mpi": ("pmos", 1.0, 0.13, 1),
    "mni": ("nmos", 0.5, 0.13, 1),
    "mns": ("nmos", 7.2, 0.3, 4),
    "mnf": ("nmos", 2.0, 0.13, 2),
    "mkp": ("pmos", 0.3, 0.13, 1),
    "mkn": ("nmos", 0.3, 0.13, 1),
    "mr": ("nmos", 0.3, 0.13, 1),
    # ring, shared
    "mkpw": ("pmos", 0.3, 1.0, 1),
    "mknw": ("nmos", 0.3, 1.0, 1),
    "mkps": ("pmos", 2.0, 0.13, 1),
    "mkns": ("nmos", 1.0, 0.13, 1),
    "mrp": ("pmos", 1.0, 0.13, 1),
    "mrn": ("nmos", 0.5, 0.13, 1),
    # latch cell
    "mp1": ("pmos", 0.3, 0.13, 1),
    "mp2": ("pmos", 0.3, 0.13, 1),
    "mp3": ("pmos", 0.45, 0.3, 1),
    "mn1": ("nmos", 0.15, 0.13, 1),
    "mn2": ("nmos", 0.15, 0.13, 1),
    "mn3": ("nmos", 0.3, 0.3, 1),
    "mlp1": ("pmos", 0.3, 0.13, 1),
    "mlp2": ("pmos", 0.3, 0.13, 1),
    "mln1": ("nmos", 0.15, 0.13, 1),
    "mln2": ("nmos", 0.15, 0.13, 1),
    # core
    "xsp": ("pmos", 1.0, 0.13, 1),
    "xsn": ("nmos", 0.5, 0.13, 1),
    "xtp": ("pmos", 2.0, 0.13, 1),
    "xtn": ("nmos", 1.0, 0.13, 1),
    "xtap0p": ("pmos", 0.3, 0.13, 1),
    "xtap0n": ("nmos", 0.15, 0.13, 1),
    # row-end dummies, gate and both sides on their rail
    "dp": ("pmos", 0.3, 0.13, 1),
    "dn": ("nmos", 0.3, 0.13, 1),
}

W = 3.0  # slice pitch: half a stage and its latch cell

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"

ACTIV = ly.layer(1, 0)
POLY = ly.layer(5, 0)
CONT = ly.layer(6, 0)
M1 = ly.layer(8, 0)
V1 = ly.layer(19, 0)
M2 = ly.layer(10, 0)
V2 = ly.layer(29, 0)
M3 = ly.layer(30, 0)
NWELL = ly.layer(31, 0)
PSD = ly.layer(14, 0)
PIN = {M1: ly.layer(8, 2), M2: ly.layer(10, 2), M3: ly.layer(30, 2)}
TEXT = {M1: ly.layer(8, 25), M2: ly.layer(10, 25), M3: ly.layer(30, 25)}


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def wire(cell, layer, points, width=0.2):
    # orthogonal wire with square ends half a width beyond its points
    pts = [pya.DPoint(x, y) for x, y in points]
    cell.shapes(layer).insert(pya.DPath(pts, width, width / 2, width / 2))


def pad(cell, layer, x, y, w=0.29, h=0.29):
    box(cell, layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def contact(cell, x, y, m1=(0.29, 0.29)):
    pad(cell, POLY, x, y, 0.3, 0.3)
    pad(cell, CONT, x, y, 0.16, 0.16)
    pad(cell, M1, x, y, *m1)


def via1(cell, x, y, m1=(0.29, 0.29), m2=(0.29, 0.29)):
    pad(cell, M1, x, y, *m1)
    pad(cell, V1, x, y, 0.19, 0.19)
    pad(cell, M2, x, y, *m2)


def via2(cell, x, y, m2=(0.29, 0.29), m3=(0.29, 0.29)):
    pad(cell, M2, x, y, *m2)
    pad(cell, V2, x, y, 0.19, 0.19)
    pad(cell, M3, x, y, *m3)


def label(cell, layer, name, x, y):
    box(cell, PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.shapes(TEXT[layer]).insert(pya.DText(name, x, y))


_variants = {}


class Device:
    """A kit PCell placed with its active area's lower left corner at (x, y)."""

    def __init__(self, cell, name, x, y):
        kind, w, l, ng = DEVICES[name]
        key = (kind, w, l, ng)
        if key not in _variants:
            pcell = ly.create_cell(kind, "SG13_dev", {"w": w * 1e-6, "l": l * 1e-6, "ng": ng})
            shapes = lambda layer: sorted(
                (b.left * ly.dbu, b.right * ly.dbu, b.bottom * ly.dbu, b.top * ly.dbu)
                for b in (p.bbox() for p in pya.Region(pcell.begin_shapes_rec(layer)).merged().each()))
            _variants[key] = (pcell, shapes(ACTIV), shapes(M1), shapes(POLY))
        pcell, active, strips, gates = _variants[key]
        cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))
        self.x0, self.x1 = x + active[0][0], x + active[-1][1]
        self.y0, self.y1 = y + min(a[2] for a in active), y + max(a[3] for a in active)
        self.strips = [x + (s[0] + s[1]) / 2 for s in strips]
        self.gates = [(x + g[0], x + g[1]) for g in gates]
        self.gate = [(g[0] + g[1]) / 2 for g in self.gates]
        self.poly = (y + gates[0][2], y + gates[0][3])


def latch_cell():
    """Phase latch between the vss rail at y = 0 and the vss rail at y = LATCH_H,
    drawn for a slice whose pair centre is at x = 0; the input enters on metal 2 at the top."""
    cell = ly.create_cell("latch")
    yn, yp, yv = -1.15, -2.05, LATCH_V
    ycp = yv - 0.95
    ycn = ycp - 1.6
    ygap = ycp - 0.8

    # schmitt buffer, n row
    mn3 = Device(cell, "mn3", 0.15, yn)
    mn2 = Device(cell, "mn2", 1.34, yn)
    mn1 = Device(cell, "mn1", 1.91, yn)
    top = yn + 0.28
    wire(cell, M1, [(mn1.strips[0], top), (mn1.strips[0], yn + 0.57), (mn3.strips[1], yn + 0.57), (mn3.strips[1], yn + 0.3)], 0.16)
    wire(cell, M1, [(mn1.strips[1], top), (mn1.strips[1], 0)], 0.16)
    via1(cell, mn3.strips[0], yn + 0.15, (0.29, 0.33))
    wire(cell, M2, [(mn3.strips[0], yn + 0.15), (mn3.strips[0], yv)])
    via1(cell, mn3.strips[0], yv)

    # schmitt buffer, p row
    mp3 = Device(cell, "mp3", 0.15, yp - 0.45)
    mp2 = Device(cell, "mp2", 1.34, yp - 0.3)
    mp1 = Device(cell, "mp1", 1.85, yp - 0.3)
    wire(cell, M1, [(mp1.strips[0], yp - 0.3), (mp1.strips[0], yp - 0.75), (mp3.strips[0], yp - 0.75), (mp3.strips[0], yp - 0.45)], 0.16)
    wire(cell, M1, [(mp1.strips[1], yp - 0.3), (mp1.strips[1], yv)], 0.16)
    via1(cell, mp3.strips[1], yp - 0.25)
    wire(cell, M2, [(mp3.strips[1], yp - 0.25), (mp3.strips[1], 0)])
    via1(cell, mp3.strips[1], 0)

    # input gates joined between the rows, input on metal 2
    ymid = (yn + yp) / 2
    box(cell, POLY, mp2.gates[0][0], mp2.poly[1], mn1.gates[0][1], mn2.poly[0])
    contact(cell, 2.05, ymid, (0.29, 0.4))
    via1(cell, 2.05, ymid, (0.29, 0.4))
    wire(cell, M2, [(2.05, ymid), (2.05, 0.4)])

    # buffer output tapb
    box(cell, POLY, mn3.gates[0][0], mp3.poly[1], mn3.gates[0][1], mn3.poly[0])
    contact(cell, mn3.gate[0], ymid)
    wire(cell, M1, [(mn3.gate[0], ymid), (mn2.strips[0], ymid)])
    wire(cell, M1, [(mn2.strips[0], yn + 0.02), (mn2.strips[0], yp)], 0.16)
    via1(cell, mn2.strips[0], ymid)
    wire(cell, M2, [(mn2.strips[0], ymid), (mn2.strips[0], yv), (TAPB_X, yv), (TAPB_X, ygap)])

    # clocked inverter
    mlp1 = Device(cell, "mlp1", TAPB_X - 0.405, ycp - 0.3)
    mlp2 = Device(cell, "mlp2", TAPB_X + 0.105, ycp - 0.3)
    mln1 = Device(cell, "mln1", TAPB_X - 0.435, ycn)
    mln2 = Device(cell, "mln2", TAPB_X + 0.135, ycn)
    wire(cell, M1, [(mlp1.strips[0], ycp), (mlp1.strips[0], yv)], 0.16)
    wire(cell, M1, [(mln1.strips[0], ycn), (mln1.strips[0], LATCH_H)], 0.16)
    box(cell, M1, mlp1.strips[1] - 0.17, ycp - 0.3, mlp1.strips[1] + 0.17, ycp)
    box(cell, M1, mln1.strips[1] - 0.18, ycn + 0.02, mln1.strips[1] + 0.18, ycn + 0.28)
    box(cell, POLY, mlp1.gates[0][0], mln1.poly[1], mlp1.gates[0][1], mlp1.poly[0])
    contact(cell, TAPB_X, ygap)
    via1(cell, TAPB_X, ygap)
    wire(cell, M1, [(TAPB_X, ygap), (SLOT_X, ygap)])
    wire(cell, M1, [(mlp2.strips[1], ycp - 0.3), (mlp2.strips[1], ygap), (mln2.strips[1], ygap), (mln2.strips[1], ycn + 0.28)], 0.16)
    box(cell, M1, mlp2.strips[1] - 0.08, ygap - 0.145, Q_X, ygap + 0.145)
    via1(cell, Q_X, ygap)
    wire(cell, M2, [(Q_X, ygap), (Q_X, LATCH_H)])

    # sampleb and sample gates, up to metal 3
    ysb, ys = ycp + 0.35, ycn - 0.35
    box(cell, POLY, mlp2.gates[0][0], mlp2.poly[1], mlp2.gates[0][1], ysb)
    box(cell, M1, mlp2.gate[0] - 0.3, ysb - 0.145, mlp2.gate[0] + 0.145, ysb + 0.145)
    contact(cell, mlp2.gate[0], ysb)
    via1(cell, mlp2.gate[0], ysb, m2=(0.29, 0.5))
    via2(cell, mlp2.gate[0], ysb, m2=(0.29, 0.5))
    box(cell, POLY, mln2.gates[0][0], ys, mln2.gates[0][1], mln2.poly[0])
    box(cell, M1, mln2.gate[0] - 0.3, ys - 0.145, mln2.gate[0] + 0.145, ys + 0.145)
    contact(cell, mln2.gate[0], ys)
    via1(cell, mln2.gate[0], ys, m2=(0.29, 0.5))
    via2(cell, mln2.gate[0], ys, m2=(0.29, 0.5))

    box(cell, NWELL, 0, yp + 0.31, W, ycp - 0.3 - 0.31)
    return cell


LATCH_V = -3.35   # middle vdd rail
LATCH_H = -6.9    # lower vss rail
TAPB_X = 1.64     # tapb on metal 2, below the latch
Q_X = 2.75        # q on metal 2, below the latch
SLOT_X = 0.54     # tap inverter gate, or its stand-in load
