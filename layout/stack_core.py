"""Korwa's stacked doubler core drawn from the kit's devices, written to build/gds/stack_core.gds."""

import os
import sys

import klayout.db as db

# UNITS: the one table to edit when the device counts change
N12 = 4      # npn13G2 Nx=1 units a side in the CE pair (Q1 on b1, Q2 on b2)
N45 = 4      # npn13G2 Nx=1 units a side in the CB pair (Q4 on vb_cb/e4, Q5 on vtune/e5)
Q3_NX = 8    # emitters of the cascode Q3
MIM = "26u"  # side of each bypass cap_cmim

# PLACES (um)
PITCH = 6.7          # npn13G2 Nx=1 outlines (pSD) abut in a row
ROW = 3.78           # a row's centre from its block's centre: the two rows' outlines abut
TRACK = (8.1, 9.6)   # base tracks from a block's centre: near and far
Y12 = 0.0            # CE block centre
Y3 = 13.2            # Q3
Y45 = 26.9           # CB block centre
CROSS = 1.6          # half width of a base-track crossover
LANE = 0.5           # e4 above, e5 below the middle of a CB row
W_E = 0.4            # width of the e4 and e5 wires
JOG = 1.6            # e4 crosses between the CB rows this far left of the axis, e5 as far right

# the npn13G2 Nx=1 PCell about its emitter, unmirrored: collector and base bars (Metal1), emitter (Metal2)
C_BAR = (-0.925, 1.01, 0.925, 1.25)
B_BAR = (-0.975, -1.26, 0.975, -1.02)
E_PAD = (-0.925, -0.785, 0.925, 0.77)
OUT = (-3.35, -3.33, 3.35, 3.78)  # pSD outline
EMITTER_PITCH = 1.85

# KIT
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

LAYERS = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67, "TM1": 126}
NAMES = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5", "TM1": "TopMetal1"}
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("stack_core")
_cells = {}


def kit_cell(name, **params):
    """One PCell variant of SG13_dev, made once."""
    key = (name, tuple(sorted(params.items())))
    if key not in _cells:
        _cells[key] = ly.create_cell(name, "SG13_dev", params)
    return _cells[key]


def place(cell, x, y, flip=False):
    """flip mirrors about the x axis: a unit's collector then faces down."""
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, y))))


def box(layer, x0, y0, x1, y1):
    top.shapes(ly.layer(LAYERS[layer], 0)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def hline(layer, x0, x1, y, w):
    box(layer, x0, y - w / 2, x1, y + w / 2)


def vline(layer, x, y0, y1, w):
    box(layer, x - w / 2, y0, x + w / 2, y1)


def via(bottom, top_layer, x, y, cols=2, rows=2):
    place(kit_cell("via_stack", b_layer=NAMES[bottom], t_layer=NAMES[top_layer], vn_columns=cols, vn_rows=rows,
                   vt1_columns=cols, vt1_rows=rows), x, y)


def label(layer, text, x, y):
    top.shapes(ly.layer(LAYERS[layer], 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def bar(shape, x, y, flip):
    """A bar of a unit at (x, y) in the layout's terms."""
    x0, y0, x1, y1 = shape
    return (x + x0, y - y1, x + x1, y - y0) if flip else (x + x0, y + y0, x + x1, y + y1)


def block(n, yc, pairs=False):
    """Two rows of n Nx=1 units about (0, yc), collectors facing. A (+1) and B (-1) alternate along
    each row and between the rows (a checkerboard), or with pairs=True stand as the left and right
    halves of a row, swapped between the rows (a cross-coupled quad). Returns the columns' x and
    [(x, y, flip, side)]."""
    unit = kit_cell("npn13G2", Nx=1)
    xs = [(k - (n - 1) / 2) * PITCH for k in range(n)]
    units = []
    for row, (y, flip) in enumerate(((yc + ROW, True), (yc - ROW, False))):
        for k, x in enumerate(xs):
            place(unit, x, y, flip)
            first = (x <= 0) if pairs else (k % 2 == 0)
            units.append((x, y, flip, 1 if first == (row == 0) else -1))
    return xs, units


def ladder(xs, units, yc, width=0.4, bus=0.62):
    """The collectors: Metal1 across the channel at each column, and along its middle. (Metal2
    on vias gave more capacitance: 11.4 against 10.7 fF on cas_e.)"""
    for x, y, flip, _ in units:
        x0, y0, x1, y1 = bar(C_BAR, x, y, flip)
        vline("M1", x, y1 if flip else y0, yc, width)
    hline("M1", xs[0] - width / 2, xs[-1] + width / 2, yc, bus)


def crossover(ya, yb, w, x_left, x_right, far_left, far_right, xc=0.0, layer="M2", jumper="M3"):
    """Two tracks beside a row, ya the near one, crossing at xc (the axis, or half a pitch right
    of it for an odd count). Net A: near (x_left to xc) left of it, far (to far_right) right of
    it; net B: far (from far_left) left of it, near (to x_right) right of it. B steps across on
    the track layer, A jumps on the jumper layer."""
    ym = (ya + yb) / 2
    hline(layer, x_left, xc - CROSS, ya, w)
    via(layer, jumper, xc - CROSS, ya)
    vline(jumper, xc - CROSS, ya, ym, w)
    hline(jumper, xc - CROSS - w / 2, xc + CROSS + w / 2, ym, w)
    vline(jumper, xc + CROSS, ym, yb, w)
    via(layer, jumper, xc + CROSS, yb)
    hline(layer, xc + CROSS, max(far_right, xc + CROSS), yb, w)
    hline(layer, min(far_left, xc), xc + w / 2, yb, w)
    vline(layer, xc, yb, ya, w)
    hline(layer, xc - w / 2, x_right, ya, w)


def bases(units, yc, x_side, w=0.7):
    """Each base by a Metal1 stub to the track pair beside its row; returns the A net's near
    track ends (left) and the B net's (right), where the side connectors join."""
    xc = PITCH / 2 if len({u[0] for u in units}) % 2 else 0.0   # a column on the axis stays left
    for flip in (True, False):
        sign = 1 if flip else -1
        ya, yb = yc + sign * TRACK[0], yc + sign * TRACK[1]
        far = []
        for x, y, f, side in units:
            if f != flip:
                continue
            x0, y0, x1, y1 = bar(B_BAR, x, y, flip)
            near = (side > 0) == (x < xc)
            yt = ya if near else yb
            vline("M1", x, y0 if flip else y1, yt, 0.6)
            via("M1", "M2", x, yt)
            far += [] if near else [x]
        if far:
            crossover(ya, yb, w, -x_side - 0.35, x_side + 0.35, min(far) - 0.35, max(far) + 0.35, xc)
        else:                                # only near tracks: A's on the left, B's on the right
            hline("M2", -x_side - 0.35, xc - CROSS, ya, w)
            hline("M2", xc + CROSS, x_side + 0.35, ya, w)
    return (yc - TRACK[0], yc + TRACK[0])


# CE BLOCK, Q1 AND Q2
half12, half45 = N12 * PITCH / 2, N45 * PITCH / 2
q3_half = (Q3_NX - 1) * EMITTER_PITCH / 2 + OUT[2]
half = max(half12, half45, q3_half + 2.2)   # the MIM columns clear both blocks and Q3
x_side = half12 + 1.0                       # side connectors of the base tracks
x_tie = half + 2.99                         # centre of the ptap strips at the rows' ends
x_via = half + 4.6                          # gnd and MIM via stacks
m5_in = half + 6.2                          # inner edge of the MIMs' bottom plates
xs12, ce = block(N12, Y12)
ladder(xs12, ce, Y12)
label("M1", "cas_e", xs12[0], Y12)
for y in (Y12 - ROW, Y12 + ROW):            # the emitters' gnd strips, one a row
    box("M2", -x_via - 0.35, y - 0.77, x_via + 0.35, y + 0.77)
label("M2", "gnd", 0, Y12 - ROW)
ends = bases(ce, Y12, x_side)
for sign, net in ((-1, "b1"), (1, "b2")):   # each net's two near tracks joined at its side
    for y in ends:
        via("M2", "M3", sign * x_side, y)
    vline("M3", sign * x_side, ends[0] - 0.35, ends[1] + 0.35, 0.7)
    label("M3", net, sign * x_side, Y12)

# CASCODE Q3 ON THE AXIS
x3 = -(Q3_NX - 1) * EMITTER_PITCH / 2       # its first emitter
place(kit_cell("npn13G2", Nx=Q3_NX), x3, Y3)
via("M1", "M4", 0, Y12)                     # cas_e: from the ladder up to Q3's emitter bar
vline("M4", 0, Y12, Y3, 0.7)
via("M2", "M4", 0, Y3)
box("M1", -1.0, Y3 + C_BAR[1], 1.0, Y3 + OUT[3] - 0.6)  # mid leaves the collector upward
label("M1", "mid", 0, Y3 + 2.5)
yb3 = Y3 + (B_BAR[1] + B_BAR[3]) / 2        # vb_cas: the base bar on to the left, then Metal2
box("M1", x3 + OUT[0] - 1.2, Y3 + B_BAR[1], x3 + B_BAR[0], Y3 + B_BAR[3])
via("M1", "M2", x3 + OUT[0] - 0.8, yb3)
hline("M2", -x_via, x3 + OUT[0] - 0.45, yb3, 0.7)
label("M2", "vb_cas", x3 + OUT[0] - 4.0, yb3)

# CB BLOCK, Q4 AND Q5
xs45, cb = block(N45, Y45, pairs=True)    # e4 and e5 then change rows once, on the axis
ladder(xs45, cb, Y45, bus=0.4)
label("M1", "quad", 0, Y45)
ends = bases(cb, Y45, half45 + 1.0)
for sign, net in ((-1, "vb_cb"), (1, "vtune")):
    vline("M2", sign * (half45 + 1.0), ends[0] - 0.35, ends[1] + 0.35, 0.7)
    hline("M2", sign * (half45 + 1.0), sign * x_via, Y45, 0.7)
    label("M2", net, sign * (half45 + 1.0), Y45)
# e4 (A) and e5 (B): from unit to unit, in its lane along a row (Metal3), across between rows (Metal4)
for side, lane in ((1, LANE), (-1, -LANE)):
    path = sorted((x, y) for x, y, _, s in cb if s == side)
    for (xa, ya), (xb, yb) in zip(path, path[1:]):
        if ya == yb:
            hline("M3", xa, xb, ya + lane, W_E)
            continue
        xj = (xa + xb) / 2 - side * JOG
        hline("M3", xa, xj + W_E / 2, ya + lane, W_E)
        via("M3", "M4", xj, ya + lane, 1, 1)
        vline("M4", xj, min(ya, yb) + lane - W_E / 2, max(ya, yb) + lane + W_E / 2, W_E)
        via("M3", "M4", xj, yb + lane, 1, 1)
        hline("M3", xj - W_E / 2, xb, yb + lane, W_E)
    for x, y in path:
        via("M2", "M3", x, y + lane, 3, 1)
    x_end, y_end = path[0] if side > 0 else path[-1]
    hline("M3", x_end, -side * half45, y_end + lane, W_E)
    label("M3", "e4" if side > 0 else "e5", -side * half45, y_end + lane)

# BYPASS MIMS, GND AND SUBSTRATE TIES
mim = kit_cell("cmim", w=MIM, l=MIM)
side_um = float(MIM.rstrip("u"))
x_mim = m5_in + 0.6                          # the MIM layer's inner edge; its top plate's is 0.4 further
y_low, y_high = -11.4, 15.8                  # origins: vb_cas low, vb_cb and vtune high
place(mim, -x_mim - side_um, y_low)          # vb_cas
place(mim, -x_mim - side_um, y_high)         # vb_cb
place(mim, x_mim, y_high)                    # vtune
for sign, y, plate_bottom in ((-1, yb3, y_low + 0.4), (-1, Y45, y_high + 0.4), (1, Y45, y_high + 0.4)):
    via("M2", "TM1", sign * x_via, y)
    box("TM1", sign * (x_via - 1.05), max(y - 1.05, plate_bottom), sign * (x_mim + 0.8), y + 1.05)
for y in (Y12 - ROW, Y12 + ROW):             # the CE emitters' strips to the plates through Metal5
    for sign in (-1, 1):
        via("M2", "M5", sign * x_via, y)
        box("M5", sign * x_via, y - 0.6, sign * (m5_in + 0.5), y + 0.6)
box("M5", m5_in, Y12 - ROW - 0.7, m5_in + 1.4, y_high)  # on the right, up to the vtune plate

tie = kit_cell("ptap1", w="0.78u", l="5u")
# the ties beside Q3 stand on the first boundary between CE units (or the block's edge) that clears Q3
clear = q3_half + 2.0
x_q3_tie = min([b for b in ((k - N12 / 2) * PITCH for k in range(N12 + 1)) if b >= clear] or [clear])
for sign in (-1, 1):
    xt = sign * x_tie
    for y in (Y12 - ROW, Y12 + ROW):        # CE rows' ends: onto the gnd strips
        place(tie, xt - 0.39, y - 2.5)
        via("M1", "M2", xt, y, 1, 3)
    for y in (Y45 - ROW, Y45 + ROW):        # CB rows' ends: to the plates through Metal5
        place(tie, xt - 0.39, y - 2.5)
        via("M1", "M5", xt, y, 1, 3)
        box("M5", xt, y - 0.7, sign * (m5_in + 0.5), y + 0.7)
    xq = sign * x_q3_tie                     # beside Q3, down to the CE top row's gnd strip
    place(tie, xq - 0.39, Y3 - 2.5)
    vline("M1", xq, Y12 + ROW, Y3 - 2.3, 0.5)
    via("M1", "M2", xq, Y12 + ROW, 1, 3)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/stack_core.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
print(f"wrote {out}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
