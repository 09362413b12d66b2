#!/usr/bin/env python3
"""Draws dco_bank from the SG13G2 PCells into build/layout/dco_bank.gds (lengths in um)."""
import os
import sys

import klayout.db as db

KLAYOUT = os.environ.get("KLAYOUT_PATH") or os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "dco_bank.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "TopMetal2": (134, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# unit pitch: three caps side by side with 1 um between plates; the height
# holds the track band, switch, bias resistors, caps and the tank via
WU = 22.6
HU = 22.7
ROWS, COLS = 8, 8
ROWS_ALL, COLS_ALL = ROWS + 2, COLS + 2

# Band code bit of each array slot, bottom row first (D is a dummy). Bits 5
# to 2 share the array's centre in both axes, so a linear gradient moves
# every carry step alike. Bit 1 keeps its two units side by side, one column
# right of the centre, and bit 0 sits 1.5 columns left of it: a link between
# rows would load their few units more than any other bit's.
PLAN = [
    [5] * 8,
    [4] * 8,
    [5, 5, 3, 3, 3, 3, 5, 5],
    [5, 5, 2, 2, 1, 1, 5, 5],
    [5, 5, 0, "D", 2, 2, 5, 5],
    [5, 5, 3, 3, 3, 3, 5, 5],
    [4] * 8,
    [5] * 8,
]
# M3 links (column, edge, first row, last row) join a bit's runs: a and c run
# up that edge of the column and drop onto every run of the bit they meet.
# Every row a link crosses adds about 0.45 fF to ground on a and c of that
# bit alone, which takes that much off its step (extracted, tt). Bit 2's
# link reaches its row 5 run over the dummy, and bit 3's crosses bit 2 and
# the dummy, so neither touches bits 1 and 0.
LINKS = {
    5: [(8, "right", 1, 8), (2, "right", 1, 6)],
    4: [(7, "right", 2, 7)],
    3: [(4, "left", 3, 6)],
    2: [(4, "right", 4, 5)],
}
# Open M3 stubs (column, edge, row, length in rows, up if positive) from the
# bit's straps give every other bit the load per unit of bit 5, whose two
# links cross twelve rows. The lengths come from the extracted steps of each
# bit, so they also take up the fixed load of each bit's resistors and driver
# wiring.
STUBS = {
    4: [(4, "right", 7, 0.66)], 3: [(5, "right", 6, 0.1)], 2: [(6, "right", 5, 0.44)],
    1: [(6, "right", 4, -0.59)], 0: [(3, "right", 5, 0.13)],
}

# cap sides (circuits/dco_bank.sp gives the reasons)
CU_SIDE, CX_SIDE = 5.35, 3.65

# switch origin in the unit; fingers run up from YS
XS, YS = 8.97, 5.3
# track band at the bottom of every row: gate and bias lines from the drivers
TRACK_Y = [0.4 + 0.6 * t for t in range(6)]
# extra gap between the dummy columns and the array
EDGE = 3.0
# x of the supply spines, left of five driver slots
X_VSS, X_VDD = -40.2, -42.2

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("dco_bank")
layer = {k: ly.layer(*v) for k, v in LAYERS.items()}
text_layer = {k: ly.layer(*v) for k, v in TEXT.items()}
_pcells = {}


def rect(name, x0, y0, x1, y1, cell=top):
    cell.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(name, text, x, y):
    top.shapes(text_layer[name]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(name, "SG13_dev", params)
    return _pcells[key]


def place(cell, x, y, rot=0):
    t = db.DCplxTrans(1, rot, False, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), t))


def via(x, y, lo, hi):
    """Single vias from metal lo to metal hi (1 = Metal1) with 0.4 um pads,
    which meet the M2-M5 minimum area."""
    for m in range(lo, hi + 1):
        rect(METALS[m - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for m in range(lo, hi):
        rect(VIAS[m - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# kit devices, sizes from circuits/dco_bank.sp
# Cu 42.9 fF: with Cx it sets the band step
CU = pcell("cmim", model="cap_cmim", w="%gu" % CU_SIDE, l="%gu" % CU_SIDE)
# Cx 20.0 fF: holds the off-state capacitance to linear cmim
CX = pcell("cmim", model="cap_cmim", w="%gu" % CX_SIDE, l="%gu" % CX_SIDE)
# switch ~18 ohm on, 8 fingers of 5 um
SW = pcell("nmos", model="sg13_lv_nmos", w="40u", l="0.13u", ng=8)
# Rb ~10 kohm, biases a and c
RB = pcell("rppd", model="res_rppd", w="0.5u", l="19u", b=0)
# driver: stage 1 minimum, stage 2 switches bit 5's gates in ~4 ns
N1 = pcell("nmos", model="sg13_lv_nmos", w="0.5u", l="0.13u")
P1 = pcell("pmos", model="sg13_lv_pmos", w="1u", l="0.13u")
N2 = pcell("nmos", model="sg13_lv_nmos", w="1u", l="0.13u")
P2 = pcell("pmos", model="sg13_lv_pmos", w="2u", l="0.13u")
PTAP = pcell("ptap1", w="0.78u", l="0.78u")
# ntap 1 um wide for NBL.a
NTAP = pcell("ntap1", w="1u", l="1u")
M2M5 = pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
M5TM1 = pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vt1_columns=2, vt1_rows=2)
M5TM2 = pcell("via_stack", b_layer="Metal5", t_layer="TopMetal2", vt1_columns=2, vt1_rows=2,
              vt2_columns=1, vt2_rows=1)


class Unit:
    """Drawing frame of array slot (i, j). Every other column is mirrored, so
    that neighbouring columns face each other with like tank plates (tn to tn,
    tp to tp) and the two rails never run side by side."""

    def __init__(self, i, j):
        self.i, self.j = i, j
        self.mirror = i % 2 == 0
        # the dummy columns stand off by EDGE, since the edge columns face
        # them with tp plates
        self.x0 = i * WU + (-EDGE if i == 0 else EDGE if i == COLS + 1 else 0)
        self.y0 = j * HU

    def x(self, xl):
        return self.x0 + (WU - xl if self.mirror else xl)

    def rect(self, name, x0, y0, x1, y1):
        rect(name, self.x(x0), self.y0 + y0, self.x(x1), self.y0 + y1)

    def via(self, xl, yl, lo, hi):
        via(self.x(xl), self.y0 + yl, lo, hi)

    def place(self, cell, xl, yl, rot=0):
        t = db.DCplxTrans(1, rot, False, db.DVector(xl, yl))
        if self.mirror:
            t = db.DCplxTrans(1, 180, True, db.DVector(WU, 0)) * t
        t = db.DCplxTrans(db.DVector(self.x0, self.y0)) * t
        top.insert(db.DCellInstArray(cell.cell_index(), t))


# Every Cu's top plate (TopMetal1) ends 1.7 um below the TopMetal1 pads of
# the tank vias, above TM1.b's 1.64 um. The tabs reach 0.5 um into a Cu
# plate from below, the a bridge starts at its lower edge, and the tank
# stubs reach down onto its bottom plate (Metal5).
Y_CU, Y_CX = 18.545 - CU.dbbox_per_layer(layer["TopMetal1"]).top, 13.2
CU_TM1 = CU.dbbox_per_layer(layer["TopMetal1"]).moved(db.DVector(1.0, Y_CU))
CX_TM1 = CX.dbbox_per_layer(layer["TopMetal1"]).moved(db.DVector(8.85, Y_CX))
Y_TAB = CU_TM1.bottom + 0.5
Y_STUB = Y_CU + CU.dbbox_per_layer(layer["Metal5"]).top - 0.05


def caps(u):
    """Cu (tp side), Cx and Cu (tn side) with their bottom plates on Metal5."""
    u.place(CU, 1.0, Y_CU)
    u.place(CX, 8.85, Y_CX)
    u.place(CU, 15.67, Y_CU)


def row_rails(j):
    """Substrate line of a row, with one tap a unit."""
    y = j * HU
    rect("Metal1", X_VSS - 0.2, y + 3.7, COLS_ALL * WU + EDGE, y + 4.2)
    via(X_VSS, y + 3.95, 1, 2)
    for i in range(COLS_ALL):
        Unit(i, j).place(PTAP, 1.0, 3.7)


def dummy(u):
    """Dummy unit: caps only, both plates tied to vss."""
    caps(u)
    u.rect("Metal5", 0.4, 10.6, 21.92, Y_CU - 0.5)
    for xc in (4.0, 11.05, 18.5):
        u.place(M5TM1, xc, 11.4)
        u.rect("TopMetal1", xc - 1.05, 10.35, xc + 1.05, Y_TAB)
    u.rect("Metal5", 10.7, 3.8, 11.4, 10.7)
    u.via(11.05, 3.95, 1, 5)


def unit(u):
    """One LSB: Cu, Cx, Cu and the switch; a and c leave on the M2 straps."""
    caps(u)
    xs, ys = XS, YS
    u.place(SW, xs, ys)

    # gate fingers joined by a contacted poly strap under the device
    u.rect("GatPoly", xs + 0.2, ys - 0.62, xs + 4.18, ys - 0.15)
    for g in range(8):
        xc = xs + 0.405 + 0.51 * g
        u.rect("Cont", xc - 0.08, ys - 0.55, xc + 0.08, ys - 0.39)

    # even fingers to a (upper strap), odd fingers to c (lower strap)
    for f in range(9):
        xf = xs + 0.15 + 0.51 * f
        y0 = ys + (3.6 if f % 2 == 0 else 0.6)
        u.rect("Metal1", xf - 0.145, y0, xf + 0.145, y0 + 0.8)
        for dy in (0.195, 0.605):
            u.rect("Via1", xf - 0.095, y0 + dy - 0.095, xf + 0.095, y0 + dy + 0.095)

    # a: strap -> M5 -> TopVia1 -> TM1 tab into the Cu (tp side) plate, TM1 bridge to Cx
    u.place(M2M5, 4.0, 9.3)
    u.rect("Metal5", 3.65, 9.0, 4.35, 10.8)
    u.place(M5TM1, 4.0, 11.4)
    u.rect("TopMetal1", 2.95, 10.35, 5.05, Y_TAB)
    u.rect("TopMetal1", CU_TM1.right - 0.35, CU_TM1.bottom,
           CX_TM1.left + 0.5, CU_TM1.bottom + 2.0)

    # c: strap -> M5 -> Cx bottom plate, and TopVia1 up into the Cu (tn side) plate
    u.place(M2M5, 18.5, 6.3)
    u.rect("Metal5", 18.15, 6.0, 18.85, 10.8)
    u.place(M5TM1, 18.5, 11.4)
    u.rect("Metal5", 10.5, 10.67, 19.23, 12.13)
    u.rect("Metal5", 10.5, 12.0, 13.0, 12.7)
    u.rect("TopMetal1", 17.45, 10.35, 19.55, Y_TAB)

    # tank: bottom plates up to the TopMetal2 rails
    for xc in (4.0, 18.5):
        u.rect("Metal5", xc - 0.73, Y_STUB, xc + 0.73, 20.6)
        u.place(M5TM2, xc, 21.3)


def bias_resistors(u):
    """The bit's Rb pair in its first unit, bb ends away from the tp side.
    Returns the x of the bb head."""
    for yc in (11.2, 12.6):
        # the PCell runs its body up from the origin; turned by -90 it runs right
        u.place(RB, 1.6, yc + 0.25, rot=-90)
    xl, xr = 1.32, 20.88
    # a: left head of the lower resistor down to the a strap
    u.rect("Via1", xl - 0.095, 11.105, xl + 0.095, 11.295)
    u.rect("Metal2", xl - 0.2, 9.5, xl + 0.2, 11.4)
    # c: left head of the upper resistor down to the c strap on M3
    u.via(xl, 12.6, 2, 3)
    u.rect("Via1", xl - 0.095, 12.505, xl + 0.095, 12.695)
    u.rect("Metal3", xl - 0.2, 6.1, xl + 0.2, 12.8)
    u.via(xl, 6.3, 2, 3)
    # bb: right heads joined
    u.rect("Metal1", xr - 0.15, 10.97, xr + 0.15, 12.83)
    return u.x(xr)


def straps(bit, j, i0, i1):
    """a, c and gate lines along one run of units."""
    y = j * HU
    x0, x1 = i0 * WU + 0.15, (i1 + 1) * WU - 0.15
    rect("Metal2", x0, y + YS + 3.55, x1, y + YS + 4.45)
    rect("Metal2", x0, y + YS + 0.55, x1, y + YS + 1.45)
    rect("Metal1", x0, y + YS - 0.60, x1, y + YS - 0.34)


def drop(x, ytrack, ytarget, lo):
    """From an M4 track up on M3 to a pad down to metal lo."""
    via(x, ytrack, 3, 4)
    rect("Metal3", x - 0.2, min(ytrack, ytarget) - 0.2, x + 0.2, max(ytrack, ytarget) + 0.2)
    via(x, ytarget, lo, 3)


def driver(bit, xd, yd):
    """Two inverters: b -> bb (to the bias resistors) -> g (to the gates).
    Returns the x of the bb and g outputs and the y where they leave on M3."""
    place(N1, xd, yd)
    place(P1, xd, yd + 2.0)
    place(N2, xd + 2.0, yd)
    place(P2, xd + 2.0, yd + 2.0)
    rect("GatPoly", xd + 0.34, yd + 0.63, xd + 0.47, yd + 1.87)
    rect("GatPoly", xd + 2.34, yd + 1.13, xd + 2.47, yd + 1.87)
    # input b on stage 1
    rect("GatPoly", xd - 0.26, yd + 1.15, xd + 0.47, yd + 1.45)
    rect("Cont", xd - 0.19, yd + 1.22, xd - 0.03, yd + 1.38)
    rect("Metal1", xd - 0.5, yd + 1.15, xd + 0.02, yd + 1.45)
    label("Metal1", "b%d" % bit, xd - 0.25, yd + 1.3)
    # bb: stage 1 drains to stage 2 gate
    rect("Metal1", xd + 0.58, yd, xd + 0.74, yd + 3.0)
    rect("Metal1", xd + 0.58, yd + 1.32, xd + 2.06, yd + 1.58)
    rect("GatPoly", xd + 1.78, yd + 1.3, xd + 2.47, yd + 1.6)
    rect("Cont", xd + 1.85, yd + 1.37, xd + 2.01, yd + 1.53)
    # g: stage 2 drains
    rect("Metal1", xd + 2.58, yd, xd + 2.74, yd + 4.0)
    # sources to the rails
    for xf in (0.07, 2.07):
        rect("Metal1", xd + xf, yd - 0.6, xd + xf + 0.16, yd)
    rect("Metal1", xd + 0.07, yd + 3.0, xd + 0.23, yd + 4.6)
    rect("Metal1", xd + 2.07, yd + 4.0, xd + 2.23, yd + 4.6)
    rect("Metal1", X_VSS - 0.2, yd - 1.1, xd + 3.0, yd - 0.6)
    rect("Metal1", X_VDD - 0.2, yd + 4.6, xd + 4.4, yd + 5.1)
    via(X_VSS, yd - 0.85, 1, 2)
    via(X_VDD, yd + 4.85, 1, 2)
    place(PTAP, xd + 1.0, yd - 1.25)
    place(NTAP, xd + 3.4, yd + 4.5)
    rect("NWell", xd - 0.6, yd + 1.6, xd + 5.7, yd + 6.8)
    via(xd + 0.66, yd + 2.6, 1, 3)
    via(xd + 2.66, yd + 3.2, 1, 3)
    return xd + 0.66, xd + 2.66, yd + 2.6, yd + 3.2


# runs of each bit: (bit, array row j, first column i, last column i)
runs = []
for r, row in enumerate(PLAN):
    c = 0
    while c < COLS:
        b = row[c]
        e = c
        while e + 1 < COLS and row[e + 1] == b:
            e += 1
        if b != "D":
            runs.append((b, r + 1, c + 1, e + 1))
        c = e + 1

for j in range(ROWS_ALL):
    row_rails(j)
    for i in range(COLS_ALL):
        inner = 1 <= i <= COLS and 1 <= j <= ROWS
        if inner and PLAN[j - 1][i - 1] != "D":
            unit(Unit(i, j))
        else:
            dummy(Unit(i, j))
for run in runs:
    straps(*run)

# first run of each bit holds its resistors
first = {}
for bit, j, i0, i1 in runs:
    first.setdefault(bit, (j, i0))
bb_x = {bit: bias_resistors(Unit(i0, j)) for bit, (j, i0) in first.items()}


def link_x(col, edge):
    """x of the a and c lines at one edge of array column col; the via pads
    stay 0.35 um off the next column's straps."""
    if edge == "right":
        return col * WU + 21.6, col * WU + 22.2
    return col * WU + 1.0, col * WU + 0.4


def strap_run(bit, jr, x):
    """The run of bit in row jr whose straps carry a via pad at x, if any."""
    for b, j, i0, i1 in runs:
        if (b, j) == (bit, jr) and i0 * WU + 0.35 <= x <= (i1 + 1) * WU - 0.35:
            return (b, j, i0, i1)
    return None


def reach(bit, jr, col, edge):
    """Carries the straps of bit's run in row jr over the dummy at (col, jr)
    to the link pads at that edge; returns the run."""
    if PLAN[jr - 1][col - 1] != "D":
        return None
    xs = link_x(col, edge)
    for b, j, i0, i1 in runs:
        if (b, j) != (bit, jr):
            continue
        if edge == "right" and i0 == col + 1:
            x0, x1 = min(xs) - 0.35, i0 * WU + 0.15
        elif edge == "left" and i1 == col - 1:
            x0, x1 = (i1 + 1) * WU - 0.15, max(xs) + 0.35
        else:
            continue
        y = jr * HU
        rect("Metal2", x0, y + YS + 3.55, x1, y + YS + 4.45)
        rect("Metal2", x0, y + YS + 0.55, x1, y + YS + 1.45)
        return (b, j, i0, i1)
    return None


# every run of a bit on one of its links, and all of them joined
rows_of = {}
for bit, j, i0, i1 in runs:
    rows_of.setdefault(bit, [])
    if j not in rows_of[bit]:
        rows_of[bit].append(j)
group = {run: run for run in runs}


def root(run):
    while group[run] != run:
        run = group[run]
    return run


for bit, links in LINKS.items():
    for col, edge, j0, j1 in links:
        xa, xc = link_x(col, edge)
        met = [strap_run(bit, jr, xa) or reach(bit, jr, col, edge) for jr in range(j0, j1 + 1)]
        assert met[0] and met[-1], "bit %d's link ends off its runs" % bit
        for jr, run in zip(range(j0, j1 + 1), met):
            if run:
                via(xa, jr * HU + YS + 4.0, 2, 3)
                via(xc, jr * HU + YS + 1.0, 2, 3)
                group[root(run)] = root(met[0])
        rect("Metal3", xa - 0.15, j0 * HU + YS + 4.0, xa + 0.15, j1 * HU + YS + 4.0)
        rect("Metal3", xc - 0.15, j0 * HU + YS + 1.0, xc + 0.15, j1 * HU + YS + 1.0)
for bit in rows_of:
    assert len({root(r) for r in runs if r[0] == bit}) == 1, "bit %d's runs not joined" % bit

for bit, stubs in STUBS.items():
    for col, edge, jr, length in stubs:
        xa, xc = link_x(col, edge)
        assert strap_run(bit, jr, xa), "bit %d's stub off its straps" % bit
        for x, y in ((xa, jr * HU + YS + 4.0), (xc, jr * HU + YS + 1.0)):
            via(x, y, 2, 3)
            rect("Metal3", x - 0.15, y, x + 0.15, y + round(length * HU, 2))

# drivers on the left, each in the row of its bit's resistors and in a slot
# of its own, since the g lines of bits that share rows run side by side
slots = {5: -36.0, 4: -30.0, 3: -24.0, 2: -18.0, 1: -12.0, 0: -12.0}
# tracks of each row handed out in turn: g of every bit in the row, then bb
used = {}


def track(j):
    used[j] = used.get(j, 0) + 1
    assert used[j] <= len(TRACK_Y), "row %d is out of tracks" % j
    return used[j] - 1


g_track = {}
for bit, j, i0, i1 in runs:
    if (bit, j) not in g_track:
        g_track[bit, j] = track(j)
for bit in range(6):
    j, i0 = first[bit]
    y = j * HU
    xbb, xg, ybb, yg = driver(bit, slots[bit], y + 6.0)
    tbb = track(j)
    # bb to the joined heads of the resistors
    rect("Metal3", xbb - 0.2, y + TRACK_Y[tbb] - 0.2, xbb + 0.2, ybb + 0.2)
    via(xbb, y + TRACK_Y[tbb], 3, 4)
    rect("Metal4", xbb - 0.2, y + TRACK_Y[tbb] - 0.1, bb_x[bit] + 0.2, y + TRACK_Y[tbb] + 0.1)
    drop(bb_x[bit], y + TRACK_Y[tbb], y + 12.0, 1)
    # g to the gate line of every run of the bit
    rows = rows_of[bit]
    ys = [jr * HU + TRACK_Y[g_track[bit, jr]] for jr in rows]
    rect("Metal3", xg - 0.2, min(ys + [yg]) - 0.2, xg + 0.2, max(ys + [yg]) + 0.2)
    for jr, yt in zip(rows, ys):
        via(xg, yt, 3, 4)
        xr = [Unit(r[2], jr).x(7.5) for r in runs if r[:2] == (bit, jr)]
        rect("Metal4", xg - 0.2, yt - 0.1, max(xr) + 0.2, yt + 0.1)
        for x in xr:
            drop(x, yt, jr * HU + YS - 0.47, 1)

# supplies and ports
ytop = ROWS_ALL * HU
rect("Metal2", X_VSS - 0.2, 0, X_VSS + 0.2, ytop)
rect("Metal2", X_VDD - 0.2, 0, X_VDD + 0.2, ytop)
label("Metal2", "vss", X_VSS, ytop / 2)
label("Metal2", "vdd", X_VDD, ytop / 2)

# tank rails: TopMetal2 combs, tp from the top and tn from the bottom, a 4.8 um
# finger over each column of Cu plates (two facing columns share one) and a
# 10 um bus over the lower part of a dummy row, off the dummy plates; the
# fingers stay under 1 ohm end to end, against about 18 ohm in each switch
ybus_tn, ybus_tp = (2.5, 12.5), ((ROWS + 1) * HU + 2.5, (ROWS + 1) * HU + 12.5)
x0, x1 = WU + 1.6, COLS * WU + 21.0
rect("TopMetal2", x0, ybus_tn[0], x1, ybus_tn[1])
rect("TopMetal2", x0, ybus_tp[0], x1, ybus_tp[1])


def fingers(xl, y0, y1):
    centres = sorted(Unit(i, 1).x(xl) for i in range(1, COLS + 1))
    groups = [[centres[0]]]
    for c in centres[1:]:
        if c - groups[-1][-1] < 10:
            groups[-1].append(c)
        else:
            groups.append([c])
    for g in groups:
        rect("TopMetal2", g[0] - 2.4, y0, g[-1] + 2.4, y1)


fingers(4.0, HU, ybus_tp[1])
fingers(18.5, ybus_tn[0], (ROWS + 1) * HU)
label("TopMetal2", "tp", (x0 + x1) / 2, sum(ybus_tp) / 2)
label("TopMetal2", "tn", (x0 + x1) / 2, sum(ybus_tn) / 2)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
top.write(OUT)
bb = top.dbbox()
print("wrote %s: %.1f x %.1f um" % (OUT, bb.width(), bb.height()))
