import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("buffer")

layers = {name: layout.layer(num, dt) for name, (num, dt) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal2.text": (10, 25), "Metal4.text": (50, 25)}.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def rect(layer, x1, y1, x2, y2):
    top.shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, x, y, rotation=db.DTrans.R0, **params):
    """Returns the placement, which maps the PCell's own coordinates onto the block."""
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = db.DTrans(db.DVector(x, y)) * rotation
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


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


def gate_contact(x1, x2, y, y_edge, columns=8):
    """Poly from the gate edge y_edge out to a contact row centred at y."""
    rect("GatPoly", x1, y_edge, x2, y + (0.3 if y > y_edge else -0.3))
    place("via_stack", (x1 + x2) / 2, y, b_layer="GatPoly", t_layer="Metal1", vn_columns=columns, vn_rows=1)


def label(layer, x, y, text):
    top.shapes(layers[layer + ".text"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def mapped(trans, x, y):
    point = trans * db.DPoint(x, y)
    return point.x, point.y


# PLAN (um). Resistors along the bottom, then the NMOS row, the input pair and the bias array with
# the bias filter resistor on top. XCF covers the left part and XCC the bottom right.
X_PORT = -4.0
X_FIRST, X_SOURCE3, X_SOURCE4 = -2.8, -2.0, -1.2    # Metal3 columns at the left edge
YM, PITCH_M, XM = 18.3, 3.0, 0.5                    # NMOS row: Activ bottom, slot pitch, left dummy
YP, XP = 29.8, 2.0                                  # input pair
YA, XA = 46.0, 2.0                                  # bias array

# COMPENSATION RESISTOR: XRZ1 then XRZ2 in one line, zero_mid between them
rz1 = place("rppd", 45.0, 0.0, db.DTrans.R90, w="1u", l="45u", b="0")
rz2 = place("rppd", 92.0, 0.0, db.DTrans.R90, w="1u", l="45u", b="0")
first_end = mapped(rz1, 0.5, 45.28)
zero_end = mapped(rz2, 0.5, -0.28)
hwire("Metal1", mapped(rz1, 0.5, -0.28)[0], mapped(rz2, 0.5, 45.28)[0], 0.5)

# DEGENERATION: XRS3 and XRS4 side by side, sources on the left and vss on the right
rs3 = place("rppd", 86.0, 2.0, db.DTrans.R90, w="1u", l="84u", b="4")
rs4 = place("rppd", 86.0, 8.72, db.DTrans.R90, w="1u", l="84u", b="4")
for trans in (rs3, rs4):
    x, y = mapped(trans, 0.5, -0.28)
    rect("Metal1", x - 0.15, y - 0.48, 87.2, y + 0.48)
vwire("Metal1", 87.05, mapped(rs3, 0.5, -0.28)[1] - 0.48, 16.0, 0.3)
for trans, column, bus in ((rs3, X_SOURCE3, YM + 1.0), (rs4, X_SOURCE4, YM + 3.0)):
    x, y = mapped(trans, 5.22, 86.22)
    via(x, y, "Metal1", "Metal2")
    hwire("Metal2", column, x, y)
    via(column, y, "Metal2", "Metal3")
    vwire("Metal3", column, y, bus)
    via(column, bus, "Metal2", "Metal3")
x, y = first_end
via(x, y, "Metal1", "Metal2")
hwire("Metal2", X_FIRST, x, y)
via(X_FIRST, y, "Metal2", "Metal3")
vwire("Metal3", X_FIRST, y, YM + 7.0)
via(X_FIRST, YM + 7.0, "Metal2", "Metal3")

# SUBSTRATE TIE, the only vss tap
place("ptap1", -0.5, 15.5, w="88u", l="1u")
via(0.0, 16.0, "Metal1", "Metal2")
hwire("Metal2", X_PORT, 0.0, 16.0)
label("Metal2", X_PORT + 0.3, 16.0, "vss")

# MIRROR: dummy A B B A dummy, A for XM3 and B for XM4, the right half mirrored
xs = [XM + k * PITCH_M for k in range(6)]
for x in xs:
    place("nmosHV", x, YM, w="8u", l="1.3u", ng="1")
for x in xs[1:5]:
    gate_contact(x + 0.34, x + 1.64, YM + 8.5, YM + 8.0, 2)
hwire("Metal1", xs[1] + 0.69, xs[4] + 1.29, YM + 8.5)
rect("Metal1", xs[1] + 1.75, YM + 8.0, xs[1] + 1.91, YM + 8.5)             # diode connection
buses = {"source3": YM + 1.0, "source4": YM + 3.0, "mirror": YM + 5.0, "first": YM + 7.0}
mirror_strips = {"source3": [xs[1] + 0.15, xs[4] + 1.83], "source4": [xs[2] + 0.15, xs[3] + 1.83],
                 "mirror": [xs[1] + 1.83, xs[4] + 0.15], "first": [xs[2] + 1.83, xs[3] + 0.15]}
for net, xlist in mirror_strips.items():
    for x in xlist:
        via(x, buses[net], "Metal1", "Metal2")
hwire("Metal2", X_SOURCE3, xs[4] + 1.83, buses["source3"], 0.4)
hwire("Metal2", X_SOURCE4, xs[3] + 1.83, buses["source4"], 0.4)
hwire("Metal2", xs[1] + 1.83, xs[4] + 0.15, buses["mirror"], 0.4)
# dummies: strips and gate down to the tie
for x in (xs[0], xs[5]):
    for d in (0.15, 1.83):
        rect("Metal1", x + d - 0.08, 16.3, x + d + 0.08, YM + 0.5)
    gate_contact(x + 0.34, x + 1.64, YM - 0.5, YM, 2)
    rect("Metal1", x + 0.84, 16.3, x + 1.14, YM - 0.5)

# SECOND STAGE AND POWER-DOWN
X6, XPD = 19.5, 23.0
place("nmosHV", X6, YM, w="2.15u", l="1u", ng="1")
rect("Metal1", X6 + 0.07, 16.3, X6 + 0.23, YM + 0.5)                       # source to the tie
gate_contact(X6 + 0.34, X6 + 1.34, YM + 2.65, YM + 2.15, 2)
vwire("Metal1", X6 + 0.84, YM + 2.65, buses["first"], 0.2)
via(X6 + 0.84, buses["first"], "Metal1", "Metal2")
via(X6 + 1.53, YM + 1.0, "Metal1", "Metal4")
place("nmosHV", XPD, YM, w="0.3u", l="0.45u", ng="1")
rect("Metal1", XPD + 0.07, 16.3, XPD + 0.23, YM + 0.3)
rect("GatPoly", XPD + 0.34, YM - 0.8, XPD + 0.79, YM)
place("via_stack", XPD + 0.565, YM - 0.6, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
hwire("Metal1", XPD + 0.565, XPD + 2.0, YM - 0.6, 0.2)
via(XPD + 2.0, YM - 0.6, "Metal1", "Metal2")
hwire("Metal2", XPD + 2.0, 93.0, YM - 0.6)
label("Metal2", 92.7, YM - 0.6, "pd")
vwire("Metal1", XPD + 0.98, YM, buses["first"], 0.16)
via(XPD + 0.98, buses["first"], "Metal1", "Metal2")
hwire("Metal2", X_FIRST, XPD + 0.98, buses["first"], 0.4)

# INPUT PAIR: one 18-finger row, dummies at the ends and two-finger units A B B A A B B A between,
# A for XM1 (inn, drain on mirror) and B for XM2 (inp, drain on first)
place("pmosHV", XP, YP, w="144u", l="4u", ng="18")
pair_strip = [XP + 0.15 + 4.38 * k for k in range(19)]
pair_gate = [XP + 0.34 + 4.38 * k for k in range(18)]
units = "ABBAABBA"
fingers = {side: [2 * u + f + 1 for u, s in enumerate(units) if s == side for f in (0, 1)] for side in "AB"}
drains = {side: [pair_strip[2 * u + 2] for u, s in enumerate(units) if s == side] for side in "AB"}
for k in fingers["A"]:
    gate_contact(pair_gate[k], pair_gate[k] + 4.0, YP + 8.5, YP + 8.0)
hwire("Metal1", pair_gate[1] + 0.66, pair_gate[16] + 3.34, YP + 8.5)
for k in fingers["B"]:
    gate_contact(pair_gate[k], pair_gate[k] + 4.0, YP - 0.5, YP)
hwire("Metal1", pair_gate[3] + 0.66, pair_gate[14] + 3.34, YP - 0.5)
tails = [pair_strip[0], pair_strip[18]] + pair_strip[1:18:2]
for x in tails:
    via(x, YP + 1.0, "Metal1", "Metal2")
for x in drains["A"]:
    via(x, YP + 4.0, "Metal1", "Metal2")
for x in drains["B"]:
    via(x, YP + 7.0, "Metal1", "Metal2")
for y in (YP + 1.0, YP + 4.0, YP + 7.0):
    hwire("Metal2", pair_strip[0], pair_strip[18], y, 0.6)
# dummies: gates over to the outer strip, which rises to the well tie
for k, outer in ((0, pair_strip[0]), (17, pair_strip[18])):
    gate_contact(pair_gate[k], pair_gate[k] + 4.0, YP + 8.5, YP + 8.0)
    rect("Metal1", outer - 0.08, YP + 8.0, outer + 0.08, YP + 9.5)
    rect("Metal1", min(outer, pair_gate[k] + 0.66), YP + 8.35, max(outer, pair_gate[k] + 3.34), YP + 8.65)
place("ntap1", XP - 0.3, YP + 9.3, w="79.74u", l="1u")
rect("NWell", XP - 1.2, YP - 1.3, XP + 80.34, YP + 11.0)
# gates to the ports, drains down to the NMOS row
for net, x, y in (("inn", pair_gate[1] + 2.0, YP + 8.5), ("inp", pair_gate[3] + 2.0, YP - 0.5)):
    via(x, y, "Metal1", "Metal2")
    hwire("Metal2", X_PORT, x, y)
    label("Metal2", X_PORT + 0.3, y, net)
for net, y in (("mirror", YP + 4.0), ("first", YP + 7.0)):
    x = mirror_strips[net][0]
    via(x, buses[net], "Metal2", "Metal3")
    vwire("Metal3", x, buses[net], y)
    via(x, y, "Metal2", "Metal3")

# BIAS ARRAY: 16 fingers in one n-well on vdd, dummies at the ends, drains L L T L T L L
# (L for the ten load units on out, T for the four tail units)
place("pmosHV", XA, YA, w="64u", l="2u", ng="16")
array_strip = [XA + 0.15 + 2.38 * k for k in range(17)]
array_gate = [XA + 0.34 + 2.38 * k for k in range(16)]
for k in range(1, 15):
    gate_contact(array_gate[k], array_gate[k] + 2.0, YA + 4.5, YA + 4.0, 4)
hwire("Metal1", array_gate[1] + 0.34, array_gate[14] + 1.66, YA + 4.5)
for x in [array_strip[0], array_strip[16]] + array_strip[1:16:2]:          # sources to the well tie
    rect("Metal1", x - 0.08, YA - 1.3, x + 0.08, YA + 0.5)
for k, outer in ((0, array_strip[0]), (15, array_strip[16])):
    gate_contact(array_gate[k], array_gate[k] + 2.0, YA + 4.5, YA + 4.0, 4)
    rect("Metal1", outer - 0.08, YA + 3.5, outer + 0.08, YA + 4.65)
    rect("Metal1", min(outer, array_gate[k] + 0.34), YA + 4.35, max(outer, array_gate[k] + 1.66), YA + 4.65)
tail_strips = [array_strip[6], array_strip[10]]
load_strips = [array_strip[k] for k in (2, 4, 8, 12, 14)]
for x in tail_strips:
    via(x, YA + 1.0, "Metal1", "Metal2")
for x in load_strips:
    via(x, YA + 3.0, "Metal1", "Metal2")
hwire("Metal2", tail_strips[0], tail_strips[1], YA + 1.0, 0.6)
X_OUT = 44.0
hwire("Metal2", load_strips[0], X_OUT, YA + 3.0, 0.6)
place("ntap1", XA - 0.3, YA - 2.0, w="38.98u", l="1u")
via(XA + 0.5, YA - 1.5, "Metal1", "Metal2")
hwire("Metal2", X_PORT, XA + 0.5, YA - 1.5)
label("Metal2", X_PORT + 0.3, YA - 1.5, "vdd")
# tail down to the pair
vwire("Metal3", tail_strips[0], YP + 1.0, YA + 1.0)
via(tail_strips[0], YP + 1.0, "Metal2", "Metal3")
via(tail_strips[0], YA + 1.0, "Metal2", "Metal3")

# BIAS FILTER RESISTOR over the array's n-well, both ends on the left
rf = place("rppd", XA + 4.02, YA + 8.34, db.DTrans.R270, w="0.5u", l="96u", b="3")
x_filtered, y_filtered = mapped(rf, 2.29, -0.3)
x_bias, y_bias = mapped(rf, 0.25, -0.28)
vwire("Metal1", x_filtered, YA + 4.5, y_filtered + 0.2, 0.3)
via(x_bias, y_bias, "Metal1", "Metal2")
hwire("Metal2", X_PORT, x_bias, y_bias)
label("Metal2", X_PORT + 0.3, y_bias, "vbb")
rect("NWell", XA - 1.2, YA - 3.0, XA + 102.0, YA + 9.4)

# OUTPUT: load drains and XM6 onto one Metal4 line under XCC
via(X_OUT, YA + 3.0, "Metal2", "Metal4")
vwire("Metal4", X_OUT, YM + 1.0, YA + 3.0)
hwire("Metal4", X6 + 1.53, 93.0, YM + 1.0, 0.5)
label("Metal4", 92.7, YM + 1.0, "out")

# CAPACITORS: top plates on vbbf and zero, bottom plates on vdd and out
place("cmim", 0.0, 3.4, w="51.6u", l="51.6u")
place("cmim", 54.0, 0.0, w="36u", l="36u")
X_FILTER_TAP = array_gate[1] + 1.0
rect("TopMetal1", X_FILTER_TAP - 0.82, 54.0, X_FILTER_TAP + 0.82, 58.02)
via(X_FILTER_TAP, 57.2, "Metal3", "TopMetal1")
vwire("Metal3", X_FILTER_TAP, YA + 4.5, 57.2)
via(X_FILTER_TAP, YA + 4.5, "Metal1", "Metal3")
via(XA + 25.0, YA - 1.5, "Metal1", "Metal5")
via(60.0, YM + 1.0, "Metal4", "Metal5")
# The kit draws this plate 0.36 um inside the MIM, so the stub starts above that edge; a step
# below it would leave a TopMetal1 sliver.
X_ZERO, Y_ZERO = 93.6, 1.18
rect("TopMetal1", 89.5, Y_ZERO - 0.82, X_ZERO + 0.82, Y_ZERO + 0.82)
via(X_ZERO, Y_ZERO, "Metal1", "TopMetal1")
rect("Metal1", zero_end[0] - 0.15, zero_end[1] - 0.15, X_ZERO + 0.25, Y_ZERO + 0.25)

# thick gate oxide over the transistor rows
rect("ThickGateOx", -1.0, 15.0, 84.0, YA + 5.0)

top.flatten(True)
for c in [c for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
    layout.delete_cell(c.cell_index())
layout.write(output)
