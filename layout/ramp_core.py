#!/usr/bin/env python3
# ramp_core layout

import gdstk

from draw import (EXTBLOCK, METAL1, METAL5, NWELL, TGO, TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2, VIA4,
                  Block, output_path, diffusion)

DEVICES = {
    "n_out": ("sg13_hv_nmos", "w 4 l 2 nf 18 conn_gates 1 topc 0 botc 1"),
    "n_bias_tail": ("sg13_hv_nmos", "w 4 l 2 nf 8 conn_gates 1 topc 1 botc 0"),
    "n_pair": ("sg13_hv_nmos", "w 4 l 1 nf 8 topc 1 botc 1"),
    "p_out": ("sg13_hv_pmos", "w 5 l 0.6 nf 24 conn_gates 1 topc 0 botc 1"),
    "p_mirror": ("sg13_hv_pmos", "w 5 l 0.6 nf 8 conn_gates 1 topc 0 botc 1"),
    "p_close": ("sg13_hv_pmos", "w 5 l 0.4 nf 4 conn_gates 1 topc 1 botc 0"),
    "p_reset": ("sg13_hv_pmos", "w 5 l 0.4 nf 8 conn_gates 1 topc 1 botc 0"),
    "p_start": ("sg13_hv_pmos", "w 5 l 0.4 nf 4 conn_gates 1 topc 1 botc 0"),
    "p_delay": ("sg13_hv_pmos", "w 2 l 1 nf 1 topc 1 botc 0"),
    "n_close": ("sg13_hv_nmos", "w 5 l 0.45 nf 2 conn_gates 1 topc 0 botc 1"),
    "n_reset": ("sg13_hv_nmos", "w 5 l 0.45 nf 4 conn_gates 1 topc 0 botc 1"),
    "n_start": ("sg13_hv_nmos", "w 5 l 0.45 nf 1 topc 0 botc 1"),
    "n_delay": ("sg13_hv_nmos", "w 1 l 1 nf 1 topc 0 botc 1"),
    "p_dummy": ("sg13_hv_pmos", "w 5 l 0.4 nf 3 conn_gates 1 topc 1 botc 0"),
    "n_dummy": ("sg13_hv_nmos", "w 3.75 l 0.45 nf 2 conn_gates 1 topc 1 botc 0"),
    "r_zero": ("rppd", "w 1 l 7.5 bar 0 guard 0"),
}

gds_path = output_path("ramp_core")

block = Block("ramp_core", DEVICES)
top, cells = block.top, block.cells
box, hwire, vwire, via, pin, tie = block.box, block.hwire, block.vwire, block.via, block.pin, block.tie

# Place Cf's 16 units inside a ring of 20 dummies
UNIT, PITCH = 13.75, 15.6
unit = block.capacitor("ramp_core_cf_unit", UNIT)


def unit_origin(column, row):
    return column * PITCH + 0.6, row * PITCH + 0.6


def in_core(column, row):
    return 1 <= column <= 4 and 1 <= row <= 4


for column in range(6):
    for row in range(6):
        top.add(gdstk.Reference(unit, unit_origin(column, row)))

# Bridge neighbours within the core and along the ring. Top plate bridges sit at the middle of
# a side and bottom plate ones near its start, so that none lies over the other.
for column in range(6):
    for row in range(6):
        x, y = unit_origin(column, row)
        for right, up in ((1, 0), (0, 1)):
            other = (column + right, row + up)
            if other[0] > 5 or other[1] > 5:
                continue
            ring = (column in (0, 5) or row in (0, 5)) and (other[0] in (0, 5) or other[1] in (0, 5))
            if not (in_core(column, row) and in_core(*other)) and not (ring and (right and row in (0, 5) or up and column in (0, 5))):
                continue
            if right:
                box(TOPMETAL1, x + UNIT - 0.4, y + UNIT / 2 - 2, x + PITCH + 0.4, y + UNIT / 2 + 2)
                box(METAL5, x + UNIT + 0.15, y + 0.4, x + PITCH - 0.15, y + 2.4)
            else:
                box(TOPMETAL1, x + UNIT / 2 - 2, y + UNIT - 0.4, x + UNIT / 2 + 2, y + PITCH + 0.4)
                box(METAL5, x + 0.4, y + UNIT + 0.15, x + 2.4, y + PITCH - 0.15)

# Tie the dummies' top plates to their bottom plates outside the right column
x, y = unit_origin(5, 1)
box(METAL5, x + UNIT + 0.3, y + 5.375, x + UNIT + 3.2, y + 8.375)
box(TOPMETAL1, x + UNIT - 0.4, y + 5.875, x + UNIT + 3.2, y + 7.875)
box(TOPVIA1, x + UNIT + 2.35, y + 6.665, x + UNIT + 2.77, y + 7.085)
ARRAY_SIZE = 5 * PITCH + UNIT + 1.2


# Place the transistors right of the array, in rows given by the bottom of their diffusion
X0 = ARRAY_SIZE + 4.05
Y_OUT, Y_AMP, Y_PMOS, Y_SWITCH_P, Y_SWITCH_N = 44.0, 50.4, 58.6, 65.6, 74.0
Y_TIE_B, Y_TIE_C, Y_TIE_D = 48.98, 64.58, 80.58
TIE_LEFT, TIE_RIGHT = X0 - 2.6, X0 + 45.2

n_out = block.place("n_out", X0 + 0.93, Y_OUT)
n_bias_tail = block.place("n_bias_tail", X0 + 1.83, Y_AMP)
n_pair = block.place("n_pair", X0 + 27.33, Y_AMP)
p_out = block.place("p_out", X0 + 1.59, Y_PMOS)
p_mirror = block.place("p_mirror", X0 + 30.93, Y_PMOS)

COLUMNS = {"close": X0 + 4.0, "reset": X0 + 12.0, "start": X0 + 20.0, "delay1": X0 + 25.0, "delay2": X0 + 29.5,
           "dummy": X0 + 35.0}


def column_device(name, column, y0, y1=None):
    (ax0, ay0), (ax1, ay1) = diffusion(cells[name])
    return block.place(name, COLUMNS[column] - (ax1 - ax0) / 2, y0 if y1 is None else y1 - (ay1 - ay0))


Y_SWITCH_P_TOP = Y_SWITCH_P + 5.0
X_RAMP = COLUMNS["close"] - 1.6
p_close = column_device("p_close", "close", None, Y_SWITCH_P_TOP)
p_reset = column_device("p_reset", "reset", None, Y_SWITCH_P_TOP)
p_start = column_device("p_start", "start", None, Y_SWITCH_P_TOP)
p_delay1 = column_device("p_delay", "delay1", None, Y_SWITCH_P_TOP)
p_delay2 = column_device("p_delay", "delay2", None, Y_SWITCH_P_TOP)
n_close = column_device("n_close", "close", Y_SWITCH_N)
n_reset = column_device("n_reset", "reset", Y_SWITCH_N)
n_start = column_device("n_start", "start", Y_SWITCH_N)
n_delay1 = column_device("n_delay", "delay1", Y_SWITCH_N)
n_delay2 = column_device("n_delay", "delay2", Y_SWITCH_N)
p_dummy = column_device("p_dummy", "dummy", None, Y_SWITCH_P_TOP)
n_dummy = column_device("n_dummy", "dummy", Y_SWITCH_N)

# Draw one NWell, one thick-oxide area and the ties
box(NWELL, X0 - 1.8, Y_PMOS - 1.2, TIE_RIGHT + 0.7, Y_SWITCH_P_TOP + 1.2)
box(TGO, TIE_LEFT - 0.5, Y_OUT - 1.5, TIE_RIGHT + 0.5, Y_TIE_D + 1.0)
tie(TIE_LEFT, TIE_RIGHT, Y_TIE_B, "p")
tie(X0 - 1.0, TIE_RIGHT, Y_TIE_C, "n")
tie(X0 - 1.0, TIE_RIGHT, Y_TIE_D, "p")

# Wire the output NMOS: ramp on odd strips, gate ib below
n_out.to_tie(0, Y_TIE_B)
n_out.track(1, Y_OUT + 2.0, x0=X_RAMP)
n_out.widen(n_out.strip(0), n_out.strip(18), "bottom")
Y_IB = n_out.gate_y("bottom")
hwire(2, n_out.strip(0), TIE_RIGHT + 1.3, Y_IB)
for x in (n_out.gate(2), n_out.gate(15)):
    via(x, Y_IB, 1)

# Wire the bias diode and the tail: drains tail, tail, ib, tail, tail, with the diode in the middle
n_bias_tail.to_tie(1, Y_TIE_B)
Y_TAIL, Y_FIRST, Y_MIRROR = Y_AMP + 0.8, Y_AMP + 2.0, Y_AMP + 3.2
hwire(2, n_bias_tail.strip(0), n_pair.strip(8), Y_TAIL)
for x in [n_bias_tail.strip(index) for index in (0, 2, 6, 8)] + n_pair.strips(0):
    via(x, Y_TAIL, 1)
X_DIODE = n_bias_tail.strip(4) - 0.6
n_bias_tail.track(0, Y_MIRROR, x0=X_DIODE, strips=[n_bias_tail.strip(4)])
n_bias_tail.widen(n_bias_tail.strip(0), n_bias_tail.strip(8), "top")
Y_GATE_AMP = n_bias_tail.gate_y("top")
X_IB = X0 + 6.0
hwire(2, n_bias_tail.strip(0), n_bias_tail.strip(8), Y_GATE_AMP)
via(n_bias_tail.gate(1), Y_GATE_AMP, 1)
vwire(3, X_IB, Y_IB, Y_GATE_AMP)
via(X_IB, Y_IB, 2)
via(X_IB, Y_GATE_AMP, 2)
vwire(3, X_DIODE, Y_MIRROR, Y_GATE_AMP)
via(X_DIODE, Y_MIRROR, 2)
via(X_DIODE, Y_GATE_AMP, 2)

# Wire the input pair in common centroid: first on strips 1 and 7 (gates vcm), mirror on 3 and 5 (gates sum)
X_FIRST, X_MIRROR = X0 + 25.5, X0 + 36.0
n_pair.track(1, Y_FIRST, x0=X_FIRST, strips=[n_pair.strip(1), n_pair.strip(7)])
n_pair.track(1, Y_MIRROR, x1=X_MIRROR, strips=[n_pair.strip(3), n_pair.strip(5)])
n_pair.widen(n_pair.gate(0) - 0.48, n_pair.gate(1) + 0.48, "top")
n_pair.widen(n_pair.gate(6) - 0.48, n_pair.gate(7) + 0.48, "top")
n_pair.widen(n_pair.gate(2) - 0.48, n_pair.gate(5) + 0.48, "bottom")
hwire(2, n_pair.strip(1), TIE_RIGHT + 1.3, Y_GATE_AMP)
for x in (n_pair.strip(1), n_pair.strip(7)):
    via(x, Y_GATE_AMP, 1)
Y_SUM_PAIR = n_pair.gate_y("bottom")
X_SUM = COLUMNS["reset"]
hwire(2, X_SUM - 0.2, n_pair.strip(4), Y_SUM_PAIR)
via(n_pair.strip(4), Y_SUM_PAIR, 1)

# Wire the PMOS mirror, interdigitated as the pair (mirror on strips 1 and 7, first on 3 and 5), and the output PMOS
p_out.to_tie(0, Y_TIE_C)
p_mirror.to_tie(0, Y_TIE_C)
Y_RAMP_P = Y_PMOS + 2.5
p_out.track(1, Y_RAMP_P, x0=X_RAMP)
p_mirror.track(1, Y_PMOS + 1.0, x1=X_MIRROR, strips=[p_mirror.strip(1), p_mirror.strip(7)])
p_mirror.track(1, Y_PMOS + 4.0, x0=X_FIRST, strips=[p_mirror.strip(3), p_mirror.strip(5)])
p_out.widen(p_out.strip(0), p_out.strip(24), "bottom")
p_mirror.widen(p_mirror.strip(0), p_mirror.strip(8), "bottom")
Y_GATE_P = p_out.gate_y("bottom")
hwire(2, p_out.strip(0), X_FIRST + 0.2, Y_GATE_P)
via(p_out.gate(12), Y_GATE_P, 1)
hwire(2, p_mirror.strip(0), X_MIRROR + 0.2, Y_GATE_P)
via(p_mirror.gate(4), Y_GATE_P, 1)

# Join mirror across the rows
vwire(3, X_MIRROR, Y_MIRROR, Y_PMOS + 1.0)
for y in (Y_MIRROR, Y_GATE_P, Y_PMOS + 1.0):
    via(X_MIRROR, y, 2)

# Place the Miller capacitor under the output stage and take first up from its top plate
MILLER = 35.5
miller = block.capacitor("ramp_core_cc", MILLER)
top.add(gdstk.Reference(miller, (X0 + 0.6, 0.6)))
Y_FIRST_STACK = MILLER + 3.0
box(TOPMETAL1, X_FIRST - 1.0, MILLER - 0.6, X_FIRST + 1.0, Y_FIRST_STACK + 0.7)
box(TOPVIA1, X_FIRST - 0.21, Y_FIRST_STACK - 0.21, X_FIRST + 0.21, Y_FIRST_STACK + 0.21)
box(METAL5, X_FIRST - 0.5, Y_FIRST_STACK - 0.5, X_FIRST + 0.5, Y_FIRST_STACK + 1.7)
via(X_FIRST, Y_FIRST_STACK + 1.2, 3, 5)
vwire(3, X_FIRST, Y_FIRST_STACK + 1.2, Y_PMOS + 4.0)
for y in (Y_FIRST, Y_GATE_P, Y_PMOS + 4.0):
    via(X_FIRST, y, 2)

# Place the nulling resistor beside it. Magic writes rppd without EXTBlock, so it is added here.
X_R = X0 + 40.0
top.add(gdstk.Reference(cells["r_zero"], (X_R, 20.0)))
box(EXTBLOCK, X_R - 0.68, 20.0 - 4.36, X_R + 0.68, 20.0 + 4.36)
box(METAL5, X0 + MILLER + 1.0, 15.5, X_R - 1.0, 16.5)
via(X_R - 1.4, 15.97, 2, 5)
hwire(2, X_R - 1.6, X_R, 15.97)
vwire(3, X_R, 24.03, Y_OUT + 2.0)
via(X_R, 24.03, 2)
via(X_R, Y_OUT + 2.0, 2)

# Take ramp from the output stage up to the switches
vwire(3, X_RAMP, Y_OUT + 2.0, ARRAY_SIZE - 0.15)
for y in (Y_OUT + 2.0, Y_RAMP_P):
    via(X_RAMP, y, 2)

# Wire the switches: PMOS row with gates on top, NMOS row with gates at the bottom
Y_P1, Y_P2, Y_P3 = Y_SWITCH_P + 1.0, Y_SWITCH_P + 2.5, Y_SWITCH_P + 4.0
Y_N1, Y_N2, Y_N3 = Y_SWITCH_N + 1.0, Y_SWITCH_N + 2.5, Y_SWITCH_N + 4.0
Y_IRSTB = p_reset.gate_y("top")
Y_IRST = n_reset.gate_y("bottom")
Y_CLOSEB, Y_CLOSE = Y_IRSTB + 0.75, Y_IRST - 0.75

for p, n in ((p_close, n_close), (p_reset, n_reset), (p_start, n_start)):
    p.widen(p.strip(0), p.strip(p.fingers), "top")
    n.widen(n.strip(0) if n.fingers > 1 else n.gate(0) - 0.2, n.strip(n.fingers) if n.fingers > 1 else n.gate(0) + 0.2, "bottom")

X_VSTART = COLUMNS["start"] + 1.4
X_IRSTB, X_IRST = COLUMNS["reset"] + 4.6, COLUMNS["delay1"] + 2.0

# close gate: ramp on even strips, plate on odd
p_close.track(0, Y_P1, x0=X_RAMP)
n_close.track(0, Y_N1, x0=X_RAMP)
# reset gate: ramp on even strips, sum on the fewer odd ones to keep the summing node small
p_reset.track(0, Y_P1, x0=p_close.strip(4))
n_reset.track(0, Y_N1, x0=n_close.strip(2))
p_reset.track(1, Y_P3)
n_reset.track(1, Y_N3)
# start gate: plate on odd strips, vstart on even
p_close.track(1, Y_P2, x1=p_start.strip(3))
n_close.track(1, Y_N2, x1=n_start.strip(0))
p_start.track(1, Y_P2)
via(n_start.strip(0), Y_N2, 1)
p_start.track(0, Y_P3)
n_start.track(1, Y_N3, x1=X_VSTART, strips=[n_start.strip(1)])
for y in (Y_P1, Y_N1):
    via(X_RAMP, y, 2)

X_PLATE = COLUMNS["close"] + 1.6
vwire(3, X_PLATE, Y_P2, Y_N2)
via(X_PLATE, Y_P2, 2)
via(X_PLATE, Y_N2, 2)
vwire(3, X_SUM, Y_SUM_PAIR, ARRAY_SIZE - 0.15)
for y in (Y_SUM_PAIR, Y_P3, Y_N3):
    via(X_SUM, y, 2)
vwire(3, X_VSTART, Y_P3, ARRAY_SIZE - 0.15)
via(X_VSTART, Y_P3, 2)
via(X_VSTART, Y_N3, 2)

# Run irstb on the PMOS strap level, irst on the NMOS one, close and closeb between them
hwire(2, p_reset.strip(0), p_start.strip(4), Y_IRSTB)
via(p_reset.gate(3), Y_IRSTB, 1)
via(p_start.gate(1), Y_IRSTB, 1)
hwire(2, n_reset.strip(0), X_IRST, Y_IRST)
via(n_reset.gate(1), Y_IRST, 1)
via(n_start.gate(0), Y_IRST, 1)
via(COLUMNS["delay1"], Y_IRST, 1)
vwire(3, X_IRSTB, Y_IRSTB, ARRAY_SIZE - 0.15)
via(X_IRSTB, Y_IRSTB, 2)
vwire(3, X_IRST, Y_IRST, ARRAY_SIZE - 0.15)
via(X_IRST, Y_IRST, 2)

# Join the delay inverters' gates in Metal1 and their outputs in Metal3
for column, p, n in (("delay1", p_delay1, n_delay1), ("delay2", p_delay2, n_delay2)):
    x = COLUMNS[column]
    box(METAL1, x - 0.48, p.y1 + 0.14, x + 0.48, n.y0 - 0.14)
    p.to_tie(1, Y_TIE_C)
    n.to_tie(1, Y_TIE_D)
    out = p.strip(0)
    via(out, Y_P3, 1, 3)
    via(out, (n.y0 + n.y1) / 2, 1, 3)
    vwire(3, out, Y_P3, (n.y0 + n.y1) / 2)
hwire(2, n_close.gate(0), COLUMNS["delay2"] + 0.2, Y_CLOSE)
box(METAL1, n_close.gate(0) - 0.2, Y_CLOSE - 0.2, n_close.gate(0) + 0.2, n_close.y0 - 0.14)
via(n_close.gate(0), Y_CLOSE, 1)
via(COLUMNS["delay2"], Y_CLOSE, 1)
via(p_delay1.strip(0), Y_CLOSE, 2)
hwire(2, p_close.gate(1), p_delay2.strip(0), Y_CLOSEB)
box(METAL1, p_close.gate(1) - 0.2, p_close.y1 + 0.14, p_close.gate(1) + 0.2, Y_CLOSEB + 0.2)
via(p_close.gate(1), Y_CLOSEB, 1)
via(p_delay2.strip(0), Y_CLOSEB, 2)

# The reset switch's dummies, at 3/8 of its width with sources and drains on sum and gates on
# the opposite phase, take back the channel charge that the switch leaves on sum. Their gates
# and sum come over in Metal4 above the NMOS row's tie, each down its own Metal3 riser.
X_DIRST, X_DSUM, X_DIRSTB = COLUMNS["dummy"] - 3.0, COLUMNS["dummy"] + 2.6, COLUMNS["dummy"] + 4.0
Y_M4_IRST, Y_M4_SUM, Y_M4_IRSTB = 84.0, 86.0, 88.0
p_dummy.track(0, Y_P1, x1=X_DSUM, strips=p_dummy.strips(0) + p_dummy.strips(1))
n_dummy.track(0, Y_N1, x1=X_DSUM, strips=n_dummy.strips(0) + n_dummy.strips(1))
vwire(3, X_DSUM, Y_P1, Y_M4_SUM)
via(X_DSUM, Y_P1, 2)
via(X_DSUM, Y_N1, 2)
via(X_DSUM, Y_M4_SUM, 3)
hwire(4, X_SUM, X_DSUM, Y_M4_SUM)
via(X_SUM, Y_M4_SUM, 3)


def dummy_gate(device, x_riser, y_metal4, x_port):
    """Gate strap on top of a dummy, up a Metal3 riser and over in Metal4 to a port's riser."""
    device.widen(device.strip(0), device.strip(device.fingers), "top")
    y = device.gate_y("top")
    via(device.gate(1), y, 1)
    hwire(2, x_riser, device.gate(1), y)
    via(x_riser, y, 2)
    vwire(3, x_riser, y, y_metal4)
    via(x_riser, y_metal4, 3)
    hwire(4, x_port, x_riser, y_metal4)
    via(x_port, y_metal4, 3)


dummy_gate(p_dummy, X_DIRST, Y_M4_IRST, X_IRST)
dummy_gate(n_dummy, X_DIRSTB, Y_M4_IRSTB, X_IRSTB)

# Take plate out in Metal4 under the dummies and sum in TopMetal2 over them
x, y = unit_origin(4, 4)
Y_PLATE_EXIT = y + 5.4
box(VIA4, x + UNIT + 0.205, Y_PLATE_EXIT - 0.095, x + UNIT + 0.395, Y_PLATE_EXIT + 0.095)
hwire(4, x + UNIT + 0.1, X_PLATE + 0.2, Y_PLATE_EXIT)
via(X_PLATE, Y_PLATE_EXIT, 3)
vwire(3, X_PLATE, Y_PLATE_EXIT, Y_P2)

Y_SUM_EXIT, X_LAND = y + UNIT - 2.0, X0 - 1.4
box(TOPVIA2, x + UNIT - 1.6, Y_SUM_EXIT - 0.45, x + UNIT - 0.7, Y_SUM_EXIT + 0.45)
box(TOPMETAL2, x + UNIT - 2.1, Y_SUM_EXIT - 1.0, X_LAND + 1.0, Y_SUM_EXIT + 1.0)
box(TOPVIA2, X_LAND - 0.45, Y_SUM_EXIT - 0.45, X_LAND + 0.45, Y_SUM_EXIT + 0.45)
box(TOPMETAL1, X_LAND - 1.0, Y_SUM_EXIT - 2.0, X_LAND + 1.0, Y_SUM_EXIT + 1.0)
box(TOPVIA1, X_LAND - 0.21, Y_SUM_EXIT - 1.51, X_LAND + 0.21, Y_SUM_EXIT - 1.09)
box(METAL5, X_LAND - 0.5, Y_SUM_EXIT - 2.6, X_LAND + 0.5, Y_SUM_EXIT - 0.8)
via(X_LAND, Y_SUM_EXIT - 2.3, 4)
hwire(4, X_LAND, X_SUM + 0.2, Y_SUM_EXIT - 2.3)
via(X_SUM, Y_SUM_EXIT - 2.3, 3)

# Tie the dummy ring to the substrate tie, and run vssa and vdda up the right side
x, y = unit_origin(5, 3)
box(VIA4, x + UNIT + 0.205, Y_TIE_B - 0.095, x + UNIT + 0.395, Y_TIE_B + 0.095)
hwire(4, x + UNIT + 0.1, TIE_LEFT + 0.6, Y_TIE_B)
via(TIE_LEFT + 0.4, Y_TIE_B, 1, 4)
X_VSSA, X_VDDA = X0 + 40.5, TIE_RIGHT - 0.2
vwire(3, X_VSSA, Y_TIE_B, ARRAY_SIZE - 0.15)
via(X_VSSA, Y_TIE_B, 1, 3)
via(X_VSSA, Y_TIE_D, 1, 3)
vwire(3, X_VDDA, Y_TIE_C, ARRAY_SIZE - 0.15)
via(X_VDDA, Y_TIE_C, 1, 3)

# Label the ports: Metal3 at the top edge, Metal2 at the right edge
for name, x, low in (("ramp", X_RAMP, 0), ("sum", X_SUM, 0), ("irstb", X_IRSTB, 1), ("vstart", X_VSTART, 0),
                     ("irst", X_IRST, 1), ("vssa", X_VSSA, 0), ("vdda", X_VDDA, 1)):
    pin(3, name, x - 0.15, ARRAY_SIZE - 4.0, x + 0.15, ARRAY_SIZE, ARRAY_SIZE - (3.4 if low else 0.6))
for name, y in (("ib", Y_IB), ("vcm", Y_GATE_AMP)):
    pin(2, name, TIE_RIGHT + 0.7, y - 0.15, TIE_RIGHT + 1.3, y + 0.15)

# Write the layout
block.write(gds_path)
