import sys

from sky130 import PADS, Cell

cell = Cell("ref_core")
box, label, via = cell.box, cell.label, cell.via


def cuts(layer, x1, y1, x2, y2, pitch=None):
    cell.cuts(layer, x1, y1, x2, y2, pitch, margin=0)


SD = 0.36
HEAD = 0.55
BUS = (0.22, 0.55)
STUB = 0.75


def mos(x, y, w, l, head=None, source_end=None, drain_end=None):
    """One transistor with its source on the left and its gate contact above or below it.

    A source or drain given an end is contacted only over STUB at that end, or not at all
    for "none", where it is shared with the device beside it."""
    right = x + 2 * SD + l
    box("diff", x, y, right, y + w)
    gate = (x + SD, x + SD + l)
    low = y - (HEAD if head == "bottom" else 0.13)
    high = y + w + (HEAD if head == "top" else 0.13)
    box("poly", gate[0], low, gate[1], high)
    if head:
        centre = y + w + 0.385 if head == "top" else y - 0.385
        cuts("licon", gate[0] + 0.05, centre - 0.085, gate[1] - 0.05, centre + 0.085, 0.34)
    device = {"x": x, "right": right, "gate": gate, "y": y, "top": y + w,
              "source": (x + 0.04, x + 0.27), "drain": (right - 0.27, right - 0.04)}
    ranges = {None: (y + 0.12, y + w - 0.12), "bottom": (y + 0.12, y + STUB - 0.08),
              "top": (y + w - STUB + 0.08, y + w - 0.12)}
    for span, end in ((device["source"], source_end), (device["drain"], drain_end)):
        if end != "none":
            cuts("licon", span[0], ranges[end][0], span[1], ranges[end][1], 0.34)
    return device


def strip(span, y1, y2):
    box("li", span[0], y1, span[1], y2)


def centre(span):
    return (span[0] + span[1]) / 2


def bus(x1, x2, edge, side):
    """li bus along a row edge, over the gate contacts on that side."""
    if side == "top":
        box("li", x1, edge + BUS[0], x2, edge + BUS[1])
        box("npc", x1, edge + 0.2, x2, edge + 0.57)
        return edge + (BUS[0] + BUS[1]) / 2
    box("li", x1, edge - BUS[1], x2, edge - BUS[0])
    box("npc", x1, edge - 0.57, x2, edge - 0.2)
    return edge - (BUS[0] + BUS[1]) / 2


def riser(span, y1, y2):
    """met1 over a li strip, joined by mcons."""
    x = centre(span)
    cuts("mcon", x - 0.085, y1 + 0.05, x + 0.085, y2 - 0.05, 0.8)
    box("met1", x - 0.17, y1, x + 0.17, y2)


def mim(x, y, side, **edges):
    """Square cap_mim_m3_1, its bottom plate stretched to any edges given for the plate's vias.

    met4 meets the top plate only on a patch in the middle, far from the plate's edges,
    so that met4's fringe ends on the bottom plate rather than on a neighbouring net."""
    box("capm", x, y, x + side, y + side)
    middle = (x + side / 2, y + side / 2)
    box("met4", middle[0] - 1.3, middle[1] - 1.3, middle[0] + 1.3, middle[1] + 1.3)
    cuts("via3", middle[0] - 1.1, middle[1] - 1.1, middle[0] + 1.1, middle[1] + 1.1, 0.6)
    plate = {"left": x - 0.14, "bottom": y - 0.14, "right": x + side + 0.14, "top": y + side + 0.14}
    plate.update(edges)
    box("met3", plate["left"], plate["bottom"], plate["right"], plate["top"])
    plate["middle"] = middle
    return plate


def met4_path(*points):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box("met4", min(x1, x2) - PAD, min(y1, y2) - PAD, max(x1, x2) + PAD, max(y1, y2) + PAD)


# rows
Y_PAIR = 3.0
W_PAIR = 10.0
Y_THIN = Y_PAIR + 12.0
W_THIN = 4.0
Y_PMOS = Y_THIN + 6.0
W_PMOS = 2.0
X_START = 4.2
WIDTH = 37.2
HEIGHT = Y_PMOS + W_PMOS + 2.5
RING = 0.5
A_CAP_Y = Y_PAIR + 1.5
BYPASS_X = WIDTH - 8.6

# Each top plate reaches its net through one stack, whose met3 pad must keep
# PLATE_GAP from every bottom plate (capm.2b), so the stacks sit outside the plates.
PLATE_GAP = 1.3
PAD = PADS["met3"] / 2

# pair row, native M2 in the middle of the sixteen M1 units, dummies at the ends
pair = []
x = X_START
for kind in ["dummy"] + ["m1"] * 8 + ["m2"] + ["m1"] * 8 + ["dummy"]:
    if kind == "m2":
        x += 0.5
    device = mos(x, Y_PAIR, W_PAIR, 0.8 if kind == "m2" else 0.5,
                 "top" if kind == "m1" else "bottom")
    device["kind"] = kind
    pair.append(device)
    x = device["right"] + (0.8 if kind == "m2" else 0.3)
pair_left, pair_right = pair[0]["x"], pair[-1]["right"]
native = next(device for device in pair if device["kind"] == "m2")
pair_top = Y_PAIR + W_PAIR

for device in pair:
    if device["kind"] == "m1":
        strip(device["source"], Y_PAIR - BUS[1], pair_top - 0.04)
        strip(device["drain"], Y_PAIR + 0.04, pair_top + BUS[1])
    elif device["kind"] == "m2":
        strip(device["source"], Y_PAIR + 0.04, pair_top + BUS[1])
        strip(device["drain"], Y_PAIR + 0.04, pair_top - 0.04)
    else:
        strip(device["source"], Y_PAIR - BUS[1], pair_top - 0.04)
        strip(device["drain"], Y_PAIR - BUS[1], pair_top - 0.04)

VREF_X = 1.9
vref_y = bus(pair_left, pair_right, pair_top, "top")
box("li", VREF_X - 0.2, pair_top + BUS[0], pair_left, pair_top + BUS[1])
bus(pair_left, pair_right, Y_PAIR, "bottom")
box("li", pair_left, 0, pair_right, Y_PAIR - BUS[0])

box("hvi", pair_left - 0.4, Y_PAIR - 0.85, pair_right + 0.4, pair_top + 0.85)
for layer in ("lvtn", "lvid"):
    box(layer, native["x"] - 0.3, Y_PAIR - 0.3, native["right"] + 0.3, pair_top + 0.3)

# thin row: M7, dummy, M6, M5, dummy; M5's source lies over the native's drain
pitch_thin = 2 * SD + 1.0 + 0.3
m5 = mos(native["right"] - 0.31, Y_THIN, W_THIN, 1.0, "top", source_end="bottom", drain_end="top")
m6 = mos(m5["x"] - pitch_thin, Y_THIN, W_THIN, 1.0, "top")
thin_dummies = [mos(m5["x"] - 2 * pitch_thin, Y_THIN, W_THIN, 1.0, "bottom"),
                mos(m5["x"] + pitch_thin, Y_THIN, W_THIN, 1.0, "bottom")]
m7 = mos(thin_dummies[0]["x"] - 0.3 - (2 * SD + 4.0), Y_THIN, 0.42, 4.0, "top")
thin_top = Y_THIN + W_THIN
thin_left, thin_right = m7["x"], thin_dummies[1]["right"]

for device in thin_dummies:
    strip(device["source"], Y_THIN - BUS[1], thin_top - 0.04)
    strip(device["drain"], Y_THIN - BUS[1], thin_top - 0.04)
strip(m5["source"], Y_THIN + 0.04, Y_THIN + STUB)
strip(m5["drain"], thin_top - STUB, thin_top - 0.04)
strip(m6["source"], Y_THIN + 0.04, thin_top - 0.04)
strip(m6["drain"], Y_THIN + 0.04, thin_top + BUS[1])
vb_y = bus(m6["x"], m5["right"], thin_top, "top")
bus(thin_left, thin_right, Y_THIN, "bottom")
box("li", 0, Y_THIN - BUS[1], WIDTH, Y_THIN - BUS[0])

# M7 diode: its gate contact joins the drain strip
m7_head = m7["top"] + 0.385
box("npc", m7["gate"][0], m7["top"] + 0.2, m7["gate"][1], m7["top"] + 0.57)
box("li", m7["gate"][0] + 0.02, m7_head - 0.165, m7["drain"][1], m7_head + 0.165)
strip(m7["drain"], Y_THIN + 0.04, m7_head + 0.165)
strip(m7["source"], Y_THIN - BUS[1], m7["top"] - 0.04)

# m67 from M6's source to M7's drain, over the dummy
m67_y = Y_THIN + 0.21
riser(m6["source"], Y_THIN + 0.04, Y_THIN + 1.0)
via(centre(m7["drain"]), m67_y, "li", "met1")
box("met1", centre(m7["drain"]) - 0.17, m67_y - 0.17, centre(m6["source"]) + 0.17, m67_y + 0.17)

box("nsdm", pair_left - 0.3, Y_PAIR - 0.3, pair_right + 0.3, pair_top + 0.3)
box("nsdm", thin_left - 0.3, Y_THIN - 0.13, thin_right + 0.3, thin_top + 0.3)

# substrate taps under the vss bus either side of the thin row, for latch-up (LU.2),
# each inside 0.125 um of psdm on every side (psd.5b)
tap_rows = (Y_THIN - 0.6, Y_THIN - 0.28)
for x1, x2 in ((RING, thin_left - 0.6), (thin_right + 0.6, WIDTH - RING)):
    box("tap", x1, tap_rows[0], x2, tap_rows[1])
    box("psdm", x1 - 0.125, tap_rows[0] - 0.125, x2 + 0.125, tap_rows[1] + 0.125)
    cuts("licon", x1 + 0.2, tap_rows[0], x2 - 0.2, tap_rows[1], 0.5)

# pmos row: dummy, M3, M4, M4, M3, dummy, each half of its device, in an n-well
# The right half of each device is mirrored, so both devices see both current
# directions, and the two M4 halves share one drain to keep vb's junction to the
# well small.
# the row sits 1 um right of the thin row's centre, so its well clears the vb filter
pmos_x = (thin_left + thin_right) / 2 + 1.0 - (6 * (2 * SD + 2.0) + 4 * 0.3 - 0.31) / 2
dummies = [mos(pmos_x, Y_PMOS, W_PMOS, 2.0, "top")]
m3_left = mos(dummies[0]["right"] + 0.3, Y_PMOS, W_PMOS, 2.0, "bottom", drain_end="bottom")
m4_left = mos(m3_left["right"] + 0.3, Y_PMOS, W_PMOS, 2.0, "bottom", drain_end="bottom")
m4_right = mos(m4_left["right"] - 0.31, Y_PMOS, W_PMOS, 2.0, "bottom", source_end="none")
m3_right = mos(m4_right["right"] + 0.3, Y_PMOS, W_PMOS, 2.0, "bottom", source_end="bottom")
dummies.append(mos(m3_right["right"] + 0.3, Y_PMOS, W_PMOS, 2.0, "top"))
pmos_left, pmos_right = dummies[0]["x"], dummies[1]["right"]
pmos_top = Y_PMOS + W_PMOS

for device in dummies:
    strip(device["source"], Y_PMOS + 0.04, pmos_top + BUS[1])
    strip(device["drain"], Y_PMOS + 0.04, pmos_top + BUS[1])
for span in (m3_left["source"], m4_left["source"], m4_right["drain"], m3_right["drain"]):
    strip(span, Y_PMOS + 0.04, pmos_top + BUS[1])
for span in (m3_left["drain"], m3_right["source"]):
    strip(span, Y_PMOS - BUS[1], Y_PMOS + STUB)
strip(m4_left["drain"], Y_PMOS + 0.04, Y_PMOS + STUB)

pgc_y = bus(pmos_left, pmos_right, Y_PMOS, "bottom")
bus(pmos_left, pmos_right, pmos_top, "top")

# n-well tap strip under the vdd bus
tap_y = (pmos_top + 0.75, pmos_top + 1.17)
box("tap", pmos_left, tap_y[0], pmos_right, tap_y[1])
cuts("licon", pmos_left + 0.1, tap_y[0] + 0.04, pmos_right - 0.1, tap_y[1] - 0.04, 0.5)
box("li", pmos_left, pmos_top + BUS[0], pmos_right, tap_y[1] + 0.08)
vdd_y = (tap_y[0] + tap_y[1]) / 2
cuts("mcon", pmos_left + 0.2, vdd_y - 0.085, pmos_right - 0.2, vdd_y + 0.085, 0.5)
box("met1", pmos_left, vdd_y - 0.17, WIDTH - 0.9, vdd_y + 0.17)
box("nsdm", pmos_left - 0.125, tap_y[0] - 0.125, pmos_right + 0.125, tap_y[1] + 0.125)
box("psdm", pmos_left - 0.2, Y_PMOS - 0.2, pmos_right + 0.2, pmos_top + 0.3)
box("nwell", pmos_left - 0.6, Y_PMOS - 1.0, pmos_right + 0.6, tap_y[1] + 0.35)

# substrate ring, tap, li and met1
for ring_box in ([0, 0, WIDTH, RING], [0, HEIGHT - RING, WIDTH, HEIGHT],
                 [0, 0, RING, HEIGHT], [WIDTH - RING, 0, WIDTH, HEIGHT]):
    box("tap", *ring_box)
    box("li", *ring_box)
    box("met1", *ring_box)
    x1, y1, x2, y2 = ring_box
    if x2 - x1 < y2 - y1:
        y1, y2 = RING, HEIGHT - RING
    cuts("licon", x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08, 0.5)
    cuts("mcon", x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08, 0.5)
box("psdm", -0.125, -0.125, WIDTH + 0.125, RING + 0.125)
box("psdm", -0.125, HEIGHT - RING - 0.125, WIDTH + 0.125, HEIGHT + 0.125)
box("psdm", -0.125, -0.125, RING + 0.125, HEIGHT + 0.125)
box("psdm", WIDTH - RING - 0.125, -0.125, WIDTH + 0.125, HEIGHT + 0.125)

# drain and source wires
# The met1 of a, pgc and vb touches each li strip only at the strip's near end,
# because met1 along a drain couples onto the gate beside it and pgc and vb carry
# the supply ripple into the pair.
a_x = centre(native["drain"])
a_y = A_CAP_Y + 5.0 + 0.14 + PLATE_GAP + PAD
riser(native["drain"], a_y - 0.3, pair_top - 0.1)
riser(m5["source"], Y_THIN + 0.1, Y_THIN + 0.5)
box("met1", a_x - 0.17, pair_top - 0.2, a_x + 0.17, Y_THIN + 0.5)

x = centre(m5["drain"])
riser(m5["drain"], thin_top - 0.5, thin_top - 0.1)
box("met1", x - 0.17, thin_top - 0.5, x + 0.17, pgc_y + 0.17)
via(x, pgc_y, "li", "met1")

x = centre(m4_left["drain"])
riser(m4_left["drain"], Y_PMOS + 0.1, Y_PMOS + 0.5)
box("met1", x - 0.17, vb_y - 0.17, x + 0.17, Y_PMOS + 0.5)
via(x, vb_y, "li", "met1")

# filters and bypass
upper_y = Y_PAIR + 12.5

ref_plate = mim(VREF_X + PAD + PLATE_GAP + 0.14, Y_PAIR - 0.3, 11.0, bottom=0.0)
via(VREF_X, vref_y, "li", "met4")
met4_path((VREF_X, vref_y), (ref_plate["middle"][0], vref_y), ref_plate["middle"])
for x in (5.0, 7.0, 9.0, 11.0, 13.0):
    via(x, RING / 2, "met1", "met3")

a_plate = mim(ref_plate["right"] + PLATE_GAP + 0.14, A_CAP_Y, 5.0, bottom=0.0)
via(a_x, a_y, "met1", "met4")
met4_path((a_x, a_y), (a_x, a_plate["middle"][1]), a_plate["middle"])
for x in (a_plate["left"] + 1.0, a_plate["right"] - 1.0):
    via(x, RING / 2, "met1", "met3")

vb_plate = mim(1.0, upper_y, 7.0, left=0.0)
vb_x = vb_plate["right"] + PLATE_GAP + PAD
box("li", vb_x, thin_top + BUS[0], m6["x"], thin_top + BUS[1])
via(vb_x, vb_y, "li", "met4")
met4_path((vb_x, vb_y), (vb_plate["middle"][0], vb_y), vb_plate["middle"])
for y in (vb_plate["bottom"] + 1.0, vb_plate["top"] - 1.0):
    via(RING / 2, y, "met1", "met3")

pgc_plate = mim(BYPASS_X, upper_y, 8.0, top=vdd_y + 0.4)
pgc_x = pgc_plate["left"] - PLATE_GAP - PAD
box("li", pmos_right, Y_PMOS - BUS[1], pgc_x, Y_PMOS - BUS[0])
via(pgc_x, pgc_y, "li", "met4")
met4_path((pgc_x, pgc_y), (pgc_plate["middle"][0], pgc_y), pgc_plate["middle"])
for x in (1.0, 3.0, 5.0, 7.0):
    via(pgc_plate["left"] + x, vdd_y, "met1", "met3")

# ports
label("met1", "VSS", WIDTH / 2, RING / 2)
label("met1", "VDD", pmos_left + 0.5, vdd_y)
label("met2", "VREF_CORE", VREF_X, vref_y)
label("met2", "PGC", pgc_x, pgc_y)
label("met2", "VB", vb_x, vb_y)

cell.write(sys.argv[1])
