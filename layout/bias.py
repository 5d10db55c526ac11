#!/usr/bin/env python3
# bias layout

from draw import METAL1, NWELL, TGO, Block, diffusion, output_path

DEVICES = {
    "n_row": ("sg13_hv_nmos", "w 4 l 4 nf 6 conn_gates 1 topc 1 botc 0"),
    "p_row": ("sg13_hv_pmos", "w 5 l 4 nf 26 topc 0 botc 1"),
}

gds_path = output_path("bias")

block = Block("bias", DEVICES)
box, hwire, vwire, via, pin, tie = block.box, block.hwire, block.vwire, block.via, block.pin, block.tie

# Rows from the south edge, given by the bottom of their diffusion: the substrate tie, the NMOS
# row, the PMOS row and the NWell tie
Y_VSSA, Y_NMOS, Y_PMOS, Y_VDDA = 0.6, 1.4, 8.0, 14.0
HEIGHT = Y_VDDA + 1.0
Y_IBIAS, Y_NMOS_PREF = Y_NMOS + 1.0, Y_NMOS + 3.0
Y_PREF, Y_COMP, Y_INT, Y_VTOI = Y_PMOS + 0.9, Y_PMOS + 1.9, Y_PMOS + 2.9, Y_PMOS + 3.9

# Place the PMOS row, with the NMOS row centred under it
X_LEFT = 1.5
p_row = block.place("p_row", X_LEFT, Y_PMOS)
WIDTH = p_row.x1 + X_LEFT
X_CENTRE = p_row.strip(13)
(n_x0, _), (n_x1, _) = diffusion(block.cells["n_row"])
n_row = block.place("n_row", X_CENTRE - (n_x1 - n_x0) / 2, Y_NMOS)

# Draw the wells, the thick-oxide area and the ties
box(NWELL, 0.6, Y_PMOS - 1.0, WIDTH - 0.6, Y_VDDA + 0.8)
box(TGO, 0, 0, WIDTH, HEIGHT)
tie(0.4, WIDTH - 0.4, Y_VSSA, "p")
tie(1.4, WIDTH - 1.4, Y_VDDA, "n")

# NMOS row: xmn_in (A) and xmn_ref (B) as A B B A between dummies. Fingers 1 to 4 are active, with
# ibias on strips 1 and 5, pref on strip 3 and vssa on strips 2 and 4. Fingers 0 and 5 are the
# dummies: every gate of the row is on ibias, and each dummy's outer strip joins the gate strap,
# so both are shorted on ibias and LVS drops them.
for index in (2, 4):
    block.extend(n_row.strip(index), n_row.y0 + 0.2, Y_VSSA)
n_row.widen(n_row.strip(0) - 0.13, n_row.strip(6) + 0.13, "top")
for index in (0, 6):
    x = n_row.strip(index)
    box(METAL1, x - 0.13, n_row.y1 - 0.2, x + 0.13, n_row.y1 + 0.3)
n_row.track(0, Y_IBIAS, x0=0.15, strips=[n_row.strip(index) for index in (0, 1, 5, 6)])

# Take pref from the NMOS row up to the PMOS row in Metal3
X_PREF = n_row.strip(3)
via(X_PREF, Y_NMOS_PREF, 1, 3)
vwire(3, X_PREF, Y_NMOS_PREF, Y_PREF)
via(X_PREF, Y_PREF, 2)

# PMOS row: xmp_ref (R) and the three outputs (C for ib_comp, I for ib_int, V for ib_vtoi) in
# twelve units of two fingers. Unit k is fingers 2k+1 and 2k+2 on drain strip 2k+2, between
# source strips. The order puts each device's three units on position sums of 16 or 17 against
# an ideal 16.5, so every centroid lies within a sixth of a unit of the row's centre.
PATTERN = "RCIVICVRVRCI"
tracks = {"R": Y_PREF, "C": Y_COMP, "I": Y_INT, "V": Y_VTOI}
drains = {side: [p_row.strip(2 * k + 2) for k, unit in enumerate(PATTERN) if unit == side] for side in tracks}

# Sources and the dummies' outer strips up to the NWell tie
p_row.to_tie(1, Y_VDDA)
for index in (0, 26):
    block.extend(p_row.strip(index), p_row.y1 - 0.2, Y_VDDA)

# Short each end dummy's gate to its outer strip, which is on vdda
for finger, outer in ((0, 0), (25, 26)):
    x_gate, x_strip = p_row.gate(finger), p_row.strip(outer)
    box(METAL1, min(x_gate - 0.48, x_strip - 0.13), p_row.y0 - 0.45,
        max(x_gate + 0.48, x_strip + 0.13), p_row.y0 + 0.3)

# Join the active gates on one strap and tie it to pref
p_row.widen(p_row.gate(1) - 0.48, p_row.gate(24) + 0.48, "bottom")
Y_GATE = p_row.gate_y("bottom")
via(X_PREF, Y_GATE, 1)
vwire(2, X_PREF, Y_GATE, Y_PREF)

# Drain tracks: pref over to the Metal3 riser, the outputs on to the east edge
p_row.track(0, Y_PREF, x0=X_PREF, strips=drains["R"])
for side in "CIV":
    p_row.track(0, tracks[side], x1=WIDTH - 0.15, strips=drains[side])

# Join each tie to its Metal2 rail every 10 um or so
count = int((WIDTH - 4) / 10) + 1
for y in (Y_VSSA, Y_VDDA):
    for index in range(count):
        via(2 + index * (WIDTH - 4) / (count - 1), y, 1)

# Label the ports: supplies as rails across the cell, ibias at the west edge, outputs at the east edge
for name, y in (("vssa", Y_VSSA), ("vdda", Y_VDDA)):
    pin(2, name, 0, y - 0.15, WIDTH, y + 0.15)
pin(2, "ibias", 0, Y_IBIAS - 0.15, 0.6, Y_IBIAS + 0.15)
for name, side in (("ib_comp", "C"), ("ib_int", "I"), ("ib_vtoi", "V")):
    pin(2, name, WIDTH - 0.6, tracks[side] - 0.15, WIDTH, tracks[side] + 0.15)

# Write the layout
block.write(gds_path)
