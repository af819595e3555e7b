import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bias")

layers = {name: layout.layer(num, dt) for name, (num, dt) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25)}.items()}
METALS = ["Metal1", "Metal2", "Metal3"]
CUTS = ["Via1", "Via2"]


def rect(layer, x1, y1, x2, y2):
    top.shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, x, y, rotation=db.DTrans.R0, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y)) * rotation))


def via(x, y, lo, hi):
    """Stack of single cuts from metal lo to metal hi, with pads on every metal."""
    i, j = METALS.index(lo), METALS.index(hi)
    for k in range(i, j + 1):
        rect(METALS[k], x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    for k in range(i, j):
        rect(CUTS[k], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def hwire(layer, x1, x2, y, w=0.3):
    rect(layer, x1, y - w / 2, x2, y + w / 2)


def vwire(layer, x, y1, y2, w=0.4):
    rect(layer, x - w / 2, y1, x + w / 2, y2)


def gate_contact(x1, x2, y, y_edge, columns=8):
    """Poly from the gate edge y_edge out to a contact row centred at y."""
    rect("GatPoly", x1, y_edge, x2, y + (0.3 if y > y_edge else -0.3))
    place("via_stack", (x1 + x2) / 2, y, b_layer="GatPoly", t_layer="Metal1", vn_columns=columns, vn_rows=1)


def end_contact(x, y):
    """Poly pad beyond a short gate's end at x, with one contact at (x + 0.45, y)."""
    rect("GatPoly", x, y - 0.225, x + 0.7, y + 0.225)
    place("via_stack", x + 0.45, y, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)


def label(layer, x, y, text):
    top.shapes(layers[layer + ".text"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# PLAN (um). The trim array at the bottom with the vbb copy's column to its right, the switch
# row above it, the cascode row above that, and the PMOS row in one n-well on top.
PITCH_U, PITCH_ROW = 11.2, 5.7     # array slot and row pitch
GRID = ["RF3R3FR",                  # bottom row; every slot mirrors through the centre slot
        "3RF2FR3",
        "R21012R",
        "3RF2FR3",
        "RF3R3FR"]
# The mirror keeps the schematic's 1u fingers and the units their tuned 1.13u, so all fingers
# share length, pitch and surroundings but not width.
UNIT = {"R": ("mirror", "1u"), "F": ("fixed", "1.13u"), "3": ("drain3", "1.13u"),
        "2": ("drain2", "1.13u"), "1": ("drain1", "1.13u"), "0": ("drain0", "1.13u")}
X_COL = {"drain0": 0.7, "drain1": 4.4, "drain2": 11.0, "drain3": 23.0, "fixed": 50.57, "mirror": 70.0}
X_TIE = -1.1                        # vss bar joining the substrate tie rows
X_END = 101.6                       # right end of the tie rows
XB, PITCH_B = 102.2, 2.2            # vbb copy column
YS = 28.5                           # switch row (Activ bottom)
YC = 31.5                           # cascode row (Activ bottom)
Y_P = 37.5                          # PMOS row (Activ bottom)
Y_PDB, Y_PD = Y_P + 2.5, Y_P + 3.15   # pdb and pd lines over the PMOS row
X_SN, X_IN, X_GL = 63.0, 67.5, 69.85  # XMSN, XMIN and XMGL in the switch row
X_PT, X_PI, X_SP, X_IP, X_PBO, X_PB = 32.5, 62.6, 64.6, 67.6, 92.0, 95.0   # PMOS row
X_PDB, X_PD = 66.6, 71.35             # pdb and pd drops to the switch row
X_IREF, X_CASCODE = X_PI + 0.93, X_SP + 0.93


def track(row, net):
    nets = [UNIT[s][0] for s in dict.fromkeys(GRID[row]) if s != "R"]
    return row * PITCH_ROW + 1.6 + 0.65 * sorted(nets, key=list(X_COL).index).index(net)


# TRIM ARRAY: the mirror (R), the fixed part (F) and the binary units (3, 2, 1, 0), a dummy at each row end
for r, row in enumerate(GRID):
    ym = r * PITCH_ROW
    place("ptap1", X_TIE - 0.3, ym - 2.2, w=f"{(X_END if r else XB + 11.0) - X_TIE + 0.3:.2f}u", l="1u")
    spans = {}
    for c, slot in enumerate(row):
        x = (c + 1) * PITCH_U
        net, width = UNIT[slot]
        place("nmosHV", x, ym, w=width, l="10u", ng="1")
        gate_contact(x + 0.34, x + 10.34, ym - 0.5, ym)
        rect("Metal1", x + 0.07, ym + 0.4, x + 0.23, ym + 3.6)               # source up to the tie
        if slot == "R":
            rect("Metal1", x + 10.45, ym - 0.65, x + 10.61, ym + 0.5)      # diode connection
            continue
        y = track(r, net)
        rect("Metal1", x + 10.45, ym + 0.4, x + 10.61, y)
        via(x + 10.53, y, "Metal1", "Metal2")
        lo, hi = spans.get(net, (X_COL[net], X_COL[net]))
        spans[net] = (min(lo, x + 10.53), max(hi, x + 10.53))
    for net, (lo, hi) in spans.items():
        hwire("Metal2", lo, hi, track(r, net))
        via(X_COL[net], track(r, net), "Metal2", "Metal3")
    hwire("Metal1", PITCH_U + 0.34, 7 * PITCH_U + 10.61, ym - 0.5)             # gates, on mirror
    via(X_COL["mirror"], ym - 0.5, "Metal1", "Metal3")
    for x in (0.0, 8 * PITCH_U):
        place("nmosHV", x, ym, w="1.13u", l="10u", ng="1")
        gate_contact(x + 0.34, x + 10.34, ym - 0.5, ym)
        vwire("Metal1", x + 5.34, ym - 1.3, ym - 0.5, 0.3)
        for d in (0.07, 10.45):
            rect("Metal1", x + d, ym + 0.4, x + d + 0.16, ym + 3.6)
    rect("Metal1", X_END - 0.2, ym + 3.53, XB + 0.23, ym + 4.47)                # tie row to the copy column
place("ptap1", X_TIE - 0.3, len(GRID) * PITCH_ROW - 2.2, w=f"{X_END - X_TIE + 0.3:.2f}u", l="1u")
vwire("Metal1", X_TIE, -2.0, len(GRID) * PITCH_ROW - 1.4)
label("Metal1", X_TIE, 10.0, "vss")

# columns up to the switch row, fixed and mirror on to their cascodes' sources
for net in ("drain0", "drain1", "drain2", "drain3"):
    low = min(track(r, net) for r, row in enumerate(GRID) if any(UNIT[s][0] == net for s in row))
    vwire("Metal3", X_COL[net], low - 0.25, YS - 0.6)
vwire("Metal3", X_COL["fixed"], track(0, "fixed") - 0.25, YC + 1.5)
vwire("Metal3", X_COL["mirror"], -0.75, YC + 1.5)
for net in ("fixed", "mirror"):
    via(X_COL[net], YC + 1.5, "Metal2", "Metal3")

# VBB COPY: twelve fingers in a column, a dummy at each end, sources on the left bar and drains on the right
# XMB stays out of the trim array. It sets only the buffer's bias, which is sized 4% short on purpose,
# and without it the array is a 5 by 7 grid with bit 0 at its centre and no spare slot.
yb = [k * PITCH_B for k in range(14)]
for y in yb:
    place("nmosHV", XB, y, w="0.96u", l="10u", ng="1")
    gate_contact(XB + 0.34, XB + 10.34, y - 0.5, y)
for y in yb[1:-1]:
    via(XB + 5.34, y - 0.5, "Metal1", "Metal2")
vwire("Metal2", XB + 5.34, -0.5, yb[12] - 0.5)
hwire("Metal2", 7 * PITCH_U + 10.0, XB + 5.34, -0.5)                          # mirror from row 0's gate line
via(7 * PITCH_U + 10.0, -0.5, "Metal1", "Metal2")
rect("Metal1", XB + 0.07, -1.5, XB + 0.23, yb[13] + 1.51)                       # vss
rect("Metal1", XB + 10.45, yb[1], XB + 10.61, yb[12] + 0.96)                   # copy
# dummies: gates to the vss bar, the bottom drain to the tie row, the top drain over the top
for y in (yb[0], yb[13]):
    hwire("Metal1", XB + 0.15, XB + 5.34, y - 0.5)
rect("Metal1", XB + 10.45, -1.5, XB + 10.61, 0.5)
rect("Metal1", XB + 10.45, yb[13] + 0.5, XB + 10.61, yb[13] + 1.51)
hwire("Metal1", XB + 0.15, XB + 10.61, yb[13] + 1.36)
# copy up to XMCB's sources
via(XB + 10.53, yb[12] + 0.6, "Metal1", "Metal2")
vwire("Metal2", XB + 10.53, yb[12] + 0.6, YC + 1.5)

# CASCODE ROW: gates on one line under the row, sources on the track above, drains above that
CASCODES = [("drain0", 1), ("drain1", 2), ("drain2", 4), ("drain3", 8), ("fixed", 8), ("mirror", 12), ("copy", 12)]
x0 = 0.0
cascode_x = {}
for net, ng in CASCODES:
    cascode_x[net] = x0
    place("nmosHV", x0, YC, w=f"{ng}u", l="2u", ng=str(ng))
    for i in range(ng):
        gate_contact(x0 + 0.34 + 2.38 * i, x0 + 2.34 + 2.38 * i, YC - 0.5, YC, 4)
    for k in range(0, ng + 1, 2):
        rect("Metal1", x0 + 0.07 + 2.38 * k, YC + 0.4, x0 + 0.23 + 2.38 * k, YC + 1.5)
        via(x0 + 0.15 + 2.38 * k, YC + 1.5, "Metal1", "Metal2")
    hwire("Metal2", x0 + 0.15, x0 + 0.15 + 2.38 * (ng - ng % 2), YC + 1.5)
    for k in range(1, ng + 1, 2):
        x = x0 + 0.15 + 2.38 * k
        if net == "mirror":
            rect("Metal1", x - 0.08, YC - 0.65, x + 0.08, YC + 0.5)               # XMCR drain to its gate
        else:
            rect("Metal1", x - 0.08, YC + 0.4, x + 0.08, YC + 2.15)
            via(x, YC + 2.15, "Metal1", "Metal2")
    x0 += 2.38 * ng + 0.3 + 1.0
hwire("Metal1", 0.34, x0 - 1.34, YC - 0.5)                                      # cascode gate line
hwire("Metal2", cascode_x["drain0"] + 2.53, cascode_x["fixed"] + 0.15 + 2.38 * 7, YC + 2.15)   # vbt
hwire("Metal2", X_PBO + 0.93, cascode_x["copy"] + 0.15 + 2.38 * 11, YC + 2.15)          # vbb

# TRIM SWITCHES: each on its column under its cascode, turned so that current flows upward
SWITCHES = [("drain0", 0.2, 1, 1.0, "trim0"), ("drain1", 3.9, 1, 4.7, "trim1"),   # net, x, w, riser x, pin
            ("drain2", 10.0, 2, 11.0, "trim2"), ("drain3", 21.0, 4, 23.0, "trim3")]


def switch(x, w, l="0.45u"):
    """NMOS turned a quarter, source bar at the bottom, drain bar at the top, gate pad on the right."""
    place("nmosHV", x + w, YS, rotation=db.DTrans.R90, w=f"{w}u", l=l, ng="1")
    end_contact(x + w, YS + 0.565)


for net, x, w, xr, pin in SWITCHES:
    xc = X_COL[net]
    switch(x, w)
    rect("Metal1", xc - 0.08, YS - 0.6, xc + 0.08, YS + 0.23)
    via(xc, YS - 0.6, "Metal1", "Metal3")
    rect("Metal1", xr - 0.08, YS + 0.9, xr + 0.08, YS + 1.68)
    via(xr, YS + 1.68, "Metal1", "Metal2")
    vwire("Metal2", xr, YS + 1.68, YC + 1.5)
    hwire("Metal2", cascode_x[net] + 0.15, xr, YC + 1.5)
    hwire("Metal1", x + w + 0.45, x + w + 1.2, YS + 0.565, 0.2)
    via(x + w + 1.2, YS + 0.565, "Metal1", "Metal2")
    label("Metal2", x + w + 1.2, YS + 0.565, pin)

# POWER-DOWN NMOS: XMSN, XMIN and XMGL in the switch row under XMCR
Y_TIE_TOP = len(GRID) * PITCH_ROW - 1.3                                        # top tie row's metal
switch(X_SN, 1)
switch(X_IN, 0.3)
switch(X_GL, 0.3)
# XMSN: iref below, the cascode gate line above, pdb on its gate
rect("Metal1", X_IREF - 0.08, YS - 0.6, X_IREF + 0.08, YS + 0.23)
via(X_IREF, YS - 0.6, "Metal1", "Metal3")
rect("Metal1", X_SN + 0.62, YS + 0.9, X_SN + 0.78, YC - 0.5)
hwire("Metal1", X_SN + 1.45, X_PDB + 0.1, YS + 0.565, 0.2)
vwire("Metal1", X_PDB, YS + 0.465, YS + 1.68, 0.2)
via(X_PDB, YS + 1.68, "Metal1", "Metal3")
# XMIN: vss below, pdb above, pd on its gate
rect("Metal1", X_IN + 0.07, Y_TIE_TOP - 0.1, X_IN + 0.23, YS + 0.23)
rect("Metal1", X_IN + 0.07, YS + 0.9, X_IN + 0.23, YS + 1.68)
hwire("Metal1", X_PDB, X_IN + 0.23, YS + 1.68, 0.2)
hwire("Metal1", X_IN + 0.75, X_IN + 1.1, YS + 0.565, 0.2)
via(X_IN + 1.1, YS + 0.565, "Metal1", "Metal2")
# XMGL: vss below, the mirror column above, pd on its gate
rect("Metal1", X_GL + 0.07, Y_TIE_TOP - 0.1, X_GL + 0.23, YS + 0.23)
rect("Metal1", X_GL + 0.07, YS + 0.9, X_GL + 0.23, YS + 1.68)
via(X_COL["mirror"], YS + 1.68, "Metal1", "Metal3")
hwire("Metal1", X_GL + 0.75, X_PD, YS + 0.565, 0.2)
via(X_PD, YS + 0.565, "Metal1", "Metal3")
hwire("Metal2", X_IN + 1.1, X_PD, YS + 0.565)

# PMOS ROW: the tail reference, the power-down PMOS and the vbb diode, sources down to one well tie
XT, PITCH_T = 8.18, 7.68
for x in (XT, XT + PITCH_T):
    place("pmosHV", x, Y_P, w="6u", l="6u", ng="1")
    gate_contact(x + 0.34, x + 6.34, Y_P + 6.5, Y_P + 6.0)
    rect("Metal1", x + 0.07, Y_P - 1.2, x + 0.23, Y_P + 0.5)                    # source down to the well tie
    rect("Metal1", x + 6.45, Y_P + 5.5, x + 6.61, Y_P + 6.65)                   # diode connection
hwire("Metal1", XT + 0.34, XT + PITCH_T + 6.61, Y_P + 6.5)
# dummies: both strips down to the well tie, the gate over to the outer strip
for x, outer in ((XT - PITCH_T, 0.15), (XT + 2 * PITCH_T, 6.53)):
    place("pmosHV", x, Y_P, w="6u", l="6u", ng="1")
    gate_contact(x + 0.34, x + 6.34, Y_P + 6.5, Y_P + 6.0)
    for d in (0.15, 6.53):
        rect("Metal1", x + d - 0.08, Y_P - 1.2, x + d + 0.08, Y_P + 0.5)
    rect("Metal1", x + outer - 0.08, Y_P + 5.9, x + outer + 0.08, Y_P + 6.65)
    rect("Metal1", x + outer, Y_P + 6.35, x + 3.34, Y_P + 6.65)
# vbt from the cascode drains up to the tail gate line
X_VBT = 12.0
via(X_VBT, YC + 2.15, "Metal2", "Metal3")
vwire("Metal3", X_VBT, YC + 2.15, Y_P + 6.5)
via(X_VBT, Y_P + 6.5, "Metal1", "Metal3")
label("Metal3", X_VBT, Y_P + 1.0, "vbt")


def small_pmos(x, w, source_to_vdd=True):
    """pmosHV of l = 0.4 um with its gate pad above; returns the gate pad's centre."""
    place("pmosHV", x, Y_P, w=f"{w}u", l="0.4u", ng="1")
    rect("GatPoly", x + 0.34, Y_P + w, x + 0.74, Y_P + w + 0.7)
    place("via_stack", x + 0.54, Y_P + w + 0.55, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
    if source_to_vdd:
        rect("Metal1", x + 0.07, Y_P - 1.2, x + 0.23, Y_P + 0.3)
    return x + 0.54, Y_P + w + 0.55


def gate_to(pad, y):
    vwire("Metal1", pad[0], pad[1], y, 0.2)
    via(pad[0], y, "Metal1", "Metal2")


# XMPT: vbt to vdd in power-down
gate_to(small_pmos(X_PT, 0.3), Y_PDB)
via(X_PT + 0.93, Y_P + 0.15, "Metal1", "Metal2")
vwire("Metal2", X_PT + 0.93, YC + 2.15, Y_P + 0.15)
# XMPI and XMSP: iref parked at vdd, and the transmission gate from iref to the cascode line
gate_to(small_pmos(X_PI, 0.3), Y_PDB)
via(X_IREF, Y_P + 0.15, "Metal1", "Metal3")
vwire("Metal3", X_IREF, YS - 0.6, Y_P + 0.15)
gate_to(small_pmos(X_SP, 1.0, source_to_vdd=False), Y_PD)
via(X_SP + 0.15, Y_P + 0.5, "Metal1", "Metal2")
hwire("Metal2", X_IREF, X_SP + 0.15, Y_P + 0.3)
label("Metal2", X_IREF, Y_P + 0.3, "iref")
via(X_CASCODE, Y_P + 0.5, "Metal1", "Metal3")
vwire("Metal3", X_CASCODE, YC - 0.5, Y_P + 0.5)
via(X_CASCODE, YC - 0.5, "Metal1", "Metal3")
# XMIP: the pd inverter's PMOS
gate_to(small_pmos(X_IP, 0.6), Y_PD)
via(X_IP + 0.93, Y_P + 0.3, "Metal1", "Metal2")
hwire("Metal2", X_PDB, X_IP + 0.93, Y_P + 0.3)
via(X_PDB, Y_P + 0.3, "Metal2", "Metal3")
vwire("Metal3", X_PDB, YS + 1.68, Y_PDB)
via(X_PDB, Y_PDB, "Metal2", "Metal3")
vwire("Metal3", X_PD, YS + 0.565, Y_PD)
via(X_PD, Y_PD, "Metal2", "Metal3")
# XMPBO and XMPB: vbb to vdd in power-down, and the buffer's unit device
gate_to(small_pmos(X_PBO, 0.3), Y_PDB)
via(X_PBO + 0.93, Y_P + 0.15, "Metal1", "Metal2")
vwire("Metal2", X_PBO + 0.93, YC + 2.15, Y_P + 0.15)
place("pmosHV", X_PB, Y_P, w="4u", l="2u", ng="1")
gate_contact(X_PB + 0.34, X_PB + 2.34, Y_P + 4.5, Y_P + 4.0, 4)
rect("Metal1", X_PB + 0.07, Y_P - 1.2, X_PB + 0.23, Y_P + 0.5)
rect("Metal1", X_PB + 2.45, Y_P + 3.9, X_PB + 2.61, Y_P + 4.65)                   # diode connection
hwire("Metal1", X_PB + 1.34, X_PB + 2.61, Y_P + 4.5)
via(X_PB + 2.53, Y_P + 0.5, "Metal1", "Metal2")
vwire("Metal2", X_PB + 2.53, YC + 2.15, Y_P + 0.5)
label("Metal2", X_PB + 2.53, Y_P - 1.5, "vbb")
# pdb and pd lines
hwire("Metal2", X_PT + 0.54, X_PBO + 0.54, Y_PDB)
label("Metal2", 80.0, Y_PDB, "pdb")
hwire("Metal2", X_SP + 0.54, X_PD, Y_PD)
label("Metal2", X_GL, Y_PD, "pd")
# well and its tie
place("ntap1", -0.3, Y_P - 2.0, w="99.6u", l="1u")
rect("NWell", -1.2, Y_P - 2.7, 100.0, Y_P + 7.2)
label("Metal1", 50.0, Y_P - 1.5, "vdd")

# thick gate oxide over the whole block
rect("ThickGateOx", -2.4, -3.2, x0 + 0.3, Y_P + 7.2)

top.flatten(True)
for c in [c for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
    layout.delete_cell(c.cell_index())
layout.write(output)
