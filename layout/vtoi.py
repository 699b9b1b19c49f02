import sys

from sky130 import Cell

cell = Cell("vtoi")
rect, label, cuts, stack, poly_contact = cell.box, cell.label, cell.cuts, cell.stack, cell.poly_contact


def middle(span):
    return (span[0] + span[1]) / 2


def column_contacts(column, y0, y1, high="met1"):
    centre = middle(column)
    stack(centre - 0.165, y0, centre + 0.165, y1, "li", high, base=True)
    return centre


def column_via(centre, y0, y1):
    stack(centre - 0.165, y0, centre + 0.165, y1, "met1", "met2")


def tap_strip(x0, y0, x1, y1, implant, high="li"):
    rect("tap", x0, y0, x1, y1)
    rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    stack(x0, y0, x1, y1, "li", high, base=True)


# compensation capacitor, bottom plate on VSS
cap_side = 21.0
rect("capm", 1.0, 1.0, 1.0 + cap_side, 1.0 + cap_side)
cuts("via3", 1.5, 1.5, cap_side + 0.5, cap_side + 0.5, pitch=2.0)
rect("met4", 1.0, 1.0, 1.0 + cap_side, 1.0 + cap_side)
rect("met3", 0.0, 0.0, cap_side + 2.0, cap_side + 2.0)

# top plate tab and its stack, clear of the bottom plate (capm.2b)
ng_y = (23.75, 24.25)
rect("met4", 20.25, cap_side, 20.75, ng_y[1])
stack(20.25, ng_y[0], 20.75, ng_y[1], "met2", "met4")

# pass device, two fingers with the drain in the middle
px, py = 25.0, 1.5
pass_columns, pass_gates = cell.strip(px, py, 5.0, [1.0, 1.0])
rect("nsdm", px - 0.125, py - 0.125, pass_columns[-1][1] + 0.125, py + 5.125)
for gate in pass_gates:
    rect("poly", gate[0], py - 0.2, gate[1], py + 5.95)
rect("poly", px - 0.3, py + 5.45, pass_gates[-1][1], py + 5.95)
poly_contact(px - 0.3, py + 5.45, pass_gates[0][0], py + 5.95, high="met2")
source_x = [column_contacts(pass_columns[k], py + 0.1, py + 4.9) for k in (0, 2)]
drain_x = column_contacts(pass_columns[1], py + 0.1, py + 4.9)
s_bus = (0.2, 0.7)
for x in source_x:
    rect("met1", x - 0.165, s_bus[0], x + 0.165, py + 0.1)
column_via(drain_x, py + 0.15, py + 0.85)

# OTA load, one gate across six strips: dummy, B0, A0, A1, B1, dummy
lx, ly = 25.5, 10.0
load_length = 8.0
strips = [lx + k * 1.0 for k in range(6)]
top_y = (ly + load_length + 0.8, ly + load_length + 1.3)
bottom_y = (ly + 0.1, ly + 0.6)
for x in strips:
    rect("diff", x, ly, x + 0.5, ly + load_length + 1.4)
rect("nsdm", lx - 0.125, ly - 0.125, strips[-1] + 0.625, ly + load_length + 1.525)
rect("poly", lx - 0.2, ly + 0.7, 32.4, ly + load_length + 0.7)
poly_contact(31.5, 14.45, 32.3, 14.95, high="met2")
tops = {1: "met1", 2: "met1", 0: "li", 3: "li", 4: "li", 5: "li"}
bottoms = {1: "met1", 4: "met1", 0: "li", 2: "li", 3: "li", 5: "li"}
for k, x in enumerate(strips):
    stack(x + 0.085, top_y[0], x + 0.415, top_y[1], "li", tops[k], base=True)
    stack(x + 0.085, bottom_y[0], x + 0.415, bottom_y[1], "li", bottoms[k], base=True)

# load sources and the series midpoints
load_tap_top = (20.0, 20.53)
load_tap_bottom = (8.8, 9.33)
rect("li", strips[3] + 0.085, top_y[0], strips[5] + 0.415, top_y[1])
rect("li", strips[3] + 0.085, top_y[0], strips[3] + 0.415, load_tap_top[0])
rect("li", strips[0] + 0.085, top_y[0], strips[0] + 0.415, load_tap_top[0])
rect("li", strips[0] + 0.085, load_tap_bottom[1], strips[0] + 0.415, bottom_y[1])
rect("li", strips[5] + 0.085, load_tap_bottom[1], strips[5] + 0.415, bottom_y[1])
rect("li", strips[2] + 0.085, bottom_y[0], strips[3] + 0.415, bottom_y[1])
rect("met1", strips[1] + 0.085, bottom_y[0], strips[4] + 0.415, bottom_y[1])
for y0, y1 in (load_tap_top, load_tap_bottom):
    tap_strip(23.6, y0, 31.5, y1, "psdm")
    stack(23.6, y0, 24.3, y1, "li", "met1")
vss_column = (23.6, 24.3)

# ng and da off the load
turn = (21.55, 22.05)
ng_trunk = (24.7, 25.1)
da_trunk = (31.7, 32.1)
rect("met1", strips[1] + 0.085, top_y[0], strips[1] + 0.415, turn[1])
rect("met1", ng_trunk[0], turn[0], strips[1] + 0.415, turn[1])
stack(ng_trunk[0], turn[0], ng_trunk[1], turn[1], "met1", "met2")
rect("met2", ng_trunk[0], py + 5.45, ng_trunk[1], ng_y[1])
rect("met1", strips[2] + 0.085, top_y[0], strips[2] + 0.415, turn[1])
rect("met1", strips[2] + 0.085, turn[0], da_trunk[1], turn[1])
stack(da_trunk[0], turn[0], da_trunk[1], turn[1], "met1", "met2")

# input pair, dummy A B B A dummy, in its own well on the common source
ax, ay = 3.0, 27.0
pair_columns, pair_gates = cell.strip(ax, ay, 2.0, [4.0] * 6)
pair_right = pair_columns[-1][1]
rect("psdm", ax - 0.125, ay - 0.125, pair_right + 0.125, ay + 2.125)
in_strip = (ay - 0.95, ay - 0.45)
fb_strip = (ay + 2.45, ay + 2.95)
for k in (1, 4):
    rect("poly", pair_gates[k][0], in_strip[0], pair_gates[k][1], ay + 2.2)
for k in (0, 2, 3, 5):
    rect("poly", pair_gates[k][0], ay - 0.2, pair_gates[k][1], fb_strip[1])
rect("poly", ax - 1.5, in_strip[0], pair_gates[4][1], in_strip[1])
poly_contact(ax - 1.5, in_strip[0], ax - 0.5, in_strip[1], high="met2")
rect("poly", 8.6, fb_strip[0], pair_gates[3][1], fb_strip[1])
poly_contact(8.6, fb_strip[0], 9.6, fb_strip[1], high="met2")

da_bus = (ay + 0.15, ay + 0.75)
cs_bus = (ay + 1.25, ay + 1.85)
nets = ["da", "da", "cs", "NG", "cs", "da", "da"]
for column, net in zip(pair_columns, nets):
    centre = column_contacts(column, ay + 0.1, ay + 1.9)
    if net == "da":
        column_via(centre, da_bus[0] + 0.05, da_bus[1] - 0.05)
    elif net == "cs":
        column_via(centre, cs_bus[0] + 0.05, cs_bus[1] - 0.05)
    else:
        ng_x = centre
rect("met2", ax + 0.1, da_bus[0], da_trunk[1], da_bus[1])
rect("met2", da_trunk[0], 14.45, da_trunk[1], da_bus[1])

# ng down to the capacitor and the pass device
rect("met1", ng_x - 0.165, ng_y[0], ng_x + 0.165, ay + 0.1)
stack(ng_x - 0.165, ng_y[0], ng_x + 0.165, ng_y[1], "met1", "met2")
rect("met2", ng_x - 0.165, ng_y[0], ng_trunk[1], ng_y[1])

# dummy gates on the common source
dummy_x = []
for k in (0, 5):
    centre = middle(pair_gates[k])
    poly_contact(centre - 0.5, fb_strip[0], centre + 0.5, fb_strip[1], high="met1")
    rect("met1", centre - 0.2, cs_bus[0], centre + 0.2, fb_strip[1])
    stack(centre - 0.2, cs_bus[0] + 0.05, centre + 0.2, cs_bus[1] - 0.05, "met1", "met2")
    dummy_x.append(centre)

# pair well and its taps at both ends, for latch-up (LU.3)
for x in (2.1, pair_right + 0.37):
    tap_strip(x, ay, x + 0.53, ay + 2.0, "nsdm", high="met1")
    stack(x, cs_bus[0] + 0.05, x + 0.53, cs_bus[1] - 0.05, "met1", "met2")
rect("met2", 2.1, cs_bus[0], pair_right + 0.9, cs_bus[1])
rect("nwell", 1.2, ay - 0.7, pair_right + 1.3, ay + 3.2)

# tail and cascodes, one strip in their own well on VDD
tx, ty = 5.0, 33.7
tail_columns, tail_gates = cell.strip(tx, ty, 2.0, [2.0, 8.0, 8.0, 2.0])
tail_right = tail_columns[-1][1]
for k in (0, 2, 4):
    column_contacts(tail_columns[k], ty + 0.1, ty + 1.9)
rect("psdm", tx - 0.3, ty - 0.3, tail_right + 0.3, ty + 2.3)
for gate in (tail_gates[1], tail_gates[2]):
    rect("poly", gate[0], ty - 0.2, gate[1], ty + 2.95)
rect("poly", tail_gates[1][0], ty + 2.45, tail_gates[2][1], ty + 2.95)
poly_contact(tx + 4.0, ty + 2.45, tx + 5.0, ty + 2.95, high="met2")
for gate in (tail_gates[0], tail_gates[3]):
    rect("poly", gate[0], ty - 0.95, gate[1], ty + 2.2)
rect("poly", tx - 1.5, ty - 0.95, tail_gates[3][1], ty - 0.45)
poly_contact(tx - 1.5, ty - 0.95, tx - 0.5, ty - 0.45, high="met2")
vdd_centre = middle(tail_columns[2])
rect("met1", vdd_centre - 0.165, ty + 0.1, vdd_centre + 0.165, ty + 4.03)
tap_strip(tx, ty + 3.5, tail_right, ty + 4.03, "nsdm", high="met1")
stack(vdd_centre - 0.5, ty + 3.5, vdd_centre + 0.5, ty + 4.03, "met1", "met2")
rect("nwell", tx - 2.5, ty - 2.2, tail_right + 1.0, ty + 4.5)

# cascode drains down to the pair's common source
for k in (0, 4):
    centre = middle(tail_columns[k])
    rect("met1", centre - 0.165, ty - 1.9, centre + 0.165, ty + 1.9)
rect("met1", middle(tail_columns[0]) - 0.165, ty - 1.9, middle(tail_columns[4]) + 0.165, ty - 1.4)
rect("met1", dummy_x[0] - 0.2, fb_strip[1], dummy_x[0] + 0.2, ty - 1.4)

# resistor, sixteen segments side by side with a dummy at each end
rx, ry = 34.0, 1.5
pitch, width, body, head = 0.83, 0.35, 40.145, 2.08
res_top = ry + 2 * head + body
res_x = [rx + i * pitch for i in range(18)]
for x in res_x:
    rect("poly", x, ry, x + width, res_top)
    rect("polyres", x, ry + head, x + width, ry + head + body)
    rect("npc", x - 0.095, ry - 0.095, x + width + 0.095, res_top + 0.095)
    rect("licon", x + 0.08, ry + 0.08, x + 0.27, ry + head)
    rect("licon", x + 0.08, res_top - head, x + 0.27, res_top - 0.08)
    rect("li", x, ry, x + width, ry + head + 0.08)
    rect("li", x, res_top - head - 0.08, x + width, res_top)
rect("psdm", rx - 0.11, ry - 0.11, res_x[-1] + width + 0.11, res_top + 0.11)
rect("urpm", rx - 0.46, ry - 0.2, res_x[-1] + width + 0.46, res_top + 0.2)

# segment k on strip k + 1, joined head to head in a serpentine from S to VSS
for k in range(15):
    left, right = res_x[k + 1], res_x[k + 2]
    if k % 2 == 0:
        rect("li", left, res_top - head - 0.08, right + width, res_top)
    else:
        rect("li", left, ry, right + width, ry + head + 0.08)
rect("li", res_x[16], ry, res_x[17] + width, ry + head + 0.08)


def head_pad(x, y0, y1):
    cuts("mcon", x, y0, x + width, y1, margin=0.09)
    rect("met1", x + 0.05, y0 + 0.03, x + width - 0.05, y1 - 0.03)


# S up to the first segment
head_pad(res_x[1], ry, ry + head + 0.08)
rect("met1", source_x[0] - 0.165, s_bus[0], res_x[1] + width - 0.05, s_bus[1])
rect("met1", res_x[1] + 0.05, s_bus[0], res_x[1] + width - 0.05, ry + 0.5)

# dummies and the string's far end on VSS lines either side
left_line = (32.95, 33.35)
right_line = (res_x[17] + 0.84, res_x[17] + 1.24)
for y0, y1 in ((ry, ry + 0.5), (res_top - 0.5, res_top)):
    rect("li", left_line[0], y0, res_x[0] + width, y1)
    cuts("mcon", left_line[0], y0, left_line[1], y1, margin=0.08)
    rect("li", res_x[17], y0, right_line[1], y1)
    cuts("mcon", right_line[0], y0, right_line[1], y1, margin=0.08)

# substrate ring on VSS
inner = cell.top.dbbox()
rl, rb, rr, rt = inner.left - 2.0, inner.bottom - 2.0, inner.right + 2.0, inner.top + 2.0
cell.tap_ring(rl, rb, rr, rt, 0.53)

# VSS joins to the ring
rect("met3", 0.0, -1.9, cap_side + 2.0, 0.0)
stack(0.0, -1.9, cap_side + 2.0, -0.6, "met2", "met3")
rect("met2", 0.0, rb, cap_side + 2.0, -0.6)
stack(0.0, rb, cap_side + 2.0, rb + 0.53, "met1", "met2")
rect("met1", vss_column[0], rb, vss_column[1], load_tap_top[1])
rect("met1", left_line[0], ry, left_line[1], rt)
rect("met1", right_line[0], rb, right_line[1], rt)

# ports
rect("met2", rl, in_strip[0], ax - 0.5, in_strip[1])
rect("met2", drain_x - 0.2, rb, drain_x + 0.2, py + 0.85)
rect("met2", vdd_centre - 0.5, ty + 3.5, vdd_centre + 0.5, rt)
rect("met2", tx + 4.0, ty + 2.45, tx + 5.0, rt)
rect("met2", tx - 1.5, ty - 0.95, tx - 0.5, rt)
label("met2", "IN", rl + 0.3, middle(in_strip))
label("met2", "FB", 9.1, middle(fb_strip))
label("met1", "S", 30.0, middle(s_bus))
label("met2", "NG", 22.5, middle(ng_y))
label("met2", "ID", drain_x, rb + 0.3)
label("met2", "VDD", vdd_centre, rt - 0.3)
label("met2", "PB", tx + 4.5, rt - 0.3)
label("met2", "PC", tx - 1.0, rt - 0.3)
label("met1", "VSS", rl + 0.265, (rb + rt) / 2)

cell.write(sys.argv[1])
