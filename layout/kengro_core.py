import os
import sys

import pya

if "SG13_dev" not in pya.Library.library_names():
    # outside the KLayout application: load the kit's technology and PCell library
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
    sys.path += [os.path.join(kit, "python"), os.path.join(kit, "python/pycell4klayout-api/source/python")]
    pya.Technology.create_technology("sg13g2").load(os.path.join(kit, "tech/sg13g2.lyt"))
    import sg13g2_pycell_lib  # noqa: F401

# device sizes as in circuits/: kind, w (um, all fingers), l (um), fingers
DEVICES = {
    # ring stage: inputs and keepers of each half, tails shared by the two halves
    "mpi": ("pmos", 2.6, 0.13, 1),
    "mni": ("nmos", 1.3, 0.13, 1),
    "mkp": ("pmos", 0.15, 0.13, 1),
    "mkn": ("nmos", 0.15, 0.13, 1),
    "msp": ("pmos", 0.15, 0.13, 1),
    "msn": ("nmos", 0.15, 0.13, 1),
    "msh": ("pmos", 0.3, 0.13, 1),
    "msf": ("nmos", 0.2, 0.13, 1),
    "mps": ("pmos", 12.0, 0.13, 2),
    "mph": ("pmos", 24.0, 0.13, 2),
    "mns": ("nmos", 6.0, 0.13, 2),
    "mnf": ("nmos", 12.0, 0.13, 2),
    "mr": ("nmos", 0.3, 0.13, 1),
    # ring, shared
    "mrp": ("pmos", 6.0, 0.13, 2),
    "mrn": ("nmos", 3.0, 0.13, 1),
    "mcbp": ("pmos", 1.0, 0.13, 1),
    "mcbn": ("nmos", 0.5, 0.13, 1),
    "mcp": ("pmos", 6.6, 0.13, 1),
    "mcph": ("pmos", 8.8, 0.13, 1),
    "mcn": ("nmos", 3.3, 0.13, 1),
    "mcnf": ("nmos", 4.4, 0.13, 1),
    # latch cell: each two-finger device is a series pair of the schematic
    "mn12": ("nmos", 0.3, 0.13, 2),
    "mp12": ("pmos", 0.8, 0.13, 2),
    "mp3": ("pmos", 0.45, 0.3, 1),
    "mn3": ("nmos", 0.3, 0.3, 1),
    "mln": ("nmos", 0.3, 0.13, 2),
    "mlp": ("pmos", 0.6, 0.13, 2),
    "mtp": ("pmos", 0.3, 0.13, 1),
    "mtn": ("nmos", 0.15, 0.13, 1),
    # core
    "xsp": ("pmos", 1.0, 0.13, 1),
    "xsn": ("nmos", 0.5, 0.13, 1),
    "xtp": ("pmos", 2.0, 0.13, 1),
    "xtn": ("nmos", 1.0, 0.13, 1),
    # row-end dummies, each a finger like the one it stands beside
    "dkp": ("pmos", 0.15, 0.13, 1),
    "dkn": ("nmos", 0.15, 0.13, 1),
    "dsn": ("nmos", 0.15, 0.13, 1),
    "dsp": ("pmos", 0.4, 0.13, 1),
    "dcp": ("pmos", 0.3, 0.13, 1),
    "dp3": ("pmos", 0.45, 0.3, 1),
    "dn3": ("nmos", 0.3, 0.3, 1),
}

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
V3 = ly.layer(49, 0)
M4 = ly.layer(50, 0)
V4 = ly.layer(66, 0)
M5 = ly.layer(67, 0)
NWELL = ly.layer(31, 0)
PSD = ly.layer(14, 0)
METALS = [M1, M2, M3, M4, M5]
VIAS = [V1, V2, V3, V4]
PIN = {M1: ly.layer(8, 2), M2: ly.layer(10, 2), M3: ly.layer(30, 2), M4: ly.layer(50, 2)}
TEXT = {M1: ly.layer(8, 25), M2: ly.layer(10, 25), M3: ly.layer(30, 25), M4: ly.layer(50, 25)}


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def wire(cell, layer, points, width=0.2):
    # orthogonal wire with square ends half a width beyond its points
    pts = [pya.DPoint(x, y) for x, y in points]
    cell.shapes(layer).insert(pya.DPath(pts, width, width / 2, width / 2))


def pad(cell, layer, x, y, w=0.29, h=0.29):
    box(cell, layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def contact(cell, x, y, m1=(0.32, 0.29)):
    pad(cell, POLY, x, y, 0.3, 0.3)
    pad(cell, CONT, x, y, 0.16, 0.16)
    pad(cell, M1, x, y, *m1)


def via(cell, x, y, lo, hi, tall=True, inner=(0.38, 0.38)):
    # via stack from metal lo to metal hi (1 to 5): end pads 0.21 by 0.29, and the
    # pads between them of the least area that metals 2 to 4 allow
    size = (0.21, 0.29) if tall else (0.29, 0.21)
    for m in range(lo, hi + 1):
        pad(cell, METALS[m - 1], x, y, *(size if m in (lo, hi) else inner))
    for v in range(lo, hi):
        pad(cell, VIAS[v - 1], x, y, 0.19, 0.19)


def label(cell, layer, name, x, y):
    box(cell, PIN[layer], x - 0.07, y - 0.07, x + 0.07, y + 0.07)
    cell.shapes(TEXT[layer]).insert(pya.DText(name, x, y))


_variants = {}


class Device:
    # kit pcell spanning x .. x + its active width, active's lower edge at y;
    # a mirrored one is flipped about its own centre line

    def __init__(self, cell, name, x, y, mirror=False):
        key = DEVICES[name]
        if key not in _variants:
            kind, w, l, ng = key
            pcell = ly.create_cell(kind, "SG13_dev", {"w": w * 1e-6, "l": l * 1e-6, "ng": ng})
            shapes = lambda layer: sorted(
                (b.left * ly.dbu, b.right * ly.dbu, b.bottom * ly.dbu, b.top * ly.dbu)
                for b in (p.bbox() for p in pya.Region(pcell.begin_shapes_rec(layer)).merged().each()))
            _variants[key] = (pcell, shapes(ACTIV), shapes(M1), shapes(POLY))
        pcell, active, strips, gates = _variants[key]
        width = active[-1][1]
        if mirror:
            cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(pya.DTrans.M90, x + width, y)))
            flip = lambda u: width - u
        else:
            cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))
            flip = lambda u: u
        self.x0, self.x1 = x, x + width
        self.y0, self.y1 = y + min(a[2] for a in active), y + max(a[3] for a in active)
        self.strips = sorted(x + flip((s[0] + s[1]) / 2) for s in strips)
        self.gates = sorted((x + min(flip(g[0]), flip(g[1])), x + max(flip(g[0]), flip(g[1]))) for g in gates)
        self.gate = [(g[0] + g[1]) / 2 for g in self.gates]
        self.poly = (y + gates[0][2], y + gates[0][3])


# Floorplan (um). Each stage is PITCH wide, its two halves mirror images about the
# stage centre. A half stage is a column: its latch cell, the n input, the n keeper
# and stop keeper, the band where the keeper gates cross, the p stop keeper and
# keeper, and the p input. The tails sit at the stage centre, the p tail above the
# rows and the n tail below the latches. Phase tracks run on metal 4 and 5 just above
# the p input (T) and just below the n input (B).
PITCH = 3.6
X_B = PITCH / 2                 # stage boundary
X_ID = 0.51                     # drain column, the spine of the phase
X_KN, X_KP = 0.51, 0.57        # n and p keepers' left edges, so that each switch ends on the boundary
X_KG = 0.88                     # keeper gates' left edge
X_KC = 0.98                     # keeper gate contacts in the band, on the gates
X_TO, X_TI = 0.51, 1.1          # landings above the p input: spine, input gate
X_BO, X_BI = 1.23, 0.45         # landings below the n input: spine, input gate
X_RC = 1.35                     # reset gate contact
Y_NR = 0.0                      # n input
Y_KN = Y_NR + 1.51
Y_RS, Y_RC = Y_NR + 0.1, Y_NR + 0.8       # reset device; its gate contact and the rst line
Y_STN = Y_KN + 0.51                       # n stop keeper and its switch
Y_RB = Y_STN + 0.7                        # the n switches' runb gate contacts, the right keeper's
Y_RN = Y_RB + 0.5                         # the p switches' run gate contacts, the left keeper's
Y_KA, Y_KB = Y_RB, Y_RN
Y_STP = Y_RN + 0.4                       # p stop keeper and its switch
Y_KP = Y_STP + 0.55
Y_PR = Y_KP + 0.51
Y_T4, Y_T5 = Y_PR + 2.93, Y_PR + 3.43
Y_PS = Y_T5 + 0.62
Y_PH = Y_PS + 8.2
Y_VBP, Y_RUNB = Y_PS + 6.33, Y_PS + 7.87
Y_SH = Y_PS + 7.1                          # vdd between vbp and runb
Y_VDD = Y_PH + 12.45
Y_B4, Y_B5 = -0.55, -1.05
Y_LATCH = -1.35
Y_NS = -13.14
Y_NF = Y_NS - 7.0
Y_VBN, Y_RUN = Y_NS - 0.33, Y_NF - 0.33
Y_VSS = Y_NF - 0.95
TRACK_Y = {("T", 4): Y_T4, ("T", 5): Y_T5, ("B", 4): Y_B4, ("B", 5): Y_B5}

# latch cell, right half of a stage, top of the cell at y = 0
Y_SN, Y_SP = -0.92, -1.94
Y_P3 = Y_SP - 0.99
Y_TP = Y_P3 - 0.87     # tap inverter, on the tapb gate line between mp3 and mn3
Y_TN = Y_TP - 0.92
Y_N3 = Y_TN - 0.57
Y_CN = Y_N3 - 0.57
Y_CP = Y_CN - 1.22
Y_PC = -0.3            # p contact
X_PC = 1.23            # on the spine
X_N1 = 0.42            # n1 bus
X_TB = 0.85            # tapb riser
Y_TB = Y_P3 - 0.285    # tapb contact on the gate line, between mp3 and the tap inverter
X_FD = 0.26            # tapb-gated devices this far in from the boundary
X_TC = 1.46 - X_FD     # tapb contact's column, on the feedback gates
Y_SA = Y_CN - 0.38     # sample contact
Y_SB = Y_CP - 0.4      # sampleb contact
X_Q = 0.42             # q down to its port
X_QP = 0.9             # q's port column, from the stage centre
X_TJ = 1.0             # tap inverter's drains joined
Y_TJ = Y_TP - 0.31     # tap0 leaves latch 0 here, between the rails
LATCH_RAILS = {}       # supply rails, name: height

# ring order along the row and the phase on the left of each stage
ORDER = (0, 3, 1, 2)
LEFT = {0: 0, 1: 5, 2: 6, 3: 3}
# Every phase's track: above (T) or below (B) the rows, and its metal. The trim is a
# dead-end branch of the track, at x and of the length that makes the eight phases
# carry the same wiring; it runs up over the tails, or up along a stage boundary
# from metal 4 below the rows, or down past the latches from metal 5.
TRACK = {0: ("T", 5), 1: ("B", 4), 2: ("T", 4), 3: ("B", 5), 4: ("B", 4), 5: ("T", 5), 6: ("B", 5), 7: ("T", 4)}
TRIM = {0: (0.0, 0.0), 1: (9.0, 6.74, 0.5), 2: (9.0, 1.33), 3: (0.0, 5.93), 4: (1.8, 3.65), 5: (10.8, 0.41), 6: (5.4, 1.0), 7: (3.6, 8.54)}
# and p1's track runs on past its load's input, where its branch is cut short
EXTEND = {1: 0.8}
RESET_PHASES = (1, 2, 3, 4)

SLOT = {}
for _pos, _stage in enumerate(ORDER):
    SLOT[LEFT[_stage]] = (_pos * PITCH, -1)
    SLOT[(LEFT[_stage] + 4) % 8] = (_pos * PITCH, 1)
X_LEFT, X_RIGHT = -X_B, 3 * PITCH + X_B


def at(phase, u):
    x, side = SLOT[phase]
    return x + side * u


def latch_cell():
    cell = ly.create_cell("latch")

    # schmitt trigger: n stack, p stack, their feedback devices
    sn = Device(cell, "mn12", X_B - 1.29, Y_SN)
    sp = Device(cell, "mp12", X_B - 1.17, Y_SP)
    p3 = Device(cell, "mp3", X_B - 0.83 - X_FD, Y_P3)
    n3 = Device(cell, "mn3", X_B - 0.83 - X_FD, Y_N3)
    # tap inverter, its supply strips in line with the feedback devices'
    tp = Device(cell, "mtp", X_B - 0.66 - X_FD, Y_TP)
    tn = Device(cell, "mtn", X_B - 0.72 - X_FD, Y_TN)

    # p input: bar over both n fingers, links down to the p fingers
    box(cell, POLY, sn.gates[0][0], Y_PC - 0.15, sn.gates[1][1], Y_PC + 0.15)
    for g in sn.gates:
        box(cell, POLY, g[0], sn.poly[1], g[1], Y_PC)
    contact(cell, X_PC, Y_PC)
    for a, b in zip(sn.gates, sp.gates):
        box(cell, POLY, a[0], sp.poly[1], b[1], sn.poly[0])

    # tapb between the stacks, s1 down to mp3
    t_n, t_p = sn.strips[0], sp.strips[0]
    wire(cell, M1, [(t_n, sn.y0 + 0.1), (t_n, (sn.y0 + sp.y1) / 2), (t_p, (sn.y0 + sp.y1) / 2), (t_p, sp.y1 - 0.1)], 0.16)
    wire(cell, M1, [(sp.strips[1], sp.y0 + 0.1), (sp.strips[1], (sp.y0 + p3.y1) / 2), (p3.strips[0], (sp.y0 + p3.y1) / 2), (p3.strips[0], p3.y1 - 0.1)], 0.16)

    # n1 over the bus to mn3
    y_n1 = sn.y0 + 0.15
    via(cell, sn.strips[1], y_n1, 1, 2, tall=False)
    box(cell, M1, sn.strips[1] - 0.15, sn.y0 - 0.015, sn.strips[1] + 0.15, sn.y1 - 0.005)
    y_n3 = n3.y0 + 0.12
    wire(cell, M2, [(sn.strips[1], y_n1), (X_N1, y_n1), (X_N1, y_n3), (n3.strips[0], y_n3)], 0.21)
    via(cell, n3.strips[0], y_n3, 1, 2, tall=False)
    box(cell, M1, n3.strips[0] - 0.145, n3.y0 - 0.03, n3.strips[0] + 0.21, n3.y1 - 0.03)

    # tapb gate spine through mp3, the tap inverter, mn3 and the clocked inverter
    cn = Device(cell, "mln", X_B - 1.29 - X_FD, Y_CN)
    cp = Device(cell, "mlp", X_B - 1.17 - X_FD, Y_CP)
    spine = (cn.gates[1][0], cp.gates[1][1])
    box(cell, POLY, p3.gates[0][0], tp.poly[1], p3.gates[0][1], p3.poly[0])
    for upper, lower in ((tp, tn), (tn, n3), (n3, cn), (cn, cp)):
        box(cell, POLY, spine[0], lower.poly[1], spine[1], upper.poly[0])
    x_tc = X_TC
    contact(cell, x_tc, Y_TB, (0.29, 0.21))
    via(cell, X_TB, sp.y0 + 0.15, 1, 2)
    box(cell, M1, t_p - 0.08, sp.y0 + 0.005, X_TB + 0.105, sp.y0 + 0.295)
    wire(cell, M2, [(X_TB, sp.y0 + 0.15), (X_TB, Y_TB)])
    via(cell, X_TB, Y_TB, 2, 2)
    pad(cell, V1, X_TB, Y_TB, 0.19, 0.19)
    wire(cell, M1, [(X_TB - 0.05, Y_TB), (x_tc, Y_TB)], 0.21)

    # tap: the two drains joined across the well edge
    box(cell, M1, X_TJ - 0.11, tn.y1 - 0.05, X_TJ + 0.11, tp.y0 + 0.05)

    # clocked inverter: q between the stacks, sample and sampleb up to metal 4
    wire(cell, M1, [(cn.strips[0], cn.y0 + 0.1), (cn.strips[0], cp.y1 + 0.1)], 0.16)
    box(cell, M1, cn.strips[0] - 0.08, cp.y1 - 0.05, cp.strips[0] + 0.08, cp.y1 + 0.13)
    y_q = cp.y0 + 0.15
    via(cell, cp.strips[0], y_q, 1, 2, tall=False)
    box(cell, M2, X_Q - 0.1, y_q - 0.105, cp.strips[0], y_q + 0.105)
    wire(cell, M2, [(X_Q, y_q), (X_Q, Y_SB - 0.5)])
    x_sa = 1.1 - X_FD
    box(cell, POLY, cn.gates[0][0], Y_SA - 0.15, x_sa + 0.15, Y_SA + 0.15)
    box(cell, POLY, cn.gates[0][0], Y_SA, cn.gates[0][1], cn.poly[0])
    contact(cell, x_sa, Y_SA, (0.21, 0.43))
    via(cell, x_sa, Y_SA, 1, 4)
    # sampleb's contact a little out from its gate, its metal 2 pad narrow, clear of q
    x_sb = cp.gate[0] + 0.1
    box(cell, POLY, cp.gates[0][0], Y_SB, cp.gates[0][1], cp.poly[0])
    box(cell, POLY, cp.gates[0][0], Y_SB - 0.15, x_sb + 0.15, Y_SB + 0.15)
    contact(cell, x_sb, Y_SB, (0.21, 0.43))
    for layer, w, h in ((V1, 0.19, 0.19), (V2, 0.19, 0.19), (M3, 0.38, 0.38), (V3, 0.19, 0.19), (M4, 0.21, 0.29)):
        pad(cell, layer, x_sb, Y_SB, w, h)
    pad(cell, M2, x_sb, Y_SB - 0.1, 0.25, 0.58)

    # series nodes with no wire get enough metal 1 for its least area
    box(cell, M1, cp.strips[1] - 0.14, cp.y0, cp.strips[1] + 0.14, cp.y1 + 0.03)
    box(cell, M1, cn.strips[1] - 0.155, Y_SA + 0.395, cn.strips[1] + 0.155, cn.y1 + 0.06)

    # supplies: each row's supply strip on the stage boundary (the tapb-gated rows'
    # reach it on metal 1), up to its metal 3 rail
    rows = (("vss_sn", sn, 0), ("vdd_sp", sp, 0), ("vss_p3", p3, 0), ("vdd_tp", tp, 0), ("vss_tn", tn, 0),
            ("vdd_n3", n3, -0.02), ("vss_cn", cn, 0.02), ("vdd_cp", cp, 0))
    for name, dev, dy in rows:
        y = (dev.y0 + dev.y1) / 2 + dy
        LATCH_RAILS[name] = y
        via(cell, X_B, y, 1, 3, tall=False, inner=(0.21, 0.7) if name == "vss_sn" else (0.58, 0.25))
        h = 0.31 if name == "vdd_n3" else 0.33
        pad(cell, M1, X_B, y, 0.29, h)
        if dev not in (sn, sp):
            box(cell, M1, dev.strips[-1] - 0.08, min(y - h / 2, dev.y0), X_B, max(y + h / 2, dev.y1))

    box(cell, NWELL, 0, sp.y1 + 0.31, X_B, tp.y0 - 0.31)
    box(cell, NWELL, 0, cp.y1 + 0.31, X_B, cp.y0 - 0.31)
    return cell


def half_cell():
    # right half of a stage, drawn about the stage centre at x = 0
    cell = ly.create_cell("half")

    # n input sharing an at the centre; keeper and stop keeper above it on the same
    # drain column, the stop keeper's switch sharing its source and ending on the
    # boundary, where it shares vss with the next stage's
    mni = Device(cell, "mni", -0.15, Y_NR)
    mkn = Device(cell, "mkn", X_KN, Y_KN)
    msn = Device(cell, "msn", X_KN, Y_STN)
    msf = Device(cell, "msf", X_B - 0.72, Y_STN)
    # the p side the same way, mirrored in y
    msp = Device(cell, "msp", X_KP, Y_STP)
    msh = Device(cell, "msh", X_B - 0.66, Y_STP)
    mkp = Device(cell, "mkp", X_KP, Y_KP)
    mpi = Device(cell, "mpi", -0.15, Y_PR)
    box(cell, PSD, -0.33, Y_STP - 0.3, X_B, Y_PR + 2.9)

    # spine from the p drain to the n drain, then over to the landing column and the latch
    box(cell, M1, X_ID - 0.08, Y_NR, X_ID + 0.11, Y_PR + 2.6)
    for dev in (mkn, msn, msp, mkp):
        box(cell, M1, X_ID - 0.08, dev.y0 + 0.02, dev.strips[0] + 0.08, dev.y1 - 0.02)
    box(cell, M1, X_ID - 0.08, Y_RS + 0.05, X_BO + 0.08, Y_RS + 0.25)
    box(cell, M1, X_BO - 0.08, Y_LATCH - 0.3, X_BO + 0.08, Y_RS + 0.25)

    # input gates straight across the band, keeper gates joined through it
    box(cell, POLY, mpi.gates[0][0], mni.poly[1], mpi.gates[0][1], mpi.poly[0])
    box(cell, POLY, mkn.gates[0][0], mkn.poly[1], mkn.gates[0][1], msn.poly[0])
    box(cell, POLY, msp.gates[0][0], msp.poly[1], mkp.gates[0][1], mkp.poly[0])
    box(cell, POLY, mkn.gates[0][0], msn.poly[1], mkp.gates[0][1], msp.poly[0])

    # switch gates to contacts on the boundary, shared with the next stage's
    for dev, y in ((msf, Y_RB), (msh, Y_RN)):
        g = dev.gates[0]
        box(cell, POLY, g[0], min(y, dev.poly[0]), g[1], max(y, dev.poly[1]))
        box(cell, POLY, g[0], y - 0.15, X_B, y + 0.15)
        contact(cell, X_B, y)
        via(cell, X_B, y, 1, 3, tall=False, inner=(0.7, 0.21))

    # kn and kp have no wire, so their strips get the least area of metal 1
    for dev in (msf, msh):
        box(cell, M1, dev.strips[0] - 0.13, dev.y0 - 0.03, dev.strips[0] + 0.13, dev.y0 + 0.33)

    # keeper supplies along their rows to the boundary, where the switches' meet them
    for keeper, switch in ((mkn, msf), (mkp, msh)):
        box(cell, M1, keeper.strips[1] - 0.08, keeper.y0 + 0.02, X_B + 0.08, keeper.y0 + 0.28)
        box(cell, M1, X_B - 0.08, min(keeper.y0, switch.y0) + 0.02, X_B + 0.08, max(keeper.y1, switch.y1) - 0.02)
        via(cell, X_B, keeper.y0 + 0.15, 1, 2, tall=False)
    return cell


def stage_cell(half):
    cell = ly.create_cell("stage")
    for trans in (pya.DTrans(0, 0), pya.DTrans(pya.DTrans.M90, 0, 0)):
        cell.insert(pya.DCellInstArray(half.cell_index(), trans))

    # keeper crossing on metal 2, the left phase to the right keepers' gates in the
    # runb row and the right phase to the left keepers' in the run row
    for side, y in ((1, Y_KA), (-1, Y_KB)):
        contact(cell, side * X_KC, y)
        via(cell, side * X_KC, y, 1, 2, tall=False)
        via(cell, -side * X_ID, y, 1, 2, tall=False)
        wire(cell, M2, [(-side * X_ID, y), (side * X_KC, y)])

    # ap up to the p tail, an down past the latches to the n tail
    box(cell, M1, -0.08, Y_PR + 2.6, 0.08, Y_PS)
    box(cell, M1, -0.08, Y_LATCH - 0.35, 0.08, Y_NR)
    via(cell, 0, Y_LATCH - 0.2, 1, 2)
    box(cell, M2, -0.1, Y_NS + 1.5, 0.1, Y_LATCH - 0.2)

    # p tail and header, their bias bars between them
    mps = Device(cell, "mps", -0.66, Y_PS)
    mph = Device(cell, "mph", -0.66, Y_PH)
    box(cell, POLY, mps.gates[0][0], Y_VBP - 0.15, mps.gates[1][1], Y_VBP + 0.15)
    for g in mps.gates:
        box(cell, POLY, g[0], mps.poly[1], g[1], Y_VBP)
    box(cell, POLY, mph.gates[0][0], Y_RUNB - 0.15, mph.gates[1][1], Y_RUNB + 0.15)
    for g in mph.gates:
        box(cell, POLY, g[0], Y_RUNB, g[1], mph.poly[0])
    for y in (Y_VBP, Y_RUNB):
        contact(cell, 0, y)
        via(cell, 0, y, 1, 3, tall=False, inner=(0.58, 0.25))
    for x in (-0.51, 0.51):
        box(cell, M1, x - 0.08, Y_PS + 6.0, x + 0.08, Y_PH)
        via(cell, x, Y_PH + 4.0, 1, 2)
    wire(cell, M2, [(-0.51, Y_PH + 4.0), (0.51, Y_PH + 4.0)])
    box(cell, M1, -0.08, Y_PH + 12.0, 0.08, Y_VDD)

    # n tail below the latches, footer below it, a bar under each
    mns = Device(cell, "mns", -0.66, Y_NS)
    mnf = Device(cell, "mnf", -0.66, Y_NF)
    via(cell, 0, Y_NS + 1.5, 1, 2)
    box(cell, POLY, mns.gates[0][0], Y_VBN - 0.15, mns.gates[1][1], Y_VBN + 0.15)
    for g in mns.gates:
        box(cell, POLY, g[0], Y_VBN, g[1], mns.poly[0])
    contact(cell, 0, Y_VBN)
    via(cell, 0, Y_VBN, 1, 3, tall=False, inner=(0.58, 0.25))
    for x in (-0.51, 0.51):
        box(cell, M1, x - 0.08, Y_NF + 6.0, x + 0.08, Y_NS)
        via(cell, x, Y_NF + 2.0, 1, 2)
    wire(cell, M2, [(-0.51, Y_NF + 2.0), (0.51, Y_NF + 2.0)])
    box(cell, POLY, -1.05, Y_RUN - 0.15, 1.05, Y_RUN + 0.15)
    for g in mnf.gates:
        box(cell, POLY, g[0], Y_RUN, g[1], mnf.poly[0])
    for x in (-0.9, 0.9):
        contact(cell, x, Y_RUN)
        via(cell, x, Y_RUN, 1, 3, tall=False, inner=(0.58, 0.25))
    box(cell, M1, -0.08, Y_VSS, 0.08, Y_NF)

    box(cell, NWELL, -X_B, Y_STP - 0.31, X_B, Y_VDD + 0.6)
    return cell


def landings(top):
    # each phase's track from its spine to its load's input gate, and its trim
    for phase in range(8):
        where, metal = TRACK[phase]
        load = (phase + 5) % 8
        y = TRACK_Y[(where, metal)]
        g = at(load, 0.255)
        if where == "T":
            xo, xi = at(phase, X_TO), at(load, X_TI)
            box(top, M1, xo - 0.08, Y_PR + 2.6, xo + 0.08, y)
            wire(top, POLY, [(g, Y_PR + 2.7), (g, y), (xi, y)], 0.13)
        else:
            xo, xi = at(phase, X_BO), at(load, X_BI)
            wire(top, POLY, [(g, Y_NR - 0.1), (g, y), (xi, y)], 0.13)
        via(top, xo, y, 1, metal)
        contact(top, xi, y)
        via(top, xi, y, 1, metal)
        wire(top, METALS[metal - 1], [(xo, y), (xi + EXTEND.get(phase, 0.0), y)])
        xt, length, width = (TRIM[phase] + (0.2,))[:3]
        if length > 0:
            up = where == "T" or metal == 4
            y0 = y + (width - 0.2) / 2 * (1 if up else -1)
            wire(top, METALS[metal - 1], [(xt, y0), (xt, y + (length if up else -length))], width)


def resets(top):
    # reset device beside the n input, its drain on the spine, its gate up to the rst line
    for phase in RESET_PHASES:
        x, side = SLOT[phase]
        Device(top, "mr", x + side * (X_B - 0.66) if side > 0 else x - X_B - 0.15, Y_RS, mirror=side < 0)
        g0, g1 = sorted((x + side * 1.48, x + side * 1.61))
        xc = at(phase, X_RC)
        box(top, POLY, g0, Y_RS + 0.3, g1, Y_RC)
        box(top, POLY, min(g0, xc), Y_RC - 0.065, max(g1, xc), Y_RC + 0.065)
        contact(top, xc, Y_RC)
        via(top, xc, Y_RC, 1, 3, inner=(0.21, 0.72))
        via(top, at(phase, X_B), Y_RS + 0.15, 1, 2)
        pad(top, M1, at(phase, X_B), Y_RS + 0.15, 0.29, 0.32)


def boundaries(top):
    # keeper and reset sources down to the latches' vss, keeper supplies up to vdd
    y_sn = Y_LATCH + LATCH_RAILS["vss_sn"]
    for k in range(5):
        xb = X_LEFT + k * PITCH
        wire(top, M2, [(xb, Y_KN + 0.15), (xb, y_sn)])
        wire(top, M2, [(xb, Y_KP + 0.15), (xb, Y_VDD)])
        via(top, xb, Y_VDD, 1, 2)
        # vss between the q wires of neighbouring latches, and at the stage centre
        # between a q and its complement, which would otherwise slow each other
        for x in (xb, xb + X_B) if k < 4 else (xb,):
            wire(top, M4, [(x, Y_LATCH + Y_SB - 0.55), (x, Y_VSS)])
            via(top, x, Y_VSS, 1, 4)
        # the boundary between latches filled on metals 1 and 2 between the supply
        # pads, each gap split at the least spacing, so that little couples across;
        # at both ends the dummies' ties take the gap below vss_sn
        rails = sorted(LATCH_RAILS.items(), key=lambda kv: -kv[1])
        half = {M1: lambda n: 0.155 if n == "vdd_n3" else 0.165, M2: lambda n: 0.35 if n == "vss_sn" else 0.125}
        for layer, w, gap in ((M1, 0.16, 0.18), (M2, 0.2, 0.21)):
            for (na, ya), (nb, yb) in zip(rails, rails[1:]):
                if layer == M1 and k in (0, 4) and na == "vss_sn":
                    continue
                y0, y1 = Y_LATCH + yb + half[layer](nb), Y_LATCH + ya - half[layer](na)
                mid = round((y0 + y1) / 2 / 0.005) * 0.005
                if y1 - y0 > gap:
                    box(top, layer, xb - w / 2, mid + gap / 2, xb + w / 2, y1)
                    box(top, layer, xb - w / 2, y0, xb + w / 2, mid - gap / 2)


def tie(cell, dev, above, outward):
    # dummy: gate, outer strip and shared strip joined on metal 1 along the active's
    # upper or lower edge, the gate contact out past the outer strip
    edge = dev.y1 if above else dev.y0
    sgn = 1 if above else -1
    y = edge + sgn * 0.18
    outer = dev.strips[0] if outward < 0 else dev.strips[-1]
    shared = dev.strips[-1] if outward < 0 else dev.strips[0]
    xc = outer + outward * 0.39
    g = dev.gates[0]
    end = dev.poly[1] if above else dev.poly[0]
    box(cell, POLY, g[0], min(y, end), g[1], max(y, end))
    box(cell, POLY, min(xc, g[0]), y - 0.065, max(xc, g[1]), y + 0.065)
    contact(cell, xc, y)
    box(cell, M1, min(xc, shared) - 0.16, min(y - 0.145, edge - sgn * 0.1), max(xc, shared) + 0.16, max(y + 0.145, edge - sgn * 0.1))


def row_ends(top):
    # dummies where the next stage's keepers and latch fingers would be
    for xe, s in ((X_LEFT, -1), (X_RIGHT, 1)):
        xc = xe + s * X_B
        for name, y, x_k in (("dkp", Y_KP, X_KP), ("dkn", Y_KN, X_KN)):
            d = Device(top, name, xc + x_k if s < 0 else xc - x_k - 0.87, y, mirror=s > 0)
            tie(top, d, name == "dkp", s)
            if name == "dkp":
                box(top, PSD, min(d.x0 - 0.18, xe), Y_STP - 0.3, max(d.x1 + 0.18, xe), Y_PR + 2.9)
            xs = d.strips[-1] if s < 0 else d.strips[0]
            box(top, M1, min(xs, xe) - 0.08, d.y0 + 0.02, max(xs, xe) + 0.08, d.y0 + 0.28)
        for name, y, above in (("dsn", Y_SN, True), ("dsp", Y_SP, True), ("dsn", Y_CN, False), ("dcp", Y_CP, False)):
            pitch = 0.51 if name in ("dsp", "dcp") else 0.57
            x0 = xe - pitch - 0.15 if s < 0 else xe - 0.15
            if not above:
                x0 += s * X_FD
            d = Device(top, name, x0, Y_LATCH + y, mirror=s > 0)
            tie(top, d, above, s)
            if not above:
                # off the boundary as the tapb-gated rows are, so on the rail by metal 1
                xs = d.strips[-1] if s < 0 else d.strips[0]
                box(top, M1, min(xs, xe) - 0.08, d.y0 - 0.325, max(xs, xe) + 0.08, d.y1)


def taps(top, x, x_core):
    # well and substrate ties at one end: each well row reaches out to its tie
    ntap = ly.create_cell("ntap1", "SG13_dev", {"w": 1.0e-6, "l": 0.78e-6})
    ptap = ly.create_cell("ptap1", "SG13_dev", {"w": 0.78e-6, "l": 0.78e-6})
    ties = []
    wells = ((Y_STP - 0.31, Y_VDD + 0.6, (Y_PR + 1.2, Y_PS + 3.0, Y_PH + 5.0)),
             (Y_LATCH + Y_TP - 0.31, Y_LATCH + Y_SP + 0.71, (Y_LATCH + (Y_TP + Y_SP + 0.4) / 2,)),
             (Y_LATCH + Y_CP - 0.31, Y_LATCH + Y_CP + 0.61, (Y_LATCH + Y_CP + 0.15,)))
    for y0, y1, ys in wells:
        box(top, NWELL, min(x - 0.9, x_core), y0, max(x + 0.9, x_core), y1)
        for y in ys:
            box(top, NWELL, x - 0.9, y - 0.7, x + 0.9, y + 0.7)
            top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(x - 0.5, y - 0.39)))
            ties.append(("vdd", y))
    for y in (Y_NR + 0.3, Y_LATCH + (Y_N3 + Y_CP + 1.25) / 2, Y_NS + 1.5, Y_NF + 2.0):
        top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(x - 0.39, y - 0.39)))
        ties.append(("vss", y))
    return ties


def straps(top, x_vdd, x_vss, ties, x_tap):
    # supply straps on metal 2 at one end: the rails, the latch rails and the ties
    wire(top, M2, [(x_vdd, Y_VSS), (x_vdd, Y_VDD)])
    wire(top, M2, [(x_vss, Y_VSS), (x_vss, Y_VDD)])
    via(top, x_vdd, Y_VDD, 1, 2)
    via(top, x_vss, Y_VSS, 1, 2)
    for name, y in LATCH_RAILS.items():
        via(top, x_vdd if name.startswith("vdd") else x_vss, Y_LATCH + y, 2, 3, tall=False)
    for net, y in ties:
        xs = x_vdd if net == "vdd" else x_vss
        wire(top, M1, [(x_tap, y), (xs, y)])
        via(top, xs, y, 1, 2, tall=False)


X_RUN, X_RUNB, X_RUNBB = X_RIGHT + 1.75, X_RIGHT + 2.2, X_RIGHT + 6.8   # buses at the right end
X_AUX = X_RIGHT + 3.0


def shared_devices(top):
    # run inverter, runbb inverter and the replica tails, at the right end
    a = X_AUX
    # p side: replica header and tail in the tail rows, the inverters above them
    mcph = Device(top, "mcph", a, Y_PS)
    mcp = Device(top, "mcp", a + 1.5, Y_PS)
    mrp = Device(top, "mrp", a, Y_PH + 3.2)
    mcbp = Device(top, "mcbp", a + 2.6, Y_PH + 3.2)
    box(top, PSD, a - 0.2, Y_PS - 0.3, a + 3.6, Y_VDD - 0.6)
    box(top, NWELL, X_RIGHT, Y_STP - 0.31, a + 4.0, Y_VDD + 0.6)
    for x, y0 in ((mcph.strips[0], mcph.y1), (mrp.strips[0], mrp.y1), (mrp.strips[2], mrp.y1), (mcbp.strips[0], mcbp.y1)):
        box(top, M1, x - 0.08, y0 - 0.1, x + 0.08, Y_VDD)
    for x in (mcph.strips[1], mcp.strips[0]):
        via(top, x, Y_PS + 5.0, 1, 2, tall=False)
    wire(top, M2, [(mcph.strips[1], Y_PS + 5.0), (mcp.strips[0], Y_PS + 5.0)])
    # gates: run on the replica header and the inverter, vbp on the replica tail, runb on the runbb inverter
    contact(top, mcph.gate[0], mcph.y0 - 0.35)
    box(top, POLY, mcph.gates[0][0], mcph.y0 - 0.35, mcph.gates[0][1], mcph.poly[0])
    x_rg = a - 0.3
    box(top, POLY, x_rg - 0.15, mrp.y0 - 0.5, mrp.gates[1][1], mrp.y0 - 0.2)
    for g in mrp.gates:
        box(top, POLY, g[0], mrp.y0 - 0.35, g[1], mrp.poly[0])
    contact(top, x_rg, mrp.y0 - 0.35)
    for x, y in ((mcph.gate[0], mcph.y0 - 0.35), (x_rg, mrp.y0 - 0.35)):
        wire(top, M1, [(X_RUN, y), (x, y)])
        via(top, X_RUN, y, 1, 2)
    y_vg = mcp.y1 + 0.4
    box(top, POLY, mcp.gates[0][0], mcp.poly[1], mcp.gates[0][1], y_vg)
    contact(top, mcp.gate[0], y_vg)
    via(top, mcp.gate[0], y_vg, 1, 2)
    wire(top, M2, [(mcp.gate[0], y_vg), (mcp.gate[0], Y_VBP)])
    via(top, mcp.gate[0], Y_VBP, 2, 3, tall=False)
    box(top, POLY, mcbp.gates[0][0], mcbp.y0 - 0.35, mcbp.gates[0][1], mcbp.poly[0])
    contact(top, mcbp.gate[0], mcbp.y0 - 0.35)
    # runb: inverter drain, replica tail drain, runbb inverter gate, to the bus
    y_rb = mrp.y1 + 0.5
    box(top, M1, mrp.strips[1] - 0.08, mrp.y0 + 0.2, mrp.strips[1] + 0.08, y_rb + 0.1)
    box(top, M1, mcp.strips[1] - 0.08, mcp.y0 - 0.1, mcp.strips[1] + 0.08, mcp.y0 + 0.3)
    via(top, mcp.strips[1], mcp.y0 + 0.15, 1, 2)
    via(top, mrp.strips[1], y_rb, 1, 2, tall=False)
    wire(top, M2, [(X_RUNB, y_rb), (mrp.strips[1], y_rb)])
    wire(top, M2, [(mcp.strips[1], mcp.y0 + 0.15), (X_RUNB, mcp.y0 + 0.15)])
    via(top, mcbp.gate[0], mcbp.y0 - 0.35, 1, 2, tall=False)
    wire(top, M2, [(mcbp.gate[0], mcbp.y0 - 0.35), (X_RUNB, mcbp.y0 - 0.35)])
    # runbb from the p inverter down to the n side
    box(top, M1, mcbp.strips[1] - 0.08, mcbp.y0, mcbp.strips[1] + 0.08, mcbp.y1 + 0.4)
    via(top, mcbp.strips[1], mcbp.y1 + 0.3, 1, 2)
    wire(top, M2, [(mcbp.strips[1], mcbp.y1 + 0.3), (X_RUNBB, mcbp.y1 + 0.3), (X_RUNBB, Y_NS + 0.5)])

    # n side: replica footer and tail under the footers, inverters beside the n tails
    mcnf = Device(top, "mcnf", a, Y_NF)
    mcn = Device(top, "mcn", a + 1.3, Y_NF)
    mrn = Device(top, "mrn", a, Y_NS)
    mcbn = Device(top, "mcbn", a + 2.6, Y_NS + 0.5)
    for x, y1 in ((mcnf.strips[0], mcnf.y0), (mrn.strips[0], mrn.y0), (mcbn.strips[0], mcbn.y0)):
        box(top, M1, x - 0.08, Y_VSS, x + 0.08, y1 + 0.1)
    wire(top, M1, [(mcnf.strips[1], Y_NF + 2.0), (mcn.strips[0], Y_NF + 2.0)])
    # gates: runb on the replica footer and the runbb inverter, vbn on the replica tail, run on the inverter
    y_g, x_g = mcnf.y0 - 0.35, mcnf.strips[1] + 0.05
    box(top, POLY, mcnf.gates[0][0], y_g, mcnf.gates[0][1], mcnf.poly[0])
    box(top, POLY, mcnf.gates[0][0], y_g - 0.15, x_g, y_g + 0.15)
    contact(top, x_g, y_g)
    via(top, x_g, y_g, 1, 2, tall=False)
    wire(top, M2, [(x_g, y_g), (X_RUNB, y_g)])
    box(top, POLY, mrn.gates[0][0], mrn.poly[1], mrn.gates[0][1], mrn.y1 + 0.35)
    contact(top, mrn.gate[0], mrn.y1 + 0.35)
    wire(top, M1, [(mrn.gate[0], mrn.y1 + 0.35), (X_RUN, mrn.y1 + 0.35)])
    via(top, X_RUN, mrn.y1 + 0.35, 1, 2)
    box(top, POLY, mcbn.gates[0][0], mcbn.y1 + 0.1, mcbn.gates[0][1], mcbn.y1 + 0.8)
    contact(top, mcbn.gate[0], mcbn.y1 + 0.8)
    via(top, mcbn.gate[0], mcbn.y1 + 0.8, 1, 2, tall=False)
    wire(top, M2, [(mcbn.gate[0], mcbn.y1 + 0.8), (X_RUNB, mcbn.y1 + 0.8)])
    box(top, POLY, mcn.gates[0][0], mcn.poly[1], mcn.gates[0][1], Y_VBN + 0.2)
    box(top, POLY, mcn.gates[0][0], Y_VBN - 0.15, mcn.gate[0] + 0.15, Y_VBN + 0.15)
    contact(top, mcn.gate[0], Y_VBN)
    via(top, mcn.gate[0], Y_VBN, 1, 3, tall=False, inner=(0.58, 0.25))
    # runb drain of the n inverter, runbb drains of the n inverter and the replica tail
    box(top, M1, mrn.strips[1] - 0.08, mrn.y0, mrn.strips[1] + 0.08, mrn.y1 - 0.05)
    via(top, mrn.strips[1], mrn.y0 + 0.5, 1, 2, tall=False)
    wire(top, M2, [(mrn.strips[1], mrn.y0 + 0.5), (X_RUNB, mrn.y0 + 0.5)])
    for x, y in ((mcbn.strips[1], mcbn.y0 + 0.25), (mcn.strips[1], mcn.y1 - 0.3)):
        via(top, x, y, 1, 2, tall=False)
        wire(top, M2, [(x, y), (X_RUNBB, y)])
    wire(top, M2, [(X_RUNBB, Y_NS + 0.5), (X_RUNBB, mcn.y1 - 0.3)])

    # buses and the horizontal lines they meet
    wire(top, M2, [(X_RUNB, y_g), (X_RUNB, mrp.y1 + 0.5)])
    via(top, X_RUNB, Y_RUNB, 2, 3)
    wire(top, M2, [(X_RUN, Y_RUN), (X_RUN, mrp.y0 - 0.35)])
    via(top, X_RUN, Y_RUN, 2, 3)


def sample_buffer(top):
    # sample to sampleb to samplei, at the right end of the latch rows, its outputs up to
    # the latches' metal 4 lines between their rails
    a = X_AUX
    y_g = Y_LATCH + Y_TP - 0.31
    sp = Device(top, "xsp", a, y_g + 0.32)
    tp = Device(top, "xtp", a + 1.3, y_g + 0.32)
    sn = Device(top, "xsn", a, y_g - 0.82)
    tn = Device(top, "xtn", a + 1.3, y_g - 1.32)
    box(top, NWELL, a - 0.5, y_g, a + 2.6, tp.y1 + 0.31)
    box(top, PSD, a - 0.2, sp.y0 - 0.3, a + 2.3, tp.y1 + 0.3)
    for p, n, xc in ((sp, sn, a - 0.2), (tp, tn, tp.strips[0] - 0.3)):
        box(top, POLY, p.gates[0][0], n.poly[1], p.gates[0][1], p.poly[0])
        box(top, POLY, min(xc, p.gates[0][0]), y_g - 0.065, max(xc, p.gates[0][1]), y_g + 0.065)
        contact(top, xc, y_g)
    # supplies to the latches' rails
    for d, rail in ((sp, "vdd_sp"), (tp, "vdd_sp"), (sn, "vss_cn"), (tn, "vss_cn")):
        x, y = d.strips[0], Y_LATCH + LATCH_RAILS[rail]
        box(top, M1, x - 0.08, min(y - 0.145, d.y0 + 0.05), x + 0.08, max(y + 0.145, d.y1 - 0.05))
        via(top, x, y, 1, 3, tall=False, inner=(0.58, 0.25))
    # sample in from the right edge on metal 3
    via(top, a - 0.2, y_g, 1, 3, tall=False)
    wire(top, M3, [(a - 0.2, y_g), (X_RIGHT + 9.9, y_g)])
    label(top, M3, "sample", X_RIGHT + 9.8, y_g)
    # sampleb: first drains, second gates, the latches' sampleb line
    x_sb = sp.strips[1]
    y_sb, y_si = Y_LATCH + Y_SB, Y_LATCH + Y_SA
    box(top, M1, x_sb - 0.08, y_sb, x_sb + 0.08, sp.y1 - 0.05)
    wire(top, M1, [(x_sb, y_g), (tp.strips[0] - 0.3, y_g)])
    via(top, x_sb, y_sb, 1, 4)
    wire(top, M4, [(x_sb, y_sb), (X_RIGHT - 0.5, y_sb)])
    # samplei: second drains, the latches' sample line
    x_si = tp.strips[1]
    box(top, M1, x_si - 0.08, y_si, x_si + 0.08, tp.y1 - 0.05)
    via(top, x_si, y_si, 1, 4)
    wire(top, M4, [(x_si, y_si), (X_RIGHT - 0.5, y_si)])


def build():
    latch = latch_cell()
    half = half_cell()
    stage = stage_cell(half)
    top = ly.create_cell("kengro_core")
    for pos in range(4):
        top.insert(pya.DCellInstArray(stage.cell_index(), pya.DTrans(pos * PITCH, 0)))
    for phase in range(8):
        x, side = SLOT[phase]
        t = pya.DTrans(x, Y_LATCH) if side > 0 else pya.DTrans(pya.DTrans.M90, x, Y_LATCH)
        top.insert(pya.DCellInstArray(latch.cell_index(), t))
    landings(top)
    resets(top)
    boundaries(top)
    row_ends(top)
    shared_devices(top)
    sample_buffer(top)

    # supply straps and ties at both ends
    xl_vdd, xl_vss, xl_tap = X_LEFT - 4.0, X_LEFT - 4.6, X_LEFT - 2.9
    xr_tap, xr_vdd, xr_vss = X_RIGHT + 7.8, X_RIGHT + 8.8, X_RIGHT + 9.4
    straps(top, xl_vdd, xl_vss, taps(top, xl_tap, X_LEFT), xl_tap)
    straps(top, xr_vdd, xr_vss, taps(top, xr_tap, X_RIGHT), xr_tap)

    # horizontal lines across the core
    x0, x1 = xl_vss - 0.3, xr_vss + 0.3
    wire(top, M3, [(x0 + 0.3, Y_RC), (X_RIGHT, Y_RC)])
    for y in (Y_VBP, Y_VBN):
        wire(top, M3, [(x0 + 0.3, y), (X_AUX + 2.0, y)])
    wire(top, M3, [(X_LEFT - 0.5, Y_RUNB), (X_RUNB, Y_RUNB)])
    # runb falls as run rises and would pull vbp down through the line beside it
    wire(top, M3, [(xl_vdd, Y_SH), (X_RUNB - 0.4, Y_SH)])
    via(top, xl_vdd, Y_SH, 2, 3, tall=False)
    wire(top, M3, [(X_LEFT - 0.5, Y_RB), (X_RUNB, Y_RB)])
    wire(top, M3, [(X_LEFT - 0.5, Y_RN), (X_RUN, Y_RN)])
    via(top, X_RUNB, Y_RB, 2, 3)
    via(top, X_RUN, Y_RN, 2, 3)
    wire(top, M3, [(x0 + 0.3, Y_RUN), (X_RUN, Y_RUN)])
    for name, y in LATCH_RAILS.items():
        wire(top, M3, [(xl_vss, Y_LATCH + y), (xr_vss, Y_LATCH + y)])
    for y in (Y_SA, Y_SB):
        wire(top, M4, [(X_LEFT - 0.5, Y_LATCH + y), (X_RIGHT - 0.5, Y_LATCH + y)])
    box(top, M1, x0, Y_VDD - 0.25, x1, Y_VDD + 0.25)
    box(top, M1, x0, Y_VSS - 0.25, x1, Y_VSS + 0.25)

    # ports
    for name, y in (("rst", Y_RC), ("vbp", Y_VBP), ("vbn", Y_VBN), ("run", Y_RUN)):
        label(top, M3, name, x0 + 0.4, y)
    label(top, M1, "vdd", x0 + 0.3, Y_VDD)
    label(top, M1, "vss", x0 + 0.3, Y_VSS)
    # q on metal 4 between vss lines, over the n tails to the bottom edge
    y_q = Y_LATCH + Y_SB - 0.8
    for phase in range(8):
        xq = at(phase, X_QP)
        wire(top, M2, [(at(phase, X_Q), y_q + 0.3), (at(phase, X_Q), y_q), (xq, y_q)])
        via(top, xq, y_q, 2, 4)
        wire(top, M4, [(xq, y_q), (xq, Y_VSS - 0.8)])
        label(top, M4, "q%d" % phase, xq, Y_VSS - 0.7)
    # tap0 out of latch 0 on metal 4 to the left edge, the shortest way out; its
    # metal 3 pad is kept low to clear the rails, its metal 2 pad narrow to clear n1
    x_tap, y_tap = at(0, X_TJ), Y_LATCH + Y_TJ
    via(top, x_tap, y_tap, 1, 2, tall=False)
    via(top, x_tap, y_tap, 2, 4, tall=False, inner=(0.58, 0.25))
    pad(top, M2, x_tap, y_tap, 0.38, 0.38)
    wire(top, M4, [(x_tap, y_tap), (x0 + 0.3, y_tap)])
    label(top, M4, "tap0", x0 + 0.4, y_tap)
    return top


def main():
    out = globals().get("out") or (sys.argv[1] if len(sys.argv) > 1 and sys.argv[1].endswith(".gds") else "build/gds/kengro_core.gds")
    build()
    os.makedirs(os.path.dirname(out), exist_ok=True)
    ly.write(out)


main()
