import os
import sys

import pya

if "SG13_dev" not in pya.Library.library_names():
    # outside the KLayout application: load the kit's technology and PCell library
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
    sys.path += [os.path.join(kit, "python"), os.path.join(kit, "python/pycell4klayout-api/source/python")]
    pya.Technology.create_technology("sg13g2").load(os.path.join(kit, "tech/sg13g2.lyt"))
    import sg13g2_pycell_lib  # noqa: F401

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
    # row-end dummies, each like the device it stands beside, all terminals on its rail
    "dpi": ("pmos", 1.0, 0.13, 1),
    "dni": ("nmos", 0.5, 0.13, 1),
    "dlp": ("pmos", 0.3, 0.13, 1),
    "dln": ("nmos", 0.15, 0.13, 1),
}

# floorplan (um): eight slices of pitch W, each a half stage above its latch cell;
# ring rows upward from the vss rail at y = 0, latch rows downward
W = 3.0
BUS_GAP = 0.7  # phase track to its shield
Y_RUN, Y_RST, Y_VBN = 0.62, 1.85, 2.37
Y_NF, Y_NS, Y_MR = 0.9, 2.65, 1.2
Y_AN, Y_KN, Y_NTOP = 4.8, 4.75, 5.7
Y_BUS = Y_NTOP + 1.35  # lowest bus shield
BUS_PITCH = 0.2 + BUS_GAP
Y_P = Y_BUS + 16 * BUS_PITCH + 1.35
Y_KP, Y_AP, Y_PS = Y_P + 0.95, Y_P + 1.3, Y_P + 1.6
Y_VBP, Y_CP = Y_PS + 3.88, Y_PS + 3.95
Y_PH = Y_P + 5.95
Y_RUNB, Y_VDD = Y_PH + 2.28, Y_PH + 2.9
X_IN, X_OUT = 1.1, 2.35  # bus columns of a half stage
LATCH_V = -3.35  # middle vdd rail
LATCH_H = -6.9  # lower vss rail
TAPB_X = 1.64  # tapb on metal 2 in the latch
Q_X = 2.75  # q on metal 2, down to its port
SLOT_X = 0.54  # tap inverter gate, or its stand-in load
STUB_UP, STUB_DOWN = 0.5, 0.5  # tapb finger of the tap load slots
Y_PORT = LATCH_H - 0.6
AUX_X = 8 * W + 5.0  # shared devices, right of the row ends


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
    # kit pcell, active area's lower left corner at (x, y)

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
    # pair centre at x = 0, between the vss rails at y = 0 and LATCH_H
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


def track_y(phase):
    return Y_BUS + (2 * phase + 1) * BUS_PITCH


def half_cell():
    # complement half, pair centre at x = 0; the true half is its mirror image
    cell = ly.create_cell("half")

    # p row: keeper shares the kp strip at the centre, input device outside
    mkp = Device(cell, "mkp", -0.15, Y_P)
    mpi = Device(cell, "mpi", 0.87, Y_P)
    box(cell, M1, mkp.strips[1] - 0.08, Y_P + 0.005, mpi.strips[0] + 0.08, Y_P + 0.295)
    wire(cell, M1, [(mpi.strips[1], Y_P + 1.0), (mpi.strips[1], Y_AP)], 0.16)
    # n row, the same order
    mkn = Device(cell, "mkn", -0.15, Y_NTOP - 0.3)
    mni = Device(cell, "mni", 0.87, Y_NTOP - 0.5)
    box(cell, M1, mkn.strips[1] - 0.08, Y_NTOP - 0.295, mni.strips[0] + 0.08, Y_NTOP - 0.005)
    wire(cell, M1, [(mni.strips[1], Y_NTOP - 0.5), (mni.strips[1], Y_AN)], 0.16)

    # keeper gates up to metal 3 for the crossing within the stage, input gates to their bus column
    for dev, y in ((mkp, Y_P - 0.35), (mkn, Y_NTOP + 0.35), (mpi, Y_P - 0.35), (mni, Y_NTOP + 0.35)):
        g = dev.gate[0]
        side = -1 if dev in (mkp, mpi) else 1
        box(cell, POLY, dev.gates[0][0], y, dev.gates[0][1], dev.poly[1] if side > 0 else dev.poly[0])
        contact(cell, g, y)
        via1(cell, g, y)
        box(cell, M1, g - 0.145, y, g + 0.145, y + side * 0.215)
        if dev in (mkp, mkn):
            via2(cell, g, y)
            box(cell, M2, g - 0.145, y, g + 0.145, y + side * 0.355)
        else:
            box(cell, M2, X_IN - 0.1, y - 0.145, g + 0.145, y + 0.145)
    wire(cell, M2, [(X_IN, Y_NTOP + 0.35), (X_IN, Y_P - 0.35)])

    # drains to the out column, which runs on to the latch
    for y in (Y_P + 0.15, Y_NTOP - 0.15):
        via1(cell, 0.765, y, m2=(0.5, 0.29))
        via2(cell, 0.765, y, m2=(0.5, 0.29))
        wire(cell, M3, [(0.765, y), (X_OUT, y)])
        via2(cell, X_OUT, y)
    wire(cell, M2, [(X_OUT, Y_P + 0.15), (X_OUT, 0.4), (2.05, 0.4)])

    # reset device beside the footer, drain on the out column
    mr = Device(cell, "mr", X_OUT - 0.66, Y_MR)
    via1(cell, X_OUT, Y_MR + 0.12)
    box(cell, M1, X_OUT - 0.145, Y_MR - 0.095, X_OUT + 0.145, Y_MR)
    wire(cell, M1, [(mr.strips[0], Y_MR), (mr.strips[0], 0)], 0.16)
    box(cell, POLY, mr.gates[0][0], mr.poly[1], mr.gates[0][1], Y_RST)
    contact(cell, mr.gate[0], Y_RST)
    box(cell, M1, mr.strips[0] - 0.08, Y_RST - 0.145, mr.gate[0] + 0.145, Y_RST + 0.145)
    return cell


def stage_cell(half, latch):
    # tails, both halves and their latch cells
    cell = ly.create_cell("stage")
    for trans in (pya.DTrans(0, 0), pya.DTrans(pya.DTrans.M90, 0, 0)):
        cell.insert(pya.DCellInstArray(half.cell_index(), trans))
        cell.insert(pya.DCellInstArray(latch.cell_index(), trans))

    # footer and n tail
    mnf = Device(cell, "mnf", -0.66, Y_NF)
    mns = Device(cell, "mns", -1.51, Y_NS)
    for x in (mnf.strips[0], mnf.strips[2]):
        wire(cell, M1, [(x, Y_NF), (x, 0)], 0.16)
    box(cell, POLY, mnf.gates[0][0], Y_NF - 0.38, 0.85, Y_NF - 0.18)
    contact(cell, 1.0, Y_RUN)
    wire(cell, M1, [(0, Y_NF + 1.0), (0, Y_NS)], 0.16)
    box(cell, M1, mns.strips[0] - 0.08, Y_NS - 0.45, mns.strips[4] + 0.08, Y_NS - 0.25)
    for x in (mns.strips[0], mns.strips[4]):
        wire(cell, M1, [(x, Y_NS), (x, Y_NS - 0.35)], 0.16)
    box(cell, POLY, mns.gates[0][0], Y_NS - 0.38, 1.65, Y_NS - 0.18)
    contact(cell, 1.8, Y_VBN)
    box(cell, M1, mns.strips[1] - 0.08, Y_AN - 0.1, mns.strips[3] + 0.08, Y_AN + 0.1)
    box(cell, M1, -1.61, Y_AN - 0.1, 1.61, Y_AN + 0.1)
    for x in (mns.strips[1], mns.strips[3]):
        wire(cell, M1, [(x, Y_NS + 1.8), (x, Y_AN)], 0.16)

    # header and p tail
    mph = Device(cell, "mph", -0.66, Y_PH)
    mps = Device(cell, "mps", -1.51, Y_PS)
    box(cell, PSD, -1.69, Y_PS, 1.69, Y_PH + 2.0)
    for x in (mph.strips[0], mph.strips[2]):
        wire(cell, M1, [(x, Y_PH + 2.0), (x, Y_VDD)], 0.16)
    box(cell, POLY, mph.gates[0][0], Y_PH + 2.18, 0.85, Y_PH + 2.38)
    contact(cell, 1.0, Y_RUNB)
    wire(cell, M1, [(0, Y_PH), (0, Y_CP)], 0.16)
    box(cell, M1, mps.strips[0] - 0.08, Y_CP - 0.1, mps.strips[4] + 0.08, Y_CP + 0.1)
    for x in (mps.strips[0], mps.strips[2], mps.strips[4]):
        wire(cell, M1, [(x, Y_PS + 3.6), (x, Y_CP)], 0.16)
    box(cell, POLY, mps.gates[0][0], Y_PS + 3.78, 1.65, Y_PS + 3.98)
    contact(cell, 1.8, Y_VBP)
    box(cell, M1, -1.61, Y_AP - 0.1, 1.61, Y_AP + 0.1)
    for x in (mps.strips[1], mps.strips[3]):
        wire(cell, M1, [(x, Y_PS), (x, Y_AP)], 0.16)

    # bias and run lines on metal 3
    for x, y in ((1.0, Y_RUN), (1.8, Y_VBN), (1.8, Y_VBP), (1.0, Y_RUNB)):
        pad(cell, M1, x, y, 0.36, 0.29)
        via1(cell, x, y, m2=(0.29, 0.5))
        via2(cell, x, y, m2=(0.29, 0.5))
    # Keeper crossing on metal 3: each phase reaches the other half's keeper gates by
    # the short path at one row and the long path at the other, so both carry the same wire.
    yp, yn = Y_P + 0.15, Y_NTOP - 0.15
    gp, gn = Y_P - 0.35, Y_NTOP + 0.35
    box(cell, M3, -0.91, yp, -0.62, yp + 0.3)
    box(cell, M3, 0.62, yn - 0.3, 0.91, yn)
    wire(cell, M3, [(-0.765, yp), (-0.765, yp + 0.3), (0.255, yp + 0.3), (0.255, gp)])
    wire(cell, M3, [(0.765, yp), (0.765, gp - 0.55), (-0.255, gp - 0.55), (-0.255, gp)])
    wire(cell, M3, [(0.765, yn), (0.765, yn - 0.3), (-0.255, yn - 0.3), (-0.255, gn)])
    wire(cell, M3, [(-0.765, yn), (-0.765, gn + 0.55), (0.255, gn + 0.55), (0.255, gn)])

    # keeper rails on metal 3, from the shared centre strips
    box(cell, M1, -0.145, Y_P + 0.005, 0.145, Y_P + 0.365)
    box(cell, M1, -0.145, Y_NTOP - 0.365, 0.145, Y_NTOP - 0.005)
    for y0, y1 in ((Y_P + 0.15, Y_KP), (Y_NTOP - 0.15, Y_KN)):
        via1(cell, 0, y0)
        wire(cell, M2, [(0, y0), (0, y1)])
        via2(cell, 0, y1)
    return cell

def tap_inverter(cell):
    # slot of phase 0
    ycp = LATCH_V - 0.95
    ycn = ycp - 1.6
    ygap = ycp - 0.8
    p = Device(cell, "xtap0p", 0.12, ycp - 0.3)
    n = Device(cell, "xtap0n", 0.12, ycn)
    box(cell, POLY, p.gates[0][0], n.poly[1], n.gates[0][1], p.poly[0])
    contact(cell, SLOT_X, ygap)
    wire(cell, M1, [(p.strips[1], ycp), (p.strips[1], LATCH_V)], 0.16)
    wire(cell, M1, [(n.strips[1], ycn), (n.strips[1], LATCH_H)], 0.16)
    via1(cell, p.strips[0], ycp - 0.15)
    via1(cell, n.strips[0], ycn + 0.15)
    box(cell, M1, p.strips[0] - 0.145, ycp - 0.295, p.strips[0] + 0.145, ycp + 0.065)
    box(cell, M1, n.strips[0] - 0.145, ycn - 0.065, n.strips[0] + 0.145, ycn + 0.295)
    wire(cell, M2, [(p.strips[0], ycp - 0.15), (p.strips[0], Y_PORT)])
    return p.strips[0]


def tap_load(cell):
    # Slots of phases 1 to 7. The finger between supply fingers is sized so that these
    # phases reach q as late as phase 0 does with the tap inverter's gate on tapb0.
    ygap = LATCH_V - 1.75
    pad(cell, M1, SLOT_X, ygap)
    wire(cell, M1, [(SLOT_X, ygap + STUB_UP), (SLOT_X, ygap - STUB_DOWN)], 0.16)
    for x in (SLOT_X - 0.34, SLOT_X + 0.34):
        wire(cell, M1, [(x, ygap + 0.37), (x, LATCH_V)], 0.16)
        wire(cell, M1, [(x, ygap - 0.37), (x, LATCH_H)], 0.16)


def dummy(cell, name, x, y, rail_y):
    # gate, source and drain on the rail at rail_y
    d = Device(cell, name, x, y)
    edge = d.y1 if rail_y > d.y1 else d.y0
    yc = edge + (0.3 if rail_y > d.y1 else -0.3)
    box(cell, POLY, d.gates[0][0], min(yc, d.poly[1]), d.gates[0][1], max(yc, d.poly[0]))
    contact(cell, d.gate[0], yc)
    box(cell, M1, d.strips[0] - 0.08, edge + (0.1 if rail_y < d.y0 else -0.1), d.strips[-1] + 0.08, rail_y)


def build():
    latch = latch_cell()
    half = half_cell()
    stage = stage_cell(half, latch)
    load = ly.create_cell("tap_load")
    tap_load(load)
    inverter = ly.create_cell("tap_inverter")
    tap_x = tap_inverter(inverter)
    top = ly.create_cell("kengro_core")

    centres = [(2 * s + 1) * W for s in range(4)]
    for x in centres:
        top.insert(pya.DCellInstArray(stage.cell_index(), pya.DTrans(x, 0)))

    def trans(phase):
        # complement halves as drawn, true halves mirrored about the stage centre
        x = centres[phase % 4]
        return pya.DTrans(x, 0) if phase >= 4 else pya.DTrans(pya.DTrans.M90, x, 0)

    def at(phase, u):
        return centres[phase % 4] + (u if phase >= 4 else -u)

    x0, x1 = 0.0, 8 * W
    xl, xr = x0 - 4.6, x1 + 12.0

    # phase bus: every track between vss shields, every column across all of them
    for k in range(17):
        y = Y_BUS + k * BUS_PITCH
        wire(top, M3, [(x0, y), (x1, y)])
    for phase in range(8):
        for col, net in ((X_OUT, phase), (X_IN, (phase + 3) % 8)):
            via2(top, at(phase, col), track_y(net), (0.2, 0.29), (0.29, 0.2))
    for x in (x0, 2 * W, 4 * W, 6 * W, x1):
        wire(top, M2, [(x, 0), (x, Y_P - 0.35)])
        via1(top, x, 0)
        for k in range(0, 17, 2):
            via2(top, x, Y_BUS + k * BUS_PITCH, (0.2, 0.29), (0.29, 0.2))

    # reset gates: rst on phases 1 to 4, vss on the others
    for phase in range(8):
        if phase in (1, 2, 3, 4):
            box(top, M1, at(phase, X_OUT - 0.51), Y_RST - 0.145, at(phase, 1.2), Y_RST + 0.145)
            via1(top, at(phase, 1.2), Y_RST, m2=(0.5, 0.29))
            via2(top, at(phase, 1.2), Y_RST, m2=(0.5, 0.29))
        else:
            wire(top, M1, [(at(phase, X_OUT - 0.51), Y_RST), (at(phase, X_OUT - 0.51), Y_MR + 0.3)], 0.16)

    # tap inverter on phase 0, its gate load on the others
    for phase in range(8):
        top.insert(pya.DCellInstArray((inverter if phase == 0 else load).cell_index(), trans(phase)))

    # rails and horizontal lines
    for y in (0, Y_VDD, LATCH_H):
        box(top, M1, xl, y - 0.25, xr, y + 0.25)
    box(top, M1, xl, LATCH_V - 0.25, AUX_X + 0.3, LATCH_V + 0.25)
    for y, x_end in ((Y_RUN, AUX_X + 5.9), (Y_RST, x1), (Y_VBN, x1), (Y_KN, AUX_X + 1.89),
                     (Y_KP, AUX_X + 1.89), (Y_VBP, x1), (Y_RUNB, AUX_X + 4.7)):
        wire(top, M3, [(xl + 0.3, y), (x_end, y)])
    wire(top, M3, [(xl + 0.3, LATCH_V - 0.6), (AUX_X + 0.66, LATCH_V - 0.6)])
    wire(top, M3, [(xl + 0.3, LATCH_V - 2.9), (AUX_X + 1.96, LATCH_V - 2.9)])
    box(top, NWELL, xl, Y_P - 0.31, xr, Y_VDD + 0.8)
    for x in (xl + 0.15, x1 + 4.3):
        via1(top, x, LATCH_V)
        wire(top, M2, [(x, LATCH_V), (x, Y_VDD)])
        via1(top, x, Y_VDD)
    for x in (xl + 0.65, x1 + 3.7):
        via1(top, x, LATCH_H)
        wire(top, M2, [(x, LATCH_H), (x, 0)])
        via1(top, x, 0)
    box(top, NWELL, xl, -1.74, AUX_X + 2.9, LATCH_V - 1.56)

    # row ends: dummies where the next stage would be, then the well and substrate taps
    for side, xd in ((-1, x0), (1, x1)):
        def mirror(u, width):
            # device at stage-relative u..u+width of the missing neighbour
            return xd - 3 + u if side < 0 else xd + 3 - u - width
        dummy(top, "dpi", mirror(0.87, 0.81), Y_P, Y_VDD)
        dummy(top, "dni", mirror(0.87, 0.81), Y_NTOP - 0.5, 0)
        dummy(top, "dln", mirror(1.91, 0.87), -1.15, 0)
        dummy(top, "dlp", mirror(1.85, 0.81), -2.35, LATCH_V)
        dummy(top, "dlp", mirror(TAPB_X + 0.105, 0.81), LATCH_V - 1.25, LATCH_V)
        dummy(top, "dln", mirror(TAPB_X + 0.135, 0.87), LATCH_V - 2.55, LATCH_H)
    # q wire of the missing neighbour latch, which q0 and q7 would otherwise lack
    for x in (x0 - (W - Q_X), x1 + (W - Q_X)):
        wire(top, M2, [(x, LATCH_V - 1.75), (x, Y_PORT)])
        via1(top, x, LATCH_H)
    ntap = ly.create_cell("ntap1", "SG13_dev", {"w": 1.0e-6, "l": 0.78e-6})
    ptap = ly.create_cell("ptap1", "SG13_dev", {"w": 0.78e-6, "l": 0.78e-6})
    for x in (xl + 0.9, x1 + 2.9):
        top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(x, Y_VDD - 0.39)))
        top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(x, LATCH_V - 0.39)))
        for y in (0, LATCH_H):
            top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(x + 0.11, y - 0.39)))

    shared_devices(top)

    # ports
    for name, y in (("run", Y_RUN), ("rst", Y_RST), ("vbn", Y_VBN), ("vbp", Y_VBP)):
        label(top, M3, name, xl + 0.4, y)
    label(top, M1, "vss", xl + 0.3, 0)
    label(top, M1, "vdd", xl + 0.3, Y_VDD)
    for phase in range(8):
        x = at(phase, Q_X)
        wire(top, M2, [(x, LATCH_H), (x, Y_PORT)])
        label(top, M2, "q%d" % phase, x, Y_PORT)
    label(top, M2, "tap0", at(0, tap_x), Y_PORT)
    label(top, M2, "sample", AUX_X - 0.3, Y_PORT)
    return top


def shared_devices(top):
    # keeper rail devices and run inverter beside the ring rows, sample buffer beside the latches
    a = AUX_X
    s_runb, s_vss, s_run, s_vdd = a + 4.7, a + 5.3, a + 5.9, a + 6.5

    # p side: kp from vdd, runb
    Device(top, "mkpw", a, Y_P)
    Device(top, "mkps", a + 2.1, Y_P)
    Device(top, "mrp", a + 3.3, Y_P)
    for x in (a + 0.15, a + 2.76, a + 3.45):
        wire(top, M1, [(x, Y_P + 0.3), (x, Y_VDD)], 0.16)
    box(top, M1, a + 1.45, Y_P + 0.005, a + 2.33, Y_P + 0.295)
    box(top, PSD, a - 0.18, Y_P - 0.3, a + 4.29, Y_P + 2.3)
    via1(top, a + 1.89, Y_P + 0.15)
    wire(top, M2, [(a + 1.89, Y_P + 0.15), (a + 1.89, Y_KP)])
    via2(top, a + 1.89, Y_KP)
    box(top, POLY, a + 0.34, Y_P - 0.5, a + 1.34, Y_P - 0.18)
    contact(top, a + 0.84, Y_P - 0.35)
    wire(top, M1, [(a + 0.84, Y_P - 0.35), (s_vss, Y_P - 0.35)])
    for x in (a + 2.505, a + 3.705):
        box(top, POLY, x - 0.065, Y_P - 0.8, x + 0.065, Y_P - 0.18)
        contact(top, x, Y_P - 0.8)
    wire(top, M1, [(a + 2.505, Y_P - 0.8), (s_run, Y_P - 0.8)])
    via1(top, a + 3.96, Y_P + 0.5)
    wire(top, M2, [(a + 3.96, Y_P + 0.5), (s_runb, Y_P + 0.5)])

    # n side: kn to vss, runb
    Device(top, "mknw", a, Y_NTOP - 0.3)
    Device(top, "mkns", a + 2.1, Y_NTOP - 1.0)
    Device(top, "mrn", a + 3.3, Y_NTOP - 0.5)
    for x, y in ((a + 0.15, Y_NTOP - 0.3), (a + 2.76, Y_NTOP - 1.0), (a + 3.45, Y_NTOP - 0.5)):
        wire(top, M1, [(x, y), (x, 0)], 0.16)
    box(top, M1, a + 1.45, Y_NTOP - 0.295, a + 2.33, Y_NTOP - 0.005)
    via1(top, a + 1.89, Y_NTOP - 0.15)
    wire(top, M2, [(a + 1.89, Y_NTOP - 0.15), (a + 1.89, Y_KN)])
    via2(top, a + 1.89, Y_KN)
    via1(top, a + 3.96, Y_NTOP - 0.25)
    wire(top, M2, [(a + 3.96, Y_NTOP - 0.25), (s_runb, Y_NTOP - 0.25)])
    for x, y, strap in ((a + 3.705, Y_NTOP + 0.35, s_run), (a + 2.505, Y_NTOP + 0.8, s_runb), (a + 0.84, Y_NTOP + 1.25, s_vdd)):
        half_l = 0.5 if x == a + 0.84 else 0.065
        box(top, POLY, x - half_l, Y_NTOP + 0.18, x + half_l, y)
        contact(top, x, y)
        wire(top, M1, [(x, y), (strap, y)])
        via1(top, strap, y)

    # straps
    wire(top, M2, [(s_runb, Y_NTOP - 0.25), (s_runb, Y_RUNB)])
    via2(top, s_runb, Y_RUNB)
    via1(top, s_vss, 0)
    wire(top, M2, [(s_vss, 0), (s_vss, Y_P - 0.35)])
    via1(top, s_vss, Y_P - 0.35)
    via2(top, s_run, Y_RUN)
    wire(top, M2, [(s_run, Y_RUN), (s_run, Y_P - 0.8)])
    via1(top, s_run, Y_P - 0.8)
    via1(top, s_vdd, Y_VDD)
    wire(top, M2, [(s_vdd, Y_VDD), (s_vdd, Y_NTOP + 1.25)])

    # sample buffer: sampleb, then the sample that the latches see
    yv = LATCH_V
    ygate = yv - 1.6
    sp = Device(top, "xsp", a, yv - 1.25)
    sn = Device(top, "xsn", a, yv - 2.65)
    tp = Device(top, "xtp", a + 1.3, yv - 1.25)
    tn = Device(top, "xtn", a + 1.3, yv - 2.95)
    for p, n in ((sp, sn), (tp, tn)):
        box(top, POLY, p.gates[0][0], n.poly[1], p.gates[0][1], p.poly[0])
    box(top, POLY, a - 0.45, ygate - 0.15, sp.gates[0][1], ygate + 0.15)
    contact(top, a - 0.3, ygate, (0.29, 0.36))
    via1(top, a - 0.3, ygate, (0.29, 0.36))
    box(top, PSD, a - 0.18, yv - 1.55, a + 2.29, yv + 1.05)
    wire(top, M2, [(a - 0.3, ygate), (a - 0.3, Y_PORT)])
    contact(top, tp.gate[0], ygate)
    wire(top, M1, [(tp.gate[0], ygate), (sp.strips[1], ygate)])
    for y in (ygate, yv - 0.6, yv - 2.4):
        via1(top, sp.strips[1], y)
    via2(top, sp.strips[1], yv - 0.6)
    wire(top, M2, [(sp.strips[1], yv - 2.4), (sp.strips[1], yv - 0.6)])
    for y in (yv - 1.1, yv - 2.9):
        via1(top, tp.strips[1], y)
    via2(top, tp.strips[1], yv - 2.9)
    wire(top, M2, [(tp.strips[1], yv - 1.1), (tp.strips[1], yv - 2.9)])
    wire(top, M1, [(sp.strips[0], yv + 0.25), (sp.strips[0], yv + 1.05), (tp.strips[0], yv + 1.05), (tp.strips[0], yv + 0.75)])
    for d in (sn, tn):
        wire(top, M1, [(d.strips[0], d.y0), (d.strips[0], LATCH_H)], 0.16)


def main():
    out = globals().get("out") or (sys.argv[1] if len(sys.argv) > 1 and sys.argv[1].endswith(".gds") else "build/gds/kengro_core.gds")
    build()
    os.makedirs(os.path.dirname(out), exist_ok=True)
    ly.write(out)


main()
