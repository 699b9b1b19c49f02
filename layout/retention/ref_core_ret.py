import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sky130 import PADS, Cell  # noqa: E402

cell = Cell("ref_core_ret")
box, label, via = cell.box, cell.label, cell.via

SD = 0.36
BUS = (0.22, 0.55)
STUB = 0.75
RING = 0.5
PAD = PADS["met3"] / 2
# a stack up to a top plate keeps this from every bottom plate (capm.11)
PLATE_GAP = 1.3


def cut_row(layer, x1, y1, x2, y2, pitch=0.34):
    cell.cuts(layer, x1, y1, x2, y2, pitch, margin=0)


def finger(x, y, width, length, head=None, source=None, drain=None):
    """A transistor with a vertical gate, its gate contacts in a row above or below it (head).

    A terminal given an end ("top" or "bottom") is contacted over STUB at that end only, and
    one given "none" shares its diffusion with the device beside it, which contacts it."""
    right = x + length + 2 * SD
    gate = (x + SD, x + SD + length)
    box("diff", x, y, right, y + width)
    below, above = {"top": (0.13, 0.55), "bottom": (0.55, 0.13), None: (0.13, 0.13)}[head]
    box("poly", gate[0], y - below, gate[1], y + width + above)
    if head:
        row = y + width + 0.385 if head == "top" else y - 0.385
        cut_row("licon", gate[0] + 0.05, row - 0.085, gate[1] - 0.05, row + 0.085)
    device = {"x": x, "right": right, "gate": gate, "y": y, "top": y + width,
              "source": (x + 0.04, x + 0.27), "drain": (right - 0.27, right - 0.04)}
    extent = {None: (0.12, width - 0.12), "bottom": (0.12, STUB - 0.08), "top": (width - STUB + 0.08, width - 0.12)}
    for terminal, end in (("source", source), ("drain", drain)):
        if end != "none":
            low, high = extent[end]
            cut_row("licon", device[terminal][0], y + low, device[terminal][1], y + high)
    return device


def li_strip(span, y1, y2):
    box("li", span[0], y1, span[1], y2)


def middle(span):
    return (span[0] + span[1]) / 2


def gate_bus(x1, x2, edge, above):
    """li over a row's gate contacts along one edge, with the npc they need; returns its centre line."""
    sign = 1 if above else -1
    box("li", x1, edge + sign * BUS[0], x2, edge + sign * BUS[1])
    box("npc", x1, edge + sign * 0.2, x2, edge + sign * 0.57)
    return edge + sign * (BUS[0] + BUS[1]) / 2


def met1_riser(span, y1, y2):
    x = middle(span)
    cut_row("mcon", x - 0.085, y1 + 0.05, x + 0.085, y2 - 0.05, 0.8)
    box("met1", x - 0.17, y1, x + 0.17, y2)


# rows
Y_PAIR, W_PAIR = 3.0, 10.0
Y_THIN, W_THIN = 15.0, 4.0
Y_PMOS, L_PMOS = 21.0, 10.0
HALF, DUMMY = 5.0, 2.0
X_START = 4.2
WIDTH = 37.2

# pair row: the native M2 amid the sixteen M1 units, all gates one way, a dummy at each end
pair = []
x = X_START
for kind in ["dummy"] + 8 * ["m1"] + ["m2"] + 8 * ["m1"] + ["dummy"]:
    native = kind == "m2"
    x += 0.5 if native else 0.0
    unit = finger(x, Y_PAIR, W_PAIR, 0.8 if native else 0.5, "top" if kind == "m1" else "bottom")
    unit["kind"] = kind
    pair.append(unit)
    x = unit["right"] + (0.8 if native else 0.3)
m2 = [unit for unit in pair if unit["kind"] == "m2"][0]
pair_left, pair_right, pair_top = pair[0]["x"], pair[-1]["right"], Y_PAIR + W_PAIR

# source and drain strips run out to the bus of their net: VREF_CORE above, VSS below
for unit in pair:
    low, high = Y_PAIR - BUS[1], pair_top - 0.04
    if unit["kind"] == "m1":
        li_strip(unit["source"], low, high)
        li_strip(unit["drain"], Y_PAIR + 0.04, pair_top + BUS[1])
    elif unit["kind"] == "m2":
        li_strip(unit["source"], Y_PAIR + 0.04, pair_top + BUS[1])
        li_strip(unit["drain"], Y_PAIR + 0.04, high)
    else:
        li_strip(unit["source"], low, high)
        li_strip(unit["drain"], low, high)

VREF_X = 1.9
vref_y = gate_bus(pair_left, pair_right, pair_top, True)
box("li", VREF_X - 0.2, pair_top + BUS[0], pair_left, pair_top + BUS[1])
gate_bus(pair_left, pair_right, Y_PAIR, False)
box("li", pair_left, 0, pair_right, Y_PAIR - BUS[0])

box("nsdm", pair_left - 0.3, Y_PAIR - 0.3, pair_right + 0.3, pair_top + 0.3)
box("hvi", pair_left - 0.4, Y_PAIR - 0.85, pair_right + 0.4, pair_top + 0.85)
box("lvtn", m2["x"] - 0.3, Y_PAIR - 0.3, m2["right"] + 0.3, pair_top + 0.3)
box("lvid", m2["x"] - 0.3, Y_PAIR - 0.3, m2["right"] + 0.3, pair_top + 0.3)

# thin row: M7, dummy, M6, M5, dummy, with M5's source over the native's drain
thin_step = 2 * SD + 1.3
m5 = finger(m2["right"] - 0.31, Y_THIN, W_THIN, 1.0, "top", source="bottom", drain="top")
m6 = finger(m5["x"] - thin_step, Y_THIN, W_THIN, 1.0, "top")
thin_dummies = [finger(m5["x"] + k * thin_step, Y_THIN, W_THIN, 1.0, "bottom") for k in (-2, 1)]
m7 = finger(thin_dummies[0]["x"] - 0.3 - 4.0 - 2 * SD, Y_THIN, 1.0, 4.0, "top")
thin_left, thin_right, thin_top = m7["x"], thin_dummies[1]["right"], Y_THIN + W_THIN

for unit in thin_dummies:
    for terminal in ("source", "drain"):
        li_strip(unit[terminal], Y_THIN - BUS[1], thin_top - 0.04)
li_strip(m5["source"], Y_THIN + 0.04, Y_THIN + STUB)
li_strip(m5["drain"], thin_top - STUB, thin_top - 0.04)
li_strip(m6["source"], Y_THIN + 0.04, thin_top - 0.04)
li_strip(m6["drain"], Y_THIN + 0.04, thin_top + BUS[1])
vb_y = gate_bus(m6["x"], m5["right"], thin_top, True)
gate_bus(thin_left, thin_right, Y_THIN, False)
box("li", 0, Y_THIN - BUS[1], WIDTH, Y_THIN - BUS[0])

# M7 as a diode, its gate contacts joined to its drain strip
m7_row = m7["top"] + 0.385
box("npc", m7["gate"][0], m7["top"] + 0.2, m7["gate"][1], m7["top"] + 0.57)
box("li", m7["gate"][0] + 0.02, m7_row - 0.165, m7["drain"][1], m7_row + 0.165)
li_strip(m7["drain"], Y_THIN + 0.04, m7_row + 0.165)
li_strip(m7["source"], Y_THIN - BUS[1], m7["top"] - 0.04)

# m67 on met1, across the dummy between M7 and M6
m67_y = Y_THIN + 0.21
met1_riser(m6["source"], Y_THIN + 0.04, Y_THIN + 1.0)
via(middle(m7["drain"]), m67_y, "li", "met1")
box("met1", middle(m7["drain"]) - 0.17, m67_y - 0.17, middle(m6["source"]) + 0.17, m67_y + 0.17)
box("nsdm", thin_left - 0.3, Y_THIN - 0.13, thin_right + 0.3, thin_top + 0.3)

# substrate taps under the vss bus on both sides of the thin row (LU.2), each
# inside 0.125 um of psdm on every side (psd.5b)
for x1, x2 in ((RING, thin_left - 0.6), (thin_right + 0.6, WIDTH - RING)):
    box("tap", x1, Y_THIN - 0.6, x2, Y_THIN - 0.28)
    box("psdm", x1 - 0.125, Y_THIN - 0.725, x2 + 0.125, Y_THIN - 0.155)
    cut_row("licon", x1 + 0.2, Y_THIN - 0.6, x2 - 0.2, Y_THIN - 0.28, 0.5)

# pmos mirror: dummy, M3, M4, M4, M3, dummy, each device in two halves of 5/10 under one gate
# sheet with every drain below. The gate lies across the row, so the halves share one current
# direction and the row stays as wide as the pair row.
INNER_GAP, DUMMY_GAP = 1.0, 0.6
centre_x = 18.6
order = ["m3", "m4", "m4", "m3"]
halves = []
x = centre_x - 2 * HALF - 1.5 * INNER_GAP
for name in order:
    halves.append({"name": name, "x": x, "right": x + HALF})
    x += HALF + INNER_GAP
dummies = [{"x": halves[0]["x"] - DUMMY_GAP - DUMMY}, {"x": halves[-1]["right"] + DUMMY_GAP}]
for dummy in dummies:
    dummy["right"] = dummy["x"] + DUMMY
pmos_left, pmos_right = dummies[0]["x"], dummies[1]["right"]
gate_low, gate_high = Y_PMOS + SD, Y_PMOS + SD + L_PMOS
pmos_top = gate_high + SD
drain_row = (Y_PMOS + 0.065, Y_PMOS + 0.295)
source_row = (pmos_top - 0.295, pmos_top - 0.065)

for unit in halves + dummies:
    box("diff", unit["x"], Y_PMOS, unit["right"], pmos_top)
    for row in (drain_row, source_row):
        cut_row("licon", unit["x"] + 0.12, row[0], unit["right"] - 0.12, row[1])
        box("li", unit["x"] + 0.04, row[0], unit["right"] - 0.04, row[1])
box("poly", halves[0]["x"] - 0.13, gate_low, halves[-1]["right"] + 0.13, gate_high)

# gate contacts in the three gaps between halves, dropped on li to the pgc bus below
pgc_y = gate_bus(pmos_left, pmos_right, Y_PMOS, False)
for left, right in zip(halves, halves[1:]):
    gap = (left["right"] + 0.275, right["x"] - 0.275)
    cell.poly_contact(gap[0], gate_low + 0.3, gap[1], gate_low + 2.3)
    box("li", gap[0], Y_PMOS - BUS[1], gap[1], gate_low + 2.3)

# dummies: gate, drain and source on vdd through a strip at the outer side
for dummy, side in zip(dummies, (-1, 1)):
    edge = dummy["x"] if side < 0 else dummy["right"]
    outer = sorted((edge + side * 0.3, edge + side * 0.85))
    box("poly", min(edge + side * 0.85, dummy["x"] - 0.13), gate_low,
        max(edge + side * 0.85, dummy["right"] + 0.13), gate_high)
    cell.poly_contact(outer[0], gate_low + 0.3, outer[1], gate_high - 0.3)
    box("li", outer[0], drain_row[0], outer[1], pmos_top + BUS[0])
    box("li", min(outer[0], dummy["x"]), drain_row[0], max(outer[1], dummy["right"]), drain_row[1])

# M3's drains on li to pgc, M4's on met1 to vb
for half in halves:
    if half["name"] == "m3":
        x = (half["x"] + half["right"]) / 2
        box("li", x - 0.3, Y_PMOS - BUS[1], x + 0.3, drain_row[1])
m4_span = (halves[1]["x"] + 0.2, halves[2]["right"] - 0.2)
for half in halves[1:3]:
    cut_row("mcon", half["x"] + 0.2, drain_row[0] + 0.03, half["right"] - 0.2, drain_row[1] - 0.03, 0.5)
box("met1", m4_span[0], Y_PMOS + 0.01, m4_span[1], Y_PMOS + 0.35)
vb_drop = centre_x
box("met1", vb_drop - 0.17, vb_y - 0.17, vb_drop + 0.17, Y_PMOS + 0.35)
via(vb_drop, vb_y, "li", "met1")

# sources to the n-well tap above
tap_y = (pmos_top + 0.75, pmos_top + 1.17)
vdd_y = sum(tap_y) / 2
box("li", pmos_left - 0.85, source_row[0], pmos_right + 0.85, tap_y[1] + 0.08)
box("tap", pmos_left, tap_y[0], pmos_right, tap_y[1])
cut_row("licon", pmos_left + 0.1, tap_y[0] + 0.04, pmos_right - 0.1, tap_y[1] - 0.04, 0.5)
cut_row("mcon", pmos_left + 0.2, vdd_y - 0.085, pmos_right - 0.2, vdd_y + 0.085, 0.5)
box("met1", pmos_left, vdd_y - 0.17, WIDTH - 0.9, vdd_y + 0.17)
box("nsdm", pmos_left - 0.125, tap_y[0] - 0.125, pmos_right + 0.125, tap_y[1] + 0.125)
box("psdm", pmos_left - 0.2, Y_PMOS - 0.2, pmos_right + 0.2, pmos_top + 0.3)
box("lvtn", pmos_left - 0.2, Y_PMOS - 0.2, pmos_right + 0.2, pmos_top + 0.3)
box("nwell", pmos_left - 1.5, Y_PMOS - 1.0, pmos_right + 1.5, tap_y[1] + 0.35)
HEIGHT = tap_y[1] + 0.35 + 0.5 + RING

# M5's drain up to pgc
x = middle(m5["drain"])
met1_riser(m5["drain"], thin_top - 0.5, thin_top - 0.1)
box("met1", x - 0.17, thin_top - 0.5, x + 0.17, pgc_y + 0.17)
via(x, pgc_y, "li", "met1")

# the native's drain (a) up to M5's source
# The met1 of a, pgc and vb meets each li strip only at its near end, because met1 along a
# drain couples onto the gate beside it and pgc and vb carry the supply ripple.
a_x = middle(m2["drain"])
A_CAP_Y = Y_PAIR + 1.5
a_y = A_CAP_Y + 5.0 + 0.14 + PLATE_GAP + PAD
met1_riser(m2["drain"], a_y - 0.3, pair_top - 0.1)
met1_riser(m5["source"], Y_THIN + 0.1, Y_THIN + 0.5)
box("met1", a_x - 0.17, pair_top - 0.2, a_x + 0.17, Y_THIN + 0.5)

cell.tap_ring(0, 0, WIDTH, HEIGHT, RING)

# filters on vss, each top plate reached by one stack outside the plates
ref_plate, ref_centre = cell.mim(VREF_X + PAD + PLATE_GAP + 0.14, Y_PAIR - 0.3, 8.0, bottom=0.0)
via(VREF_X, vref_y, "li", "met4")
cell.met4_path((VREF_X, vref_y), (ref_centre[0], vref_y), ref_centre)
for x in (ref_plate["left"] + 1.0, ref_centre[0], ref_plate["right"] - 1.0):
    via(x, RING / 2, "met1", "met3")

a_plate, a_centre = cell.mim(ref_plate["right"] + PLATE_GAP + 0.14, A_CAP_Y, 5.0, bottom=0.0)
via(a_x, a_y, "met1", "met4")
cell.met4_path((a_x, a_y), (a_x, a_centre[1]), a_centre)
for x in (a_plate["left"] + 1.0, a_plate["right"] - 1.0):
    via(x, RING / 2, "met1", "met3")

vb_plate, vb_centre = cell.mim(1.0, Y_PAIR + 12.5, 7.0, left=0.0)
vb_x = vb_plate["right"] + PLATE_GAP + PAD
box("li", vb_x, thin_top + BUS[0], m6["x"], thin_top + BUS[1])
via(vb_x, vb_y, "li", "met4")
cell.met4_path((vb_x, vb_y), (vb_centre[0], vb_y), vb_centre)
for y in (vb_plate["bottom"] + 1.0, vb_plate["top"] - 1.0):
    via(RING / 2, y, "met1", "met3")

# bypass from pgc to vdd, its bottom plate carried up to the vdd bus
pgc_plate, pgc_centre = cell.mim(WIDTH - 8.6, gate_low + 2.0, 8.0, top=vdd_y + 0.4)
pgc_x = halves[-1]["x"] + HALF / 2
via(pgc_x, pgc_y, "li", "met4")
cell.met4_path((pgc_x, pgc_y), (pgc_centre[0], pgc_y), pgc_centre)
for offset in (1.0, 3.0, 5.0, 7.0):
    via(pgc_plate["left"] + offset, vdd_y, "met1", "met3")

# ports
PORTS = {"VSS": ("met1", WIDTH / 2, RING / 2), "VDD": ("met1", pmos_left + 0.5, vdd_y),
         "VREF_CORE": ("met2", VREF_X, vref_y), "PGC": ("met2", pgc_x, pgc_y), "VB": ("met2", vb_x, vb_y)}
for name, (metal, x, y) in PORTS.items():
    label(metal, name, x, y)

cell.write(sys.argv[1])
