#!/usr/bin/env python3
# vtoi layout

import gdstk

from draw import EXTBLOCK, METAL1, METAL2, METAL5, NWELL, TGO, TOPMETAL1, TOPVIA1, Block, output_path

NSD = 7

DEVICES = {
    "n_switch": ("sg13_hv_nmos", "w 5 l 0.45 nf 8 topc 0 botc 1"),
    "n_follow": ("sg13_hv_nmos", "w 6 l 1 nf 2 topc 1 botc 0"),
    "n_quad": ("sg13_hv_nmos", "w 4 l 2 nf 4 topc 1 botc 0"),
    "n_pair": ("sg13_hv_nmos", "w 4 l 2 nf 2 topc 1 botc 0"),
    "n_cbias": ("sg13_hv_nmos", "w 2 l 2 nf 1 topc 1 botc 0"),
    "p_seven": ("sg13_hv_pmos", "w 7 l 1 nf 2 topc 0 botc 1"),
    "p_pair": ("sg13_hv_pmos", "w 5 l 1 nf 10 topc 0 botc 1"),
    "r_fix": ("rppd", "w 1 l 27.84 bar 0 guard 0"),
    "r_trim5": ("rppd", "w 1 l 28.92 bar 0 guard 0"),
    "r_trim4": ("rppd", "w 1 l 28.94 bar 0 guard 0"),
    "r_trim3": ("rppd", "w 1 l 29.01 bar 0 guard 0"),
    "r_trim2": ("rppd", "w 1 l 14.44 bar 0 guard 0"),
    "r_trim1": ("rppd", "w 1 l 7.15 bar 0 guard 0"),
    "r_trim0": ("rppd", "w 1 l 3.51 bar 0 guard 0"),
    "r_zero": ("rppd", "w 1 l 28.86 bar 0 guard 0"),
    "r_tc": ("rhigh", "w 1 l 6.14 bar 0 guard 0"),
}

gds_path = output_path("vtoi")

block = Block("vtoi", DEVICES)
top, cells, lengths = block.top, block.cells, block.lengths
box, hwire, vwire, via, pin, tie = block.box, block.hwire, block.vwire, block.via, block.pin, block.tie


class Bar:
    """A resistor bar placed with the bottom of its body at y0, and its two heads."""

    def __init__(self, key, x, y0):
        self.x, self.length = x, lengths[key]
        top.add(gdstk.Reference(cells[key], (x, y0 + self.length / 2)))
        self.bottom, self.top = y0 - 0.28, y0 + self.length + 0.28

        # Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD
        box(EXTBLOCK, x - 0.68, y0 - 0.61, x + 0.68, y0 + self.length + 0.61)
        if key == "r_tc":
            box(NSD, x - 0.68, y0 - 0.61, x + 0.68, y0 + self.length + 0.61)

    def head(self, end):
        return self.top if end == "top" else self.bottom


def join(first, second, end):
    """Join two neighbouring bars' heads at the same height in Metal2."""
    hwire(2, first.x, second.x, first.head(end))


# Outline: the switch row and the resistor row on the west, the op-amp, the follower and the
# Miller capacitor on the east
WIDTH = 100.6
Y_TIE_SOUTH, Y_SWITCH, Y_TIE_ROW, Y_ROW = 0.6, 5.3, 15.4, 17.0
PITCH = 2.0

# Place the resistor row from the grounded end: a dummy, trim0 to trim5, the fixed quarters
# from fix3 to fix0, a dummy, and the rhigh bar beside the fixed end
ORDER = (["r_trim0", "r_trim1", "r_trim2", "r_trim3"] + ["r_trim4"] * 2 + ["r_trim5"] * 4 + ["r_fix"] * 12)
X_BAR0 = 3.8
dummy_west = Bar("r_trim5", X_BAR0 - PITCH, Y_ROW)
bars = [Bar(key, X_BAR0 + index * PITCH, Y_ROW) for index, key in enumerate(ORDER)]
dummy_east = Bar("r_trim5", X_BAR0 + len(ORDER) * PITCH, Y_ROW)
tc = Bar("r_tc", dummy_east.x + 2.5, Y_ROW)

# Chain the bars: neighbours i and i + 1 meet at the top for even i and at the bottom for odd i.
# seg0 and seg2 join bars of different lengths and are drawn apart below.
SEGMENT_NODES = {0: "seg0", 1: "seg1", 2: "seg2", 3: "seg3", 5: "seg4", 9: "seg5"}
for index in range(len(bars) - 1):
    if index in (0, 2):
        continue
    join(bars[index], bars[index + 1], "top" if index % 2 == 0 else "bottom")


def step_join(low, high):
    """Join a short bar's top to its taller east neighbour's top, up the gap between them."""
    x = (low.x + high.x) / 2
    hwire(2, low.x, x, low.top)
    vwire(2, x, low.top, high.top)
    hwire(2, x, high.x, high.top)
    return x


X_SEG0 = step_join(bars[0], bars[1])
X_SEG2 = step_join(bars[2], bars[3])

# Tie the grounded end and both dummies to the substrate tie under the row; the dummies are
# shorted along their bodies in Metal2
for bar in (dummy_west, bars[0], dummy_east):
    box(METAL1, bar.x - 0.13, Y_TIE_ROW, bar.x + 0.13, bar.bottom)
for bar in (dummy_west, dummy_east):
    vwire(2, bar.x, bar.bottom, bar.top)

# Take top from the last fixed bar over the east dummy to the rhigh bar in Metal3
X_HOP_WEST, X_HOP_EAST = bars[-1].x + 1.0, (dummy_east.x + tc.x) / 2
hwire(2, bars[-1].x, X_HOP_WEST, bars[-1].bottom)
hwire(3, X_HOP_WEST, X_HOP_EAST, bars[-1].bottom)
hwire(2, X_HOP_EAST, tc.x, tc.bottom)
via(X_HOP_WEST, bars[-1].bottom, 2)
via(X_HOP_EAST, tc.bottom, 2)

# Place the trim switches under the row, trim0 at the west
X_SWITCH0, SWITCH_PITCH = 1.0, 8.4
switches = [block.place("n_switch", X_SWITCH0 + k * SWITCH_PITCH, Y_SWITCH) for k in range(6)]

# Run each complement bit on its own track under the switches, out to the west edge
Y_BITS = [1.4 + 0.6 * k for k in range(6)]
for k, switch in enumerate(switches):
    switch.widen(switch.strip(0), switch.strip(8), "bottom")
    x = switch.gate(3)
    hwire(2, 0.15, x, Y_BITS[k])
    block.stub(x, Y_BITS[k], switch.gate_y("bottom"))
    via(x, Y_BITS[k], 1)
    pin(2, f"trim{k}b", 0, Y_BITS[k] - 0.15, 0.6, Y_BITS[k] + 0.15)

# The true bits reach no device. Their pins are only labelled, on the west edge by the row.
for k in range(6):
    y = 20.0 + 2.0 * k
    pin(2, f"trim{k}", 0, y - 0.15, 0.6, y + 0.15)

# Each switch's even strips sit on its own segment's upper node, its odd strips on the lower one
Y_UPPER, Y_LOWER = Y_SWITCH + 3.5, Y_SWITCH + 1.5
for switch in switches:
    switch.track(0, Y_UPPER)
    switch.track(1, Y_LOWER)

# Bring each segment node down from the row on a riser to its own bus, and up to it from the
# two switches that meet there
Y_BUS = [11.0 + 0.6 * k for k in range(6)]
junctions = {}
for index, name in SEGMENT_NODES.items():
    k = int(name[-1])
    if index == 0:
        junctions[k] = (X_SEG0, bars[0].top)
    elif index == 2:
        junctions[k] = (X_SEG2, bars[2].top)
    else:
        junctions[k] = ((bars[index].x + bars[index + 1].x) / 2, bars[index].bottom)

for k in range(6):
    x_junction, y_junction = junctions[k]
    vwire(3, x_junction, Y_BUS[k], y_junction)
    via(x_junction, y_junction, 2)
    via(x_junction, Y_BUS[k], 2)
    risers = [(switches[k].strip(2), Y_UPPER)]
    if k < 5:
        risers.append((switches[k + 1].strip(3), Y_LOWER))
    for x, y in risers:
        vwire(3, x, y, Y_BUS[k])
        via(x, y, 2)
        via(x, Y_BUS[k], 2)
    xs = [x for x, _ in risers] + [x_junction]
    hwire(2, min(xs), max(xs), Y_BUS[k])

# trim0's switch takes its lower node straight up to the substrate tie under the row
x = switches[0].strip(3)
vwire(3, x, Y_LOWER, Y_TIE_ROW)
via(x, Y_LOWER, 2)
via(x, Y_TIE_ROW, 1, 3)

# Draw the west ties and join them along the west edge
tie(0.2, 51.4, Y_TIE_ROW, "p")
tie(0.2, WIDTH - 0.2, Y_TIE_SOUTH, "p")
box(METAL1, 0.15, Y_TIE_SOUTH, 0.45, Y_TIE_ROW)
box(TGO, 0.4, Y_SWITCH - 1.0, 51.2, Y_SWITCH + 6.0)

# Place the east NMOS row: follower, drive, load, PMOS bias, ib diode and pcas bias
Y_NMOS = 5.3
follow = block.place("n_follow", 53.0, Y_NMOS - 2.0)
drive = block.place("n_quad", 58.2, Y_NMOS)
load = block.place("n_quad", 70.0, Y_NMOS)
pbias_n = block.place("n_pair", 82.0, Y_NMOS)
bias = block.place("n_pair", 89.0, Y_NMOS)
cbias = block.place("n_cbias", 96.0, Y_NMOS + 2.0)
Y_NGATE = drive.gate_y("top")

# Place the PMOS row: output source over the drive, the input pair over the load, tail and bias diode
Y_PMOS = 15.5
source = block.place("p_seven", 59.0, Y_PMOS)
pair = block.place("p_pair", 66.0, Y_PMOS + 2.0)
tail = block.place("p_seven", 82.5, Y_PMOS)
pbias_p = block.place("p_seven", 88.0, Y_PMOS)
Y_TIE_N = 24.0
box(NWELL, 57.6, Y_PMOS - 1.5, 92.0, Y_TIE_N + 0.8)
tie(58.3, 91.3, Y_TIE_N, "n")
box(TGO, 52.4, 2.5, 99.4, Y_TIE_N + 1.0)

# Risers between the rows
X_FB, X_GATE, X_FIRST, X_MIRROR, X_PBIAS = 52.0, 57.1, 69.0, 80.8, 87.5

# Sources to the ties
for device in (drive, pbias_n, bias, cbias):
    device.to_tie(0, Y_TIE_SOUTH)
load.to_tie(1, Y_TIE_SOUTH)
for device in (source, tail, pbias_p):
    device.to_tie(0, Y_TIE_N)
for strip in (0, 10):
    block.extend(pair.strip(strip), pair.y1 - 0.2, Y_TIE_N)

# NMOS gate straps, and the ib strap across the bias devices with the diode's drain on it
for device in (follow, drive, load):
    device.widen(device.strip(0), device.strip(device.fingers), "top")
box(METAL1, pbias_n.strip(0), Y_NGATE - 0.155, cbias.strip(1), Y_NGATE + 0.155)
for x in (load.strip(0), load.strip(4), bias.strip(1)):
    box(METAL1, x - 0.13, load.y1 - 0.2, x + 0.13, load.y1 + 0.3)

# PMOS gate straps: pbias on the 7u devices, the pair grouped A B B A with dummy fingers at its
# ends, A for xmp_inn (fb, mirror) and B for xmp_inp (vref, first)
for device in (source, tail, pbias_p):
    device.widen(device.strip(0), device.strip(2), "bottom")
x = pbias_p.strip(1)
box(METAL1, x - 0.13, pbias_p.y0 - 0.3, x + 0.13, pbias_p.y0 + 0.2)
Y_PBIAS = source.gate_y("bottom")
hwire(2, source.gate(0), pbias_p.gate(1), Y_PBIAS)
for device in (source, tail, pbias_p):
    via(device.gate(0), Y_PBIAS, 1)

Y_FB, Y_VREF = Y_PMOS + 0.3, Y_PMOS + 0.9
for fingers, y in (([1, 2], Y_FB), ([7, 8], Y_FB), ([3, 4, 5, 6], Y_VREF)):
    pair.widen(pair.gate(fingers[0]) - 0.48, pair.gate(fingers[-1]) + 0.48, "bottom")
    x = (pair.gate(fingers[0]) + pair.gate(fingers[-1])) / 2
    block.stub(x, y, pair.gate_y("bottom"))
    via(x, y, 1)

# Hold the pair's dummy fingers off: each gate strap joined to its outer strip at vdda
pair.widen(pair.strip(0) - 0.13, pair.gate(0) + 0.48, "bottom")
pair.widen(pair.gate(9) - 0.48, pair.strip(10) + 0.13, "bottom")
for strip in (0, 10):
    x = pair.strip(strip)
    box(METAL1, x - 0.13, pair.y0 - 0.3, x + 0.13, pair.y0 + 0.2)

# gate: drive drains, source drain, follower gate and the nulling resistor, on one short riser
drive.track(1, Y_NMOS + 1.0, x0=X_GATE)
source.track(1, Y_PMOS + 3.5, x0=X_GATE)
hwire(2, follow.strip(1), X_GATE, Y_NGATE)
via(follow.strip(1), Y_NGATE, 1)

# first: load drain, drive gate, pair B drains and the capacitor's top plate
load.track(0, Y_NMOS + 2.0, x0=X_FIRST, strips=[load.strip(2)])
hwire(2, drive.gate(3), X_FIRST, Y_NGATE)
via(drive.gate(3), Y_NGATE, 1)
Y_PAIR_TAIL, Y_PAIR_MIRROR, Y_PAIR_FIRST = pair.y0 + 1.0, pair.y0 + 2.2, pair.y0 + 3.4
pair.track(0, Y_PAIR_FIRST, x0=X_FIRST, strips=[pair.strip(4), pair.strip(6)])

# mirror: load diode drains and pair A drains
load.track(0, Y_NMOS + 3.0, x1=X_MIRROR, strips=[load.strip(0), load.strip(4)])
pair.track(0, Y_PAIR_MIRROR, x1=X_MIRROR, strips=[pair.strip(2), pair.strip(8)])

# tail: pair sources and the tail drain
pair.track(1, Y_PAIR_TAIL, x1=tail.strip(1))
via(tail.strip(1), Y_PAIR_TAIL, 1)

# pbias: NMOS bias drain up to the PMOS gate line
pbias_n.track(1, Y_NMOS + 1.0, x1=X_PBIAS)

# fb: follower sources, rhigh's free end and the pair's A gates
follow.track(0, Y_NMOS + 2.0, x0=X_FB)
hwire(2, tc.x, X_FB, tc.top)
hwire(2, X_FB, pair.gate(8), Y_FB)

for x, ys in ((X_GATE, (Y_NMOS + 1.0, Y_NGATE, Y_PMOS + 3.5)),
              (X_FIRST, (Y_NMOS + 2.0, Y_NGATE, Y_PAIR_FIRST)),
              (X_MIRROR, (Y_NMOS + 3.0, Y_PAIR_MIRROR)),
              (X_PBIAS, (Y_NMOS + 1.0, Y_PBIAS)),
              (X_FB, (Y_NMOS + 2.0, Y_FB, tc.top))):
    vwire(3, x, min(ys), max(ys))
    for y in ys:
        via(x, y, 2)

# Place the nulling resistor's two bars over the output stage, gate end down on the gate riser
Y_ZERO = 27.0
zero_gate = Bar("r_zero", X_GATE, Y_ZERO)
zero_miller = Bar("r_zero", X_GATE + PITCH, Y_ZERO)
join(zero_gate, zero_miller, "top")
vwire(3, X_GATE, Y_PMOS + 3.5, zero_gate.bottom)
via(X_GATE, zero_gate.bottom, 2)

# Place the Miller capacitor east of it, clear of the gate riser. Its bottom plate (miller)
# reaches the resistor in Metal5; its top plate (first) comes down in TopMetal1 to the first riser.
CAP = 25.7
X_CAP, Y_CAP = 66.0, 28.5
top.add(gdstk.Reference(block.capacitor("vtoi_cc", CAP), (X_CAP, Y_CAP)))
X_MILLER = zero_miller.x + 2.0
hwire(2, zero_miller.x, X_MILLER, zero_miller.bottom)
via(X_MILLER, zero_miller.bottom, 2, 5)
box(METAL5, X_MILLER - 0.4, zero_miller.bottom - 0.4, X_CAP + 0.5, Y_CAP + 1.0)

Y_FIRST_STACK = 25.0
box(TOPMETAL1, X_FIRST - 1.0, Y_FIRST_STACK + 0.2, X_FIRST + 1.0, Y_CAP + 1.5)
box(TOPVIA1, X_FIRST - 0.21, Y_FIRST_STACK + 0.7, X_FIRST + 0.21, Y_FIRST_STACK + 1.12)
box(METAL5, X_FIRST - 0.5, Y_FIRST_STACK - 0.5, X_FIRST + 0.5, Y_FIRST_STACK + 1.6)
via(X_FIRST, Y_FIRST_STACK, 3, 5)
vwire(3, X_FIRST, Y_PAIR_FIRST, Y_FIRST_STACK)

# Label the ports: iref at the south edge, trims on the west edge, the rest on the east edge
x = follow.strip(1)
box(METAL2, x - 0.4, Y_NMOS - 1.15, x + 0.4, Y_NMOS - 0.85)
via(x, Y_NMOS - 1.0, 1)
via(x, Y_NMOS - 1.0, 2)
vwire(3, x, 0.15, Y_NMOS - 1.0)
pin(3, "iref", x - 0.15, 0, x + 0.15, 1.0)

hwire(2, bias.strip(1), WIDTH - 0.15, Y_NGATE)
via(bias.strip(1) + 0.6, Y_NGATE, 1)
pin(2, "ib", WIDTH - 0.6, Y_NGATE - 0.15, WIDTH, Y_NGATE + 0.15)
cbias.track(1, Y_NMOS + 3.0, x1=WIDTH - 0.15)
pin(2, "pcas", WIDTH - 0.6, Y_NMOS + 2.85, WIDTH, Y_NMOS + 3.15)
hwire(2, pair.gate(4), WIDTH - 0.15, Y_VREF)
pin(2, "vref", WIDTH - 0.6, Y_VREF - 0.15, WIDTH, Y_VREF + 0.15)
for name, y, x in (("vssa", Y_TIE_SOUTH, WIDTH - 0.6), ("vdda", Y_TIE_N, 90.8)):
    hwire(2, x, WIDTH - 0.15, y)
    via(x, y, 1)
    pin(2, name, WIDTH - 0.6, y - 0.15, WIDTH, y + 0.15)

# Write the layout
block.write(gds_path)
