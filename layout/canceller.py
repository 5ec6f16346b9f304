# Canceller core layout

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS_GDS = os.path.join(PDK, "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
OUT = os.path.join(ROOT, "build/layout/canceller.gds")

# layers
DIFF, TAP, POLY = (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, M1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, M2, VIA2, M3 = (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, M4, VIA4, M5 = (70, 44), (71, 20), (71, 44), (72, 20)
NSDM, PSDM, LVTN, NPC = (93, 44), (94, 20), (125, 44), (95, 20)
RPM, POLYRES, CAPM = (86, 20), (66, 13), (89, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), M5: (72, 5)}
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16), M5: (72, 16)}

layout = db.Layout()
layout.dbu = 0.001
_index = {}
PINS = {}


def um(value):
    return int(round(value * 200)) * 5


def layer(spec):
    if spec not in _index:
        _index[spec] = layout.layer(*spec)
    return _index[spec]


def box(cell, spec, x1, y1, x2, y2):
    cell.shapes(layer(spec)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)),
                                           um(max(x1, x2)), um(max(y1, y2))))


def square(cell, spec, xc, yc, size):
    box(cell, spec, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def pin(cell, spec, name, x1, y1, x2, y2):
    PINS.setdefault(cell.name, {})[name] = ((x1 + x2) / 2, (y1 + y2) / 2)
    box(cell, spec, x1, y1, x2, y2)
    box(cell, PIN[spec], x1, y1, x2, y2)
    text = db.Text(name, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
    cell.shapes(layer(LABEL[spec])).insert(text)


def place(parent, child, x, y, mirror=False):
    """Places the child's origin at (x, y); mirrored, its right edge at x + width lies there."""
    if mirror:
        trans = db.Trans(db.Trans.M90, um(x + child.dbbox().right), um(y))
    else:
        trans = db.Trans(um(x), um(y))
    parent.insert(db.CellInstArray(child.cell_index(), trans))


# vias, each centred on (x, y)
def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.15)
    box(cell, M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, M2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.2)
    box(cell, M2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.2)
    box(cell, M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box(cell, M4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via4(cell, x, y):
    square(cell, VIA4, x, y, 0.8)
    box(cell, M4, x - 0.6, y - 0.6, x + 0.6, y + 0.6)
    box(cell, M5, x - 0.8, y - 0.8, x + 0.8, y + 0.8)


def stack(cell, x, y, low, high):
    """Vias from metal `low` up to metal `high` (1 is met1)."""
    makers = {1: via1, 2: via2, 3: via3, 4: via4}
    for level in range(low, high):
        makers[level](cell, x, y)


def hwire(cell, spec, x1, x2, y, width):
    box(cell, spec, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(cell, spec, x, y1, y2, width):
    box(cell, spec, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


# transistor
SD = 0.36       # source and drain length, licon centred
LG = 0.15
FINGER = SD + LG


def nmos(cell, x0, y0, wf, nf, gate_side, a_to, b_to, g_to, a_cuts=1, b_cuts=1, strap=False):
    """Draws an LVT NMOS of nf fingers, each wf wide, with its diffusion's lower left corner
    at (x0, y0). Even columns (a) run on met1 to the met2 track at y = a_to, odd columns (b)
    to b_to and the gate riser to g_to, each ending in a_cuts or b_cuts via1 stacked across
    the track. With strap, the gate's li1 strip is also contacted between the columns that
    leave on the other side, under a met2 strap. Returns the x of each column and of the
    gate riser."""
    length = nf * FINGER + SD
    box(cell, DIFF, x0, y0, x0 + length, y0 + wf)

    count = int((wf - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    span = count * 0.17 + (count - 1) * 0.17
    first = y0 + (wf - span) / 2
    mcon_count = int((span - 0.17) / 0.36 + 1e-6) + 1
    mcon_span = mcon_count * 0.17 + (mcon_count - 1) * 0.19
    mcon_first = y0 + (wf - mcon_span) / 2

    columns = []
    for i in range(nf + 1):
        xc = x0 + SD / 2 + i * FINGER
        for k in range(count):
            box(cell, LICON, xc - 0.085, first + k * 0.34, xc + 0.085, first + k * 0.34 + 0.17)
        box(cell, LI, xc - 0.085, first - 0.08, xc + 0.085, first + span + 0.08)
        for k in range(mcon_count):
            yb = mcon_first + k * 0.36
            box(cell, MCON, xc - 0.085, yb, xc + 0.085, yb + 0.17)
        low, high = mcon_first - 0.06, mcon_first + mcon_span + 0.06
        target = a_to if i % 2 == 0 else b_to
        cuts = a_cuts if i % 2 == 0 else b_cuts
        reach = 0.16 + (cuts - 1) * 0.16
        if target > y0:
            box(cell, M1, xc - 0.13, low, xc + 0.13, target + reach)
        else:
            box(cell, M1, xc - 0.13, target - reach, xc + 0.13, high)
        for k in range(cuts):
            via1(cell, xc, target + (k - (cuts - 1) / 2) * 0.32)
        columns.append(xc)

    # gates, poly bus, contacts and the riser
    sign = 1 if gate_side == "top" else -1
    edge = y0 + wf if sign > 0 else y0
    bus_near, bus_far = edge + sign * 0.30, edge + sign * 0.71
    gx1 = x0 + SD - 0.1
    gx2 = x0 + SD + (nf - 1) * FINGER + LG + 0.1
    for j in range(nf):
        gx = x0 + SD + j * FINGER
        if sign > 0:
            box(cell, POLY, gx, y0 - 0.13, gx + LG, bus_near)
        else:
            box(cell, POLY, gx, bus_near, gx + LG, y0 + wf + 0.13)
    box(cell, POLY, gx1, bus_near, gx2, bus_far)
    lc1, lc2 = edge + sign * 0.42, edge + sign * 0.59
    box(cell, NPC, gx1 - 0.05, edge + sign * 0.32, gx2 + 0.05, edge + sign * 0.69)
    for j in range(nf):
        gc = x0 + SD + j * FINGER + LG / 2
        box(cell, LICON, gc - 0.085, lc1, gc + 0.085, lc2)
    riser = x0 + length + 0.32
    box(cell, LI, gx1, edge + sign * 0.34, riser + 0.15, edge + sign * 0.67)
    ym = edge + sign * 0.505
    box(cell, MCON, riser - 0.085, ym - 0.085, riser + 0.085, ym + 0.085)
    if g_to > ym:
        box(cell, M1, riser - 0.13, ym - 0.145, riser + 0.13, g_to + 0.16)
    else:
        box(cell, M1, riser - 0.13, g_to - 0.16, riser + 0.13, ym + 0.145)
    via1(cell, riser, g_to)

    # Strap the gate strip between the columns that leave on the other side, so that no
    # finger sits more than half a column pitch of li1 from a contact.
    if strap:
        free = [xc for i, xc in enumerate(columns)
                if ((a_to if i % 2 == 0 else b_to) > y0) != (sign > 0) and gx1 < xc < gx2]
        for xc in free:
            box(cell, MCON, xc - 0.085, ym - 0.085, xc + 0.085, ym + 0.085)
            via1(cell, xc, ym)
        via1(cell, riser, ym)
        hwire(cell, M2, min(free + [riser]), riser, ym, 0.32)
    return columns, riser


def ptap(cell, x1, x2, y):
    """A p+ tap strip 0.41 tall from y, with a met1 strip on it."""
    box(cell, TAP, x1, y, x2, y + 0.41)
    box(cell, PSDM, x1 - 0.13, y - 0.13, x2 + 0.13, y + 0.54)
    count = int((x2 - x1 - 0.24 - 0.17) / 0.34 + 1e-6) + 1
    start = (x1 + x2) / 2 - (count * 0.34 - 0.17) / 2
    for k in range(count):
        box(cell, LICON, start + k * 0.34, y + 0.12, start + k * 0.34 + 0.17, y + 0.29)
    box(cell, LI, x1 + 0.04, y + 0.08, x2 - 0.04, y + 0.33)
    count = int((x2 - x1 - 0.3 - 0.17) / 0.36 + 1e-6) + 1
    start = (x1 + x2) / 2 - (count * 0.36 - 0.19) / 2
    for k in range(count):
        box(cell, MCON, start + k * 0.36, y + 0.12, start + k * 0.36 + 0.17, y + 0.29)
    box(cell, M1, x1 + 0.05, y + 0.06, x2 - 0.05, y + 0.35)


# MIM capacitor: capm on a met3 plate drawn by the caller, via3 to a met4 top plate
def mim(cell, x, y, size, pitch=0.4, band=None):
    """With band, only the via3 rows within band of the centre are drawn, under a met4 cross
    of a strip and a 1.2 um bar: the small top plate keeps the unit's wiring capacitance low,
    and a via4 on the bar stays clear of the contacts (Magic refuses the slivers of a top
    plate contact that a via4 cuts)."""
    box(cell, CAPM, x, y, x + size, y + size)
    count = int((size - 0.6 - 0.2) / pitch + 1e-6) + 1
    offset = (size - (count - 1) * pitch) / 2
    rows = [offset + j * pitch for j in range(count)]
    if band is None:
        box(cell, M4, x, y, x + size, y + size)
    else:
        rows = [row for row in rows if abs(row - size / 2) <= band + 1e-6]
        box(cell, M4, x + offset - 0.2, y + rows[0] - 0.2, x + size - offset + 0.2,
            y + rows[-1] + 0.2)
        box(cell, M4, x + size / 2 - 0.6, y, x + size / 2 + 0.6, y + size)
    for yc in rows:
        for i in range(count):
            square(cell, VIA3, x + offset + i * pitch, y + yc, 0.2)


def cs_plate(cell, x, y, size, spine_x, strips=7):
    """A large MIM whose top plate is reached through rows of via3 under met4 strips and a
    spine, not a full met4 plate: Magic counts met4 over capm as wiring to the bottom plate."""
    box(cell, CAPM, x, y, x + size, y + size)
    box(cell, M4, spine_x - 0.6, y, spine_x + 0.6, y + size)
    count = int((size - 1.0) / 0.4 + 1e-6) + 1
    start = x + (size - (count - 1) * 0.4) / 2
    for j in range(strips):
        yc = y + 0.8 + j * (size - 1.6) / (strips - 1)
        box(cell, M4, x + 0.3, yc - 0.3, x + size - 0.3, yc + 0.3)
        for i in range(count):
            square(cell, VIA3, start + i * 0.4, yc, 0.2)


# high-resistance poly resistor, body along y from y to y + length, centred on xc
def poly_resistor(cell, xc, y, width, length):
    head = 2.08
    x1, x2 = xc - width / 2, xc + width / 2
    box(cell, POLY, x1, y - head, x2, y + length + head)
    box(cell, POLYRES, x1, y, x2, y + length)
    margin = max(0.2, (1.27 - width) / 2)
    box(cell, RPM, x1 - margin, y - head - 0.2, x2 + margin, y + length + head + 0.2)
    margin = max(0.11, (0.38 - width) / 2)
    box(cell, PSDM, x1 - margin, y - head - 0.11, x2 + margin, y + length + head + 0.11)
    box(cell, NPC, x1 - 0.095, y - head - 0.095, x2 + 0.095, y + length + head + 0.095)
    slots = max(1, int((width - 0.57 - 0.19) / 0.71 + 1e-6) + 1) if width > 0.8 else 1
    start = xc - (slots - 1) * 0.71 / 2
    ends = []
    for base, sign in ((y + length, 1), (y, -1)):
        for k in range(slots):
            sx = start + k * 0.71
            box(cell, LICON, sx - 0.095, base, sx + 0.095, base + sign * 2.0)
        box(cell, LI, x1, base - sign * 0.08, x2, base + sign * 2.08)
        mx1, mx2 = x1 + 0.02, x2 - 0.02
        count = int((mx2 - mx1 - 0.12 - 0.17) / 0.36 + 1e-6) + 1
        mstart = (mx1 + mx2) / 2 - (count * 0.36 - 0.19) / 2
        rows = int((2.0 - 0.12 - 0.17) / 0.36 + 1e-6) + 1
        for i in range(count):
            for j in range(rows):
                yb = base + sign * (0.06 + j * 0.36)
                box(cell, MCON, mstart + i * 0.36, yb, mstart + i * 0.36 + 0.17, yb + sign * 0.17)
        box(cell, M1, mx1, base - sign * 0.025, mx2, base + sign * 2.02)
        ends.append((base + sign * 1.0))
    return ends   # y centre of the far (top) and near (bottom) contact heads


# cbank: unit switches and MIM array
K_OF = {"h": 0.5, 0: 1, 1: 2, 2: 4, 3: 8, 4: 16}
UNITS = [3, 0, 1, "h", 2, 4]      # switch row order, left to right
WEIGHT = {"h": "h", 0: 1, 1: 2, 2: 4, 3: 8, 4: 16}
PITCH_X, PITCH_Y, CU = 9.0, 9.6, 6.0
# Drawn plates inside each 6 um site: each unit's top plate carries about 12 fF of wiring, which
# the plates leave out so that plate and wiring together stay at the schematic's weight
UNIT, HALF = 5.5, 3.55
# Cs side: 56 um (6.3 pF) with about 0.4 pF of drawn cs wiring keeps the node at 6.7 pF
CS_SIDE = 56.0

# Core rows of the array, bottom to top, by weight; the 16 units sit in every row and
# the pairs around the centre, so each weight's centroid is the array's centre.
CORE = [
    [8, 16, 4, 8, 8, 4, 16, 8],
    [16, 16, 16, 1, 2, 16, 16, 16],
    [16, 16, 16, 2, "h", 16, 16, 16],
    [8, 16, 4, 8, 8, 4, 16, 8],
]
# met5 track of each weight in each core row: 0 and 1 over the plates, 2 over a met4 tab
TRACKS = [
    {8: 0, 16: 1, 4: 2},
    {16: 0, 1: 1, 2: 2},
    {16: 0, 2: 1, "h": 2},
    {8: 0, 16: 1, 4: 2},
]

# column gap of each weight's met4 riser, gap g lying right of column g
GAPS = {8: 0, 1: 3, 2: 4, "h": 5, 4: 6, 16: 8}

# devices of one unit: name, width factor, a net, b net, gate net, gate side
DEVICES = [
    ("sa", 1.26, "top", "cs_a", "sh_a", "top"),
    ("sb", 1.26, "top", "cs_b", "sh_b", "top"),
    ("da", 2.25, "top", "ma", "dp_a", "top"),
    ("db", 2.25, "top", "mb", "dp_b", "top"),
    ("ap", 2.25, "n_pos", "ma", "p", "bottom"),
    ("an", 2.25, "n_neg", "ma", "n", "bottom"),
    ("ar", 1.26, "vref", "ma", "u", "bottom"),
    ("bp", 2.25, "n_neg", "mb", "p", "bottom"),
    ("bn", 2.25, "n_pos", "mb", "n", "bottom"),
    ("br", 1.26, "vref", "mb", "u", "bottom"),
]
ABOVE = ["ma", "cs_a", "mb", "cs_b", "sh_a", "dp_a", "sh_b", "dp_b"]
BELOW = ["top", "n_pos", "n_neg", "vref", "p", "n", "u"]
BANK_PORTS = ["cs_a", "cs_b", "sh_a", "sh_b", "dp_a", "dp_b", "n_pos", "n_neg", "vref"]
TRACK_PITCH = 1.0       # switch row tracks, apart to keep the phases and summing nodes off each other
# Shared switch row tracks: met2 width, via1 cuts per column and the met4 strap above them. The
# summing nodes, vref and the Cs nets carry each dump and share through a few ohms at most, and
# the phases drive 40 to 140 um of gate each, so every one of them is strapped along the row.
TRACK = {
    "n_pos": (1.2, 3, 3.0), "n_neg": (1.2, 3, 3.0), "vref": (1.2, 3, 3.0),
    "cs_a": (1.2, 3, 3.0), "cs_b": (1.2, 3, 3.0),
    "sh_a": (0.5, 1, 0.0), "dp_a": (0.5, 1, 0.0), "sh_b": (0.5, 1, 0.0), "dp_b": (0.5, 1, 0.0),
}
# Cs nets of two paths apart, so that the paths' charges couple little
STRAP_GAP = {("cs_a", "cs_b"): 1.0}
LOCAL_TRACK = (0.32, 1, 0.0)
# bank port risers on met3, on the right of the row
RISER = {"n_pos": 2.4, "n_neg": 2.4, "vref": 2.4, "cs_a": 2.4, "cs_b": 2.4,
         "sh_a": 1.2, "dp_a": 1.2, "sh_b": 1.2, "dp_b": 1.2}
RISER_GAP = 0.6
STACK_STEP = 2.0        # strap stacks along the row
RISERS = {}             # cell name -> net -> (x1, x2) of its met3 riser at the cell's edge


def track_offsets(nets):
    """Distance of each track from the first, spaced by its met2 width and its strap's."""
    offsets, placed = {}, []
    for net in nets:
        m2, _, m4 = TRACK.get(net, LOCAL_TRACK)
        offset = 0.0
        for other, at in placed:
            o2, _, o4 = TRACK.get(other, LOCAL_TRACK)
            offset = max(offset, at + max(TRACK_PITCH, (m2 + o2) / 2 + 0.3))
            if m4 and o4:
                gap = STRAP_GAP.get((other, net), 0.3)
                offset = max(offset, at + (m4 + o4) / 2 + gap)
        offsets[net] = offset
        placed.append((net, offset))
    return offsets


def via_array(cell, maker, x1, y1, x2, y2, pitch, margin):
    """A grid of vias of one kind filling the rectangle, each drawn with its own pads."""
    nx = max(1, int((x2 - x1 - 2 * margin) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - 2 * margin) / pitch + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - (nx - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            maker(cell, x0 + i * pitch, y0 + j * pitch)
RUN_PITCH = 2.0     # top plate runs, spaced to keep their coupling small against Cu
# main channel buses on met4, widths in um: about 2 ohm from a pin to the farthest bank
BUS = {"vg_ip": 6.0, "vg_in": 6.0, "vg_qp": 6.0, "vg_qn": 6.0, "vref": 5.0,
       "cs0": 8.0, "cs1": 8.0, "cs2": 8.0, "cs3": 8.0,
       "lo0": 2.5, "lo1": 2.5, "lo2": 2.5, "lo3": 2.5, "xs": 6.0}
BUS_GAP = 1.0
# phases and Cs nets wider apart: the phases load each other, and the Cs nets carry the paths'
# charges
BUS_GAP_OF = {"lo0": 2.0, "lo2": 2.0, "lo1": 2.0, "lo3": 2.0, "cs0": 2.0, "cs2": 2.0, "cs1": 2.0,
              "cs3": 2.0}
PLATE_MARGIN = 0.3
ROW_STRAP = 1.0
STUB_RISER = 2.0        # t3 riser width over its met3 strip
STUB_PLATE = (14.2, 40.0)       # t4 plate, width and height
STUB_LOW = (3.0, 4.0)       # t3 plate, width and height


# Fingers of at most 4.5 um: a gate finger's own poly sets most of the delay from the LO track
# to the gate, and that delay grows with the square of the finger's width.
def fingers(k):
    return max(1, int(k / 2))


def draw_bank():
    cell = layout.create_cell("cbank")

    # array on one vss plate, the ring of dummies tied to it through via3 above each one
    ax = 10.0
    ay = 2.0
    plane = (ax - 2.0, ay - 2.0, ax + 9 * PITCH_X + CU + 2.0, ay + 5 * PITCH_Y + CU + 2.0)
    plane_x1, plane_y1, plane_x2, plane_y2 = plane

    # Keep met3 only under the units, the ring's side columns and bottom row, and one strap
    # along each row: risers and runs in the gaps then see no grounded plate below them.
    box(cell, M3, plane_x1, plane_y1, ax + CU + PLATE_MARGIN, plane_y2)
    box(cell, M3, ax + 9 * PITCH_X - PLATE_MARGIN, plane_y1, plane_x2, plane_y2)
    box(cell, M3, plane_x1, plane_y1, plane_x2, ay + CU + 1.3)
    for r in range(1, 6):
        hwire(cell, M3, plane_x1, plane_x2, ay + r * PITCH_Y + CU / 2, ROW_STRAP)
    weights_at = {}
    for r in range(6):
        for c in range(10):
            ux, uy = ax + c * PITCH_X, ay + r * PITCH_Y
            core = 1 <= r <= 4 and 1 <= c <= 8
            half = core and CORE[r - 1][c - 1] == "h"
            size = HALF if half else UNIT
            inset = (CU - size) / 2
            reach = CU + 1.3 if not core else CU - inset + PLATE_MARGIN
            box(cell, M3, ux + inset - PLATE_MARGIN, uy + inset - PLATE_MARGIN,
                ux + CU - inset + PLATE_MARGIN, uy + reach)
            if not core:
                mim(cell, ux + inset, uy + inset, size)
                box(cell, M4, ux + CU / 2 - 0.3, uy + CU - inset - 0.1, ux + CU / 2 + 0.3, uy + CU + 1.2)
                via3(cell, ux + CU / 2, uy + CU + 1.0)
                continue
            weight = CORE[r - 1][c - 1]
            mim(cell, ux + inset, uy + inset, size, band=0.45 if half else 0.5)
            weights_at.setdefault(weight, []).append((r, c))

    # met5 tracks along the rows to a met4 riser in a column gap beside the units
    track_y = {}
    riser_x = {w: ax + g * PITCH_X + CU + (PITCH_X - CU) / 2 for w, g in GAPS.items()}
    for r in range(1, 5):
        y0 = ay + r * PITCH_Y
        for weight, track in TRACKS[r - 1].items():
            yc = y0 + [1.0, 4.2, 7.4][track]
            xs = [ax + c * PITCH_X + CU / 2 for (rr, c) in weights_at[weight] if rr == r]
            for x in xs:
                square(cell, VIA4, x, yc, 0.8)
                if track == 2:
                    plate_top = y0 + (CU + (HALF if weight == "h" else UNIT)) / 2
                    box(cell, M4, x - 0.6, plate_top - 0.1, x + 0.6, yc + 0.6)
            span = xs + [riser_x[weight]]
            box(cell, M5, min(span) - 0.8, yc - 0.8, max(span) + 0.8, yc + 0.8)
            via4(cell, riser_x[weight], yc)
            track_y.setdefault(weight, []).append(yc)

    # switch row
    below_offset = track_offsets(BELOW)
    row_y = ay + 5 * PITCH_Y + CU + 2.0 + 1.0 + 6 * RUN_PITCH + 1.0 + 0.6 + 1.0 + 1.4 + max(below_offset.values())
    below_y = {net: row_y - 1.4 - offset for net, offset in below_offset.items()}
    wf_max = 2.25 * 16 / fingers(16)
    above_y = {net: row_y + wf_max + 1.4 + offset for net, offset in track_offsets(ABOVE).items()}
    tap_low = min(below_y.values()) - 0.6 - 0.41
    tap_high = max(above_y.values()) + 0.6

    x = ax - 2.0
    segments = {}          # (net, unit) -> x of each via1 on its track
    for unit in UNITS:
        k = K_OF[unit]
        for name, factor, a_net, b_net, g_net, side in DEVICES:
            nf = fingers(k)
            wf = factor * k / nf
            a_to = below_y[a_net]
            b_to = above_y[b_net]
            g_to = above_y[g_net] if side == "top" else below_y[g_net]
            a_cuts = TRACK.get(a_net, LOCAL_TRACK)[1]
            b_cuts = TRACK.get(b_net, LOCAL_TRACK)[1]
            columns, riser = nmos(cell, x, row_y, wf, nf, side, a_to, b_to, g_to, a_cuts, b_cuts)
            for i, xc in enumerate(columns):
                net = a_net if i % 2 == 0 else b_net
                segments.setdefault((net, unit), []).append(xc)
            segments.setdefault((g_net, unit), []).append(riser)
            x = riser + 0.13 + 0.62
        x += 0.8
    row_end = x
    box(cell, NSDM, ax - 2.0 - 0.3, row_y - 0.3, row_end, row_y + wf_max + 0.3)
    box(cell, LVTN, ax - 2.0 - 0.3, row_y - 0.95, row_end, row_y + wf_max + 0.95)

    # tracks, local to a unit or shared along the row
    for (net, unit), xs in segments.items():
        y = above_y[net] if net in above_y else below_y[net]
        if net in BANK_PORTS:
            continue
        hwire(cell, M2, min(xs), max(xs), y, 0.32)
    shared = {}         # net -> y of its track and x of every column on it
    for net in BANK_PORTS:
        y = above_y[net] if net in above_y else below_y[net]
        xs = [x for (n, u), v in segments.items() if n == net for x in v]
        shared[net] = (y, xs)
        hwire(cell, M2, min(xs), max(xs), y, TRACK[net][0])

    # port risers on met3 right of the row, the widest nearest it
    top_edge = tap_high + 0.41 + 1.5
    port_x, x = {}, row_end + 1.5
    for net in BANK_PORTS:
        port_x[net] = x + RISER[net] / 2
        x += RISER[net] + RISER_GAP
    RISERS["cbank"] = {}
    for net in BANK_PORTS:
        half = RISER[net] / 2
        y = shared[net][0]
        box(cell, M3, port_x[net] - half, y - max(TRACK[net][0], TRACK[net][2]) / 2, port_x[net] + half, top_edge)
        pin(cell, M3, net, port_x[net] - half, top_edge - 0.6, port_x[net] + half, top_edge)
        RISERS["cbank"][net] = (port_x[net] - half, port_x[net] + half)

    # taps, tied to the vss plate on the left
    for ty in (tap_low, tap_high):
        ptap(cell, ax - 2.5, row_end, ty)
    strap_x = ax - 5.0
    for ty in (tap_low, tap_high):
        box(cell, M1, strap_x - 0.3, ty + 0.06, ax - 2.4, ty + 0.35)
        stack(cell, strap_x, ty + 0.205, 1, 3)
    box(cell, M3, strap_x - 0.3, plane[1], strap_x + 0.3, top_edge)
    box(cell, M3, strap_x - 0.3, plane[1], plane[0] + 0.5, plane[1] + 2.0)
    pin(cell, M3, "vss", strap_x - 0.3, top_edge - 0.6, strap_x + 0.3, top_edge)

    # top plates: risers up to met4 runs, met3 drops to each unit's top track. A run
    # lies above every riser that stands inside its span, so none of them cross.
    run_base = plane[3] + 1.0
    drops = {}
    for unit in UNITS:
        xs = segments[("top", unit)]
        drops[WEIGHT[unit]] = min(max(riser_x[WEIGHT[unit]], min(xs)), max(xs))
    level, run_at = {}, {}
    pending = list(GAPS)
    while pending:
        for weight in pending:
            low, high = sorted((riser_x[weight], drops[weight]))
            inside = [w for w in pending if w != weight and low <= riser_x[w] <= high]
            if not inside:
                break
        else:
            raise SystemExit("top plate runs cross: change GAPS or UNITS")
        level[weight] = len(GAPS) - len(pending)
        pending.remove(weight)
    for weight, rank in level.items():
        run_y = run_base + 0.45 + rank * RUN_PITCH
        rx = riser_x[weight]
        box(cell, M4, rx - 0.3, min(track_y[weight]), rx + 0.3, run_y + 0.25)
        hwire(cell, M4, rx, drops[weight], run_y, 0.5)
        via3(cell, drops[weight], run_y)
        vwire(cell, M3, drops[weight], run_y, below_y["top"], 0.4)
        via2(cell, drops[weight], below_y["top"])
        run_at[weight] = run_y

    # met4 straps over the shared tracks, stacked down to them between the top plate drops,
    # and joined to their risers
    first = min(x for v in segments.values() for x in v)
    for net in BANK_PORTS:
        y, xs = shared[net]
        m2, _, m4 = TRACK[net]
        half = RISER[net] / 2
        if not m4:
            box(cell, M2, max(xs), y - m2 / 2, port_x[net] + half, y + m2 / 2)
            via_array(cell, via2, port_x[net] - half, y - m2 / 2, port_x[net] + half, y + m2 / 2, 0.5, 0.2)
            continue
        box(cell, M4, first - 0.3, y - m4 / 2, port_x[net] + half, y + m4 / 2)
        via_array(cell, via3, port_x[net] - half, y - m4 / 2, port_x[net] + half, y + m4 / 2, 0.5, 0.25)
        x = min(xs)
        while x <= max(xs):
            if net in above_y or all(abs(x - d) > 1.6 for d in drops.values()):
                for dx in (-0.25, 0.25):
                    via2(cell, x + dx, y)
                    via3(cell, x + dx, y)
            x += STACK_STEP

    # Add wiring over vss to t3 and t4, which carry the least per unit: t3's riser widens over
    # a met3 strip in its gap, and t4 gets a met4 plate over met3 right of the array.
    gap_x = ax + GAPS[8] * PITCH_X + CU
    box(cell, M3, gap_x - PLATE_MARGIN, plane_y1, gap_x + PITCH_X - CU + PLATE_MARGIN, plane_y2)
    vwire(cell, M4, riser_x[8], ay + 1.0, plane_y2 - 1.0, STUB_RISER)
    stub_x = plane_x2 + 2.0
    box(cell, M4, stub_x, ay, stub_x + STUB_PLATE[0], ay + STUB_PLATE[1])
    box(cell, M4, stub_x, ay, stub_x + 0.6, run_at[16] + 0.25)

    # t3 needs more than its gap holds: its lowest met5 track goes on to a plate beside t4's
    low_x = stub_x + STUB_PLATE[0] + 1.5
    low_y = min(track_y[8])
    box(cell, M4, low_x, low_y - STUB_LOW[1] / 2, low_x + STUB_LOW[0], low_y + STUB_LOW[1] / 2)
    hwire(cell, M5, ax + 8 * PITCH_X + CU / 2, low_x + STUB_LOW[0] / 2, low_y, 1.6)
    via4(cell, low_x + STUB_LOW[0] / 2, low_y)
    box(cell, M3, plane_x2 - PLATE_MARGIN, plane_y1, low_x + STUB_LOW[0] + 1.0,
        ay + STUB_PLATE[1] + 1.0)

    # unit selects: met3 past the lower tracks and taps, then met2 down over the array
    bottom = 0.0
    for unit in UNITS:
        for i, net in enumerate(["p", "n", "u"]):
            xs = segments[(net, unit)]
            sx = min(xs) + 0.9 + i * 0.8
            hwire(cell, M2, min(xs), max(max(xs), sx), below_y[net], 0.32)
            via2(cell, sx, below_y[net])
            turn = tap_low - 0.6
            vwire(cell, M3, sx, below_y[net], turn, 0.4)
            via2(cell, sx, turn)
            box(cell, M2, sx - 0.16, bottom, sx + 0.16, turn)
            name = net + str(unit)
            pin(cell, M2, name, sx - 0.16, bottom, sx + 0.16, bottom + 0.6)
    return cell


# csampler: sampling switch, reset switch and Cs
def draw_sampler():
    cell = layout.create_cell("csampler")
    tap_y = 0.6

    # tracks below the reset switch, from the tap up: met2 width and via1 cuts per column
    spec = {"rst": (0.6, 1), "vref": (1.2, 3)}
    below_y, edge = {}, tap_y + 0.41 + 0.45
    for net in ["rst", "vref"]:
        below_y[net] = edge + spec[net][0] / 2
        edge += spec[net][0] + 0.4
    row_y = edge - 0.4 + 1.0
    wf = 2.5
    cs_y = row_y + wf + 1.4

    # The gate strip is strapped on every free column, so that the phase reaches the middle
    # fingers through met2, not through micrometres of li1.
    x = 2.5
    vref_cols, rst_x = nmos(cell, x, row_y, wf, 20, "bottom", below_y["vref"], cs_y, below_y["rst"],
                            a_cuts=3, b_cuts=3, strap=True)
    row_end = rst_x + 0.75
    box(cell, NSDM, 2.2, row_y - 0.3, row_end, row_y + wf + 0.3)
    box(cell, LVTN, 2.2, row_y - 0.95, row_end, row_y + wf + 0.95)

    # tracks to risers right of the row and pins at the bottom edge
    widths = {"vref": 2.4, "rst": 1.2, "cs": 2.4}
    tops = {"vref": below_y["vref"], "rst": below_y["rst"], "cs": cs_y}
    track_width = {"vref": 1.2, "rst": 0.6, "cs": 1.2}
    starts = {"vref": vref_cols[0], "rst": rst_x, "cs": vref_cols[1]}
    RISERS["csampler"] = {}
    x = row_end + 1.0
    for net in ["vref", "rst", "cs"]:
        x1, x2 = x, x + widths[net]
        y, half = tops[net], track_width[net] / 2
        hwire(cell, M2, starts[net], x2 - half, y, track_width[net])
        box(cell, M3, x1, 0.0, x2, y + half)
        via_array(cell, via2, x1, y - half, x2, y + half, 0.5, 0.2)
        pin(cell, M3, net, x1, 0.0, x2, 0.6)
        RISERS["csampler"][net] = (x1, x2)
        x = x2 + 0.6
    cs_pin_end = x

    # Cs on its vss plate, its top plate reached through stacks from the cs track
    plate_y = cs_y + 1.0
    size = CS_SIDE
    box(cell, M3, 0.0, plate_y, size + 4.0, plate_y + size + 4.0)
    stack_x = (vref_cols[1] + vref_cols[-2]) / 2
    cs_plate(cell, 2.0, plate_y + 2.0, size, stack_x)
    for dx in (-0.5, 0.0, 0.5):
        stack(cell, stack_x + dx, cs_y, 2, 4)
    box(cell, M4, stack_x - 0.8, cs_y - 0.25, stack_x + 0.8, plate_y + 2.5)

    # tap strip, tied to the plate by a strap on the left
    ptap(cell, 1.0, cs_pin_end, tap_y)
    box(cell, M1, 0.0, tap_y + 0.06, 1.1, tap_y + 0.35)
    stack(cell, 0.3, tap_y + 0.205, 1, 3)
    box(cell, M3, 0.0, 0.0, 0.6, plate_y + 1.0)
    pin(cell, M3, "vss", 0.0, 0.0, 0.6, 0.6)
    return cell


# The four sampling switches side by side under one xs strap, which Rx's contact head joins at
# the right end: xs stays a node of a few tens of fF, because its charge and its lag with Rx
# both turn the canceller's vector.
XS_LEG = (0.3, 2.3)      # xs down the switch cell's left edge, from its strap to Rx's head
XS_LEG_LOW = 2.1


def draw_switches():
    cell = layout.create_cell("cswitch")
    tap_y = 0.6
    lo_y = tap_y + 0.41 + 0.45 + 0.3
    cs_y = lo_y + 0.3 + 0.4 + 0.6
    row_y = cs_y + 0.6 + 1.3
    wf = 2.5
    xs_y = row_y + wf + 0.6 + 0.8
    RISERS["cswitch"] = {}
    x = XS_LEG[1] + 1.0
    starts = []
    for k in range(4):
        cs_riser = (x, x + 2.4)
        lo_riser = (x + 3.0, x + 4.2)
        x0 = x + 0.3
        columns, gate_x = nmos(cell, x0, row_y, wf, 24, "bottom", xs_y, cs_y, lo_y,
                               a_cuts=4, b_cuts=3, strap=True)
        starts.append(x0)

        # Cs track and phase track, each to its riser and pin at the bottom edge
        box(cell, M2, cs_riser[0], cs_y - 0.6, columns[-2] + 0.16, cs_y + 0.6)
        box(cell, M3, cs_riser[0], 0.0, cs_riser[1], cs_y + 0.6)
        via_array(cell, via2, cs_riser[0], cs_y - 0.6, cs_riser[1], cs_y + 0.6, 0.5, 0.2)
        box(cell, M2, lo_riser[0], lo_y - 0.3, gate_x + 0.16, lo_y + 0.3)
        box(cell, M3, lo_riser[0], 0.0, lo_riser[1], lo_y + 0.3)
        via_array(cell, via2, lo_riser[0], lo_y - 0.3, lo_riser[1], lo_y + 0.3, 0.5, 0.2)
        pin(cell, M3, f"cs{k}", cs_riser[0], 0.0, cs_riser[1], 0.6)
        pin(cell, M3, f"lo{k}", lo_riser[0], 0.0, lo_riser[1], 0.6)
        RISERS["cswitch"][f"cs{k}"] = cs_riser
        RISERS["cswitch"][f"lo{k}"] = lo_riser
        x = gate_x + 1.2
    row_end = x
    box(cell, NSDM, starts[0] - 0.3, row_y - 0.3, row_end - 0.4, row_y + wf + 0.3)
    box(cell, LVTN, starts[0] - 0.3, row_y - 0.95, row_end - 0.4, row_y + wf + 0.95)

    # xs on met2 and met3 over the whole row, and down the left edge to the level of Rx's head
    half = 0.8
    box(cell, M2, XS_LEG[0], xs_y - half, row_end, xs_y + half)
    box(cell, M3, XS_LEG[0], xs_y - half, row_end, xs_y + half)
    via_array(cell, via2, XS_LEG[0], xs_y - half, row_end, xs_y + half, 0.5, 0.2)
    box(cell, M3, XS_LEG[0], XS_LEG_LOW, XS_LEG[1], xs_y + half)
    pin(cell, M3, "xs", XS_LEG[0], XS_LEG_LOW, XS_LEG[1], XS_LEG_LOW + 1.0)

    # tap strip and its vss pin
    ptap(cell, 0.6, row_end, tap_y)
    vss_x = row_end + 0.8
    box(cell, M1, row_end - 0.2, tap_y + 0.06, vss_x + 0.3, tap_y + 0.35)
    stack(cell, vss_x, tap_y + 0.205, 1, 3)
    box(cell, M3, vss_x - 0.3, 0.0, vss_x + 0.3, tap_y + 0.5)
    pin(cell, M3, "vss", vss_x - 0.3, 0.0, vss_x + 0.3, 0.6)
    RISERS["cswitch"]["vss"] = (vss_x - 0.3, vss_x + 0.3)
    return cell


# Rx, the port bias resistor and the port capacitor
def draw_port():
    cell = layout.create_cell("port")
    tap_y = 0.6
    res_y = tap_y + 0.41 + 3.0
    rx_top, rx_bottom = poly_resistor(cell, 13.0, res_y, 22.92, 5.21)
    rb_top, rb_bottom = poly_resistor(cell, 27.5, res_y, 0.35, 19.1)
    ptap(cell, 0.8, 40.0, tap_y)

    # xs from the whole width of Rx's contact head, vref down to the bottom edge
    head = (2.0, rx_bottom - 0.85, 24.0, rx_bottom + 0.85)
    box(cell, M2, *head)
    box(cell, M3, *head)
    via_array(cell, via1, *head, 0.5, 0.2)
    via_array(cell, via2, *head, 0.5, 0.2)
    pin(cell, M3, "xs", 2.0, head[1], 6.0, head[3])
    RISERS["port"] = {}
    via1(cell, 27.5, rb_bottom)
    via2(cell, 27.5, rb_bottom)
    box(cell, M3, 27.3, 0.0, 27.7, rb_bottom + 0.2)
    pin(cell, M3, "vref", 27.3, 0.0, 27.7, 0.6)

    # tx: both resistor tops and the capacitor
    cap_x, cap_y = 31.5, res_y + 2.0
    box(cell, M3, cap_x - 2.0, cap_y - 2.0, cap_x + 9.6, cap_y + 9.6)
    mim(cell, cap_x, cap_y, 7.6)
    top_head = (2.0, rx_top - 0.85, 24.0, rx_top + 0.85)
    box(cell, M2, *top_head)
    via_array(cell, via1, *top_head, 0.5, 0.2)
    via1(cell, 27.5, rb_top)
    tx_y = rb_top
    box(cell, M2, 23.84, rx_top, 24.16, tx_y + 0.16)
    box(cell, M2, 23.84, tx_y - 0.16, 27.66, tx_y + 0.16)
    box(cell, M4, cap_x + 3.0, cap_y + 7.0, cap_x + 4.6, tx_y + 2.0)
    stack(cell, 25.5, tx_y, 2, 4)
    box(cell, M4, 25.1, tx_y - 0.4, cap_x + 4.6, tx_y + 0.4)
    pin(cell, M2, "tx", 23.84, tx_y - 0.16, 24.6, tx_y + 0.16)

    # vss: tap strip and capacitor plate down to the bottom edge
    strap_x = 38.0
    stack(cell, strap_x, tap_y + 0.205, 1, 3)
    box(cell, M3, strap_x - 0.3, 0.0, strap_x + 0.3, cap_y - 1.0)
    pin(cell, M3, "vss", strap_x - 0.3, 0.0, strap_x + 0.3, 0.6)
    return cell


# decoders: the kit's cells in one row, with the halfn inverter at its end
# contact points on the kit cells' li1 pins
INV_PINS = {"A": (0.485, 1.195), "Y": (0.885, 1.9)}
INV4_PINS = {"A": (0.3, 1.2), "Y": (0.73, 2.0)}
NOR4_PINS = {"A": (1.0, 1.175), "B": (2.8, 1.175), "Y": (3.855, 1.595)}


def decoder_instances(axis):
    """(kind, pins) in placement order for one decoder; pins map A, B, Y to nets."""
    b, s, sn = "c" + axis, "s" + axis, "sn" + axis
    u, p, n = "u" + axis, "p" + axis, "n" + axis
    cells = [("inv", {"A": f"{b}{k}", "Y": f"{u}{k}"}) for k in range(5)]
    cells.append(("inv", {"A": s, "Y": sn}))
    cells += [("nor", {"A": f"{u}{k}", "B": s, "Y": f"{p}{k}"}) for k in range(5)]
    cells.append(("nor", {"A": "halfn", "B": sn, "Y": p + "h"}))
    cells += [("nor", {"A": f"{u}{k}", "B": sn, "Y": f"{n}{k}"}) for k in range(5)]
    cells.append(("nor", {"A": "halfn", "B": s, "Y": n + "h"}))
    return cells


def load_kit_cells(names):
    kit = db.Layout()
    kit.read(CELLS_GDS)
    cells = {}
    for name in names:
        cell = layout.create_cell(name)
        cell.copy_tree(kit.cell(name))
        cells[name] = cell
    return cells


def pack_tracks(intervals, gap=1.0):
    """Left-edge packing of net intervals onto channel tracks; returns net -> track."""
    ends, assigned = [], {}
    for net, (low, high) in sorted(intervals.items(), key=lambda item: item[1][0]):
        for track, end in enumerate(ends):
            if low > end + gap:
                ends[track] = high
                assigned[net] = track
                break
        else:
            assigned[net] = len(ends)
            ends.append(high)
    return assigned


def draw_decoders(top, x0, y0, kit):
    """Places the decoder row with its left end at x0 and its lower rail at y0. Returns
    each net's pin stubs as (x, direction) lists, direction "up", "down" or "both"."""
    order = []
    for axis in ("i", "q"):
        for index, item in enumerate(decoder_instances(axis)):
            if index % 5 == 0:
                order.append(("tap", None))
            order.append(item)
    order += [("tap", None), ("inv1", {"A": "half", "Y": "halfn"}), ("tap", None)]

    names = {"tap": "sky130_fd_sc_hd__tapvpwrvgnd_1", "inv1": "sky130_fd_sc_hd__inv_1",
             "inv": "sky130_fd_sc_hd__inv_4", "nor": "sky130_fd_sc_hd__nor2_4"}
    widths = {"tap": 0.46, "inv1": 1.38, "inv": 2.30, "nor": 4.14}
    tables = {"inv1": INV_PINS, "inv": INV4_PINS, "nor": NOR4_PINS}
    both = {"halfn"} | {f"u{axis}{k}" for axis in "iq" for k in range(5)}
    stubs = {}
    x = x0
    for kind, pins in order:
        place(top, kit[names[kind]], x, y0)
        if pins:
            table = tables[kind]
            for name, net in pins.items():
                px, py = x + table[name][0], y0 + table[name][1]
                square(top, MCON, px, py, 0.17)
                box(top, M1, px - 0.13, py - 0.19, px + 0.13, py + 0.19)
                via1(top, px, py)
                if name != "Y":
                    direction = "down"
                elif kind == "nor":
                    direction = "up"
                else:
                    direction = "both" if net in both else "down"
                stubs.setdefault(net, []).append((px, py, direction))
        x += widths[kind]
    return stubs, x


def draw_top():
    top = layout.create_cell("canceller")
    print("reading the kit's cells")
    kit = load_kit_cells(["sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__inv_1",
                          "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nor2_4"])
    print("drawing the bank, the sampler and the port block")
    bank = draw_bank()
    sampler = draw_sampler()
    port = draw_port()
    bank_pins, sampler_pins, port_pins = PINS["cbank"], PINS["csampler"], PINS["port"]

    # decoder row and its two channels
    print("placing the decoders, the banks and the samplers")
    dec_x0 = -153.0
    stubs, dec_x1 = draw_decoders(top, dec_x0, 0.0, kit)
    inputs = [f"ci{k}" for k in range(5)] + ["si"] + [f"cq{k}" for k in range(5)] + ["sq", "half"]
    input_x = {net: dec_x0 - 2.0 - i * 0.8 for i, net in enumerate(inputs)}

    bank_box = bank.dbbox()
    bank_pitch = bank_box.width() + 4.0
    banks = [
        ("i", {"cs_a": "cs0", "cs_b": "cs2", "sh_a": "lo1", "sh_b": "lo3", "dp_a": "lo2",
               "dp_b": "lo0", "n_pos": "vg_ip", "n_neg": "vg_in"}),
        ("q", {"cs_a": "cs0", "cs_b": "cs2", "sh_a": "lo1", "sh_b": "lo3", "dp_a": "lo2",
               "dp_b": "lo0", "n_pos": "vg_qp", "n_neg": "vg_qn"}),
        ("i", {"cs_a": "cs1", "cs_b": "cs3", "sh_a": "lo2", "sh_b": "lo0", "dp_a": "lo3",
               "dp_b": "lo1", "n_pos": "vg_qp", "n_neg": "vg_qn"}),
        ("q", {"cs_a": "cs1", "cs_b": "cs3", "sh_a": "lo2", "sh_b": "lo0", "dp_a": "lo3",
               "dp_b": "lo1", "n_pos": "vg_in", "n_neg": "vg_ip"}),
    ]

    # select channel: decoder outputs up to the banks' select pins
    upper, lower = {}, {}
    for net, items in stubs.items():
        for px, py, direction in items:
            if direction in ("up", "both"):
                upper.setdefault(net, []).append(px)
            if direction in ("down", "both"):
                lower.setdefault(net, []).append(px)
    for net in inputs:
        lower.setdefault(net, []).append(input_x[net])
    select_drops = []
    for index, (axis, _) in enumerate(banks):
        bx = index * bank_pitch - bank_box.left
        for name, (px, py) in bank_pins.items():
            if name[0] in "pnu" and name not in ("n_pos", "n_neg"):
                if name == "uh":
                    net = "halfn"
                else:
                    net = name[0] + axis + name[1:]
                upper.setdefault(net, []).append(bx + px)
                select_drops.append((net, bx + px))
    upper_track = pack_tracks({n: (min(v), max(v)) for n, v in upper.items()})
    lower_track = pack_tracks({n: (min(v), max(v)) for n, v in lower.items()})
    upper_y = {n: 2.72 + 1.2 + t * 0.7 for n, t in upper_track.items()}
    lower_y = {n: -1.2 - t * 0.7 for n, t in lower_track.items()}
    for net, xs in upper.items():
        hwire(top, M3, min(xs), max(xs), upper_y[net], 0.4)
    for net, xs in lower.items():
        hwire(top, M3, min(xs), max(xs), lower_y[net], 0.4)
    for net, items in stubs.items():
        for px, py, direction in items:
            if direction in ("up", "both"):
                box(top, M2, px - 0.07, py, px + 0.07, upper_y[net])
                via2(top, px, upper_y[net])
            if direction in ("down", "both"):
                box(top, M2, px - 0.07, lower_y[net], px + 0.07, py)
                via2(top, px, lower_y[net])
    bottom = min(lower_y.values()) - 1.5
    for net in inputs:
        x = input_x[net]
        via2(top, x, lower_y[net])
        box(top, M2, x - 0.16, bottom, x + 0.16, lower_y[net])
        pin(top, M2, net, x - 0.16, bottom, x + 0.16, bottom + 0.6)

    # banks
    bank_y = max(upper_y.values()) + 1.5
    for index in range(len(banks)):
        place(top, bank, index * bank_pitch - bank_box.left, bank_y)
    for net, x in select_drops:
        box(top, M2, x - 0.16, upper_y[net], x + 0.16, bank_y + 0.3)
        via2(top, x, upper_y[net])

    # main channel: the vss bus and a wide met4 bus for each net, met3 risers from the banks
    # below and from the samplers and the port above, each joined to its bus by a via3 array
    bank_top = bank_y + bank_pins["vss"][1] + 0.3
    bus_y = bank_top + 1.6
    channel = ["vg_ip", "vg_in", "vg_qp", "vg_qn", "lo0", "lo2", "lo1", "lo3",
               "cs0", "cs2", "cs1", "cs3", "vref"]
    bus_y_of, edge = {}, bus_y + 1.0 + BUS_GAP
    for net in channel:
        bus_y_of[net] = edge + BUS[net] / 2
        edge += BUS[net] + BUS_GAP_OF.get(net, BUS_GAP)
    risers = {net: [] for net in channel}
    below = []
    for index, (axis, nets) in enumerate(banks):
        bx = index * bank_pitch - bank_box.left
        for name in BANK_PORTS:
            net = nets.get(name, name)
            x1, x2 = RISERS["cbank"][name]
            y = bus_y_of[net]
            box(top, M3, bx + x1, bank_y + bank_pins[name][1], bx + x2, y + BUS[net] / 2)
            risers[net].append((bx + x1, bx + x2))
            below.append((bx + x1, bx + x2))
        px, py = bank_pins["vss"]
        box(top, M3, bx + px - 0.3, bank_y + py, bx + px + 0.3, bus_y + 0.3)
        via3(top, bx + px, bus_y)
        below.append((bx + px - 0.3, bx + px + 0.3))

    # Samplers, the port block and the switch cluster above the channel, their risers clear
    # of the banks'. The port is mirrored so that Rx's xs head faces the switches.
    upper_row = edge + 1.0
    switches = draw_switches()
    switch_pins = PINS["cswitch"]
    cells = {"sampler": sampler, "port": port, "switches": switches}
    pins_of = {"sampler": sampler_pins, "port": port_pins, "switches": switch_pins}
    mirrored = {"port"}

    def span(kind, x, x1, x2):
        if kind in mirrored:
            width = cells[kind].dbbox().right
            return x + width - x2, x + width - x1
        return x + x1, x + x2

    def spans(kind, x):
        widths = RISERS[cells[kind].name]
        return [span(kind, x, *widths.get(name, (px - 0.3, px + 0.3)))
                for name, (px, _) in pins_of[kind].items() if name != "xs"]

    def clear(kind, x):
        return all(a2 + 0.6 < b1 or b2 + 0.6 < a1 for a1, a2 in spans(kind, x) for b1, b2 in below)

    # Centre the row over the banks' risers, so that each Cs net reaches its two banks
    # through as little bus as it can.
    order = [("s0", "sampler"), ("s2", "sampler"), ("port", "port"), ("switches", "switches"),
             ("s1", "sampler"), ("s3", "sampler")]
    gaps = {"port": 0.0}
    total = sum(cells[kind].dbbox().right + 4.0 for _, kind in order)
    low = min(x1 for x1, _ in below)
    high = max(x2 for _, x2 in below)
    x = (low + high) / 2 - total / 2
    placements = []
    for item, kind in order:
        while not clear(kind, x):
            x += 0.5
        placements.append((item, kind, x))
        x += cells[kind].dbbox().right + gaps.get(item, 4.0)

    for item, kind, x in placements:
        place(top, cells[kind], x, upper_row, mirror=kind in mirrored)
        pins = pins_of[kind]
        widths = RISERS[cells[kind].name]
        if kind == "port":
            nets = {"vref": "vref"}
            tx_x = x + cells[kind].dbbox().right - port_pins["tx"][0]
            tx_y = port_pins["tx"][1]
            pin(top, M2, "tx", tx_x - 0.3, upper_row + tx_y - 0.16, tx_x + 0.3, upper_row + tx_y + 0.16)
            port_x = x
        elif kind == "switches":
            nets = {f"{name}{k}": f"{name}{k}" for name in ("cs", "lo") for k in range(4)}
            switches_x = x
        else:
            k = int(item[1])
            nets = {"vref": "vref", "rst": f"lo{(k + 2) % 4}", "cs": f"cs{k}"}
        for name, net in nets.items():
            px, py = pins[name]
            x1, x2 = span(kind, x, *widths.get(name, (px - 0.2, px + 0.2)))
            y = bus_y_of[net]
            box(top, M3, x1, y - BUS[net] / 2, x2, upper_row + py)
            risers[net].append((x1, x2))
            if kind == "switches" and name.startswith("lo"):
                pin(top, M4, net, x1, y - BUS[net] / 2, x2, y + BUS[net] / 2)
        px, py = pins["vss"]
        x1, x2 = span(kind, x, px - 0.3, px + 0.3)
        box(top, M3, x1, bus_y - 0.3, x2, upper_row + py)
        via3(top, (x1 + x2) / 2, bus_y)

    # xs: Rx's contact head to the switch cell's left edge at the head's own level, clear of
    # Rx's body and its tx head, which it would otherwise couple across
    head_x1 = span("port", port_x, 2.0, 6.0)[0]
    head_y = upper_row + port_pins["xs"][1]
    box(top, M3, head_x1, head_y - 0.85, switches_x + XS_LEG[1], head_y + 0.85)
    # buses, joined to every riser that reaches them; the summing node and vref pins lie
    # midway along their buses
    for net in channel:
        y, half = bus_y_of[net], BUS[net] / 2
        low = min(x1 for x1, _ in risers[net])
        high = max(x2 for _, x2 in risers[net])
        box(top, M4, low, y - half, high, y + half)
        for x1, x2 in risers[net]:
            via_array(top, via3, x1, y - half, x2, y + half, 0.5, 0.25)
        if net.startswith(("vg", "vref")):
            middle = (low + high) / 2
            pin(top, M4, net, middle - 1.0, y - half, middle + 1.0, y + half)

    right = bank_pitch * len(banks) - 4.0

    # supplies: the row's rails at its left end, vss up to the bus
    box(top, M1, dec_x0 - 3.0, -0.24, dec_x0, 0.24)
    box(top, M1, dec_x0 - 3.0, 2.48, dec_x0, 2.96)
    pin(top, M1, "vdd", dec_x0 - 3.0, 2.48, dec_x0 - 2.0, 2.96)
    vss_x = dec_x0 - 1.2
    stack(top, vss_x, 0.0, 1, 4)
    box(top, M4, vss_x - 0.5, -0.3, vss_x + 0.5, bus_y + 1.0)
    box(top, M4, vss_x - 0.5, bus_y - 1.0, right, bus_y + 1.0)
    pin(top, M4, "vss", vss_x - 0.5, bus_y - 1.0, vss_x + 0.5, bus_y + 1.0)
    return top


def write(cell, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.add_cell(cell.cell_index())
    layout.write(path, options)


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "bank":
        write(draw_bank(), os.path.join(ROOT, "build/layout/bank.gds"))
        print("wrote build/layout/bank.gds")
        return
    top = draw_top()
    write(top, OUT)
    box_um = top.dbbox()
    print(f"wrote {os.path.relpath(OUT, ROOT)}: {box_um.width():.1f} x {box_um.height():.1f} um")


if __name__ == "__main__":
    main()
