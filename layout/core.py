import os

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(os.path.splitext(os.path.basename(output))[0])

layers = {name: layout.layer(num, dt) for name, (num, dt) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal2.text": (10, 25), "Metal3.text": (30, 25)}.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def rect(layer, x1, y1, x2, y2):
    top.shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, x, y, rotation=db.DTrans.R0, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y)) * rotation))


def via(x, y, lo, hi):
    """Stack of single cuts from metal lo to metal hi, with pads on every metal."""
    i, j = METALS.index(lo), METALS.index(hi)
    for k in range(i, j + 1):
        h = {"Metal5": 0.31 if j == 5 else 0.25, "TopMetal1": 0.82}.get(METALS[k], 0.25)
        rect(METALS[k], x - h, y - h, x + h, y + h)
    for k in range(i, j):
        h = 0.21 if CUTS[k] == "TopVia1" else 0.095
        rect(CUTS[k], x - h, y - h, x + h, y + h)


def hwire(layer, x1, x2, y, w=0.3):
    rect(layer, x1, y - w / 2, x2, y + w / 2)


def vwire(layer, x, y1, y2, w=0.4):
    rect(layer, x - w / 2, y1, x + w / 2, y2)


def gate_contact(x1, x2, y, y_edge):
    """Poly from the gate edge y_edge out to a contact row centred at y."""
    rect("GatPoly", x1, y_edge, x2, y + (0.3 if y > y_edge else -0.3))
    place("via_stack", (x1 + x2) / 2, y, b_layer="GatPoly", t_layer="Metal1", vn_columns=8, vn_rows=1)


def label(layer, x, y, text):
    top.shapes(layers[layer + ".text"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# PLAN (um). Capacitor array below, y <= 0.6, drawn from the unit map; four cell bands above it; the
# tail array on top, with the well filter at its right end and the well MIM over its left end.
PITCH_C = 29.2                      # 24.2 um units, 5 um apart (room for a TopMetal1 wire between plates)
BANDS = [("G3", "vref", "n1", "n2"), ("GQ", "vref", "n1", "n1"),
         ("G2", "n2", "vref", "n1"), ("G1", "vref", "vin", "n1")]   # bottom to top: cell, inp, inn, out
X_COL = {"tail_G1": 116.0, "tail_G2": 117.5, "tail_GQ": 119.0, "tail_G3": 120.5,
         "n1": 123.0, "n2": 125.0, "vss": -2.0, "vref": -4.0}
X_PORT = -6.5
X_VDD = 114.0                       # vdd spine (Metal4) down the right side
X_WELL = -1.0                       # well spine (Metal4) down the left side
X_PDB = 113.0                       # pdb drop to the well reset switch
QUIET_WELL = ("G1", "G2")           # pairs on the filtered well; the others sit on their tail
Y_TAIL = 101.0
MX, PITCH_M = -0.68, 11.2           # mirror row: left dummy and slot pitch

# CAPACITOR ARRAY
# The map gives the rows top first, one character a unit: 1 on n1, 2 on n2, d for a dummy on vss.
NET_OF = {"1": "n1", "2": "n2", "d": "vss"}
grid = units.split("/")
if len(grid[0]) != 4 or any(len(row) != 4 for row in grid) or set("".join(grid)) - set(NET_OF):
    raise ValueError(f"unit map {units}: rows of four units, each 1, 2 or d")
ROWS = len(grid)
for r in range(ROWS):
    for c in range(4):
        place("cmim", c * PITCH_C, -r * PITCH_C - 24.2, w="24.2u", l="24.2u")
rect("Metal5", -3.0, -(ROWS - 1) * PITCH_C - 24.8, 3 * PITCH_C + 24.8, 0.6)   # bottom plates, one vss sheet


def gap(a, b):
    """TopMetal1 link between neighbouring units a and b, and the middle of the gap it crosses."""
    (r, c), (_, c2) = sorted((a, b))
    xm, ym = c * PITCH_C + 12.1, -r * PITCH_C - 12.1
    if c2 > c:
        return (c * PITCH_C + 23.9, ym - 2, (c + 1) * PITCH_C + 0.3, ym + 2), (c * PITCH_C + 26.7, ym)
    return (xm - 2, -(r + 1) * PITCH_C - 0.3, xm + 2, -(r + 1) * PITCH_C + 5.3), (xm, -(r + 1) * PITCH_C + 2.5)


def neighbours(unit):
    r, c = unit
    return [(r + dr, c + dc) for dr, dc in ((0, -1), (0, 1), (-1, 0), (1, 0)) if 0 <= r + dr < ROWS and 0 <= c + dc < 4]


def symbol(unit):
    return grid[unit[0]][unit[1]]


# n1 leaves its top unit in the third column up the gap beside it, n2 the fourth column nearest that row
exit_row = next((r for r in range(ROWS) if grid[r][2] == "1"), None)
n2_rows = [r for r in range(ROWS) if grid[r][3] == "2"]
if exit_row is None or not n2_rows:
    raise ValueError(f"unit map {units}: n1 needs a unit in the third column and n2 one in the fourth")
n2_row = min(n2_rows, key=lambda r: (abs(r - exit_row), r))
exit_path = {frozenset(((r, 2), (r, 3))) for r in range(exit_row + 1)}

# plate links between neighbours of one net, except across n1's exit
places = [(r, c) for r in range(ROWS) for c in range(4)]
links = []
for unit in places:
    for other in neighbours(unit):
        pair = frozenset((unit, other))
        if other > unit and symbol(other) == symbol(unit) and (pair not in exit_path or symbol(unit) == "1"):
            links.append(pair)
            rect("TopMetal1", *gap(*pair)[0])

# every net's units in one piece
groups = []
for start in places:
    if any(start in group for group in groups):
        continue
    group, frontier = {start}, [start]
    while frontier:
        unit = frontier.pop()
        for pair in links:
            if unit in pair and not pair <= group:
                group |= pair
                frontier.append(next(iter(pair - {unit})))
    groups.append(group)
for net_symbol in "12":
    pieces = [group for group in groups if symbol(min(group)) == net_symbol]
    if len(pieces) > 1:
        raise ValueError(f"unit map {units}: the {NET_OF[net_symbol]} units fall apart into {len(pieces)} pieces")

# DUMMIES
# Each piece ties its top plates to the vss sheet with one TopVia1 in a gap, inside a link of its own
# if it has one, or else at the end of a half link into a gap beside it.
for group in [group for group in groups if symbol(min(group)) == "d"]:
    inner = [pair for pair in links if pair <= group]
    beside = [frozenset((unit, other)) for unit in sorted(group) for other in neighbours(unit) if other not in group]
    pair = (inner or [pair for pair in beside if pair not in exit_path])[0]
    box, (x, y) = gap(*pair)
    if not pair <= group:
        dummy_first = min(pair) in group                                    # left of or above the gap
        if len({unit[0] for unit in pair}) == 1:
            box = (box[0], box[1], x, box[3]) if dummy_first else (x, box[1], box[2], box[3])
        else:
            box = (box[0], y, box[2], box[3]) if dummy_first else (box[0], box[1], box[2], y)
        rect("TopMetal1", *box)
    via(x, y, "Metal5", "TopMetal1")

# n1 turns right above the array, n2 runs straight out to its column
y_n1 = -exit_row * PITCH_C - 12.1
y_n2 = -n2_row * PITCH_C - 12.1
x_gap = 2 * PITCH_C + 26.7
rect("TopMetal1", 2 * PITCH_C + 23.5, y_n1 - 0.82, x_gap + 0.82, y_n1 + 0.82)
rect("TopMetal1", x_gap - 0.82, y_n1 - 0.82, x_gap + 0.82, 3.32)
rect("TopMetal1", x_gap - 0.82, 1.68, X_COL["n1"], 3.32)
via(X_COL["n1"], 2.5, "Metal3", "TopMetal1")
rect("TopMetal1", 3 * PITCH_C + 23.5, y_n2 - 0.82, X_COL["n2"], y_n2 + 0.82)
via(X_COL["n2"], y_n2, "Metal3", "TopMetal1")
# vss: bottom plate sheet up to the vss column
via(X_COL["vss"], -3.0, "Metal3", "Metal5")

# TRANSCONDUCTOR BANDS
PX_D0, PX_A1, PX_B1, PX_B2, PX_A2, PX_D1 = 0.0, 11.68, 33.74, 55.80, 77.86, 99.92
PAIR_END = PX_D1 + 10.68
col_top = {}
well_ties = []


def to_column(net, x_from, y):
    """M2 from x_from to the net's column (or to the port at the left edge for vin)."""
    x_to = X_PORT if net == "vin" else X_COL[net]
    hwire("Metal2", min(x_from, x_to), max(x_from, x_to), y)
    if net == "vin":
        label("Metal2", X_PORT + 0.3, y, "vin")
    else:
        via(x_to, y, "Metal2", "Metal3")
        lo, hi = col_top.get(net, (y, y))
        col_top[net] = (min(lo, y), max(hi, y))


for b, (cell, inp, inn, out) in enumerate(BANDS):
    ym = 8.0 + 23.0 * b             # mirror row (Activ bottom)
    yp = ym + 8.0                   # pair row (Activ bottom)

    # INPUT PAIR: dummy A B B A dummy, each A or B a 2-finger pmosHV of 7.5 um fingers
    for x in (PX_D0, PX_D1):
        place("pmosHV", x, yp, w="7.5u", l="10u", ng="1")
    for x in (PX_A1, PX_B1, PX_B2, PX_A2):
        place("pmosHV", x, yp, w="15u", l="10u", ng="2")
    place("ntap1", -0.3, yp + 9.0, w="112.9u", l="1u")                       # well tie along the row
    rect("NWell", PX_D0 - 1.0, yp - 1.2, PAIR_END + 3.0, yp + 10.7)
    if cell in QUIET_WELL:
        # well tie to the filtered supply on the left, away from the n1 and n2 columns
        rect("Metal1", X_WELL, yp + 9.03, 0.5, yp + 9.97)
        via(X_WELL, yp + 9.5, "Metal1", "Metal4")
        well_ties.append(yp + 9.5)
    # tail: every outer strip of A and B and both strips of each dummy
    tails = [PX_D0 + 0.15, PX_D0 + 10.53, PX_D1 + 0.15, PX_D1 + 10.53] + \
            [x + d for x in (PX_A1, PX_B1, PX_B2, PX_A2) for d in (0.15, 20.91)]
    for x in tails:
        via(x, yp + 0.9, "Metal1", "Metal2")
    hwire("Metal2", PX_D0, X_COL["tail_" + cell], yp + 0.9, 0.6)
    via(X_COL["tail_" + cell], yp + 0.9, "Metal2", "Metal3")
    col_top["tail_" + cell] = (yp + 0.9, yp + 0.9)
    # drains: A to the mirror bus, B to the out bus
    for x in (PX_A1, PX_A2):
        via(x + 10.53, yp + 3.75, "Metal1", "Metal2")
    hwire("Metal2", PX_A1 + 10.53, PX_A2 + 10.53, yp + 3.75, 0.6)
    for x in (PX_B1, PX_B2):
        via(x + 10.53, yp + 6.3, "Metal1", "Metal2")
    hwire("Metal2", PX_B1 + 10.53, PX_B2 + 10.53, yp + 6.3, 0.6)
    to_column(out, PX_B2 + 10.53, yp + 6.3)
    # gates: A above the row (inp), B below it (inn), dummies above to their own outer strip
    for x in (PX_A1, PX_A2):
        for g in (0.34, 10.72):
            gate_contact(x + g, x + g + 10.0, yp + 8.0, yp + 7.5)
    hwire("Metal1", PX_A1 + 0.34, PX_A2 + 20.72, yp + 8.0)
    if b == 0:
        vref_tap = (PX_A2 + 20.46, yp + 8.0)                                # for the hold switches
    for x in (PX_B1, PX_B2):
        for g in (0.34, 10.72):
            gate_contact(x + g, x + g + 10.0, yp - 0.5, yp)
    hwire("Metal1", PX_B1 + 0.34, PX_B2 + 20.72, yp - 0.5)
    # GQ and G3 wells to the tail, up both dummies' outer strips
    strip_top = yp + 8.15 if cell in QUIET_WELL else yp + 9.1
    for x, s, x1, x2 in ((PX_D0, 0.15, 0.07, 10.34), (PX_D1, 10.53, 0.34, 10.61)):
        gate_contact(x + 0.34, x + 10.34, yp + 8.0, yp + 7.5)
        rect("Metal1", x + x1, yp + 7.85, x + x2, yp + 8.15)
        rect("Metal1", x + s - 0.08, yp + 7.4, x + s + 0.08, strip_top)
    for net, xl, xr, y in ((inp, PX_A1 + 0.6, PX_A2 + 20.46, yp + 8.0), (inn, PX_B1 + 0.6, PX_B2 + 20.46, yp - 0.5)):
        x = xl if net in ("vref", "vin") else xr
        via(x, y, "Metal1", "Metal2")
        to_column(net, x, y)

    # MIRROR: a dummy at each end and eight single-gate nmosHV between, each stack level's diode (3)
    # and output (4) segments at mirrored slots. Slots left to right (left strip, right strip):
    # 4d (vss, s3), 3c (d3, d2), 3b (d2, d1), 4a (out, s1), 3a (d1, mirror), 4b (s1, s2),
    # 4c (s2, s3), 3d (d3, vss)
    # The drain-end level a carries about half of a saturated stack's threshold sensitivity, so it
    # takes the centre pair of slots. The sides' weighted centroids then differ by under 0.07 slot.
    xs = [MX + k * PITCH_M for k in range(1, 9)]
    dummies = (MX, MX + 9 * PITCH_M)
    for x in xs + list(dummies):
        place("nmosHV", x, ym, w="0.57u", l="10u", ng="1")
        gate_contact(x + 0.34, x + 10.34, ym - 0.5, ym)
    hwire("Metal1", xs[0] + 0.34, xs[7] + 10.34, ym - 0.5)                 # gates, on mirror
    rect("Metal1", xs[4] + 10.45, ym - 0.65, xs[4] + 10.61, ym + 0.5)      # diode connection
    for k in (1, 5):                                                        # neighbours in series
        rect("Metal1", xs[k] + 10.45, ym, xs[k + 1] + 0.23, ym + 0.5)
    for xa, xb, yt in ((xs[2] + 10.53, xs[4] + 0.15, 0.95),                # d1
                       (xs[3] + 10.53, xs[5] + 0.15, 1.6),                 # s1
                       (xs[0] + 10.53, xs[6] + 10.53, 2.25),               # s3
                       (xs[1] + 0.15, xs[7] + 0.15, 2.9)):                 # d3
        for x in (xa, xb):
            rect("Metal1", x - 0.08, ym + 0.4, x + 0.08, ym + yt)
            via(x, ym + yt, "Metal1", "Metal2")
        hwire("Metal2", xa, xb, ym + yt)
    # vss: sources of 4d and 3d and every dummy terminal, strips to the top tie and gates to the bottom one
    for x in [xs[0] + 0.15, xs[7] + 10.53] + [x + d for x in dummies for d in (0.15, 10.53)]:
        rect("Metal1", x - 0.08, ym + 0.4, x + 0.08, ym + 4.5)
    for x in dummies:
        vwire("Metal1", x + 5.34, ym - 1.3, ym - 0.5, 0.3)
    # links up to the pair, each on the pair drain it meets: out from 4a, mirror from the gate line
    xo = xs[3] + 0.15
    rect("Metal1", xo - 0.08, ym + 0.4, xo + 0.08, ym + 3.55)
    via(xo, ym + 3.55, "Metal1", "Metal3")
    vwire("Metal3", xo, ym + 3.55, yp + 6.3, 0.3)
    via(xo, yp + 6.3, "Metal2", "Metal3")
    xl = PX_A1 + 10.53
    via(xl, ym - 0.5, "Metal1", "Metal3")
    vwire("Metal3", xl, ym - 0.5, yp + 3.75, 0.3)
    via(xl, yp + 3.75, "Metal2", "Metal3")
    # substrate ties on both sides, to vss
    for yt in (ym - 2.2, ym + 4.1):
        place("ptap1", -2.6, yt, w="115.6u", l="1u")
        via(X_COL["vss"], yt + 0.5, "Metal1", "Metal3")
    lo, hi = col_top.get("vss", (ym, ym))
    col_top["vss"] = (min(lo, ym + 4.6), max(hi, ym + 4.6))

# TAIL ARRAY: G1 G2 GQ G3 G3 GQ G2 G1 between two dummies on vdd, in one n-well at vdd
XT, PITCH_T = 25.0, 7.68
order = ["G1", "G2", "GQ", "G3", "G3", "GQ", "G2", "G1"]
xt = [XT + k * PITCH_T for k in range(8)]
track = {"G1": 2.0, "G2": 3.0, "GQ": 4.0, "G3": 5.0}
for x, cell in zip(xt, order):
    place("pmosHV", x, Y_TAIL, w="6u", l="6u", ng="1")
    gate_contact(x + 0.34, x + 6.34, Y_TAIL + 6.5, Y_TAIL + 6.0)
    via(x + 0.15, Y_TAIL + 0.8, "Metal1", "Metal2")
    via(x + 6.53, Y_TAIL + track[cell], "Metal1", "Metal2")
    rect("Metal1", x + 0.07, Y_TAIL - 1.2, x + 0.23, Y_TAIL + 0.5)         # source down to the well tie
# dummies: both strips down to the well tie, the gate over to the outer strip
for x, outer in ((XT - PITCH_T, 0.15), (XT + 8 * PITCH_T, 6.53)):
    place("pmosHV", x, Y_TAIL, w="6u", l="6u", ng="1")
    gate_contact(x + 0.34, x + 6.34, Y_TAIL + 6.5, Y_TAIL + 6.0)
    for d in (0.15, 6.53):
        rect("Metal1", x + d - 0.08, Y_TAIL - 1.2, x + d + 0.08, Y_TAIL + 0.5)
    rect("Metal1", x + outer - 0.08, Y_TAIL + 5.9, x + outer + 0.08, Y_TAIL + 6.65)
    rect("Metal1", x + outer, Y_TAIL + 6.35, x + 3.34, Y_TAIL + 6.65)
xw0, xw1 = XT - PITCH_T, XT + 8 * PITCH_T + 6.68
place("ntap1", xw0 - 0.3, Y_TAIL - 2.0, w=f"{xw1 - xw0 + 0.6:.2f}u", l="1u")
rect("NWell", xw0 - 1.0, Y_TAIL - 2.7, xw1 + 1.0, Y_TAIL + 7.2)
hwire("Metal2", X_PORT, X_VDD, Y_TAIL + 0.8, 0.6)
label("Metal2", X_PORT + 0.3, Y_TAIL + 0.8, "vdd")
via(X_VDD, Y_TAIL + 0.8, "Metal2", "Metal4")
hwire("Metal1", XT + 0.34, xt[7] + 6.34, Y_TAIL + 6.5)
via(XT + 0.6, Y_TAIL + 6.5, "Metal1", "Metal2")
hwire("Metal2", X_PORT, XT + 0.6, Y_TAIL + 6.5)
label("Metal2", X_PORT + 0.3, Y_TAIL + 6.5, "vbt")
for cell, yt in track.items():
    x0 = xt[order.index(cell)] + 6.53
    hwire("Metal2", x0, X_COL["tail_" + cell], Y_TAIL + yt)
    via(X_COL["tail_" + cell], Y_TAIL + yt, "Metal2", "Metal3")
    lo, hi = col_top["tail_" + cell]
    col_top["tail_" + cell] = (lo, Y_TAIL + yt)

# POWER-DOWN HOLD: n1 and n2 to vref, under their columns right of band 0
# Both transmission gates share one 2-finger NMOS and one 2-finger PMOS, strips n1, vref, n2 from the left.
XS = X_COL["n1"] - 0.15
YN, YP = 6.15, 8.3                  # NMOS and PMOS Activ bottoms
X_PIN, X_HOLD_VREF = 118.0, 115.0
place("nmosHV", XS, YN, w="0.6u", l="0.45u", ng="2")
place("pmosHV", XS, YP, w="0.6u", l="0.4u", ng="2")
place("ptap1", 119.5, YN - 0.35, w="2.5u", l="1u")
rect("Metal1", 112.8, YN - 0.05, 120.5, YN + 0.35)                         # to the band 0 bottom tie
place("ntap1", 121.0, 9.8, w="3.7u", l="1u")
rect("NWell", 120.3, YP - 0.62, XS + 2.56, 11.5)
rect("ThickGateOx", 119.2, 4.8, 125.6, 12.0)
# gates: pd below the NMOS, pdb above the PMOS
rect("GatPoly", XS + 0.34, YN - 0.85, XS + 1.62, YN - 0.18)
place("via_stack", XS + 0.98, YN - 0.7, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
hwire("Metal1", X_PIN, XS + 0.98, YN - 0.7, 0.2)
via(X_PIN, YN - 0.7, "Metal1", "Metal2")
label("Metal2", X_PIN, YN - 0.7, "pd")
rect("GatPoly", XS + 0.34, YP + 0.48, XS + 1.52, YP + 1.0)
place("via_stack", XS + 0.93, YP + 0.85, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
hwire("Metal1", X_PIN, XS + 0.93, YP + 0.85, 0.2)
via(X_PIN, YP + 0.85, "Metal1", "Metal2")
label("Metal2", X_PIN, YP + 0.85, "pdb")
# pdb rises on Metal5 between the tail columns, off the pair wells, to the well reset switch
via(X_PIN, YP + 0.85, "Metal2", "Metal5")
# strips: n1 and n2 straight onto their columns
rect("Metal1", XS + 0.07, YN + 0.3, XS + 0.23, YP)
via(X_COL["n1"], YN + 0.75, "Metal1", "Metal3")
rect("Metal1", XS + 1.63, YN + 0.3, XS + 1.89, YP)
rect("Metal1", XS + 1.63, YN + 0.5, X_COL["n2"], YN + 1.0)
via(X_COL["n2"], YN + 0.75, "Metal1", "Metal3")
# vref from the end of band 0's A gate line
rect("Metal1", XS + 0.85, YN + 0.3, XS + 1.06, YP)
via(XS + 0.95, YP - 0.6, "Metal1", "Metal2")
hwire("Metal2", X_HOLD_VREF, XS + 0.95, YP - 0.6)
via(X_HOLD_VREF, YP - 0.6, "Metal2", "Metal3")
vwire("Metal3", X_HOLD_VREF, YP - 0.6, vref_tap[1])
via(X_HOLD_VREF, vref_tap[1], "Metal2", "Metal3")
hwire("Metal2", vref_tap[0], X_HOLD_VREF, vref_tap[1])
via(*vref_tap, "Metal1", "Metal2")
# vdd down the spine to the well tie
vwire("Metal4", X_VDD, 10.3, Y_TAIL + 0.8)
hwire("Metal4", X_VDD, 121.5, 10.3, 0.4)
via(121.5, 10.3, "Metal1", "Metal4")

# PAIR WELL FILTER
# Six long PMOS segments in one column right of the tail array, XMWa at the bottom, in an n-well of
# their own on vdd. The segments alternate their drain side, so the series links alternate between
# the column's ends. Narrow poly bridges carry vbt from gate to gate, because field poly over the vdd
# well adds to vbt's coupling to vdd, and that coupling costs supply rejection in the band.
XF, YF, PITCH_F = 98.8, 98.4, 1.3   # column Activ left edge, XMWa's Activ bottom, row pitch
XR = 110.8                          # reset switch
yf = [YF + k * PITCH_F for k in range(6)]
for y in yf:
    place("pmosHV", XF, y, w="0.3u", l="10u", ng="1")
for k in range(5):
    rect("GatPoly", XF + 5.09, yf[k] + 0.3, XF + 5.59, yf[k + 1])          # gate to gate
rect("pSD", XF - 0.18, YF - 0.4, XF + 10.86, yf[5] + 0.7)                  # one implant, the rows are close
for k in range(5):
    x = XF + 10.53 if k % 2 == 0 else XF + 0.15
    rect("Metal1", x - 0.08, yf[k], x + 0.08, yf[k + 1] + 0.3)
place("ntap1", XF - 1.0, YF - 0.2, rotation=db.DTrans.R90, w="7.2u", l="1u")
rect("NWell", XF - 2.7, YF - 0.9, XR + 2.0, yf[5] + 1.2)
rect("Metal1", XF - 1.5, yf[5], XF + 0.23, yf[5] + 0.3)                    # XMWf source to the tie
via(XF - 1.5, Y_TAIL + 0.8, "Metal1", "Metal2")                             # tie to the vdd line
# vbt from the tail gate line
rect("GatPoly", XF + 5.04, yf[5] + 0.48, XF + 5.64, yf[5] + 1.0)
place("via_stack", XF + 5.34, yf[5] + 0.85, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
vwire("Metal1", XF + 5.34, yf[5] + 0.85, Y_TAIL + 6.5, 0.3)
via(XF + 5.34, Y_TAIL + 6.5, "Metal1", "Metal2")
hwire("Metal2", xt[7] + 3.34, XF + 5.34, Y_TAIL + 6.5)
via(xt[7] + 3.34, Y_TAIL + 6.5, "Metal1", "Metal2")
# reset switch beside XMWa; both well drains drop onto band G1's well tie
place("pmosHV", XR, YF, w="0.3u", l="0.4u", ng="1")
for x in (XF + 0.15, XR + 0.15):
    rect("Metal1", x - 0.08, max(well_ties), x + 0.08, YF + 0.3)
via(XR + 0.93, YF + 0.15, "Metal1", "Metal2")
vwire("Metal2", XR + 0.93, YF + 0.15, Y_TAIL + 0.8)
rect("GatPoly", XR + 0.34, YF + 0.48, XR + 0.74, YF + 1.0)
place("via_stack", XR + 0.54, YF + 0.85, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
hwire("Metal1", XR + 0.54, X_PDB, YF + 0.85, 0.2)
via(X_PDB, YF + 0.85, "Metal1", "Metal5")
hwire("Metal5", X_PDB, X_PIN, YF + 0.85, 0.4)
vwire("Metal5", X_PIN, YP + 0.85, YF + 0.85)
# power-up catch above the reset switch: gate and drain onto the switch's well strip, source onto its vdd drop
YU = YF + 1.8
place("pmosHV", XR, YU, w="0.3u", l="0.4u", ng="1")
rect("Metal1", XR + 0.07, YF + 0.3, XR + 0.23, YU + 1.2)
rect("GatPoly", XR + 0.34, YU + 0.48, XR + 0.74, YU + 1.2)
place("via_stack", XR + 0.54, YU + 1.05, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
rect("Metal1", XR + 0.07, YU + 0.9, XR + 0.67, YU + 1.2)
via(XR + 0.93, YU + 0.15, "Metal1", "Metal2")

# well MIM over band G1's left end and the tail array's left dummy: top plate to the spine, bottom
# plate to the vss column
XM, YM = -5.9, Y_TAIL + 7.2 - 32.2
place("cmim", XM, YM, w="31.6u", l="31.6u")
rect("TopMetal1", X_WELL - 0.82, YM - 2.3, X_WELL + 0.82, YM + 0.6)
via(X_WELL, YM - 1.5, "Metal4", "TopMetal1")
vwire("Metal4", X_WELL, min(well_ties) - 0.25, max(well_ties) + 0.25)
via(X_COL["vss"], YM + 0.6, "Metal3", "Metal5")
lo, hi = col_top["vss"]
col_top["vss"] = (lo, max(hi, YM + 0.6))

# COLUMNS (Metal3)
col_top["n1"] = (2.5, col_top["n1"][1])
col_top["n2"] = (y_n2, col_top["n2"][1])
col_top["vss"] = (-3.0, col_top["vss"][1])
for net, (lo, hi) in col_top.items():
    vwire("Metal3", X_COL[net], lo - 0.25, hi + 0.25, 0.5)
label("Metal3", X_COL["vss"], 4.0, "vss")
label("Metal3", X_COL["vref"], col_top["vref"][0], "vref")
label("Metal3", X_COL["n2"], col_top["n2"][1], "n2")

# thick gate oxide over the whole transistor area
rect("ThickGateOx", -3.5, 8.0 - 3.2, 115.0, Y_TAIL + 7.2)

top.flatten(True)
for c in [c for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
    layout.delete_cell(c.cell_index())
layout.write(output)
