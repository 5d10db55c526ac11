#!/usr/bin/env python3
# comparator layout

from draw import METAL1, NWELL, TGO, Block, output_path, diffusion

DEVICES = {
    "n_pair": ("sg13_hv_nmos", "w 4 l 1.5 nf 26 topc 0 botc 1"),
    "n_tail": ("sg13_hv_nmos", "w 4 l 2 nf 10 conn_gates 1 topc 1 botc 0"),
    "n_bias": ("sg13_hv_nmos", "w 4 l 2 nf 1 topc 1 botc 0"),
    "n_sink": ("sg13_hv_nmos", "w 4 l 4 nf 6 conn_gates 1 topc 1 botc 0"),
    "n_clamp": ("sg13_hv_nmos", "w 4 l 0.45 nf 2 conn_gates 1 topc 1 botc 0"),
    "n_first": ("sg13_hv_nmos", "w 1 l 4 nf 1 topc 1 botc 0"),
    "n_out": ("sg13_hv_nmos", "w 2 l 0.45 nf 1 topc 1 botc 0"),
    "p_load": ("sg13_hv_pmos", "w 4 l 2 nf 6 topc 0 botc 1"),
    "p_gain": ("sg13_hv_pmos", "w 4 l 2 nf 6 topc 0 botc 1"),
    "p_first": ("sg13_hv_pmos", "w 0.64 l 2 nf 2 topc 0 botc 1"),
    "p_out": ("sg13_hv_pmos", "w 2.5 l 0.4 nf 2 conn_gates 1 topc 0 botc 1"),
}

gds_path = output_path("comparator")

block = Block("comparator", DEVICES)
box, hwire, vwire, via, pin, tie = block.box, block.hwire, block.vwire, block.via, block.pin, block.tie


def width(key):
    (x0, _), (x1, _) = diffusion(block.cells[key])
    return x1 - x0


def gate_groups(device, groups_by_net):
    """Gate straps under a row, each group of fingers with a stub down to its net's gate track."""
    for y, fingers_list in groups_by_net:
        for fingers in fingers_list:
            device.widen(device.gate(fingers[0]) - 0.48, device.gate(fingers[-1]) + 0.48, "bottom")
            x = (device.gate(fingers[0]) + device.gate(fingers[-1])) / 2
            block.stub(x, y, device.gate_y("bottom"))
            via(x, y, 1)


# Rows, given by the bottom of their diffusion, and the ties between them
Y_TIE_A, Y_PAIR, Y_TIE_B, Y_BIAS, Y_PMOS, Y_TIE_N = 0.6, 3.6, 9.0, 10.0, 17.6, 22.8
Y_INN, Y_INP = 1.7, 2.5
Y_TAIL, Y_OUTN, Y_OUTP = Y_PAIR + 0.8, Y_PAIR + 2.0, Y_PAIR + 3.2
Y_GATE_OUTN, Y_GATE_OUTP = Y_PMOS - 2.1, Y_PMOS - 1.3

# Place the input pair as one 26-finger device whose outer fingers 0 and 25 are its dummies,
# so that the dummies sit on the pair's own diffusion at its gate pitch and no active finger
# reaches a diffusion edge
X_LEFT = 2.0
pair = block.place("n_pair", X_LEFT, Y_PAIR)
X_CENTRE = pair.strip(13)

# Place the bias row under the loads: the ib diode, the bleeds of outn and outp, and the tail between them
tail = block.place("n_tail", X_CENTRE - width("n_tail") / 2, Y_BIAS)
bleed_outp = block.place("n_bias", tail.x1 + 1.2, Y_BIAS)
bleed_outn = block.place("n_bias", tail.x0 - 1.2 - width("n_bias"), Y_BIAS)
diode = block.place("n_bias", bleed_outn.x0 - 1.2 - width("n_bias"), Y_BIAS)
X_OUTN, X_OUTP = bleed_outn.strip(1), bleed_outp.strip(0)

# Place the gain stage and the inverters in the right column, beside out
X_RIGHT = pair.x1 + 2.6
WIDTH = X_RIGHT + 29.2
sink = block.place("n_sink", X_RIGHT, Y_PAIR)
clamp = block.place("n_clamp", X_RIGHT + 1.0, Y_BIAS)
first = block.place("n_first", clamp.x1 + 1.2, Y_BIAS + 3.0)
inverter_n = block.place("n_out", first.x1 + 6.0, Y_BIAS + 2.0)

# Place the PMOS row: loads over the pair, then the gain stage's PMOS, the first stage and the output
load = block.place("p_load", X_CENTRE - width("p_load") / 2, Y_PMOS)
gain_p = block.place("p_gain", X_RIGHT, Y_PMOS)
first_p = block.place("p_first", gain_p.x1 + 1.6, Y_PMOS + 3.35)
inverter_p = block.place("p_out", first_p.x1 + 1.6, Y_PMOS + 1.5)

# Draw the wells, the thick-oxide area and the ties
TOP = Y_TIE_N + 1.0
box(NWELL, 0.6, Y_PMOS - 1.2, WIDTH - 0.6, TOP - 0.2)
box(TGO, 0, 0, WIDTH, TOP)
tie(0.6, WIDTH - 0.6, Y_TIE_A, "p")
tie(0.6, WIDTH - 0.6, Y_TIE_B, "p")
tie(1.4, WIDTH - 1.4, Y_TIE_N, "n")

# Join the two substrate ties at both ends
for x in (0.9, WIDTH - 0.9):
    box(METAL1, x - 0.15, Y_TIE_A, x + 0.15, Y_TIE_B)

# Group the pair's gates in common centroid. Unit k is fingers 2k+1 and 2k+2 on drain strip
# 2k+2, with tail on the strips between units, in the order A B B A B A A B B A A B, with A for
# xmi_p (inp, outn) and B for xmi_n (inn, outp). A holds units 0, 3, 5, 6, 9 and 10 and B units
# 1, 2, 4, 7, 8 and 11, so both position sums are 33 (common centroid), and each side has one
# unit at a row end, beside a dummy.
PATTERN = "ABBABAABBAAB"
groups = []
for index, side in enumerate(PATTERN):
    if groups and groups[-1][0] == side:
        groups[-1][1].extend([2 * index + 1, 2 * index + 2])
    else:
        groups.append((side, [2 * index + 1, 2 * index + 2]))
gate_groups(pair, [(Y_INP, [fingers for side, fingers in groups if side == "A"]),
                   (Y_INN, [fingers for side, fingers in groups if side == "B"])])
hwire(2, pair.gate(1), pair.gate(24), Y_INP)
hwire(2, pair.gate(1), pair.gate(24), Y_INN)

# Wire the pair's sources to tail and its drains to outn (A) and outp (B)
pair.track(1, Y_TAIL)
pair.track(0, Y_OUTN, x0=X_OUTN, strips=[pair.strip(2 * k + 2) for k, side in enumerate(PATTERN) if side == "A"])
pair.track(0, Y_OUTP, x1=X_OUTP, strips=[pair.strip(2 * k + 2) for k, side in enumerate(PATTERN) if side == "B"])

# Hold the dummies off: each one's gate strap down to the substrate tie under the pair, and its
# outer strip up to the tie over it. Its inner strip is the end unit's tail strip, so it stays
# an off device from tail to vssa, with no net on both of its sides.
for finger, outer in ((0, 0), (25, 26)):
    x = pair.gate(finger)
    pair.widen(x - 0.48, x + 0.48, "bottom")
    block.stub(x, Y_TIE_A, pair.gate_y("bottom"))
    block.extend(pair.strip(outer), pair.y1 - 0.2, Y_TIE_B)

# Run inp and inn as a matched pair: two Metal3 lines of equal length up from the bottom edge,
# either side of the pair's centre. inn drops to its track lower down and runs on to the same end.
X_INP, X_INN = X_CENTRE - 0.5, X_CENTRE + 0.5
for x, y in ((X_INP, Y_INP), (X_INN, Y_INN)):
    vwire(3, x, 0.15, Y_INP)
    via(x, y, 2)

# Wire the bias row: sources down to the tie, one ib strap across all four devices, the diode's drain shorted to it
Y_BIAS_TOP = Y_BIAS + 4.0
for device in (diode, bleed_outn):
    device.to_tie(0, Y_TIE_B)
bleed_outp.to_tie(1, Y_TIE_B)
tail.to_tie(0, Y_TIE_B)
box(METAL1, diode.strip(0), Y_BIAS_TOP + 0.14, bleed_outp.strip(1), Y_BIAS_TOP + 0.45)
box(METAL1, diode.strip(1) - 0.13, Y_BIAS_TOP - 0.2, diode.strip(1) + 0.13, Y_BIAS_TOP + 0.3)
Y_IB = tail.gate_y("top")
hwire(2, 0.15, diode.gate(0), Y_IB)
via(diode.gate(0), Y_IB, 1)

# Bring tail from the tail device down to the pair's sources at both ends of the tail device
Y_TAIL_BIAS = Y_BIAS + 1.0
tail.track(1, Y_TAIL_BIAS)
for x in (tail.strip(1), tail.strip(9)):
    vwire(3, x, Y_TAIL, Y_TAIL_BIAS)
    via(x, Y_TAIL, 2)
    via(x, Y_TAIL_BIAS, 2)

# Run outn and outp up through the bleeds' drains, which face the tail from either side
Y_BLEED = Y_BIAS + 2.0
for x in (X_OUTN, X_OUTP):
    via(x, Y_BLEED, 1, 3)

# Interdigitate the loads as A B B A A B: drains on even strips, outn (xml_p) on 0 and 4, outp (xml_n)
# on 2 and 6, each gate group on its own net's track, sources up to the n tie
load.to_tie(1, Y_TIE_N)
Y_LOAD_OUTN, Y_LOAD_OUTP = Y_PMOS + 1.0, Y_PMOS + 3.0
load.track(0, Y_LOAD_OUTN, x0=X_OUTN, strips=[load.strip(0), load.strip(4)])
load.track(0, Y_LOAD_OUTP, x1=X_OUTP, strips=[load.strip(2), load.strip(6)])
gate_groups(load, [(Y_GATE_OUTN, [[0], [3, 4]]), (Y_GATE_OUTP, [[1, 2], [5]])])

# Join each of outn and outp: pair drains, bleed drain, load drains and the shared gate track
for x, ys in ((X_OUTN, (Y_OUTN, Y_GATE_OUTN, Y_LOAD_OUTN)), (X_OUTP, (Y_OUTP, Y_GATE_OUTP, Y_LOAD_OUTP))):
    vwire(3, x, min(ys), max(ys))
    for y in ys:
        via(x, y, 2)

# Wire the gain stage's PMOS gates like the loads' and its sources up to the n tie
gain_p.to_tie(1, Y_TIE_N)
gate_groups(gain_p, [(Y_GATE_OUTN, [[0], [3, 4]]), (Y_GATE_OUTP, [[1, 2], [5]])])

# Wire the first stage's PMOS: mid in the middle, outp on finger 0 and outn on finger 1
first_p.to_tie(0, Y_TIE_N)
gate_groups(first_p, [(Y_GATE_OUTP, [[0]]), (Y_GATE_OUTN, [[1]])])
hwire(2, X_OUTN, first_p.gate(1), Y_GATE_OUTN)
hwire(2, load.gate(1), first_p.gate(0), Y_GATE_OUTP)

# Interdigitate the sink as A B B A A B: the mirror diode (xmg_d) on strips 0 and 4 shorted to the
# gate strap, gain (xmg_n) on 2 and 6
sink.to_tie(1, Y_TIE_A)
sink.widen(sink.strip(0), sink.strip(6), "top")
for x in (sink.strip(0), sink.strip(4)):
    box(METAL1, x - 0.13, Y_PAIR + 3.8, x + 0.13, Y_PAIR + 4.3)
X_MIRROR, X_GAIN = sink.strip(1), X_RIGHT + 6.5
Y_SINK_GAIN = Y_PAIR + 2.0
sink.track(0, Y_SINK_GAIN, x0=X_GAIN, strips=[sink.strip(2), sink.strip(6)])

# Wire the clamp and the first stage under one gain strap, with the clamp's drain shorted to it
clamp.widen(clamp.strip(0), first.strip(1), "top")
box(METAL1, clamp.strip(1) - 0.13, Y_BIAS_TOP - 0.2, clamp.strip(1) + 0.13, Y_BIAS_TOP + 0.3)
Y_CLAMP_MIRROR = Y_BIAS + 1.0
clamp.track(0, Y_CLAMP_MIRROR, x1=X_MIRROR)
first.to_tie(0, Y_TIE_B)

# Wire the gain stage's PMOS drains: mirror (xmg_r) on strips 0 and 4, gain (xmg_p) on 2 and 6
Y_GAIN_MIRROR, Y_GAIN_GAIN = Y_PMOS + 1.0, Y_PMOS + 3.0
gain_p.track(0, Y_GAIN_MIRROR, x0=X_MIRROR, strips=[gain_p.strip(0), gain_p.strip(4)])
gain_p.track(0, Y_GAIN_GAIN, strips=[gain_p.strip(2), gain_p.strip(6)])

# Take mirror up from the sink's strap past the clamp sources to xmg_r
Y_SINK_STRAP = sink.gate_y("top")
vwire(3, X_MIRROR, Y_SINK_STRAP, Y_GAIN_MIRROR)
via(X_MIRROR, Y_SINK_STRAP, 1, 3)
for y in (Y_CLAMP_MIRROR, Y_GAIN_MIRROR):
    via(X_MIRROR, y, 2)

# Take gain up from the sink's drains past the clamp strap to xmg_p
Y_GAIN_STRAP = clamp.gate_y("top")
vwire(3, X_GAIN, Y_SINK_GAIN, Y_GAIN_GAIN)
via(X_GAIN, Y_GAIN_STRAP, 1, 3)
for y in (Y_SINK_GAIN, Y_GAIN_GAIN):
    via(X_GAIN, y, 2)

# Wire mid from the first stage's drains to both halves of the output inverter
X_MID = gain_p.x1 + 0.8
Y_MID = first.y0 + 0.5
Y_MID_P = first_p.y0 + 0.325
Y_INVERTER_P_GATE = inverter_p.gate_y("bottom")
inverter_n.to_tie(0, Y_TIE_B)
inverter_n.widen(inverter_n.gate(0) - 0.3, inverter_n.gate(0) + 0.3, "top")
Y_INVERTER_N_GATE = inverter_n.gate_y("top")
hwire(2, first.strip(1), inverter_n.gate(0), Y_MID)
via(first.strip(1), Y_MID, 1)
vwire(2, inverter_n.gate(0), Y_MID, Y_INVERTER_N_GATE)
via(inverter_n.gate(0), Y_INVERTER_N_GATE, 1)
first_p.track(1, Y_MID_P, x0=X_MID)
inverter_p.widen(inverter_p.strip(0), inverter_p.strip(2), "bottom")
hwire(2, X_MID, inverter_p.strip(1), Y_INVERTER_P_GATE)
via(inverter_p.strip(1), Y_INVERTER_P_GATE, 1)
vwire(3, X_MID, Y_MID, Y_MID_P)
for y in (Y_MID, Y_INVERTER_P_GATE, Y_MID_P):
    via(X_MID, y, 2)

# Wire out from both output drains to the right edge
inverter_p.to_tie(0, Y_TIE_N)
X_OUT = inverter_p.x1 + 0.8
Y_OUT_N, Y_OUT_P = inverter_n.y0 + 0.6, inverter_p.y0 + 1.25
inverter_n.track(1, Y_OUT_N, x1=X_OUT)
inverter_p.track(1, Y_OUT_P, x1=X_OUT)
vwire(3, X_OUT, Y_OUT_N, Y_OUT_P)
for y in (Y_OUT_N, Y_OUT_P):
    via(X_OUT, y, 2)

# Label the ports: inp and inn at the bottom edge, the rest at the sides
for name, x in (("inp", X_INP), ("inn", X_INN)):
    pin(3, name, x - 0.15, 0, x + 0.15, 1.0)
Y_OUT_PIN = (Y_OUT_N + Y_OUT_P) / 2
hwire(2, X_OUT, WIDTH - 0.15, Y_OUT_PIN)
via(X_OUT, Y_OUT_PIN, 2)
pin(2, "out", WIDTH - 0.6, Y_OUT_PIN - 0.15, WIDTH, Y_OUT_PIN + 0.15)
pin(2, "ib", 0, Y_IB - 0.15, 0.6, Y_IB + 0.15)
for name, y, x in (("vssa", Y_TIE_A, 1.2), ("vdda", Y_TIE_N, 1.8)):
    hwire(2, 0.15, x, y)
    via(x, y, 1)
    pin(2, name, 0, y - 0.15, 0.6, y + 0.15)

# Write the layout
block.write(gds_path)
