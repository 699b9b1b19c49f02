import sys

from sky130 import Cell

cell = Cell("startup")
rect, label, cuts, stack, poly_contact, via = (
    cell.box, cell.label, cell.cuts, cell.stack, cell.poly_contact, cell.via)

SD = 0.62
HALF = 0.165

# rows: thick-oxide and sense row below the channel, kicks and pfets above it
B_BOT, B_TOP = 3.0, 33.0
CH0 = B_TOP + 1.5

# channel tracks, bottom up
# The lower row reaches only the lower tracks and the upper row only the upper ones, so
# that no riser crosses another, and a net of both rows crosses between its two tracks once.
LOWER = ["dm", "sn", "dr", "t2", "DIS", "ys", "K", "S", "VDD", "kc"]
UPPER = ["t2", "DIS", "ys", "K", "S", "VDD", "kc", "g1", "VBN", "PB", "VB", "PGC"]
PITCH = 0.7
TRACKS = {(net, "lower"): CH0 + 0.5 + PITCH * k for k, net in enumerate(LOWER)}
TRACKS.update({(net, "upper"): CH0 + 0.5 + PITCH * (len(LOWER) + k) for k, net in enumerate(UPPER)})

# The kick switch's nets run right of where the VB and PGC tracks end at the detector and the
# core switch, so they share those two tracks and the block keeps its height.
SHARED = {"en": "VB", "kb": "PGC"}
TRACKS.update({(net, "upper"): TRACKS[(port, "upper")] for net, port in SHARED.items()})
CH1 = max(TRACKS.values()) + 0.5
T_BOT = CH1 + 1.5
T_TOP = T_BOT + 20.0
RAIL = (T_BOT + 9.0, T_BOT + 9.6)
RING = 0.53
RING_TOP = T_TOP + 2.0
VREF_Y = B_TOP - 4.0 - 1.6
EDGE = 1.5

risers = []
track_x = {key: [] for key in TRACKS}
vref_x = []


def fingers(x0, y0, width, length, count, side):
    """one diffusion strip of vertical gates joined by a poly bar (or head) on the given side"""
    columns, gates = [], []
    x = x0
    for _ in range(count):
        columns.append(x + SD / 2)
        gates.append((x + SD, x + SD + length))
        x += SD + length
    columns.append(x + SD / 2)
    rect("diff", x0, y0, x + SD, y0 + width)
    inset = min(0.1, (width - 0.33) / 2)
    for centre in columns:
        stack(centre - HALF, y0 + inset, centre + HALF, y0 + width - inset, "li", "met1", base=True)
    if side == "top":
        bar = (y0 + width + 0.35, y0 + width + 0.85)
        low, high = y0 - 0.13, bar[1]
    else:
        bar = (y0 - 0.85, y0 - 0.35)
        low, high = bar[0], y0 + width + 0.13
    for gate in gates:
        rect("poly", gate[0], low, gate[1], high)
    rect("poly", gates[0][0], bar[0], gates[-1][1], bar[1])
    return {"columns": columns, "gates": gates, "x": x0, "right": x + SD, "y": y0,
            "top": y0 + width, "bar": bar}


def side_of(y):
    return "lower" if y < CH0 else "upper"


def target(net, y):
    if net == "VSS":
        return RING / 2 if y < CH0 else RING_TOP + RING / 2
    if net == "VDD" and y > CH1:
        return sum(RAIL) / 2
    if net == "VREF_CORE":
        return VREF_Y
    return TRACKS[(net, side_of(y))]


def drop(x, y, net, end=None):
    """met1 from a contact at y to the net's track, rail or ring"""
    end = target(net, y) if end is None else end
    low, high = min(y, end) - 0.17, max(y, end) + 0.17
    rect("met1", x - HALF, low, x + HALF, high)
    risers.append((net, x - HALF, low, x + HALF, high))
    key = (net, side_of(y))
    if TRACKS.get(key) == end:
        via(x, end, "met1", "met2")
        track_x[key].append(x)
    elif net == "VREF_CORE":
        via(x, end, "met1", "met2")
        vref_x.append(x)


def wire(device, nets):
    """each column to its net, away from the device"""
    for centre, net in zip(device["columns"], nets):
        edge = device["top"] - 0.1 if target(net, device["y"]) > device["y"] else device["y"] + 0.1
        drop(centre, edge, net)


def gate(device, index, net):
    low, high = device["bar"]
    centre = sum(device["gates"][index]) / 2
    poly_contact(centre - 0.2, low, centre + 0.2, high, high="met1")
    drop(centre, (low + high) / 2, net)


def implant(device, layer, margin):
    low = min(device["y"], device["bar"][0]) - margin
    high = max(device["top"], device["bar"][1]) + margin
    rect(layer, device["x"] - margin, low, device["right"] + margin, high)


def substrate_tap(x, y0, y1, ring_y):
    """vertical p-tap strip, its li run on to the ring"""
    rect("tap", x - 0.25, y0, x + 0.25, y1)
    rect("psdm", x - 0.375, y0 - 0.125, x + 0.375, y1 + 0.125)
    cuts("licon", x - 0.25, y0, x + 0.25, y1, pitch=0.5, margin=0.13)
    rect("li", x - 0.2, min(y0, ring_y), x + 0.2, max(y1, ring_y))


def alternate(count, even, odd):
    return [even if k % 2 == 0 else odd for k in range(count + 1)]


# thick-oxide row
# Each native sits beside its own thick-oxide diodes, every gate vertical. Magic names a
# native only 0.35 um or more from a plain thick-oxide gate, and these keep over 2 um.
GAP = 1.6
thick, natives = [], []

# stack: K diodes, then the natives from t2
stack_diodes = fingers(16.42, B_BOT, 30.0, 0.5, 10, "top")
wire(stack_diodes, alternate(10, "VSS", "K"))
gate(stack_diodes, 8, "K")
gate(stack_diodes, 9, "K")
thick.append(stack_diodes)

stack_natives = fingers(stack_diodes["right"] + GAP, B_TOP - 10.0, 10.0, 0.8, 8, "bottom")
wire(stack_natives, alternate(8, "t2", "K"))
gate(stack_natives, 4, "VSS")
natives.append(stack_natives)

# pull-down replica: its diodes, then its native
replica_diodes = fingers(stack_natives["right"] + GAP, B_TOP - 8.0, 8.0, 0.5, 4, "top")
wire(replica_diodes, alternate(4, "VSS", "dr"))
gate(replica_diodes, 0, "dr")
thick.append(replica_diodes)

replica_native = fingers(replica_diodes["right"] + GAP, B_TOP - 2.0, 2.0, 0.8, 1, "bottom")
wire(replica_native, ["dr", "VDD"])
gate(replica_native, 0, "VSS")
natives.append(replica_native)

# core kick
core_kick = fingers(3.0, B_BOT, 30.0, 0.5, 10, "top")
wire(core_kick, alternate(10, "VSS", "kc"))
gate(core_kick, 0, "K")
gate(core_kick, 4, "K")
thick.append(core_kick)

hv = thick + natives
hv_right = max(device["right"] for device in hv)
for device in hv:
    implant(device, "nsdm", 0.2)
rect("hvi", 2.4, B_BOT - 1.2, hv_right + 0.6, B_TOP + 1.05)
for device in natives:
    for layer in ("lvtn", "lvid"):
        rect(layer, device["x"] - 0.3, device["y"] - 0.3, device["right"] + 0.3, device["top"] + 0.3)

# substrate taps in the gaps, so that no diffusion lies 15 um from one (LU.2)
for device in (stack_diodes, stack_natives, replica_diodes):
    substrate_tap(device["right"] + GAP / 2, B_BOT, B_TOP, RING)
substrate_tap(stack_diodes["x"] - GAP / 2, B_BOT, B_TOP, RING)

# sense and pull-down row
# low-vt units on their own diffusion, source on the left in every unit, tops level with the row
# sense (S over C) and pull-down (D over N) share one centroid: dummy C C S C C N N D N N C C S C C dummy
UNITS = {
    "C": (["VSS", "sn"], "VREF_CORE", 2.0, 1.0),
    "S": (["sn", "ys"], "S", 4.0, 2.0),
    "D": (["dm", "DIS"], "dr", 4.0, 2.0),
    "N": (["VSS", "dm"], "dr", 2.0, 1.0),
    "dummy": (["VSS", "VSS"], "VSS", 4.0, 2.0),
}
sense_pattern = ["dummy"] + list("CCSCCNNDNNCCSCC") + ["dummy"]
# The macro places this block by its outline, so the ring keeps its first width and the sense
# row stays against its right side.
RING_RIGHT = 121.44
row = sum(2 * SD + UNITS[kind][3] for kind in sense_pattern) + 0.6 * (len(sense_pattern) - 1)
SENSE_X = RING_RIGHT - 2.0 - row
if SENSE_X < hv_right + 2.6:
    raise ValueError(f"sense row at {SENSE_X:.2f} meets the thick-oxide row")
sense = []
x = SENSE_X
for kind in sense_pattern:
    nets, gate_net, width, length = UNITS[kind]
    side = "bottom" if gate_net in ("VREF_CORE", "VSS") else "top"
    unit = fingers(x, B_TOP - width, width, length, 1, side)
    wire(unit, nets)
    gate(unit, 0, gate_net)
    sense.append(unit)
    x = unit["right"] + 0.6
sense_right = sense[-1]["right"]
ring_right = RING_RIGHT
rect("nsdm", SENSE_X - 0.2, B_TOP - 5.0, sense_right + 0.2, B_TOP + 1.0)
rect("lvtn", SENSE_X - 0.3, B_TOP - 5.1, sense_right + 0.3, B_TOP + 1.1)

# substrate tap under VREF_CORE's track, for the sense row (LU.2)
rect("tap", SENSE_X, VREF_Y - 1.3, ring_right, VREF_Y - 0.8)
rect("psdm", SENSE_X - 0.125, VREF_Y - 1.425, ring_right, VREF_Y - 0.675)
cuts("licon", SENSE_X, VREF_Y - 1.3, ring_right - RING, VREF_Y - 0.8, pitch=0.5, margin=0.13)
rect("li", SENSE_X, VREF_Y - 1.3, ring_right, VREF_Y - 0.8)

# upper row: core kick switch, vb detector, bias loop kick
core_switch = fingers(3.0, T_BOT, 8.0, 0.5, 1, "bottom")
wire(core_switch, ["PGC", "kc"])
gate(core_switch, 0, "VBN")

detector = fingers(5.74, T_BOT, 0.42, 4.0, 1, "bottom")
wire(detector, ["VBN", "VSS"])
gate(detector, 0, "VB")

# dis inverter's nmos and the kick switch
inverter_n = fingers(detector["right"] + 1.0, T_BOT, 0.42, 1.0, 1, "bottom")
wire(inverter_n, ["en", "VSS"])
gate(inverter_n, 0, "DIS")

kick_switch = fingers(inverter_n["right"] + 1.0, T_BOT, 0.42, 0.5, 1, "bottom")
wire(kick_switch, ["PB", "kb"])
gate(kick_switch, 0, "en")
rect("nsdm", 2.8, T_BOT - 1.0, kick_switch["right"] + 0.2, T_BOT + 8.2)

# bias loop kick, sixteen fingers of 20 um for the eight 40 um devices, so that the row stays 20 um tall
BIAS_KICK_X = kick_switch["right"] + GAP
BIAS_KICK_RIGHT = BIAS_KICK_X + 17 * SD + 16 * 0.5
bias_kick = fingers(BIAS_KICK_X, T_BOT, 20.0, 0.5, 16, "bottom")
wire(bias_kick, alternate(16, "S", "kb"))
gate(bias_kick, 2, "K")
gate(bias_kick, 13, "K")
implant(bias_kick, "nsdm", 0.2)
implant(bias_kick, "lvtn", 0.3)

for x in (BIAS_KICK_X - GAP / 2, BIAS_KICK_RIGHT + GAP / 2):
    substrate_tap(x, T_BOT, T_BOT + 20.0, RING_TOP + RING)

# pfets: stack diode, detector pull-up, disable switch, mirror
# The stack diode is eight fingers of 8 um for the four 16 um devices, so that the well tap
# lies within 15 um of all of it (LU.3).
PMOS_X = BIAS_KICK_RIGHT + 3.0
VDD_X = PMOS_X - 1.2
stack_pmos = fingers(PMOS_X, T_BOT, 8.0, 0.5, 8, "bottom")
wire(stack_pmos, alternate(8, "VDD", "g1"))
gate(stack_pmos, 0, "g1")
gate(stack_pmos, 7, "g1")

pull_up = fingers(stack_pmos["right"] + 1.0, T_BOT, 1.0, 0.5, 1, "bottom")
wire(pull_up, ["VDD", "VBN"])
gate(pull_up, 0, "g1")

# the disable switch's gate is too short to contact between its columns, so its bar runs
# out to the right
switch = fingers(pull_up["right"] + 1.0, T_BOT, 0.42, 0.15, 1, "bottom")
wire(switch, ["g1", "t2"])
switch_contact = switch["right"] + 0.9
rect("poly", switch["gates"][0][0], switch["bar"][0], switch_contact + 0.2, switch["bar"][1])
poly_contact(switch_contact - 0.2, switch["bar"][0], switch_contact + 0.2, switch["bar"][1], high="met1")
drop(switch_contact, sum(switch["bar"]) / 2, "DIS")

# dis inverter's pmos, its bar out to the right like the switch's
inverter_p = fingers(switch_contact + 1.0, T_BOT, 0.42, 0.15, 1, "bottom")
wire(inverter_p, ["VDD", "en"])
inverter_contact = inverter_p["right"] + 0.9
rect("poly", inverter_p["gates"][0][0], inverter_p["bar"][0], inverter_contact + 0.2, inverter_p["bar"][1])
poly_contact(inverter_contact - 0.2, inverter_p["bar"][0], inverter_contact + 0.2, inverter_p["bar"][1], high="met1")
drop(inverter_contact, sum(inverter_p["bar"]) / 2, "DIS")

# 4/4 mirror units, drain on the right in every unit: dummy U U Y U U U dummy
MIRROR = {"U": "DIS", "Y": "ys"}
mirror = []
x = inverter_contact + 1.2
for kind in ["dummy"] + list("UUYUUU") + ["dummy"]:
    if kind == "dummy":
        unit = fingers(x, T_BOT, 4.0, 4.0, 1, "top")
        wire(unit, ["VDD", "VDD"])
        gate(unit, 0, "VDD")
    else:
        unit = fingers(x, T_BOT, 4.0, 4.0, 1, "bottom")
        wire(unit, ["VDD", MIRROR[kind]])
        gate(unit, 0, "ys")
    mirror.append(unit)
    x = unit["right"] + 0.6
pmos_right = mirror[-1]["right"]

rect("psdm", PMOS_X - 0.2, T_BOT - 0.2, pmos_right + 0.2, T_BOT + 8.2)
rect("nwell", PMOS_X - 0.6, T_BOT - 1.3, pmos_right + 0.6, RAIL[1] + 0.4)

# n-well tap under the vdd rail, and vdd down into the channel beside the well
rect("tap", PMOS_X, RAIL[0], pmos_right, RAIL[1])
rect("nsdm", PMOS_X - 0.125, RAIL[0] - 0.125, pmos_right + 0.125, RAIL[1] + 0.125)
cuts("licon", PMOS_X, RAIL[0], pmos_right, RAIL[1], pitch=0.5, margin=0.13)
rect("li", PMOS_X, RAIL[0], pmos_right, RAIL[1])
cuts("mcon", PMOS_X, RAIL[0], pmos_right, RAIL[1], pitch=0.5, margin=0.13)
rect("met1", VDD_X - HALF, RAIL[0], pmos_right, RAIL[1])
drop(VDD_X, RAIL[0] + 0.1, "VDD", TRACKS[("VDD", "upper")])

# channel
# The ports' tracks run out to the left edge, VREF_CORE's to the right edge below the sense row.
PORTS = ["S", "PB", "VB", "PGC"]
for net in PORTS:
    track_x[(net, "upper")].append(EDGE)


def clear(x, low, high):
    return all(max(x - HALF - right, left - x - HALF) > 0.3 or max(low - top, bottom - high) > 0.3
               for _, left, bottom, right, top in risers)


# each shared net crosses at the first free place from the middle of its taps
for net in [net for net in LOWER if net in UPPER]:
    lower, upper = track_x[(net, "lower")], track_x[(net, "upper")]
    if not (lower and upper):
        continue
    low, high = TRACKS[(net, "lower")], TRACKS[(net, "upper")]
    middle = sum(lower + upper) / len(lower + upper)
    places = [middle + 0.1 * k * sign for k in range(1000) for sign in (1, -1)]
    x = next(x for x in places if EDGE < x < ring_right - EDGE and clear(x, low, high))
    via(x, low, "met1", "met2")
    track_x[(net, "lower")].append(x)
    drop(x, low, net, high)

spans = {}
for (net, side), xs in track_x.items():
    if xs:
        y = TRACKS[(net, side)]
        rect("met2", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
        for other, (left, right) in spans.get(y, {}).items():
            if min(xs) - 0.2 < right + 0.3 and left < max(xs) + 0.5:
                raise ValueError(f"{net} and {other} overlap on the track at {y:.2f}")
        spans.setdefault(y, {})[net] = (min(xs) - 0.2, max(xs) + 0.2)
rect("met2", min(vref_x) - 0.2, VREF_Y - 0.2, ring_right - EDGE, VREF_Y + 0.2)

# risers apart by met1 spacing, vias on one track apart by their pads
for k, (net, *first) in enumerate(risers):
    for other, *second in risers[k + 1:]:
        gap_x = max(first[0] - second[2], second[0] - first[2])
        gap_y = max(first[1] - second[3], second[1] - first[3])
        touching = gap_x <= 0 and gap_y <= 0
        if gap_x < 0.14 and gap_y < 0.14 and not (net == other and touching):
            raise ValueError(f"{net} at {first} meets {other} at {second}")
for key, xs in track_x.items():
    xs = sorted(xs)
    for left, right in zip(xs, xs[1:]):
        if 0 < right - left < 0.55:
            raise ValueError(f"vias on {key} at {left:.3f} and {right:.3f}")

# substrate ring on VSS
cell.tap_ring(0, 0, ring_right, RING_TOP + RING, RING)

# ports and probed nets
label("met1", "VSS", RING / 2, RING_TOP / 2)
label("met1", "VDD", pmos_right - 0.5, sum(RAIL) / 2)
label("met2", "VREF_CORE", ring_right - EDGE - 0.3, VREF_Y)
for net in PORTS:
    label("met2", net, EDGE + 0.3, TRACKS[(net, "upper")])
for net in ("DIS", "K"):
    label("met2", net, min(track_x[(net, "lower")]), TRACKS[(net, "lower")])

cell.write(sys.argv[1])
