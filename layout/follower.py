import math
import sys

from sky130 import Cell

cell = Cell("follower")
rect, label, cuts, stack, poly_contact = cell.box, cell.label, cell.cuts, cell.stack, cell.poly_contact


def column_contacts(column, y0, y1, high="met1"):
    centre = (column[0] + column[1]) / 2
    stack(centre - 0.165, y0, centre + 0.165, y1, "li", high, base=True)
    return centre


def column_via(centre, y0, y1):
    stack(centre - 0.165, y0 + 0.05, centre + 0.165, y1 - 0.05, "met1", "met2")


# output capacitor, six units on one bottom plate
cf = 10e-12

# unit side from cap_mim_m3_1 at the typical corner (F/um2 and F/um of edge)
mim_area, mim_edge = 2.0e-15, 0.19e-15
unit = cf / 6
cap_side = round((math.sqrt(4 * mim_edge ** 2 + mim_area * unit) - 2 * mim_edge) / mim_area, 1)
cap_pitch = cap_side + 1.0
cap_right, cap_top = 2 * cap_pitch + cap_side, cap_pitch + cap_side

rect("met3", -2.0, -2.0, cap_right + 2.0, cap_top + 2.0)
for i in range(3):
    for j in range(2):
        cx, cy = i * cap_pitch, j * cap_pitch
        rect("capm", cx, cy, cx + cap_side, cy + cap_side)
        cuts("via3", cx + 0.5, cy + 0.5, cx + cap_side - 0.5, cy + cap_side - 0.5, pitch=2.0)
rect("met4", 0, 0, cap_right, cap_top)

# input pair, two rows of common-centroid units with a dummy at each end
px, py = 4.0, cap_top + 5.6
pair_w, pair_l = 10.0, 2.5
rows = {"lower": (py, "BAABBAAB"), "upper": (py + 12.0, "ABBAABBA")}
buses = {
    "lower": {"OUT": (0.3, 2.9), "mirror": (3.7, 6.3), "common": (7.1, 9.7)},
    "upper": {"common": (0.3, 2.9), "mirror": (3.7, 6.3), "OUT": (7.1, 9.7)},
}
in_strip = (py + 10.75, py + 11.25)
fb_strips = {"lower": (py - 0.95, py - 0.45), "upper": (py + 22.45, py + 22.95)}
pair_right = px + 19 * 0.62 + 18 * pair_l
for side, (y0, pattern) in rows.items():
    columns, gates = cell.strip(px, y0, pair_w, [pair_l] * 18)
    for k, column in enumerate(columns):
        if k in (0, 18) or k % 2 == 1:
            net = "common"
        else:
            net = "mirror" if pattern[(k - 2) // 2] == "A" else "OUT"
        centre = column_contacts(column, y0 + 0.1, y0 + pair_w - 0.1)
        bus = buses[side][net]
        column_via(centre, y0 + bus[0], y0 + bus[1])
    for k, gate in enumerate(gates[1:17]):
        kind = pattern[k // 2]
        if kind == "A":
            if side == "lower":
                rect("poly", gate[0], y0 - 0.2, gate[1], in_strip[1])
            else:
                rect("poly", gate[0], in_strip[0], gate[1], y0 + pair_w + 0.2)
        else:
            if side == "lower":
                rect("poly", gate[0], fb_strips[side][0], gate[1], y0 + pair_w + 0.2)
            else:
                rect("poly", gate[0], y0 - 0.2, gate[1], fb_strips[side][1])
    for name, (b0, b1) in buses[side].items():
        end = {"common": pair_right + 1.13, "OUT": px + 60.8, "mirror": px + 62.4}[name]
        rect("met2", px, y0 + b0, end, y0 + b1)
first_gate, last_gate = gates[1][0], gates[16][1]

# pair dummies run through both rows and are tied to common in the gap
for gate, column in ((gates[0], columns[0]), (gates[17], columns[18])):
    rect("poly", gate[0], py - 0.2, gate[1], py + 22.2)
    poly_contact(gate[0] + 0.3, py + 10.7, gate[1] - 0.3, py + 11.3)
    centre = (column[0] + column[1]) / 2
    rect("li", centre - 0.165, py + 0.1, centre + 0.165, py + 21.9)
    rect("li", min(centre - 0.165, gate[0] + 0.3), py + 10.7, max(centre + 0.165, gate[1] - 0.3), py + 11.3)

# pair gate strips
rect("poly", first_gate, in_strip[0], last_gate, in_strip[1])
rect("npc", first_gate - 0.05, in_strip[0] - 0.05, last_gate + 0.05, in_strip[1] + 0.05)
stack(first_gate, in_strip[0], last_gate, in_strip[1], "li", "met1", base=True)
rect("met1", px - 3.5, in_strip[0], first_gate, in_strip[1])
stack(px - 3.5, in_strip[0], px - 2.7, in_strip[1], "met1", "met2")
for side, (f0, f1) in fb_strips.items():
    rect("poly", px - 2.0, f0, last_gate, f1)
    rect("npc", px - 2.05, f0 - 0.05, px - 0.95, f1 + 0.05)
    stack(px - 2.0, f0, px - 1.0, f1, "li", "met2", base=True)
rect("met2", px - 2.0, fb_strips["lower"][0], px - 1.0, fb_strips["upper"][1])

# pair well and its tap on common
rect("psdm", px - 0.3, py - 0.3, pair_right + 0.3, py + 22.3)
rect("nsdm", pair_right + 0.3, py - 2.03, pair_right + 1.43, py + 24.03)
stack(pair_right + 0.6, py - 1.0, pair_right + 1.13, py + 23.0, "li", "met1", base=True)
for side, (y0, _) in rows.items():
    b0, b1 = buses[side]["common"]
    stack(pair_right + 0.6, y0 + b0 + 0.05, pair_right + 1.13, y0 + b1 - 0.05, "met1", "met2")
for t0, t1 in ((py - 1.83, py - 1.3), (py + 23.3, py + 23.83)):
    rect("tap", px - 2.0, t0, pair_right + 1.13, t1)
    rect("nsdm", px - 2.2, t0 - 0.2, pair_right + 1.43, t1 + 0.2)
    stack(px - 2.0, t0, pair_right + 1.13, t1, "li", "met1", base=True)
rect("tap", pair_right + 0.6, py - 1.3, pair_right + 1.13, py + 23.3)
rect("nwell", px - 3.0, py - 2.2, pair_right + 1.8, py + 24.2)

# substrate tap between the pair and the tail
shield = (py + 25.3, py + 25.83)
rect("tap", px - 3.0, shield[0], px + 56.0, shield[1])
rect("psdm", px - 3.2, shield[0] - 0.2, px + 56.2, shield[1] + 0.2)
stack(px - 3.0, shield[0], px + 56.0, shield[1], "li", "met1", base=True)

# tail and cascodes, one strip in their own well on VDD
tx, ty = px + 34.855, py + 28.7
tail_columns, tail_gates = cell.strip(tx, ty, 2.0, [2.0, 8.0, 8.0, 2.0])
for k in (0, 2, 4):
    column_contacts(tail_columns[k], ty + 0.1, ty + 1.9)
rect("psdm", tx - 0.3, ty - 0.3, tail_columns[-1][1] + 0.3, ty + 2.3)
for gate in (tail_gates[1], tail_gates[2]):
    rect("poly", gate[0], ty - 0.2, gate[1], ty + 2.95)
rect("poly", tail_gates[1][0], ty + 2.45, tail_gates[2][1], ty + 2.95)
poly_contact(tx + 4.0, ty + 2.45, tx + 5.0, ty + 2.95, high="met2")
for gate in (tail_gates[0], tail_gates[3]):
    rect("poly", gate[0], ty - 0.95, gate[1], ty + 2.2)
rect("poly", tx - 1.5, ty - 0.95, tail_gates[3][1], ty - 0.45)
poly_contact(tx - 1.5, ty - 0.95, tx - 0.5, ty - 0.45, high="met2")
vdd_centre = (tail_columns[2][0] + tail_columns[2][1]) / 2
rect("met1", vdd_centre - 0.165, ty + 0.1, vdd_centre + 0.165, ty + 4.03)
rect("tap", tx, ty + 3.5, tail_columns[-1][1], ty + 4.03)
rect("nsdm", tx - 0.3, ty + 3.3, tail_columns[-1][1] + 0.3, ty + 4.25)
stack(tx, ty + 3.5, tail_columns[-1][1], ty + 4.03, "li", "met1", base=True)
stack(vdd_centre - 0.5, ty + 3.5, vdd_centre + 0.5, ty + 4.03, "met1", "met2")
rect("nwell", tx - 2.5, ty - 2.2, tail_columns[-1][1] + 1.0, ty + 4.5)
common_left = (tail_columns[0][0] + tail_columns[0][1]) / 2
rect("met1", common_left - 0.165, ty - 1.9, common_left + 0.165, ty + 1.9)
rect("met1", common_left - 0.165, ty - 1.9, pair_right + 1.13, ty - 1.4)
rect("met1", pair_right + 0.6, py + 0.2, pair_right + 1.13, ty + 1.0)

# mirror load, long bottoms under one gate and wide tops in a row above
mx, my = px + 64.0, py
channel = {"OUT": (mx - 4.2, mx - 3.2), "mirror": (mx - 2.6, mx - 1.6)}
bottom_pattern = "DSSDDSSD"
bottom_buses = {"diode_mid": (my + 22.7, my + 23.4), "sink_mid": (my + 23.8, my + 24.5)}
for i in range(10):
    x0 = mx + i * 5.0
    rect("diff", x0, my, x0 + 4.0, my + 21.4)
    stack(x0 + 0.2, my + 0.1, x0 + 3.8, my + 0.6, "li", "met1", base=True)
    if i in (0, 9):
        stack(x0 + 0.2, my + 20.8, x0 + 3.8, my + 21.3, "li", "li", base=True)
        continue
    stack(x0 + 0.2, my + 20.8, x0 + 3.8, my + 21.3, "li", "met1", base=True)
    bus = bottom_buses["diode_mid" if bottom_pattern[i - 1] == "D" else "sink_mid"]
    rect("met1", x0 + 1.5, my + 20.8, x0 + 2.5, bus[1])
    stack(x0 + 1.5, bus[0], x0 + 2.5, bus[1], "met1", "met2")
rect("poly", mx + 4.6, my + 0.7, mx + 44.4, my + 20.7)
for i in range(1, 8):
    g0 = mx + i * 5.0 + 4.0
    poly_contact(g0 + 0.3, my + 1.0, g0 + 0.7, my + 20.4, high="met1")
rect("met1", channel["mirror"][0], my + 10.0, mx + 41.0, my + 11.0)
for x0, poly_span, strip in ((mx, (mx - 1.4, mx + 4.2), (mx - 1.3, mx - 0.5)),
                             (mx + 45.0, (mx + 44.8, mx + 50.4), (mx + 49.5, mx + 50.3))):
    rect("poly", poly_span[0], my + 0.7, poly_span[1], my + 20.7)
    poly_contact(strip[0], my + 5.0, strip[1], my + 16.0)
    rect("li", strip[0], my + 0.1, strip[1], my + 22.33)
    rect("li", min(strip[0], x0 + 0.2), my + 20.8, max(strip[1], x0 + 3.8), my + 21.3)
    rect("li", min(strip[0], x0 + 0.2), my + 0.1, max(strip[1], x0 + 3.8), my + 0.6)
rect("met1", mx - 1.3, my + 0.1, mx + 50.3, my + 0.6)
rect("nsdm", mx - 0.3, my - 0.3, mx + 49.3, my + 21.6)
rect("tap", mx - 1.3, my + 21.8, mx + 50.3, my + 22.33)
rect("psdm", mx - 1.5, my + 21.6, mx + 50.5, my + 22.53)
stack(mx - 1.3, my + 21.8, mx + 50.3, my + 22.33, "li", "li", base=True)
rect("tap", mx - 1.3, my - 1.2, mx + 50.3, my - 0.67)
rect("psdm", mx - 1.5, my - 1.4, mx + 50.5, my - 0.3)
stack(mx - 1.3, my - 1.2, mx + 50.3, my - 0.67, "li", "met1", base=True)
rect("met1", mx - 1.3, my - 1.2, mx + 50.3, my + 0.6)
links = {"diode_mid": (mx + 45.3, mx + 46.3), "sink_mid": (mx + 46.9, mx + 47.9)}
for net, (b0, b1) in bottom_buses.items():
    rect("met2", mx + 5.0, b0, links[net][1], b1)

# mirror tops
top_y, top_w = my + 25.0, 12.5
top_buses = {"diode_mid": (0.3, 2.7), "sink_mid": (3.4, 5.8), "OUT": (6.5, 8.9), "mirror": (9.6, 12.0)}
islands = ["dummy", "A", "BB", "AA", "BB", "A", "dummy"]
x = mx
active = []
for island in islands:
    count = 1 if island == "dummy" else 2 * len(island)
    columns, gates = cell.strip(x, top_y, top_w, [1.0] * count)
    for k, column in enumerate(columns):
        if island == "dummy":
            centre = column_contacts(column, top_y + 0.1, top_y + top_w - 0.1, high="li")
            rect("li", centre - 0.165, top_y - 1.0, centre + 0.165, top_y + 0.1)
            continue
        source = k % 2 == 0
        if island[0] == "A":
            net = "diode_mid" if source else "mirror"
        else:
            net = "sink_mid" if source else "OUT"
        centre = column_contacts(column, top_y + 0.1, top_y + top_w - 0.1)
        b0, b1 = top_buses[net]
        column_via(centre, top_y + b0, top_y + b1)
    if island == "dummy":
        gate = gates[0]
        rect("poly", gate[0], top_y - 1.0, gate[1], top_y + top_w + 0.2)
        poly_contact(gate[0], top_y - 1.0, gate[1], top_y - 0.4)
        if x == mx:
            outer = columns[0][0] - 0.9
            rect("psdm", outer - 0.2, top_y - 0.3, columns[0][0] - 0.185, top_y + top_w + 0.3)
        else:
            outer = columns[-1][1] + 0.37
            rect("psdm", columns[-1][1] + 0.185, top_y - 0.3, outer + 0.73, top_y + top_w + 0.3)
        rect("tap", outer, top_y, outer + 0.53, top_y + top_w)
        stack(outer, top_y + 0.1, outer + 0.53, top_y + top_w - 0.1, "li", "li", base=True)
        rect("li", outer, top_y - 1.0, outer + 0.53, top_y + 0.1)
        rect("li", min(outer, columns[0][0]), top_y - 1.0, max(outer + 0.53, columns[-1][1]), top_y - 0.4)
    else:
        for gate in gates:
            rect("poly", gate[0], top_y - 0.2, gate[1], top_y + top_w + 0.95)
        active += gates
    x = columns[-1][1] + 0.5
tops_right = x - 0.5
rect("nsdm", mx - 0.185, top_y - 0.3, tops_right + 0.185, top_y + top_w + 0.3)
strip_y = (top_y + top_w + 0.45, top_y + top_w + 0.95)
rect("poly", mx - 1.5, strip_y[0], active[-1][1], strip_y[1])
poly_contact(mx - 1.5, strip_y[0], mx - 0.5, strip_y[1], high="met1")
rect("met1", channel["mirror"][0], strip_y[0], mx - 0.5, strip_y[1])
tops_tap = (top_y + top_w + 1.4, top_y + top_w + 1.93)
rect("tap", mx - 1.5, tops_tap[0], tops_right + 1.0, tops_tap[1])
rect("psdm", mx - 1.7, tops_tap[0] - 0.2, tops_right + 1.2, tops_tap[1] + 0.2)
stack(mx - 1.5, tops_tap[0], tops_right + 1.0, tops_tap[1], "li", "met1", base=True)
for net, (b0, b1) in top_buses.items():
    if net in links:
        rect("met2", mx, top_y + b0, links[net][1], top_y + b1)
    else:
        rect("met2", channel[net][0], top_y + b0, tops_right, top_y + b1)
for net, (l0, l1) in links.items():
    low = bottom_buses[net]
    b0, b1 = top_buses[net]
    rect("met1", l0, low[0], l1, top_y + b1)
    stack(l0, low[0], l1, low[1], "met1", "met2")
    stack(l0, top_y + b0, l1, top_y + b1, "met1", "met2")

# channel between the pair and the mirror
rect("met1", channel["mirror"][0], my + 3.7, channel["mirror"][1], strip_y[1])
rect("met1", channel["OUT"][0], py - 3.0, channel["OUT"][1], top_y + top_buses["OUT"][1])
for side, (y0, _) in rows.items():
    for net in ("mirror", "OUT"):
        b0, b1 = buses[side][net]
        stack(channel[net][0], y0 + b0, channel[net][1], y0 + b1, "met1", "met2")
for net in ("mirror", "OUT"):
    b0, b1 = top_buses[net]
    stack(channel[net][0], top_y + b0, channel[net][1], top_y + b1, "met1", "met2")

# output down to the capacitor's top plate
stack(channel["OUT"][0], py - 3.0, channel["OUT"][1], py - 2.2, "met1", "met4")
rect("met4", channel["OUT"][0], cap_top - 1.0, channel["OUT"][1], py - 2.2)

# substrate ring on VSS
inner = cell.top.dbbox()
rl, rb, rr, rt = inner.left - 2.0, inner.bottom - 2.0, inner.right + 2.0, inner.top + 2.0
cell.tap_ring(rl, rb, rr, rt, 0.53)

# VSS joins to the ring
stack(0.0, -1.9, cap_right, -0.6, "met2", "met3")
rect("met2", 0.0, rb, cap_right, -0.6)
stack(0.0, rb, cap_right, rb + 0.53, "met1", "met2")
rect("met1", mx + 50.3, my - 1.2, rr, my + 0.6)
rect("met1", tops_right + 1.0, tops_tap[0], rr, tops_tap[1])
rect("met1", rl, shield[0], px - 3.0, shield[1])

# ports
rect("met2", rl, in_strip[0], px - 2.7, in_strip[1])
rect("met2", rl, py + 18.0, px - 1.0, py + 18.8)
rect("met2", vdd_centre - 0.5, ty + 3.5, vdd_centre + 0.5, rt)
rect("met2", tx + 4.0, ty + 2.45, tx + 5.0, rt)
rect("met2", tx - 1.5, ty - 0.95, tx - 0.5, rt)
label("met2", "IN", rl + 0.3, (in_strip[0] + in_strip[1]) / 2)
label("met2", "FB", rl + 0.3, py + 18.4)
label("met2", "VDD", vdd_centre, rt - 0.3)
label("met2", "PB", tx + 4.5, rt - 0.3)
label("met2", "PC", tx - 1.0, rt - 0.3)
label("met4", "OUT", cap_right / 2, cap_side / 2)
label("met1", "VSS", rl + 0.265, (rb + rt) / 2)

cell.write(sys.argv[1])
