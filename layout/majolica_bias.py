import sys
from pathlib import Path

import klayout.db as db

from sky130 import Cell, snap

# rings: VDD outside, VSS inside over a substrate tap strip, um
RING = 3.0
RING_GAP = 0.6
INSET = 0.4
EDGE = 2 * RING + RING_GAP + INSET
TAP = (RING + RING_GAP + 1.2, RING + RING_GAP + 1.73)

# mirror's PB and PC labels, right of the follower's PC label
MIRROR_PORTS = 1.655

# channels: 4.0 um wide between the follower and the start-up's column, and under the start-up
# the column's spare height, 7.5 um over the V-to-I with the blocks as drawn, at least CHANNEL_H
CHANNEL_V = 4.0
CHANNEL_H = 1.0

# first start-up drop, inside the block's right edge
DROP_INSET = 3.41

# routes: horizontal met2, vertical met3, at minimum width on a via-pad pitch
TRACK = 0.8
MET2 = 0.14
MET3 = 0.3
SHIELD_GAP = 1.0

LABELS = {(68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4"}
METAL = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)}


class Block:
    """One block's GDS read into the macro, with its ports and its placement."""

    def __init__(self, cell, folder, name, orientation):
        cell.layout.read(str(folder / f"{name}.gds"))
        self.layout = cell.layout
        self.top = cell.top
        self.cell = cell.layout.cell(name)
        self.turn = db.DTrans(orientation)
        self.pins, self.labels = {}, {}
        for text_layer, metal in LABELS.items():
            index = self.layout.find_layer(*text_layer)
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                text = shape.text
                spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
                self.pins[text.string] = self.metal(metal).interacting(spot)
                self.labels[text.string] = shape.dtext.position()
        self.outline = self.cell.dbbox().transformed(self.turn)

    def metal(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*METAL[name]))).merged()

    def place(self, left, bottom):
        self.trans = db.DTrans(snap(left - self.outline.left), snap(bottom - self.outline.bottom)) * self.turn
        self.box = self.cell.dbbox().transformed(self.trans)
        self.top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))
        return self

    def offset(self, name):
        """A port label's place from the block's lower left corner, before placement."""
        return self.turn * self.labels[name] - self.outline.p1

    def spot(self, name):
        return self.trans * self.labels[name]

    def region(self, name):
        return self.pins[name].transformed(self.trans.to_itype(self.layout.dbu))

    def pin(self, name):
        return self.region(name).bbox().to_dtype(self.layout.dbu)

    def end(self, name, side, depth=0.3):
        """The part of a port's metal within depth of one side of its bounding box."""
        whole = self.pin(name)
        cut = {"left": db.DBox(whole.left, whole.bottom, whole.left + depth, whole.top),
               "right": db.DBox(whole.right - depth, whole.bottom, whole.right, whole.top),
               "bottom": db.DBox(whole.left, whole.bottom, whole.right, whole.bottom + depth),
               "top": db.DBox(whole.left, whole.top - depth, whole.right, whole.top)}[side]
        part = self.region(name) & db.Region(cut.to_itype(self.layout.dbu))
        return part.bbox().to_dtype(self.layout.dbu)

    def holds(self, name, x, y, half=0.2):
        """True where a via pad of the given half-width lies wholly on the port's metal."""
        pad = db.Region(db.DBox(x - half, y - half, x + half, y + half).to_itype(self.layout.dbu))
        return (pad - self.region(name)).is_empty()

    def clear(self, metal, box, spacing):
        """True where the box keeps the given spacing from every shape of one metal."""
        grown = box.enlarged(spacing, spacing).to_itype(self.layout.dbu)
        found = self.metal(metal).transformed(self.trans.to_itype(self.layout.dbu)) & db.Region(grown)
        return found.is_empty()


def build(name, folder, opened):
    cell = Cell(name)
    box, via, label = cell.box, cell.via, cell.label

    def hline(y, x1, x2, width=MET2):
        box("met2", x1, y - width / 2, x2, y + width / 2)

    def vline(x, y1, y2, width=MET3):
        box("met3", x - width / 2, y1, x + width / 2, y2)

    def lift(x, y):
        via(x, y, "met2", "met3")

    def landing(block, pin, x, half=0.2):
        """Lowest spot on a vertical line across a port where a via pad fits on its metal."""
        area = block.pin(pin)
        for k in range(int((area.height() - 2 * half) / 0.005) + 1):
            y = snap(area.bottom + half + 0.005 * k)
            if block.holds(pin, x, y, half):
                return y
        raise SystemExit(f"majolica_bias: no via on {pin} of {block.cell.name} at x = {x:.3f}")

    def vss_tie(x, y):
        via(x, y, "met1", "met3")

    # blocks
    mirror = Block(cell, folder, "dist_mirror", db.DTrans.M90)
    follower = Block(cell, folder, "follower", db.DTrans.R180)
    startup = Block(cell, folder, "startup", db.DTrans.M90)
    vtoi = Block(cell, folder, "vtoi", db.DTrans.M135)
    core = Block(cell, folder, "ref_core", db.DTrans.R0)

    # floorplan: follower over the mirror on the left, start-up over the V-to-I and ref_core on the right
    # The mirror is placed by the follower's PC label, so a larger follower pushes it right and the
    # follower's VDD, PB and PC still drop onto the same places of the mirror's ports.
    shift = snap(follower.offset("PC").x + MIRROR_PORTS - mirror.offset("PC").x)
    mirror.place(EDGE + max(shift, 0.0), EDGE)
    follower.place(EDGE + max(-shift, 0.0), mirror.box.top)
    column_top = follower.box.top
    channel = follower.box.right
    x0 = channel + CHANNEL_V
    startup.place(x0, column_top - startup.outline.height())
    vtoi.place(x0, EDGE)
    if vtoi.box.top > startup.box.bottom - CHANNEL_H:
        raise SystemExit("majolica_bias: the V-to-I does not fit under the start-up")

    # start-up ports: one drop each on its right edge, the lowest port's drop nearest the block,
    # vb between two VSS lines to keep the ripple of pgc and s off it. The drops are set from the
    # outline and each stub starts at its port's label, because a port's track inside the block ends
    # at its last device, and short of the label when the port has none.
    ports = {net: startup.spot(net.upper()) for net in ("pgc", "vb", "s", "pb")}
    order = ["pgc", "guard_vdd", "guard_pgc", "vb", "guard_s", "s", "pb"]
    drop = {net: snap(startup.box.right - DROP_INSET + TRACK * k) for k, net in enumerate(order)}
    for net, port in ports.items():
        box("met2", min(port.x, drop[net]) - 0.2, port.y - 0.2, max(port.x, drop[net]) + 0.2, port.y + 0.2)
        lift(drop[net], port.y)
    width = snap(max(startup.box.right, drop["pb"] + 0.5, channel) + EDGE)
    height = snap(column_top + EDGE)

    # s and pb reach the V-to-I's right edge under ref_core: pb straight onto ID, s onto its source bus
    id_pin = vtoi.pin("ID")
    pb_y = snap(id_pin.center().y)
    s_x = snap(vtoi.end("S", "right", 0.5).center().x)
    s_y = snap(id_pin.top + 1.2)
    if not vtoi.holds("S", s_x, s_y, 0.17):
        raise SystemExit("majolica_bias: no via on the V-to-I's S")

    core.place(drop["pgc"] - 1.0 - core.outline.width(), s_y + 0.6)
    if core.box.top > startup.box.bottom - 0.3:
        raise SystemExit("majolica_bias: ref_core does not fit under the start-up")

    # pgc and vb into ref_core from its right edge
    for net in ("pgc", "vb"):
        pad = core.pin(net.upper())
        y = snap(pad.center().y)
        vline(drop[net], y, ports[net].y)
        lift(drop[net], y)
        hline(y, pad.left, drop[net])
        label("met3", net, drop[net], y + 1.0)
    vb_y, pgc_y = snap(core.pin("VB").center().y), snap(core.pin("PGC").center().y)
    guard_y = snap((vb_y + pgc_y) / 2)
    guard_top = ports["vb"].y - 0.6
    vline(drop["guard_pgc"], guard_y - 0.25, guard_top)
    vline(drop["guard_s"], vb_y - 1.0, guard_top)
    for net in ("guard_pgc", "guard_s"):
        vss_tie(drop[net], snap(startup.box.bottom + 0.45))
    lift(drop["guard_pgc"], guard_y)

    # pgc's other side on VDD, up to the ring: capacitance to VDD is harmless to a pmos gate line
    vline(drop["guard_vdd"], guard_y - 0.25, height - 1.5)
    via(drop["guard_vdd"], height - 1.5, "met3", "met4")
    left = snap(drop["pgc"] - TRACK)
    vline(left, snap(core.box.top + 0.6), height - 1.5)
    via(left, height - 1.5, "met3", "met4")
    hline(guard_y, core.pin("PGC").right + 0.4, drop["guard_pgc"])

    vline(drop["s"], s_y, ports["s"].y)
    lift(drop["s"], s_y)
    hline(s_y, s_x, drop["s"])
    via(s_x, s_y, "met1", "met2")
    vline(drop["pb"], pb_y, ports["pb"].y)
    lift(drop["pb"], pb_y)
    hline(pb_y, id_pin.left, drop["pb"])
    label("met3", "pb", drop["pb"], pb_y + 1.0)
    if opened:
        vline(drop["s"], ports["s"].y, height)
        label("met3", "S", drop["s"], height - 0.2)
    else:
        label("met3", "s", drop["s"], s_y + 1.0)

    # the V-to-I's FB: tied to its source bus inside the block, or brought to the bottom edge
    fb = vtoi.pin("FB")
    fb_x, fb_y = snap(fb.center().x), snap(fb.center().y)
    lift(fb_x, fb_y)
    if opened:
        vline(fb_x, 0.0, fb_y)
        label("met3", "FB_VTOI", fb_x, 0.2)
    else:
        spots = (snap(fb_y - 0.05 * k) for k in range(1000))
        tie_y = next((y for y in spots if vtoi.holds("S", s_x, y, 0.17)
                      and vtoi.clear("met2", db.DBox(fb_x + 0.6, y - 0.2, s_x, y + 0.2), 0.14)), None)
        if tie_y is None:
            raise SystemExit("majolica_bias: no room to tie the V-to-I's FB to S")
        vline(fb_x, tie_y, fb_y)
        lift(fb_x, tie_y)
        hline(tie_y, fb_x, s_x)
        via(s_x, tie_y, "met1", "met2")

    # pb and pc: the follower's pins straight down onto the mirror's, whose lines run on to the V-to-I
    for net in ("PB", "PC"):
        end = follower.end(net, "bottom")
        x = snap(end.center().x)
        y = landing(mirror, net, x)
        lift(x, end.bottom + 0.4)
        lift(x, y)
        vline(x, y, end.bottom + 0.4)
    tracks = {"pc": channel + 0.6, "pb": channel + 1.4, "id": channel + 2.2, "vdd": channel + 3.0}
    for net in ("pc", "pb"):
        start = mirror.end(net.upper(), "right")
        finish = vtoi.end(net.upper(), "left")
        low, high = snap(start.center().y), snap(finish.center().y)
        hline(low, start.right - 0.3, tracks[net])
        lift(tracks[net], low)
        vline(tracks[net], low, high)
        lift(tracks[net], high)
        hline(high, tracks[net], finish.left + 0.3)
        if net == "pc":
            label("met3", "pc", tracks[net], (low + high) / 2)

    # the mirror's ID joins its PB just inside the block
    id_end = mirror.end("ID", "right", 0.4)
    riser = mirror.end("PB", "left", 0.7)
    x, y = snap(id_end.right - 0.2), snap(id_end.center().y)
    lift(x, y)
    joint = snap(riser.top - 0.4)
    vline(x, y, joint)
    lift(x, joint)
    hline(joint, x, riser.center().x)

    # the V-to-I's ID joins pb along the block's bottom edge and up the channel
    x, link = snap(id_pin.right - 1.2), snap(vtoi.box.bottom + 1.65)
    if not vtoi.clear("met2", db.DBox(vtoi.box.left, link - 0.1, x, link + 0.1), 0.14):
        raise SystemExit("majolica_bias: no room for pb along the V-to-I's bottom edge")
    pb_upper = snap(vtoi.end("PB", "left").center().y)
    lift(x, pb_y)
    vline(x, link, pb_y)
    lift(x, link)
    hline(link, tracks["id"], x)
    lift(tracks["id"], link)
    vline(tracks["id"], link, pb_upper)
    lift(tracks["id"], pb_upper)

    # vref_core: the follower's IN and the start-up's sense line meet up the channel
    inputs = follower.end("IN", "right")
    sense = startup.pin("VREF_CORE")
    x_track = channel + 2.0
    low, high = snap(inputs.center().y), snap(sense.center().y)
    hline(low, inputs.right - 0.3, x_track)
    lift(x_track, low)
    vline(x_track, low, high)
    lift(x_track, high)
    hline(high, x_track, sense.left + 0.3)
    label("met3", "vref_core", x_track, (low + high) / 2)
    shields = [(channel - 0.45, low - 1.0), (x0 + 0.45, low - 1.0)]

    # drops off the start-up's sense line into the V-to-I's IN and towards ref_core's VREF_CORE
    target = vtoi.end("IN", "top", 1.0)
    x_in = snap(target.center().x)
    x_end = snap(sense.right - 0.35)
    if not sense.left + 0.35 <= x_in <= x_end:
        raise SystemExit("majolica_bias: the start-up's VREF_CORE line does not pass over the V-to-I's IN")
    lift(x_in, high)
    lift(x_in, target.top - 0.5)
    vline(x_in, target.top - 0.5, high)
    shields += [(x_in - SHIELD_GAP, target.top), (x_in + SHIELD_GAP, target.top)]

    # ref_core's drop leaves the line's end, and jogs right in the channel under the start-up
    # when that end lies over the V-to-I
    pad = core.pin("VREF_CORE")
    y = snap(pad.center().y)
    x_core = max(x_end, snap(vtoi.box.right + 2 * SHIELD_GAP))
    y_jog = snap((vtoi.box.top + startup.box.bottom) / 2) if x_core > x_end else y
    lift(x_end, high)
    vline(x_end, y_jog, high)
    if x_core > x_end:
        lift(x_end, y_jog)
        hline(y_jog, x_end, x_core)
        lift(x_core, y_jog)
        vline(x_core, y, y_jog)
        for side in (-1, 1):
            hline(y_jog + side * SHIELD_GAP, x_end - SHIELD_GAP, x_core + SHIELD_GAP, 0.3)
        for x in (x_end - SHIELD_GAP, x_end + SHIELD_GAP):
            lift(x, y_jog + SHIELD_GAP)
        for x in (x_end - SHIELD_GAP, x_core - SHIELD_GAP, x_core + SHIELD_GAP):
            lift(x, y_jog - SHIELD_GAP)
        shields += [(x_end - SHIELD_GAP, y_jog - SHIELD_GAP), (x_end + SHIELD_GAP, y_jog + SHIELD_GAP)]
        lower = y_jog - SHIELD_GAP
    else:
        shields += [(x_end - SHIELD_GAP, y + 0.6)]
        lower = None
    lift(x_core, y)
    hline(y, x_core, pad.right)
    for side in (-1, 1):
        hline(y + side * SHIELD_GAP, x_core + SHIELD_GAP, core.box.left + 0.5, 0.3)
        lift(x_core + SHIELD_GAP, y + side * SHIELD_GAP)
    if lower is None:
        shields.append((x_core + SHIELD_GAP, y - SHIELD_GAP))
    else:
        vline(x_core - SHIELD_GAP, y + 0.6, lower)
        vline(x_core + SHIELD_GAP, y - SHIELD_GAP, lower)

    # every shield of vref_core runs up under the rings and lands on the VSS ring alone
    ring_vss = height - (RING + RING_GAP + RING / 2)
    for x, bottom in shields:
        vline(x, bottom, height - 0.4)
        via(x, ring_vss, "met3", "met4")

    # VREF: the follower's output strap out to the left edge, FB joined to it or brought to the top edge
    strap = follower.end("OUT", "bottom", 0.8)
    feedback = follower.end("FB", "top")
    vref_y = snap(strap.center().y)
    x_pin = EDGE - INSET - 0.3
    hline(vref_y, x_pin, strap.right if opened else feedback.right, 0.4)
    box("met2", feedback.left, feedback.top - 0.2, feedback.right, vref_y + 0.2)
    lift(x_pin, vref_y)
    box("met3", 0.0, vref_y - 0.25, x_pin, vref_y + 0.25)
    label("met3", "VREF", 0.3, vref_y)
    if opened:
        x_fb = snap(channel - 1.5)
        hline(vref_y, feedback.left, x_fb, 0.4)
        lift(x_fb, vref_y)
        vline(x_fb, vref_y, height)
        label("met3", "FB_FOLLOWER", x_fb, height - 0.2)

    # outputs straight down from the mirror's output lines to the bottom edge
    for k in range(4):
        end = mirror.end(f"IOUT{k}", "right", 0.4)
        x, y = snap(end.right - 0.2), snap(end.center().y)
        lift(x, y)
        vline(x, 0.0, y)
        label("met3", f"IOUT{k}", x, 0.2)

    # VDD: the follower's pin onto the mirror's rail, every rail's ends and the V-to-I's pin to the ring
    end = follower.end("VDD", "bottom")
    x = snap(end.center().x)
    y = landing(mirror, "VDD", x, 0.17)
    lift(x, end.bottom + 0.4)
    via(x, y, "met1", "met3")
    vline(x, y, end.bottom + 0.4)
    supplies = []
    rail = mirror.end("VDD", "top", 1.1)
    for x in (rail.left + 0.5, rail.right - 1.5):
        supplies.append((snap(x), snap(rail.center().y), 0.0))
    rail = startup.end("VDD", "top", 0.6)
    for x in (rail.left + 0.5, rail.right - 0.5):
        supplies.append((snap(x), snap(rail.center().y), height))
    # ref_core's right end sits under its bypass plate, so its riser starts where the plate's
    # bottom metal is far enough away (capm.11)
    rail = core.pin("VDD")
    right = next(x for x in (rail.right - 0.5 - 0.1 * k for k in range(200))
                 if core.clear("met3", db.DBox(x - 0.25, rail.bottom, x + 0.25, rail.top), 1.4))
    for x in (rail.left + 0.5, right):
        supplies.append((snap(x), snap(rail.center().y), height))
    for x, y, edge in supplies:
        via(x, y, "met1", "met3")
        vline(x, y, edge, 0.5)
        via(x, 1.5 if edge == 0.0 else height - 1.5, "met3", "met4")
    end = vtoi.end("VDD", "left")
    y = snap(end.center().y)
    hline(y, tracks["vdd"], end.left + 0.3, 0.5)
    lift(tracks["vdd"], y)
    vline(tracks["vdd"], 0.0, y, 0.5)
    via(tracks["vdd"], 1.5, "met3", "met4")

    # VSS: every block's substrate ring strapped on met1 to the tap strip under the VSS ring
    inner = TAP[1] - 0.2
    for block, sides in ((mirror, "left bottom"), (follower, "left top"), (startup, "top right"), (vtoi, "bottom")):
        b = block.box
        for side in sides.split():
            for f in (0.25, 0.75):
                if side in ("left", "right"):
                    y = snap(b.bottom + f * b.height())
                    x1, x2 = (inner, b.left + 0.6) if side == "left" else (b.right - 0.6, width - inner)
                    box("met1", x1, y - 0.5, x2, y + 0.5)
                else:
                    x = snap(b.left + f * b.width())
                    y1, y2 = (inner, b.bottom + 0.6) if side == "bottom" else (b.top - 0.6, height - inner)
                    box("met1", x - 0.5, y1, x + 0.5, y2)
    for f in (0.2, 0.8):
        x = snap(core.box.left + f * core.box.width())
        box("met1", x - 0.5, core.box.top - 0.5, x + 0.5, startup.box.bottom + 0.6)
    cell.tap_ring(TAP[0], TAP[0], width - TAP[0], height - TAP[0], TAP[1] - TAP[0])

    # rings, the VSS tabs through the VDD ring and the VDD bridges under them
    routed = db.Region(cell.top.shapes(cell.index["met3"])) + db.Region(cell.top.shapes(cell.index["met2"]))

    def free(x1, y1, x2, y2, spacing=0.6):
        probe = db.Region(db.DBox(x1, y1, x2, y2).enlarged(spacing, spacing).to_itype(cell.layout.dbu))
        return (probe & routed).is_empty()

    outer = RING + RING_GAP
    vdd = db.Region(db.DBox(0, 0, width, height).to_itype(0.001))
    vdd -= db.Region(db.DBox(RING, RING, width - RING, height - RING).to_itype(0.001))
    vss = db.Region(db.DBox(outer, outer, width - outer, height - outer).to_itype(0.001))
    vss -= db.Region(db.DBox(outer + RING, outer + RING, width - outer - RING, height - outer - RING).to_itype(0.001))
    vdd -= db.Region(db.DBox(0, vref_y - 2.0, RING, vref_y + 2.0).to_itype(0.001))
    for y1, y2 in ((0.0, outer), (height - outer, height)):
        candidates = sorted((snap(width / 2 + 2.0 * k) for k in range(-60, 61)), key=lambda c: abs(c - width / 2))
        x = next(c for c in candidates if free(c - 5.0, y1, c + 5.0, y2, 0.0))
        tab = db.DBox(x - 2.0, y1, x + 2.0, y2)
        vss += db.Region(tab.to_itype(0.001))
        vdd -= db.Region(tab.enlarged(RING_GAP, 0).to_itype(0.001))
        for x_end in (x - 4.2, x + 2.6):
            cell.stack(x_end, 0.4 if y1 == 0.0 else height - 2.6, x_end + 1.6, 2.6 if y1 == 0.0 else height - 0.4,
                       "met3", "met4")
        box("met3", x - 4.2, 0.4 if y1 == 0.0 else height - 2.6, x + 4.2, 2.6 if y1 == 0.0 else height - 0.4)
        label("met4", "VSS", x, 0.5 if y1 == 0.0 else height - 0.5)
        label("met4", "VDD", x + 8.0, 0.5 if y1 == 0.0 else height - 0.5)
    cell.top.shapes(cell.index["met4"]).insert(vdd)
    cell.top.shapes(cell.index["met4"]).insert(vss)

    # VSS ring down to the tap strip wherever no route passes under it
    strip = TAP[1] - TAP[0]
    for k in range(int(width / 6.0)):
        x = snap(TAP[0] + 2.0 + 6.0 * k)
        for y in (TAP[0], height - TAP[1]):
            if x + 1.0 < width - TAP[0] and free(x, y, x + 1.0, y + strip):
                cell.stack(x, y, x + 1.0, y + strip, "met1", "met4")
    for k in range(int(height / 6.0)):
        y = snap(TAP[0] + 2.0 + 6.0 * k)
        for x in (TAP[0], width - TAP[1]):
            if y + 1.0 < height - TAP[0] and free(x, y, x + strip, y + 1.0):
                cell.stack(x, y, x + strip, y + 1.0, "met1", "met4")

    return cell


def main(closed_path, opened_path):
    folder = Path(closed_path).parent
    for path, name, opened in ((closed_path, "majolica_bias", False), (opened_path, "majolica_bias_open", True)):
        cell = build(name, folder, opened)
        cell.write(path)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
