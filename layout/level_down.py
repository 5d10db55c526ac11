#!/usr/bin/env python3
# level_down layout

from draw import METAL1, NWELL, TGO, Block, output_path

DEVICES = {
    "n": ("sg13_hv_nmos", "w 1 l 0.45 nf 1 topc 1 botc 0"),
    "p": ("sg13_hv_pmos", "w 2.5 l 0.4 nf 1 topc 0 botc 1"),
}

gds_path = output_path("level_down")

block = Block("level_down", DEVICES)
box, hwire, vwire, via, pin, tie = block.box, block.hwire, block.vwire, block.via, block.pin, block.tie

# Rails and rows from the south edge: vssa on the substrate tie, the NMOS row, the PMOS row,
# vddd on the NWell tie and the vdda strap along the north edge
WIDTH, HEIGHT = 6.4, 8.6
Y_VSSA, Y_NMOS, Y_PMOS, Y_VDDD, Y_VDDA = 0.6, 1.4, 3.7, 7.2, 8.3
Y_GATE = 3.05

# Place the two inverters side by side, each NMOS under its PMOS with their drain strips in line
X_FIRST, X_SECOND = 1.5, 3.7
inverters = []
for x in (X_FIRST, X_SECOND):
    n = block.place("n", x, Y_NMOS)
    inverters.append((n, block.place("p", n.strip(1) - 0.93, Y_PMOS)))

# Draw the wells, the thick-oxide area and the ties. The NWell stays 0.9 um inside the west and
# east edges, half of the 1.8 um between NWells of different nets (NW.b1), because a level_up
# cell with its NWell at vdda can be placed against either side.
box(NWELL, 0.9, Y_PMOS - 0.62, WIDTH - 0.9, Y_VDDD + 0.8)
box(TGO, 0, 0, WIDTH, HEIGHT)
tie(0.4, WIDTH - 0.4, Y_VSSA, "p")
tie(1.55, WIDTH - 1.55, Y_VDDD, "n")

# Wire each inverter: sources to the ties, gate straps joined between the rows, drains in Metal2
for n, p in inverters:
    n.to_tie(0, Y_VSSA)
    p.to_tie(0, Y_VDDD)
    box(METAL1, n.x0 + 0.02, n.y1 + 0.14, n.x1 - 0.02, p.y0 - 0.14)
    x = n.strip(1)
    vwire(2, x, n.y0 + 0.5, p.y0 + 1.25)
    via(x, n.y0 + 0.5, 1)
    via(x, p.y0 + 1.25, 1)

# Keep each gate via on the source side, clear of its own drain line
(n_first, _), (n_second, _) = inverters
X_IN, X_MID = n_first.gate(0) - 0.3, n_second.gate(0) - 0.3
X_MID_DRAIN, X_OUT = n_first.strip(1), n_second.strip(1)

# Take in up to the north edge in Metal3
via(X_IN, Y_GATE, 1, 3)
vwire(3, X_IN, Y_GATE, HEIGHT - 0.15)

# Join mid from the first drain line to the second gate
hwire(2, X_MID_DRAIN + 0.15, X_MID, Y_GATE)
via(X_MID, Y_GATE, 1)

# Take out down to the south edge in Metal3
via(X_OUT, Y_GATE, 2)
vwire(3, X_OUT, 0.15, Y_GATE)

# Join each tie to its Metal2 rail at three points
for y in (Y_VSSA, Y_VDDD):
    for x in (1.8, 3.2, 4.6):
        via(x, y, 1)

# Label the ports: supplies as rails across the cell, in north and out south in Metal3.
# vdda reaches no device here. Its strap is only labelled, so that the macro's vdda joins it.
for name, y in (("vssa", Y_VSSA), ("vddd", Y_VDDD), ("vdda", Y_VDDA)):
    pin(2, name, 0, y - 0.15, WIDTH, y + 0.15)
pin(3, "in", X_IN - 0.15, HEIGHT - 1.0, X_IN + 0.15, HEIGHT)
pin(3, "out", X_OUT - 0.15, 0, X_OUT + 0.15, 1.0)

# Write the layout
block.write(gds_path)
