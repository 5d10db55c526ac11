#!/usr/bin/env python3
# level_up layout

from draw import METAL1, NWELL, TGO, Block, diffusion, output_path

DEVICES = {
    "n_in": ("sg13_hv_nmos", "w 2 l 0.45 nf 1 topc 1 botc 0"),
    "n_pull": ("sg13_hv_nmos", "w 3 l 0.45 nf 4 conn_gates 1 topc 1 botc 0"),
    "n_first": ("sg13_hv_nmos", "w 1.5 l 0.45 nf 1 topc 1 botc 0"),
    "n_second": ("sg13_hv_nmos", "w 2 l 0.45 nf 2 conn_gates 1 topc 1 botc 0"),
    "p_in": ("sg13_hv_pmos", "w 3 l 0.4 nf 2 conn_gates 1 topc 0 botc 1"),
    "p_up": ("sg13_hv_pmos", "w 0.7 l 1 nf 1 topc 0 botc 1"),
    "p_first": ("sg13_hv_pmos", "w 1.2 l 0.4 nf 1 topc 0 botc 1"),
    "p_second": ("sg13_hv_pmos", "w 2.5 l 0.4 nf 4 conn_gates 1 topc 0 botc 1"),
}

gds_path = output_path("level_up")

block = Block("level_up", DEVICES)
box, hwire, vwire, via, pin, tie = block.box, block.hwire, block.vwire, block.via, block.pin, block.tie


def size(key):
    (x0, y0), (x1, y1) = diffusion(block.cells[key])
    return x1 - x0, y1 - y0


# Rows from the south edge: vssa on the substrate tie, the NMOS row with its tops aligned, a
# channel of four gate tracks, the PMOS row with its bottoms aligned, vddd on the
# input inverter's NWell tie and vdda on the ties of the two outer NWells. The heights follow
# the tallest device of each row, so a resized device moves the ties instead of running into them.
Y_VSSA = 0.6
Y_NMOS_TOP = Y_VSSA + 0.8 + max(size(key)[1] for key in DEVICES if key[0] == "n")
Y_NMOS_GATE, Y_MID, Y_Q, Y_QB = (Y_NMOS_TOP + 0.295 + 0.6 * index for index in range(4))
Y_PMOS = Y_QB + 0.9
Y_PMOS_TOP = Y_PMOS + max(size(key)[1] for key in DEVICES if key[0] == "p")
Y_VDDD = Y_PMOS_TOP + 1.0
Y_VDDA = Y_VDDD + 0.8
HEIGHT = Y_VDDA + 1.0

# Columns as distances from the cell's axis, outwards: the input inverter on the axis, its
# NWell at vddd 1.8 um clear of the vdda NWells (NW.b1), then on each side the pull-down under
# its pull-up, the first output stage and the second. Every PMOS cell carries 0.62 um of NWell.
WELL_EDGE = 0.9
IN_HALF = size("p_in")[0] / 2
ISLAND_HALF = IN_HALF + 0.62
SIDE_WELL = ISLAND_HALF + 1.8
U_Q = SIDE_WELL + 0.62 + 0.15
U_PULL_OUT = U_Q + 0.15 + 0.83
U_UP_OUT = U_Q - 0.15 + size("p_up")[0]
U_FIRST_IN = U_UP_OUT + 0.8
U_FIRST_OUT = U_FIRST_IN + size("p_first")[0]
U_SECOND_IN = U_FIRST_OUT + 0.8
U_SECOND_OUT = U_SECOND_IN + size("p_second")[0]
X_AXIS = U_SECOND_OUT + 0.62 + WELL_EDGE
WIDTH = 2 * X_AXIS


def column(key, u_outer, sign, y0):
    """Place a device with its outer diffusion edge u_outer from the axis, west (-1) or east (+1)."""
    width = size(key)[0]
    x0 = X_AXIS + sign * u_outer - (width if sign > 0 else 0)
    return block.place(key, x0, y0)


def outer(device, sign, index):
    """The index-th source or drain strip counted from the device's outer edge."""
    return device.strip(index if sign < 0 else device.fingers - index)


def nmos(key, u_outer, sign):
    return column(key, u_outer, sign, Y_NMOS_TOP - size(key)[1])


def pmos(key, u_outer, sign):
    return column(key, u_outer, sign, Y_PMOS)


# Place the input inverter on the axis with its drains in line
inverter_p = block.place("p_in", X_AXIS - IN_HALF, Y_PMOS)
inverter_n = block.place("n_in", X_AXIS - 0.15, Y_NMOS_TOP - size("n_in")[1])
X_INB, X_IN = X_AXIS, inverter_n.strip(1)

# Place each side as the mirror image of the other: q and out to the west, qb and outb to the east
SECOND_INSET = (size("p_second")[0] - size("n_second")[0]) / 2
sides = []
for sign in (-1, 1):
    sides.append({
        "sign": sign,
        "pull": nmos("n_pull", U_PULL_OUT, sign),
        "up": pmos("p_up", U_UP_OUT, sign),
        "first_n": nmos("n_first", U_FIRST_OUT, sign),
        "first_p": pmos("p_first", U_FIRST_OUT, sign),
        "second_n": nmos("n_second", U_SECOND_OUT - SECOND_INSET, sign),
        "second_p": pmos("p_second", U_SECOND_OUT, sign),
    })
west, east = sides

# Draw the wells, the thick-oxide area and the ties. Every NWell stays 0.9 um inside the west
# and east edges, half of NW.b1, so that a neighbour's NWell on any supply can abut either side.
Y_WELL = Y_PMOS - 0.62
box(NWELL, X_AXIS - ISLAND_HALF, Y_WELL, X_AXIS + ISLAND_HALF, Y_VDDD + 0.8)
box(NWELL, WELL_EDGE, Y_WELL, X_AXIS - SIDE_WELL, Y_VDDA + 0.8)
box(NWELL, X_AXIS + SIDE_WELL, Y_WELL, WIDTH - WELL_EDGE, Y_VDDA + 0.8)
box(TGO, 0, 0, WIDTH, HEIGHT)
tie(0.4, WIDTH - 0.4, Y_VSSA, "p")
tie(X_AXIS - IN_HALF, X_AXIS + IN_HALF, Y_VDDD, "n")
tie(WELL_EDGE + 0.62, X_AXIS - SIDE_WELL - 0.62, Y_VDDA, "n")
tie(X_AXIS + SIDE_WELL + 0.62, WIDTH - WELL_EDGE - 0.62, Y_VDDA, "n")


def gate_box(n, p):
    """Join an NMOS gate strap to the PMOS gate strap over it across the channel."""
    box(METAL1, n.x0 + 0.02, n.y1 + 0.14, n.x1 - 0.02, p.y0 - 0.14)


def drains(n, p, x, metal):
    """Join an NMOS drain strip to the PMOS drain strip over it, in Metal2 or Metal3."""
    y_n, y_p = (n.y0 + n.y1) / 2, (p.y0 + p.y1) / 2
    vwire(metal, x, y_n, y_p)
    via(x, y_n, 1, metal)
    via(x, y_p, 1, metal)


# Wire the input inverter: sources to their ties, inb up the axis in Metal3
inverter_n.to_tie(1, Y_VSSA)
inverter_p.to_tie(0, Y_VDDD)
gate_box(inverter_n, inverter_p)
drains(inverter_n, inverter_p, X_INB, 3)

# Take in from the south edge to the inverter's gate
via(X_IN, Y_NMOS_GATE, 1, 3)
vwire(3, X_IN, 0.15, Y_NMOS_GATE)
via(X_INB, Y_NMOS_GATE, 2)

# Wire each side the same way
for side, gate_net_x in ((west, X_INB), (east, X_IN)):
    sign = side["sign"]
    pull, up = side["pull"], side["up"]
    first_n, first_p = side["first_n"], side["first_p"]
    second_n, second_p = side["second_n"], side["second_p"]

    # Drive the pull-down's gate at its inner end, from inb to the west and in to the east
    pull.widen(pull.strip(0), pull.strip(pull.fingers), "top")
    x_pull_gate = pull.gate(pull.fingers - 1 if sign < 0 else 0)
    hwire(2, gate_net_x, x_pull_gate, Y_NMOS_GATE)
    via(x_pull_gate, Y_NMOS_GATE, 1)

    # Join the pull-down's drains to the pull-up's drain in Metal3
    x_q = outer(pull, sign, 1)
    pull.to_tie(0, Y_VSSA)
    pull.track(1, (pull.y0 + pull.y1) / 2)
    via(x_q, (pull.y0 + pull.y1) / 2, 2)
    y_up = (up.y0 + up.y1) / 2
    vwire(3, x_q, (pull.y0 + pull.y1) / 2, y_up)
    via(x_q, y_up, 1, 3)
    up.to_tie(1 if sign > 0 else 0, Y_VDDA)

    # Bring the pull-up's gate strap down to the cross-coupling tracks
    x_up_gate = up.gate(0)
    up.widen(x_up_gate - 0.3, x_up_gate + 0.3, "bottom")
    block.stub(x_up_gate, Y_Q, up.gate_y("bottom"))
    side["x_q"], side["x_up_gate"] = x_q, x_up_gate

    # Wire the first output stage, whose drain strips face outwards
    first_n.to_tie(1 if sign < 0 else 0, Y_VSSA)
    first_p.to_tie(1 if sign < 0 else 0, Y_VDDA)
    gate_box(first_n, first_p)
    x_mid = outer(first_n, sign, 0)
    drains(first_n, first_p, x_mid, 2)
    side["x_first_gate"] = first_n.gate(0) - sign * 0.3

    # Wire the second output stage and its gate from the first stage's drains
    second_n.to_tie(0, Y_VSSA)
    second_p.to_tie(0, Y_VDDA)
    gate_box(second_n, second_p)
    x_second_gate = second_n.x1 - 0.3 if sign < 0 else second_n.x0 + 0.3
    hwire(2, x_mid, x_second_gate, Y_MID)
    via(x_second_gate, Y_MID, 1)

    # Take the output from both drains up to the north edge in Metal3
    x_out = second_n.strip(1)
    y_out_n, y_out_p = (second_n.y0 + second_n.y1) / 2, (second_p.y0 + second_p.y1) / 2
    via(x_out, y_out_n, 1, 3)
    second_p.track(1, y_out_p)
    via(x_out, y_out_p, 2)
    vwire(3, x_out, y_out_n, HEIGHT - 0.15)
    side["x_out"] = x_out

# Cross-couple the pull-ups: q from the west first stage's gate to the east pull-up's gate, and
# qb as its mirror image one track higher. The two lines differ only in their height.
for own, other, y in ((west, east, Y_Q), (east, west, Y_QB)):
    hwire(2, own["x_first_gate"], other["x_up_gate"], y)
    via(own["x_first_gate"], y, 1)
    via(other["x_up_gate"], y, 1)
    via(own["x_q"], y, 2)

# Join each tie to its Metal2 rail every 1.5 um or so
for y, x0, x1 in ((Y_VSSA, 0.8, WIDTH - 0.8), (Y_VDDD, X_AXIS - 0.6, X_AXIS + 0.6),
                  (Y_VDDA, WELL_EDGE + 1.0, X_AXIS - SIDE_WELL - 1.0),
                  (Y_VDDA, X_AXIS + SIDE_WELL + 1.0, WIDTH - WELL_EDGE - 1.0)):
    count = max(2, round((x1 - x0) / 1.5) + 1)
    for index in range(count):
        via(x0 + index * (x1 - x0) / (count - 1), y, 1)

# Label the ports: supplies as rails across the cell, in on the south edge in Metal3, out and
# outb on the north edge in Metal3
for name, y in (("vssa", Y_VSSA), ("vddd", Y_VDDD), ("vdda", Y_VDDA)):
    pin(2, name, 0, y - 0.15, WIDTH, y + 0.15)
pin(3, "in", X_IN - 0.15, 0, X_IN + 0.15, 1.0)
for name, side in (("out", west), ("outb", east)):
    pin(3, name, side["x_out"] - 0.15, HEIGHT - 1.0, side["x_out"] + 0.15, HEIGHT)

# Write the layout
block.write(gds_path)
