#!/usr/bin/env python3
# sampler layout

import gdstk

from draw import METAL1, METAL3, METAL4, METAL5, NWELL, TGO, TOPMETAL1, TOPVIA1, Block, output_path

DEVICES = {
    "n_input": ("sg13_hv_nmos", "w 4 l 0.45 nf 4 conn_gates 1 topc 0 botc 1"),
    "p_input": ("sg13_hv_pmos", "w 4 l 0.4 nf 8 conn_gates 1 topc 0 botc 1"),
    "n_ramp": ("sg13_hv_nmos", "w 2.5 l 0.45 nf 4 conn_gates 1 topc 0 botc 1"),
    "p_ramp": ("sg13_hv_pmos", "w 2.5 l 0.4 nf 8 conn_gates 1 topc 0 botc 1"),
    "n_reset": ("sg13_hv_nmos", "w 4 l 0.45 nf 1 topc 0 botc 1"),
    "n_dummy": ("sg13_hv_nmos", "w 2 l 0.45 nf 1 topc 0 botc 1"),
}

gds_path = output_path("sampler")

block = Block("sampler", DEVICES)
top = block.top
box, hwire, vwire, via, pin, tie = block.box, block.hwire, block.vwire, block.via, block.pin, block.tie

# Rows from the south edge: substrate tie, NWell tie, switches with their tops aligned
Y_TIE_P, Y_TIE_N = 1.2, 4.0
Y_ROW, Y_ROW_TOP = 5.6, 9.6

# Place the calibration gate and vin1's gate west of vin0's, their PMOS back to back in one NWell
n_cal = block.place("n_input", 2.0, Y_ROW)
p_cal = block.place("p_input", n_cal.x1 + 2.2, Y_ROW)
p_in1 = block.place("p_input", p_cal.x1 + 1.4, Y_ROW)
n_in1 = block.place("n_input", p_in1.x1 + 2.2, Y_ROW)

# Place vin0's gate and the ramp gate, the two PMOS in one NWell
n_in0 = block.place("n_input", n_in1.x1 + 1.8, Y_ROW)
p_in0 = block.place("p_input", n_in0.x1 + 2.2, Y_ROW)
p_ramp = block.place("p_ramp", p_in0.x1 + 1.4, Y_ROW_TOP - 2.5)
n_ramp = block.place("n_ramp", p_ramp.x1 + 2.2, Y_ROW_TOP - 2.5)

# Everything from Cs east keeps its place beside vin0's gate
X_SHIFT = n_in0.x0 - 2.0
X_EAST = X_SHIFT + 47.2

# Place the reset switch between its half-size dummies on one row, topp to the west
X_RESET_ROW = X_SHIFT + 41.5
dummy_topp = block.place("n_dummy", X_RESET_ROW, Y_ROW)
reset = block.place("n_reset", dummy_topp.x1 + 0.6, Y_ROW)
dummy_vcm = block.place("n_dummy", reset.x1 + 0.6, Y_ROW)

# Draw the wells, the thick-oxide area and the ties
box(NWELL, p_cal.x0 - 1.0, Y_TIE_N - 1.0, p_in1.x1 + 1.0, Y_ROW_TOP + 1.0)
box(NWELL, p_in0.x0 - 1.0, Y_TIE_N - 1.0, p_ramp.x1 + 1.0, Y_ROW_TOP + 1.0)
box(TGO, 0.2, Y_TIE_P - 0.6, X_EAST - 0.2, Y_ROW_TOP + 1.2)
tie(0.6, X_EAST - 0.6, Y_TIE_P, "p")
tie(p_cal.x0 - 0.2, p_in1.x1 + 0.2, Y_TIE_N, "n")
tie(p_in0.x0 - 0.2, p_ramp.x1 + 0.2, Y_TIE_N, "n")

# Join bottom on the odd strips of all eight devices
GATES = (n_cal, p_cal, p_in1, n_in1, n_in0, p_in0, p_ramp, n_ramp)
Y_BOTTOM, Y_SOURCE = Y_ROW_TOP - 0.6, Y_ROW_TOP - 1.8
hwire(2, n_cal.strip(1), n_ramp.strip(n_ramp.fingers - 1), Y_BOTTOM)
for device in GATES:
    for x in device.strips(1):
        via(x, Y_BOTTOM, 1)

# Join each gate's sources on the even strips
for west, east in ((n_cal, p_cal), (p_in1, n_in1), (n_in0, p_in0), (p_ramp, n_ramp)):
    hwire(2, west.strip(0), east.strip(east.fingers), Y_SOURCE)
    for device in (west, east):
        for x in device.strips(0):
            via(x, Y_SOURCE, 1)

# Wire vcal to the west edge, and vin1, vin0 and ramp down to the south edge
X_RAMP = n_ramp.x1 + 0.8
hwire(2, 0.15, n_cal.strip(0), Y_SOURCE)
hwire(2, n_ramp.strip(n_ramp.fingers), X_RAMP, Y_SOURCE)
risers = {"vin1": n_in1.strip(n_in1.fingers), "vin0": n_in0.strip(0), "ramp": X_RAMP}
for x in risers.values():
    via(x, Y_SOURCE, 2)
    vwire(3, x, 0.15, Y_SOURCE)

# Take each gate strap down to its own pin
for name, device, index in (("trkc", n_cal, 1), ("trkcb", p_cal, 3), ("trk1b", p_in1, 3), ("trk1", n_in1, 1),
                            ("trk0", n_in0, 1), ("trk0b", p_in0, 3), ("rmpb", p_ramp, 4), ("rmp", n_ramp, 2)):
    device.widen(device.strip(0), device.strip(device.fingers), "bottom")
    x, y = device.gate(index), device.gate_y("bottom")
    via(x, y, 1, 3)
    vwire(3, x, 0.15, y)
    risers[name] = x

# Connect the NWell ties to vdda between the PMOS of each well
X_PMOS_GAP = (p_in0.x1 + p_ramp.x0) / 2
X_PMOS_GAP_WEST = (p_cal.x1 + p_in1.x0) / 2
via(X_PMOS_GAP, Y_TIE_N, 1, 3)
vwire(3, X_PMOS_GAP, 0.15, Y_TIE_N)
via(X_PMOS_GAP_WEST, Y_TIE_N, 1)
hwire(2, X_PMOS_GAP_WEST, X_PMOS_GAP, Y_TIE_N)

# Place Cs above the gates and bring bottom up to its Metal5 plate
CS_SIZE, X_CS, Y_CS = 36.5, X_SHIFT + 1.0, 12.0
cs = block.capacitor("sampler_cs", CS_SIZE)
top.add(gdstk.Reference(cs, (X_CS, Y_CS)))
via(X_PMOS_GAP, Y_BOTTOM, 2, 5)
box(METAL5, X_PMOS_GAP - 0.5, Y_BOTTOM - 0.5, X_PMOS_GAP + 0.5, Y_CS)
PLATE_EAST, PLATE_TOP = X_CS + CS_SIZE + 0.6, Y_CS + CS_SIZE + 0.6

# The vssa wall runs in Metal3 to Metal5 between the bottom plate and everything on topp,
# so that topp sees vssa rather than bottom on its way to the reset switch.
X_WALL = PLATE_EAST + 1.1
box(METAL3, X_WALL - 0.5, 0, X_WALL + 0.5, PLATE_TOP)
for metal in (METAL4, METAL5):
    box(metal, X_WALL - 0.5, Y_CS - 0.6, X_WALL + 0.5, PLATE_TOP)
via(X_WALL, Y_TIE_P, 1, 3)
for index in range(6):
    via(X_WALL, Y_CS + 0.5 + index * 7.0, 3, 5)

# Take topp east off the top plate in TopMetal1, over the wall, and down beside it
X_STACK, Y_EXIT = X_WALL + 1.6, Y_CS + 1.2
box(TOPMETAL1, X_CS + CS_SIZE - 1.0, Y_EXIT - 1.0, X_STACK + 1.0, Y_EXIT + 1.0)
box(TOPVIA1, X_STACK - 0.21, Y_EXIT - 0.21, X_STACK + 0.21, Y_EXIT + 0.21)
box(METAL5, X_STACK - 0.5, Y_EXIT - 0.5, X_EAST - 1.0, Y_EXIT + 0.5)
via(X_STACK, Y_EXIT, 3, 5)
Y_TRACK = Y_ROW + 1.0
vwire(3, X_STACK, Y_TRACK, Y_EXIT)
via(X_STACK, Y_TRACK, 2)

# Wire the reset row: topp and vcm on their own sides, gates on the straps below
dummy_topp.track(0, Y_TRACK, x0=X_STACK, strips=dummy_topp.strips(0) + dummy_topp.strips(1) + [reset.strip(0)])
dummy_vcm.track(0, Y_TRACK, x1=X_EAST - 0.15, strips=[reset.strip(1)] + dummy_vcm.strips(0) + dummy_vcm.strips(1))
for device in (dummy_topp, reset, dummy_vcm):
    device.widen(device.gate(0) - 0.2, device.gate(0) + 0.2, "bottom")
Y_STRAP = reset.gate_y("bottom")

# Drop each gate in Metal1 below the row before it meets other wiring. topb joins the dummies
# 1 um below their straps, because along the straps it coupled 0.18 fF into topp against
# 0.08 fF from top, and the pedestal row read -0.15 mV at tt instead of -0.09 mV.
Y_TOPB = Y_STRAP - 1.0
Y_TOP_GATE = Y_TOPB - 1.0
for device, y in ((dummy_topp, Y_TOPB), (reset, Y_TOP_GATE), (dummy_vcm, Y_TOPB)):
    box(METAL1, device.gate(0) - 0.2, y - 0.2, device.gate(0) + 0.2, Y_STRAP)
hwire(2, dummy_topp.gate(0), dummy_vcm.gate(0), Y_TOPB)
via(dummy_topp.gate(0), Y_TOPB, 1)
via(dummy_vcm.gate(0), Y_TOPB, 1, 3)
vwire(3, dummy_vcm.gate(0), 0.15, Y_TOPB)
via(reset.gate(0), Y_TOP_GATE, 1, 3)
vwire(3, reset.gate(0), 0.15, Y_TOP_GATE)
risers.update({"topb": dummy_vcm.gate(0), "top": reset.gate(0)})

# Label the ports: phases, vin0, vin1, ramp and supplies at the south edge, vcal west, topp and vcm east
risers["vdda"] = X_PMOS_GAP
for name, x in risers.items():
    pin(3, name, x - 0.15, 0, x + 0.15, 3.0)
pin(3, "vssa", X_WALL - 0.5, 0, X_WALL + 0.5, 3.0)
pin(2, "vcal", 0, Y_SOURCE - 0.15, 0.6, Y_SOURCE + 0.15)
pin(2, "vcm", X_EAST - 0.6, Y_TRACK - 0.15, X_EAST, Y_TRACK + 0.15)
pin(5, "topp", X_EAST - 2.0, Y_EXIT - 0.5, X_EAST, Y_EXIT + 0.5)

# Write the layout
block.write(gds_path)
