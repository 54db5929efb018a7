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
Y3 = 13.05           # Q3, so that the Via1 lattice's lower row sits at the top of its collector bar
Y45 = 26.9           # CB block centre
CROSS = 1.6          # half width of a base-track crossover

# DC STRAPS (um), sized at 125 C against half the kit's current-density limits
COLUMN = 0.925       # half width of a collector column's Metal2-5 stack in the channel
COLUMN_M1 = 1.15     # half width of the Metal1 pads on the bars and of the Metal2 between them
BAR_PAD = 1.07       # height of each Metal1 pad, from the bar's outer edge: two rows of Via1
TOWER = 1.2          # half height of the column's via tower at the channel's middle
JOIN = (12.8, 15.2)  # e4 (left) and e5 (right) TopMetal1 joins past the CB block's ends, from the axis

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
METALS = ["M1", "M2", "M3", "M4", "M5"]
CUTS = {"M1": 19, "M2": 29, "M3": 49, "M4": 66}   # the via above each metal
TOP_VIA = 125
# Via1 to Via4 of 0.19 um, 0.29 um apart one way in arrays larger than 3x3 (V*.b1)
CUT, CUT_PITCH, CUT_MARGIN = 0.19, (0.41, 0.48), 0.06
TV, TV_PITCH = 0.42, 0.84
GRID = 0.005
NAMES = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5", "TM1": "TopMetal1"}
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("stack_core")
_cells = {}
zones = {}


def kit_cell(name, **params):
    """One PCell variant of SG13_dev, made once."""
    key = (name, tuple(sorted(params.items())))
    if key not in _cells:
        _cells[key] = ly.create_cell(name, "SG13_dev", params)
    return _cells[key]


def place(cell, x, y, flip=False):
    """flip mirrors about the x axis: a unit's collector then faces down."""
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, y))))


def snap(v):
    return round(v / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    number = LAYERS[layer] if isinstance(layer, str) else layer
    top.shapes(ly.layer(number, 0)).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def cuts(number, x0, y0, x1, y1):
    """Via1-4 wherever a cut fits CUT_MARGIN inside the box, on one lattice for the whole cell,
    so that overlapping boxes never make cuts too close."""
    zones.setdefault(number, db.Region()).insert(db.Box(*(round(snap(v) / ly.dbu) for v in (x0, y0, x1, y1))))


def place_cuts():
    unit = round(1 / ly.dbu)
    size, margin = round(CUT * unit), round(CUT_MARGIN * unit)
    pitch = [round(p * unit) for p in CUT_PITCH]
    for number, zone in zones.items():
        zone.merge()
        area = zone.bbox()
        found = db.Region()
        for i in range(area.left // pitch[0] - 1, area.right // pitch[0] + 2):
            for j in range(area.bottom // pitch[1] - 1, area.top // pitch[1] + 2):
                x, y = i * pitch[0] - size // 2, j * pitch[1] - size // 2
                found.insert(db.Box(x - margin, y - margin, x + size + margin, y + size + margin))
        for polygon in found.inside(zone).each():
            top.shapes(ly.layer(number, 0)).insert(polygon.bbox().enlarged(-margin, -margin))


def stack(x0, y0, x1, y1, low="M2", high="M5"):
    """The box on every metal from low to high, with a full via array between each pair."""
    names = METALS[METALS.index(low):METALS.index(high) + 1]
    for name in names:
        box(name, x0, y0, x1, y1)
    for name in names[:-1]:
        cuts(CUTS[name], x0, y0, x1, y1)


def top_vias(xs, ys):
    for x in xs:
        for y in ys:
            box(TOP_VIA, x - TV / 2, y - TV / 2, x + TV / 2, y + TV / 2)


def pair(centre, n=2):
    """n TopVia1 centres about centre."""
    return [centre + (k - (n - 1) / 2) * TV_PITCH for k in range(n)]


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


def block(n, yc, halves=False):
    """Two rows of n Nx=1 units about (0, yc), collectors facing. A (+1) and B (-1) alternate along
    each row and between the rows (a checkerboard), or with halves=True stand as the left and right
    halves of both rows. Returns the columns' x and [(x, y, flip, side)]."""
    unit = kit_cell("npn13G2", Nx=1)
    xs = [(k - (n - 1) / 2) * PITCH for k in range(n)]
    units = []
    for row, (y, flip) in enumerate(((yc + ROW, True), (yc - ROW, False))):
        for k, x in enumerate(xs):
            place(unit, x, y, flip)
            if halves:
                units.append((x, y, flip, 1 if x < 0 else -1))
            else:
                units.append((x, y, flip, 1 if (k % 2 == 0) == (row == 0) else -1))
    return xs, units


def columns(xs, yc, shift=0.0):
    """The collectors: Via1 on each bar that faces the channel, Metal2 across the channel at each
    column, and a tower from Metal2 to TopVia1 (2x2) at the channel's middle. shift moves the
    TopVia1s (and the tower's outer edge) away from the axis, to clear a TopMetal1 line on it."""
    reach = ROW - C_BAR[1]                     # the bars' outer edge from the channel's middle
    for x in xs:
        out = 1 if x > 0 else -1
        for sign in (-1, 1):
            y0, y1 = sorted((yc + sign * reach, yc + sign * (reach - BAR_PAD)))
            box("M1", x - COLUMN_M1, y0, x + COLUMN_M1, y1)
            cuts(CUTS["M1"], x - COLUMN_M1, y0, x + COLUMN_M1, y1)
        box("M2", x - COLUMN_M1, yc - reach + 0.17, x + COLUMN_M1, yc + reach - 0.17)
        x0, x1 = sorted((x - out * COLUMN, x + out * max(COLUMN, shift + 0.73)))
        stack(x0, yc - TOWER, x1, yc + TOWER)
        top_vias(pair(x + out * shift), pair(yc))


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
if N12 % 2 or N45 % 2:
    raise ValueError("the straps need an even count a side: a column on the axis would meet the gnd spine and the e4/e5 links")
xs12, ce = block(N12, Y12)
rows12 = sorted({bar(E_PAD, 0, y, f)[1::2] for _, y, f, _ in ce})
x_end12 = max(xs12) + E_PAD[2]              # the outer units' emitter edge

# cas_e: TopMetal1 over the channel, on each side of the gnd spine, fed from Q3 at its middle
columns(xs12, Y12, shift=TV_PITCH / 2)
feeds = []
for sign in (-1, 1):
    own = sorted(abs(x) for x in xs12 if x * sign > 0)
    feeds.append(sign * sum(own) / len(own))
    box("TM1", sign * (own[0] - 0.63), Y12 - 1.05, sign * (own[-1] + 1.47), Y12 + 1.05)
label("TM1", "cas_e", feeds[0], Y12)

# gnd: Metal2 along each row, up to TopMetal1 between the inner units, and a TopMetal1 spine on
# the axis. The outer units' current stays on Metal2 until it passes under the cas_e feeds.
x_in12 = min(abs(x) for x in xs12) + E_PAD[2]
for y0, y1 in rows12:
    box("M2", -x_via - 0.35, y0, x_via + 0.35, y1)   # on to the ties and the MIM plates
    stack(-x_in12, y0, x_in12, y1)
    yr = (y0 + y1) / 2
    box("TM1", -4.0, yr - 1.06, 4.0, yr + 1.06)
    top_vias(pair(0, 9), pair(yr))
box("TM1", -1.05, Y12 - ROW, 1.05, Y12 + ROW)
label("TM1", "gnd", 0, Y12)

ends = bases(ce, Y12, x_side)
for sign, net in ((-1, "b1"), (1, "b2")):   # each net's two near tracks joined at its side
    for y in ends:
        via("M2", "M3", sign * x_side, y)
    vline("M3", sign * x_side, ends[0] - 0.35, ends[1] + 0.35, 0.7)
    label("M3", net, sign * x_side, Y12)

# CASCODE Q3 ON THE AXIS
x3 = -(Q3_NX - 1) * EMITTER_PITCH / 2       # its first emitter
place(kit_cell("npn13G2", Nx=Q3_NX), x3, Y3)
x3_end = -x3 + E_PAD[2]                     # its emitter and collector bars end here
n3 = int((2 * x3_end - 0.2 - TV) // TV_PITCH) + 1
# cas_e: the emitter bar's Metal2 on down past the base bar, then a tower to TopMetal1, and down
# to the channel at both feeds. Nothing of cas_e above Metal2 comes within 2.3 um of mid, because
# the coupling across Q3 lowers its least VCE under drive.
box("M2", -x3_end, Y3 - 2.4, x3_end, Y3 + E_PAD[3])
stack(-x3_end, Y3 - 2.4, x3_end, Y3 - 1.3)
top_vias(pair(0, n3), [Y3 - 1.85])
box("TM1", -x3_end + 0.05, Y3 - 3.1, x3_end - 0.05, Y3 - 1.22)
for x in feeds:
    box("TM1", x - 1.0, Y12, x + 1.0, Y3)
# mid: the collector bar up to TopMetal1 above Q3. Metal2 starts at the Via1 row on the bar,
# because its lower edge faces the emitter bar's Metal2.
box("M1", -x3_end, Y3 + 1.02, x3_end, Y3 + 2.0)
box("M2", -x3_end, Y3 + 1.25, x3_end, Y3 + 2.4)
cuts(CUTS["M1"], -x3_end, Y3 + 1.02, x3_end, Y3 + 2.0)
stack(-x3_end, Y3 + 2.4, x3_end, Y3 + 3.5)
top_vias(pair(0, n3), [Y3 + 3.05])
box("TM1", -x3_end + 0.05, Y3 + 2.26, x3_end - 0.05, Y3 + 3.9)
label("TM1", "mid", 0, Y3 + 3.05)
yb3 = Y3 + (B_BAR[1] + B_BAR[3]) / 2        # vb_cas: the base bar on to the left, then Metal2
box("M1", x3 + OUT[0] - 1.2, Y3 + B_BAR[1], x3 + B_BAR[0], Y3 + B_BAR[3])
via("M1", "M2", x3 + OUT[0] - 0.8, yb3)
hline("M2", -x_via, x3 + OUT[0] - 0.45, yb3, 0.7)
label("M2", "vb_cas", x3 + OUT[0] - 4.0, yb3)

# CB BLOCK, Q4 AND Q5
xs45, cb = block(N45, Y45, halves=True)   # Q4 on the left, Q5 on the right
columns(xs45, Y45)
box("TM1", xs45[0] - 1.05, Y45 - 1.05, xs45[-1] + 1.05, Y45 + 1.05)
label("TM1", "quad", 0, Y45)
for x, y, flip, _ in cb:
    stack(*bar(E_PAD, x, y, flip))
ends = bases(cb, Y45, half45 + 1.0)
for sign, net in ((-1, "vb_cb"), (1, "vtune")):
    vline("M2", sign * (half45 + 1.0), ends[0] - 0.35, ends[1] + 0.35, 0.7)
    hline("M2", sign * (half45 + 1.0), sign * x_via, Y45, 0.7)
    label("M2", net, sign * (half45 + 1.0), Y45)

# e4 and e5: Metal3-5 along each row's pair and out past the block's end, where TopMetal1 joins
# the two rows. Nothing of them runs in the channel, because their coupling to quad and to each
# other there lowers the least VCE of Q4 and Q5 under drive.
x_in = min(abs(x) for x in xs45) + E_PAD[0]   # the inner units' inner emitter edge
x_out = max(xs45) + E_PAD[2]
x_tv = sum(JOIN) / 2
for sign, net in ((-1, "e4"), (1, "e5")):
    for y, flip in ((Y45 + ROW, True), (Y45 - ROW, False)):
        _, e0, _, e1 = bar(E_PAD, 0, y, flip)
        out, yc = (1 if flip else -1), snap((e0 + e1) / 2)
        stack(sign * x_in, e0, sign * (x_tv + 0.8), e1, "M3", "M5")
        stack(sign * x_out, yc - out * 0.75, sign * (x_tv + 0.8), yc + out * 1.6, "M3", "M5")
        top_vias(pair(sign * x_tv), [yc + out * (0.42 + 0.84 * k) for k in (-1, 0, 1)])
    box("TM1", sign * JOIN[0], Y45 - ROW - 1.95, sign * JOIN[1], Y45 + ROW + 1.95)
    label("TM1", net, sign * x_tv, Y45)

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

place_cuts()
out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/stack_core.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
print(f"wrote {out}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
