import sys

from sky130 import PADS, Cell

cell = Cell("dist_mirror")
box, label, via, poly_contact = cell.box, cell.label, cell.via, cell.poly_contact


def cuts(layer, x1, y1, x2, y2, pitch=None):
    cell.cuts(layer, x1, y1, x2, y2, pitch, margin=0)


def contact_row(x1, x2, y, metal=True):
    """licon row across a diffusion, y the bottom of its 0.6 um gap, on li and met1"""
    cuts("licon", x1 + 0.2, y + 0.215, x2 - 0.2, y + 0.385, 0.34)
    box("li", x1 + 0.12, y + 0.13, x2 - 0.12, y + 0.47)
    if metal:
        cuts("mcon", x1 + 0.2, y + 0.215, x2 - 0.2, y + 0.385, 0.36)
        box("met1", x1 + 0.12, y + 0.13, x2 - 0.12, y + 0.47)


def mim(x, y, side):
    """square cap_mim_m3_1, its top plate reached by met4 on a patch in the middle"""
    box("capm", x, y, x + side, y + side)
    middle = (x + side / 2, y + side / 2)
    box("met4", middle[0] - 1.3, middle[1] - 1.3, middle[0] + 1.3, middle[1] + 1.3)
    cuts("via3", middle[0] - 1.1, middle[1] - 1.1, middle[0] + 1.1, middle[1] + 1.1, 0.6)
    return middle


def met4_path(*points):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box("met4", min(x1, x2) - PAD, min(y1, y2) - PAD, max(x1, x2) + PAD, max(y1, y2) + PAD)


PAD = PADS["met3"] / 2
# the stacks to the top plates keep this from the bottom plate (capm.2b)
PLATE_GAP = 1.3

# column heights: drain, cascode gate, middle, mirror gate, source
DRAIN, PC_GATE, MIDDLE, PB_GATE, SOURCE, TOP = 0.0, 0.6, 2.6, 3.2, 11.2, 11.8
UNIT_W, PITCH = 2.5, 3.3

# nets of the interleave, outputs as B to E
NETS = {"A": ("min", "ID"), "B": ("mout0", "IOUT0"), "C": ("mout1", "IOUT1"),
        "D": ("mout2", "IOUT2"), "E": ("mout3", "IOUT3")}
# ABCDE EDCBA twice puts each branch on the input's centroid
PATTERN = "ABCDEEDCBA" * 2
MIDDLE_TRACKS = {"min": 4.0, "mout0": 4.8, "mout1": 5.6, "mout2": 6.4, "mout3": 7.2}
# the dummies' vdd bus runs between id and the outputs
DRAIN_BUSES = {"ID": -0.9, "shield": -1.7, "IOUT0": -2.5, "IOUT1": -3.3, "IOUT2": -4.1, "IOUT3": -4.9}

CAP_SIDE = 10.0
XN = 15.0
XS = XN + 4.0
AX = XS + 3.0
# the gaps beside the dummies are wider, for the gate contacts
END_GAP = 1.3
first_unit = AX + UNIT_W + END_GAP
columns = [AX] + [first_unit + k * PITCH for k in range(len(PATTERN))]
columns.append(columns[-1] + UNIT_W + END_GAP)
AR = columns[-1] + UNIT_W

# mirror and cascode units, one column each, with a dummy at each end
for k, x in enumerate(columns):
    box("diff", x, DRAIN, x + UNIT_W, TOP)
    for y in (DRAIN, MIDDLE, SOURCE):
        contact_row(x, x + UNIT_W, y)
    centre = x + UNIT_W / 2
    if k in (0, len(columns) - 1):
        box("met1", centre - 0.25, DRAIN_BUSES["shield"] - 0.2, centre + 0.25, SOURCE + 0.47)
        via(centre, DRAIN_BUSES["shield"], "met1", "met2")
        continue
    middle, drain = NETS[PATTERN[k - 1]]
    box("met1", centre - 0.25, MIDDLE + 0.13, centre + 0.25, MIDDLE_TRACKS[middle] + 0.2)
    via(centre, MIDDLE_TRACKS[middle], "met1", "met2")
    box("met1", centre - 0.25, DRAIN_BUSES[drain] - 0.2, centre + 0.25, DRAIN + 0.47)
    via(centre, DRAIN_BUSES[drain], "met1", "met2")

# cascode bias source, a unit on the mirror gate beside the left dummy
box("diff", XS, MIDDLE, XS + 2.0, TOP)
contact_row(XS, XS + 2.0, MIDDLE, metal=False)
contact_row(XS, XS + 2.0, SOURCE)

box("poly", XS - 1.05, PB_GATE, XS + 2.13, SOURCE)
poly_contact(XS - 1.05, PB_GATE + 0.4, XS - 0.35, SOURCE - 0.4, high="met2")

# gates of the units, one sheet each for the mirror and the cascode, contacted beside the left dummy
sheet = (AX + UNIT_W + 0.4, columns[-1] - 0.4)
for y0, y1 in ((PB_GATE, SOURCE), (PC_GATE, MIDDLE)):
    box("poly", sheet[0], y0, sheet[1], y1)
poly_contact(sheet[0] + 0.1, 8.0, sheet[0] + 0.76, SOURCE - 0.4, high="met2")
poly_contact(sheet[0] + 0.1, PC_GATE + 0.1, sheet[0] + 0.76, MIDDLE - 0.1, high="met2")

# dummy gates on vdd, joined by a strip at the outer side
for x, outer in ((AX, -1), (columns[-1], 1)):
    for y0, y1 in ((PB_GATE, SOURCE), (PC_GATE, MIDDLE)):
        box("poly", x - 0.13, y0, x + UNIT_W + 0.13, y1)
    edge = x if outer < 0 else x + UNIT_W
    box("poly", edge + outer * 0.13, PC_GATE, edge + outer * 0.6, SOURCE)
    near, far = sorted((edge + outer * 0.3, edge + outer * 1.0))
    poly_contact(near, 0.7, far, 1.5)
    box("li", near, DRAIN + 0.13, far, 1.5)
    box("li", edge + outer * 1.0, DRAIN + 0.13, edge - outer * 0.5, DRAIN + 0.47)

# middle tracks over the mirror gates, drain buses below the array
for net, y in MIDDLE_TRACKS.items():
    used = [columns[k + 1] for k, kind in enumerate(PATTERN) if NETS[kind][0] == net]
    box("met2", used[0] + UNIT_W / 2 - 0.2, y - 0.2, used[-1] + UNIT_W / 2 + 0.2, y + 0.2)
bus_right = AR + 2.0
for net, y in DRAIN_BUSES.items():
    if net == "shield":
        start = columns[0]
    else:
        start = next(columns[k + 1] for k, kind in enumerate(PATTERN) if NETS[kind][1] == net)
    box("met2", start + UNIT_W / 2 - 0.2, y - 0.2, bus_right, y + 0.2)

# n-well tap under the vdd bus
TAP = (12.1, 12.6)
box("tap", XS, TAP[0], AR, TAP[1])
cuts("licon", XS + 0.2, TAP[0] + 0.165, AR - 0.2, TAP[1] - 0.165, 0.5)
box("li", XS, SOURCE + 0.13, AR, TAP[1] - 0.08)
cuts("mcon", XS + 0.2, TAP[0] + 0.165, AR - 0.2, TAP[1] - 0.165, 0.5)
box("met1", XS, SOURCE + 0.13, AR, TAP[1] - 0.08)
box("nsdm", XS - 0.125, TAP[0] - 0.125, AR + 0.125, TAP[1] + 0.125)
box("psdm", XS - 0.125, DRAIN - 0.125, AR + 0.125, TAP[0] - 0.125)

# cascode bias diode, three long units in series on one strip, pc end on the left
SY = 13.2
lengths = [20.0, 20.0, 20.0]
x = XS + 0.6
gates = []
for length in lengths:
    gates.append((x, x + length))
    x += length + 0.3
stack_right = gates[-1][1] + 0.6
box("diff", XS, SY, stack_right, SY + 0.5)
box("psdm", XS - 0.125, SY - 0.125, stack_right + 0.125, SY + 0.625)
for gate in gates:
    box("poly", gate[0], SY - 0.13, gate[1], SY + 1.3)
box("poly", XS - 1.0, SY + 0.9, gates[-1][1], SY + 1.3)
poly_contact(XS - 1.0, SY + 0.7, XS - 0.4, SY + 1.3, high="met1")
for x1 in (XS, stack_right - 0.6):
    cuts("licon", x1 + 0.215, SY + 0.165, x1 + 0.385, SY + 0.335)
box("li", XS - 1.0, SY + 0.08, XS + 0.48, SY + 0.42)
box("li", XS - 1.0, SY + 0.08, XS - 0.4, SY + 1.3)
box("li", stack_right - 0.48, TAP[1] - 0.3, stack_right - 0.12, SY + 0.42)

box("nwell", XN + 2.0, DRAIN - 0.4, AR + 1.4, SY + 1.0)

# cascode bias sink, a 1:1 nfet mirror on one strip: pc drain, gate, vss, gate, pcn diode
NY = (0.9, 1.5, 5.5, 6.1, 10.1, 10.7)
box("diff", XN, NY[0], XN + 1.0, NY[5])
box("nsdm", XN - 0.125, NY[0] - 0.125, XN + 1.125, NY[5] + 0.125)
for y in (NY[0], NY[2], NY[4]):
    cuts("licon", XN + 0.2, y + 0.215, XN + 0.8, y + 0.385, 0.34)
    box("li", XN + 0.12, y + 0.13, XN + 0.88, y + 0.47)
box("poly", XN - 0.13, NY[1], XN + 1.8, NY[2])
box("poly", XN - 0.13, NY[3], XN + 1.8, NY[4])
box("poly", XN + 1.2, NY[1], XN + 1.8, NY[4])
poly_contact(XN + 1.2, MIDDLE, XN + 1.8, MIDDLE + 0.6)
box("li", XN + 1.25, MIDDLE, XN + 1.75, NY[5] - 0.13)
box("li", XN + 0.12, NY[4] + 0.13, XN + 1.75, NY[4] + 0.47)

# pcn from the bias source's drain
box("li", XN + 1.25, MIDDLE + 0.13, XS + 1.88, MIDDLE + 0.47)

# pc: cascode gates, sink drain, diode end and the riser joining them
pc_riser = (XN + 2.2, XN + 2.6)
PC_Y = (1.0, 1.6)
box("met2", XN - 1.25, PC_Y[0], sheet[0] + 0.76, PC_Y[1])
via(XN + 0.5, NY[0] + 0.3, "li", "met2")
box("met1", pc_riser[0], PC_Y[0], pc_riser[1], SY + 1.3)
cell.stack(pc_riser[0], PC_Y[0], pc_riser[1], PC_Y[1], "met1", "met2")
box("met1", pc_riser[0], SY + 0.7, XS - 0.4, SY + 1.3)

# pb from both gate contacts
PB_Y = (6.7, 7.3)
box("met2", XN - 1.25, PB_Y[0], XS - 0.35, PB_Y[1])
box("met2", XS - 1.05, 8.9, sheet[0] + 0.76, 9.5)

# bypass capacitors, one bottom plate on vdd
plate_right = XN - 2.6
cap_x = plate_right - 0.14 - CAP_SIDE
pc_middle = mim(cap_x, -6.3, CAP_SIDE)
pb_middle = mim(cap_x, -6.3 + CAP_SIDE + 1.2, CAP_SIDE)
box("met3", cap_x - 0.14, -6.44, plate_right, -6.3 + 2 * CAP_SIDE + 1.34)
stack_x = plate_right + PLATE_GAP + PAD
via(stack_x, sum(PC_Y) / 2, "met2", "met4")
met4_path((stack_x, sum(PC_Y) / 2), (pc_middle[0], sum(PC_Y) / 2), pc_middle)
via(stack_x, sum(PB_Y) / 2, "met2", "met4")
met4_path((stack_x, sum(PB_Y) / 2), (pb_middle[0], sum(PB_Y) / 2), pb_middle)

# vdd to the bottom plate
VDD_Y = (11.5, 12.3)
box("met3", plate_right - 1.0, VDD_Y[0], plate_right + 2.6, VDD_Y[1])
cell.stack(plate_right + 0.5, VDD_Y[0], plate_right + 2.6, VDD_Y[1], "met2", "met3")
box("met2", plate_right + 0.5, VDD_Y[0] + 0.2, XS + 0.8, VDD_Y[1] - 0.2)
via(XS + 0.5, 11.9, "met1", "met2")

# substrate ring on VSS
inner = cell.top.dbbox()
rl, rb, rr, rt = inner.left - 2.0, inner.bottom - 2.0, inner.right + 2.0, inner.top + 2.0
cell.tap_ring(rl, rb, rr, rt, 0.53)

# sink source to the ring
cuts("mcon", XN + 0.2, NY[2] + 0.215, XN + 0.8, NY[2] + 0.385, 0.36)
box("met1", rl, NY[2] + 0.13, XN + 0.88, NY[2] + 0.47)

# ports
label("met1", "VDD", AR - 1.0, 11.9)
label("met1", "VSS", rl + 0.265, (rb + rt) / 2)
label("met2", "PB", XN - 0.5, sum(PB_Y) / 2)
label("met2", "PC", XN - 0.5, sum(PC_Y) / 2)
for net, y in DRAIN_BUSES.items():
    if net != "shield":
        label("met2", net, bus_right - 0.3, y)

cell.write(sys.argv[1])
