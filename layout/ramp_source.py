#!/usr/bin/env python3
# ramp_source layout

from draw import METAL1, METAL2, METAL3, NWELL, TGO, Block, output_path

DEVICES = {
    "p_mirror": ("sg13_hv_pmos", "w 6.5 l 12 nf 1 topc 0 botc 1"),
    "p_ref": ("sg13_hv_pmos", "w 5.74 l 12 nf 1 topc 0 botc 1"),
    "p_cas": ("sg13_hv_pmos", "w 3 l 1 nf 1 topc 1 botc 0"),
    "p_ref_cas": ("sg13_hv_pmos", "w 6 l 1 nf 4 topc 1 botc 0"),
    "p_ncas": ("sg13_hv_pmos", "w 7 l 11 nf 1 topc 0 botc 1"),
    "p_pcas": ("sg13_hv_pmos", "w 1 l 7 nf 1 topc 1 botc 0"),
    "p_switch": ("sg13_hv_pmos", "w 1 l 0.4 nf 2 topc 1 botc 1"),
    "n_mirror": ("sg13_hv_nmos", "w 3.5 l 11 nf 1 topc 1 botc 0"),
    "n_cas": ("sg13_hv_nmos", "w 1 l 1 nf 1 topc 0 botc 1"),
    "n_ncas": ("sg13_hv_nmos", "w 1 l 20 nf 1 topc 0 botc 1"),
    "n_switch": ("sg13_hv_nmos", "w 1 l 0.45 nf 2 topc 1 botc 1"),
}

gds_path = output_path("ramp_source")

block = Block("ramp_source", DEVICES)
box, hwire, vwire, via, pin, tie = block.box, block.hwire, block.vwire, block.via, block.pin, block.tie


def jumper(x, y_upper, y_lower):
    """Metal2 between two strips at the same x, with a via on each."""
    vwire(2, x, y_lower, y_upper)
    via(x, y_upper, 1)
    via(x, y_lower, 1)


# Each finger of a stack level lies in its own column, so the two columns of a stack are
# joined in Metal3 between every pair of levels, as the schematic's shared nodes are.
links = {}


def link(role, x, y_gap):
    links.setdefault((role, y_gap), []).append(x)


# Rows of the block, bottom up, given by the bottom of their diffusion or by their centre
X_LEFT, X_ARRAY = 1.2, 14.5
Y_BIAS, Y_TIE_BOTTOM = 1.5, 6.5
Y_N_ROW, N_ROW_PITCH, N_LEVELS = 7.5, 4.7, 6
Y_N_CAS = 36.1
Y_NDIODE_N, Y_SINK, Y_TIE_MIDDLE = 37.9, 38.7, 39.7
Y_NWELL_BOTTOM, Y_TIE_NWELL = 40.7, 41.6
Y_NDIODE_P, Y_SRC, Y_IREF = 42.6, 43.4, 44.2
Y_P_CAS_TOP = 51.0
Y_P_ROW, P_ROW_PITCH, P_LEVELS = 68.0, 7.7, 3
Y_TIE_TOP, Y_NWELL_TOP = 75.7, 76.7

P_WIDTH, N_WIDTH, GAP = 12.68, 11.68, 1.0
P_PITCH, N_PITCH = P_WIDTH + GAP, N_WIDTH + GAP
X_RIGHT = X_ARRAY + 7 * P_PITCH + 1.2

# Every level is common-centroid (A B B A) between dummies, with a finger of the reference leg
# at its centre. Each finger has its own diffusion, so a stack runs straight down its column,
# and the right half mirrors the left.
P_COLUMNS = ["dummy", "src", "copy", "centre", "copy", "src", "dummy"]
N_COLUMNS = ["dummy", "diode", "sink", "sink", "diode", "dummy"]


def p_centre(column):
    return X_ARRAY + column * P_PITCH + P_WIDTH / 2


def n_centre(column):
    return X_ARRAY + column * N_PITCH + N_WIDTH / 2


def sides(device, left_half, level):
    """Source and drain strips of a stacked finger."""
    if (level % 2 == 0) == left_half:
        return device.strip(0), device.strip(1)
    return device.strip(1), device.strip(0)


def cascode(key, x, centre, y0):
    """A cascode finger with its source strip at x, grown towards the column centre."""
    inward_left = x > centre
    x0 = x - 0.15 - (block.lengths[key] + 0.38) if inward_left else x - 0.15
    device = block.place(key, x0, y0)
    if inward_left:
        return device, device.strip(1), device.strip(0)
    return device, device.strip(0), device.strip(1)


# Draw the wells, the thick-oxide area and the ties
box(NWELL, X_LEFT - 0.9, Y_NWELL_BOTTOM, X_RIGHT, Y_NWELL_TOP)
box(TGO, 0.0, 0.6, X_RIGHT + 0.5, Y_NWELL_TOP + 0.5)
tie(X_LEFT - 0.2, X_RIGHT - 0.7, Y_TIE_TOP, "n")
tie(X_LEFT - 0.2, X_RIGHT - 0.7, Y_TIE_NWELL, "n")
tie(X_LEFT - 0.2, X_RIGHT - 0.7, Y_TIE_MIDDLE, "p")
tie(X_LEFT - 0.2, X_RIGHT - 0.7, Y_TIE_BOTTOM, "p")

# Place the PMOS levels a, b and c, top down
p_rows = []
for level in range(P_LEVELS):
    y0 = Y_P_ROW - level * P_ROW_PITCH
    row = []
    for column, role in enumerate(P_COLUMNS):
        key = "p_mirror" if role != "centre" else "p_ref"
        row.append(block.place(key, X_ARRAY + column * P_PITCH, y0))
    p_rows.append(row)

# Wire the PMOS stacks down from their sources on the top tie
p_last_drain = {}
for column, role in enumerate(P_COLUMNS):
    if role not in ("src", "copy"):
        continue
    left_half = column < 3
    for level, row in enumerate(p_rows):
        source, drain = sides(row[column], left_half, level)
        if level == 0:
            block.extend(source, row[column].y1 - 0.2, Y_TIE_TOP)
        else:
            upper = p_rows[level - 1][column]
            jumper(source, upper.y0 + 0.3, row[column].y1 - 0.3)
            link(role, source, row[column].y1)
        p_last_drain[column] = drain

# Join each level's gates in Metal1 across the active columns, and the levels down the centre
for row in p_rows:
    row[1].widen(row[1].x0, row[5].x1, "bottom")
# The trunk runs 1 um left of the centre to clear the reference cascode's Metal2.
X_IREF_TRUNK = p_centre(3) - 1.0
vwire(2, X_IREF_TRUNK, Y_IREF, p_rows[0][1].gate_y("bottom"))
for row in p_rows:
    via(X_IREF_TRUNK, row[1].gate_y("bottom"), 1)

# Short the end dummies and run their outer strips to both NWell ties
for row in p_rows:
    row[0].short("bottom")
    row[6].short("bottom")
for x in (p_rows[0][0].strip(0), p_rows[0][6].strip(1)):
    box(METAL1, x - 0.15, Y_TIE_NWELL, x + 0.15, Y_TIE_TOP)

# Join the reference leg's fingers, sources up to the tie on the left strip, drains on the right
references = [row[3] for row in p_rows]
X_REF_SOURCE, X_REF_DRAIN = references[0].strip(0), references[0].strip(1)
block.extend(X_REF_SOURCE, references[0].y1 - 0.2, Y_TIE_TOP)
vwire(2, X_REF_SOURCE, references[-1].y0 + 2.0, references[0].y0 + 2.0)
for device in references:
    via(X_REF_SOURCE, device.y0 + 2.0, 1)
    via(X_REF_DRAIN, device.y0 + 1.0, 1)

# Place the PMOS cascodes under their stacks, tops in line for one pcas strap
p_cascodes = {}
for column, role in enumerate(P_COLUMNS):
    if role in ("src", "copy"):
        p_cascodes[column] = cascode("p_cas", p_last_drain[column], p_centre(column), Y_P_CAS_TOP - 3.0)
        device, source, drain = p_cascodes[column]
        jumper(source, p_rows[2][column].y0 + 0.3, device.y1 - 0.3)
        link(role, source, device.y1)

# Place the reference cascode under the leg with its last source strip under the drains, and
# join its sources (strips 0, 2, 4) across it and to the leg
ref_cas = block.place("p_ref_cas", X_REF_DRAIN - 0.15 - 4 * (block.lengths["p_ref_cas"] + 0.38), Y_P_CAS_TOP - 6.0)
Y_REF_CAS_SOURCE = ref_cas.y1 - 1.0
ref_cas.track(0, Y_REF_CAS_SOURCE)
vwire(2, X_REF_DRAIN, Y_REF_CAS_SOURCE, references[0].y0 + 1.0)

# Short the cascode dummies and tie them to the level c dummies above
for column, x in ((0, p_rows[2][0].strip(1)), (6, p_rows[2][6].strip(0))):
    device = cascode("p_cas", x, p_centre(column), Y_P_CAS_TOP - 3.0)[0]
    device.short("top")
    box(METAL1, x - 0.15, device.y1 + 0.3, x + 0.15, p_rows[2][column].y0 - 0.3)

# Strap the cascode gates (pcas) and take pcas out to the left in Metal2
first_cascode = p_cascodes[1][0]
first_cascode.widen(first_cascode.x0, p_cascodes[5][0].x1, "top")
Y_PCAS = first_cascode.gate_y("top")
X_PCAS_TAP = first_cascode.x0 + 0.3

# Take the cascode drains down to the iref, src and ndiode lines
for index in (1, 3):
    block.extend(ref_cas.strip(index), ref_cas.y0 + 0.2, Y_IREF - 0.2)
    via(ref_cas.strip(index), Y_IREF, 1)
for column, (device, source, drain) in p_cascodes.items():
    y = Y_SRC if P_COLUMNS[column] == "src" else Y_NDIODE_P
    block.extend(drain, device.y0 + 0.2, y - 0.2)
    via(drain, y, 1)

# Place the NMOS levels a to f, bottom up
n_rows = []
for level in range(N_LEVELS):
    y0 = Y_N_ROW + level * N_ROW_PITCH
    n_rows.append([block.place("n_mirror", X_ARRAY + column * N_PITCH, y0) for column in range(len(N_COLUMNS))])

# Wire the NMOS stacks up from their sources on the bottom tie
n_last_drain = {}
for column, role in enumerate(N_COLUMNS):
    if role == "dummy":
        continue
    left_half = column < 3
    for level, row in enumerate(n_rows):
        source, drain = sides(row[column], left_half, level)
        if level == 0:
            block.extend(source, Y_TIE_BOTTOM, row[column].y0 + 0.2)
        else:
            lower = n_rows[level - 1][column]
            jumper(source, row[column].y0 + 0.3, lower.y1 - 0.3)
            link(role, source, lower.y1)
        n_last_drain[column] = drain

# Join each level's gates (ndiode) and run them up the centre of the array
for row in n_rows:
    row[1].widen(row[1].x0, row[4].x1, "top")
X_NDIODE_TRUNK = (n_centre(2) + n_centre(3)) / 2
vwire(2, X_NDIODE_TRUNK, n_rows[0][1].gate_y("top"), Y_NDIODE_N)
for row in n_rows:
    via(X_NDIODE_TRUNK, row[1].gate_y("top"), 1)

# Short the end dummies and run their outer strips to both substrate ties
for row in n_rows:
    row[0].short("top")
    row[5].short("top")
for x in (n_rows[0][0].strip(0), n_rows[0][5].strip(1)):
    box(METAL1, x - 0.15, Y_TIE_BOTTOM, x + 0.15, Y_TIE_MIDDLE)

# Place the NMOS cascodes over their stacks, bottoms in line for one ncas strap
n_cascodes = {}
for column, role in enumerate(N_COLUMNS):
    if role == "dummy":
        x = n_rows[-1][column].strip(0 if column == 0 else 1)
    else:
        x = n_last_drain[column]
    device, source, drain = cascode("n_cas", x, n_centre(column), Y_N_CAS)
    if role == "dummy":
        device.short("bottom")
        continue
    n_cascodes[column] = (device, source, drain)
    jumper(source, device.y0 + 0.5, n_rows[-1][column].y1 - 0.3)
    link(role, source, n_rows[-1][column].y1)
    y = Y_NDIODE_N if role == "diode" else Y_SINK
    block.extend(drain, device.y1 - 0.2, y + 0.2)
    via(drain, y, 1)

# Strap the cascode gates (ncas) over the left end, clear of the stacks' jumpers
first_n_cascode = n_cascodes[1][0]
first_n_cascode.widen(n_centre(0) + 1.5, n_cascodes[4][0].x1, "bottom")
Y_NCAS = first_n_cascode.gate_y("bottom")
X_NCAS_TAP = n_centre(0) + 2.0
via(X_NCAS_TAP, Y_NCAS, 1)

# Join the stacks' columns, src and diode low in each gap, copy and sink above them
for (role, y_gap), xs in links.items():
    y = y_gap + (0.3 if role in ("src", "diode") else 0.9)
    hwire(3, min(xs), max(xs), y)
    for x in xs:
        via(x, y, 2)

# Join the ndiode lines on either side of the middle tie in Metal3
hwire(2, X_NDIODE_TRUNK, p_cascodes[4][2], Y_NDIODE_P)
hwire(2, n_cascodes[1][2], n_cascodes[4][2], Y_NDIODE_N)
vwire(3, X_NDIODE_TRUNK, Y_NDIODE_N, Y_NDIODE_P)
via(X_NDIODE_TRUNK, Y_NDIODE_N, 2)
via(X_NDIODE_TRUNK, Y_NDIODE_P, 2)

# Place the steering switches (strips vcm, src or sink, sum) at the right edge and bring src and sink over
X_SWITCH = p_centre(6) - 0.93
Y_P_SWITCH, Y_N_SWITCH = 45.6, 36.2
p_switch = block.place("p_switch", X_SWITCH, Y_P_SWITCH)
n_switch = block.place("n_switch", X_SWITCH, Y_N_SWITCH)
hwire(2, p_cascodes[1][2], p_switch.strip(1), Y_SRC)
hwire(2, n_cascodes[2][2], n_switch.strip(1), Y_SINK)
for device, y in ((p_switch, Y_SRC), (n_switch, Y_SINK)):
    via(device.strip(1), (device.y0 + device.y1) / 2, 1)
    vwire(2, device.strip(1), (device.y0 + device.y1) / 2, y)

# Join the switches' vcm and sum strips in Metal3; the NMOS strips sit 0.05 um off the PMOS ones
X_VCM, X_SUM = p_switch.strip(0), p_switch.strip(2) + 0.05
for device in (p_switch, n_switch):
    y = (device.y0 + device.y1) / 2
    for strip, x in ((device.strip(0), X_VCM), (device.strip(2), X_SUM)):
        via(strip, y, 1)
        box(METAL2, min(strip, x) - 0.2, y - 0.2, max(strip, x) + 0.2, y + 0.2)
        via(x, y, 2)
Y_P_STRIPS, Y_N_STRIPS = (p_switch.y0 + p_switch.y1) / 2, (n_switch.y0 + n_switch.y1) / 2
vwire(3, X_VCM, Y_N_STRIPS, Y_P_STRIPS)
vwire(3, X_SUM, Y_N_STRIPS, Y_P_STRIPS)

# Widen every switch gate pad. Magic's pads are under the Metal1 area rule (M1.d), the unused ones too.
for device in (p_switch, n_switch):
    for index in (0, 1):
        for side in ("top", "bottom"):
            device.widen(device.gate(index) - 0.2, device.gate(index) + 0.2, side)

# Take dn and dnb over the PMOS switch, upb and up under the NMOS one, to the right edge
Y_DNB, Y_UP = p_switch.gate_y("top"), n_switch.gate_y("bottom")
Y_DN, Y_UPB = Y_DNB + 0.8, Y_UP - 0.8
via(p_switch.gate(0), Y_DNB, 1)
via(p_switch.gate(1), Y_DNB, 1)
vwire(2, p_switch.gate(0), Y_DNB, Y_DN)
hwire(2, p_switch.gate(0), X_RIGHT - 0.15, Y_DN)
hwire(2, p_switch.gate(1), X_RIGHT - 0.15, Y_DNB)
via(n_switch.gate(0), Y_UP, 1)
via(n_switch.gate(1), Y_UP, 1)
vwire(2, n_switch.gate(0), Y_UP, Y_UPB)
hwire(2, n_switch.gate(0), X_RIGHT - 0.15, Y_UPB)
hwire(2, n_switch.gate(1), X_RIGHT - 0.15, Y_UP)

# Place the PMOS bias legs on the left: the ncas mirror (iref) and the pcas diode
X_PCAS_RISER, X_IREF_RISER, X_NCAS_RISER = X_LEFT + 3.0, X_LEFT + 5.0, X_LEFT + 7.0
p_ncas = block.place("p_ncas", X_LEFT, 62.0)
p_pcas = block.place("p_pcas", X_LEFT + 2.0, 55.0)
block.extend(p_ncas.strip(0), p_ncas.y1 - 0.2, Y_TIE_TOP)
p_ncas.widen(p_ncas.x0, p_ncas.x1, "bottom")
via(X_IREF_RISER, p_ncas.gate_y("bottom"), 1, 3)
Y_NCAS_UPPER = 65.0
via(p_ncas.strip(1), Y_NCAS_UPPER, 1)
hwire(2, X_NCAS_RISER, p_ncas.strip(1), Y_NCAS_UPPER)
via(X_NCAS_RISER, Y_NCAS_UPPER, 2)
block.extend(p_pcas.strip(0), Y_TIE_NWELL, p_pcas.y0 + 0.2)
p_pcas.widen(p_pcas.x0, p_pcas.x1, "top")
block.extend(p_pcas.strip(1), p_pcas.y1 - 0.2, p_pcas.y1 + 0.3)
via(X_PCAS_RISER, p_pcas.gate_y("top"), 1, 3)

# Bring iref, pcas and ncas over to the risers in Metal2
hwire(2, X_IREF_RISER, ref_cas.strip(3), Y_IREF)
via(X_IREF_RISER, Y_IREF, 2)
via(X_PCAS_TAP, Y_PCAS, 1)
hwire(2, X_PCAS_RISER, X_PCAS_TAP, Y_PCAS)
via(X_PCAS_RISER, Y_PCAS, 2)
hwire(2, X_NCAS_RISER, X_NCAS_TAP, Y_NCAS)
via(X_NCAS_RISER, Y_NCAS, 2)

# Place the ncas diode under the NMOS
n_ncas = block.place("n_ncas", X_ARRAY, Y_BIAS)
block.extend(n_ncas.strip(1), n_ncas.y1 - 0.2, Y_TIE_BOTTOM)
n_ncas.widen(n_ncas.x0, n_ncas.x1, "bottom")
block.extend(n_ncas.strip(0), n_ncas.y0 - 0.3, n_ncas.y0 + 0.3)

# Tracks from the ncas diode to its riser, and iref and pcas out to the left edge
Y_NCAS_LOWER, Y_IREF_LOWER, Y_PCAS_LOWER = Y_BIAS + 0.5, Y_BIAS + 2.2, Y_BIAS + 3.2
hwire(2, X_NCAS_RISER, n_ncas.strip(0), Y_NCAS_LOWER)
via(n_ncas.strip(0), Y_NCAS_LOWER, 1)
hwire(2, 0.15, X_IREF_RISER, Y_IREF_LOWER)
hwire(2, 0.15, X_PCAS_RISER, Y_PCAS_LOWER)

# Risers
Y_IREF_TOP, Y_PCAS_TOP = p_ncas.gate_y("bottom"), p_pcas.gate_y("top")
vwire(3, X_IREF_RISER, Y_IREF_LOWER, Y_IREF_TOP)
vwire(3, X_PCAS_RISER, Y_PCAS_LOWER, Y_PCAS_TOP)
vwire(3, X_NCAS_RISER, Y_NCAS_LOWER, Y_NCAS_UPPER)
via(X_IREF_RISER, Y_IREF_LOWER, 2)
via(X_PCAS_RISER, Y_PCAS_LOWER, 2)
via(X_NCAS_RISER, Y_NCAS_LOWER, 2)

# Label the ports: controls and outputs on the right edge, iref and pcas on the left, supplies on their ties
for name, y in (("dn", Y_DN), ("dnb", Y_DNB), ("up", Y_UP), ("upb", Y_UPB)):
    pin(2, name, X_RIGHT - 0.6, y - 0.15, X_RIGHT, y + 0.15)
pin(2, "iref", 0.0, Y_IREF_LOWER - 0.15, 0.6, Y_IREF_LOWER + 0.15)
pin(2, "pcas", 0.0, Y_PCAS_LOWER - 0.15, 0.6, Y_PCAS_LOWER + 0.15)
Y_SUM_EXIT, Y_VCM_EXIT = Y_P_STRIPS, Y_TIE_MIDDLE + 0.5
box(METAL3, X_SUM - 0.15, Y_SUM_EXIT - 0.15, X_RIGHT, Y_SUM_EXIT + 0.15)
pin(3, "sum", X_RIGHT - 0.6, Y_SUM_EXIT - 0.15, X_RIGHT, Y_SUM_EXIT + 0.15)
via(X_VCM, Y_VCM_EXIT, 3)
hwire(4, X_VCM, X_RIGHT - 0.15, Y_VCM_EXIT)
pin(4, "vcm", X_RIGHT - 0.6, Y_VCM_EXIT - 0.15, X_RIGHT, Y_VCM_EXIT + 0.15)
for name, y in (("vdda", Y_TIE_TOP), ("vssa", Y_TIE_BOTTOM)):
    x = X_RIGHT - 3.0
    via(x, y, 1)
    pin(2, name, x - 0.5, y - 0.15, x + 0.5, y + 0.15)

# Write the layout
block.write(gds_path)
