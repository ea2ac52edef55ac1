import os
import sys

import pya

# klayout -r does not put the script's folder on the module path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import DrawError, Device, Sheet, mos, write

COMPARATOR = {
    "input_half": mos("10u", "1.5u", 2),
    "tail": mos("1u", "6u"),
    "latch": mos("2u", "1u"),
    "reset": mos("1u", "0.6u"),
    "buffer_n": mos("1u", "0.6u"),
    "buffer_p": mos("1.25u", "0.5u"),
    "nand_n": mos("2u", "0.6u"),
    "nand_p": mos("1.25u", "0.5u"),
    "strobe_n": mos("1u", "0.6u"),
    "strobe_p": mos("2.5u", "0.5u"),
    "down_n": mos("1u", "0.6u"),
    "down_p": mos("5u", "0.5u"),
    "out_n": mos("0.5u", "0.13u"),
    "out_p": mos("1u", "0.13u"),
}

# orientation of a placed PCell: rotation and mirror for each flip
FLIPS = {(False, False): (0, False), (False, True): (0, True), (True, False): (180, True), (True, True): (180, False)}

TRACK = 0.2


def length(params):
    return float(params["l"].rstrip("u"))


def width(params):
    return float(params["w"].rstrip("u"))


def active_width(params):
    fingers = int(params["ng"])
    return fingers * length(params) + (fingers + 1) * 0.3 + 2 * fingers * 0.04


def place(sheet, pcell, params, left, bottom, flip_x=False, flip_y=False):
    """Places a PCell with its active area's lower left corner at (left, bottom)."""
    cell = sheet.pcell(pcell, params)
    rotation, mirror = FLIPS[(flip_x, flip_y)]
    index = sheet.layer("Activ")
    boxes = [shape.dbox for shape in cell.shapes(index).each() if shape.is_box()]
    active = pya.DCplxTrans(1, rotation, mirror, 0, 0) * max(boxes, key=lambda box: box.area())
    trans = pya.DCplxTrans(1, rotation, mirror, left - active.left, bottom - active.bottom)
    sheet.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return Device(sheet, cell, trans)


class Side:
    """Draws on one side of the centre line: x is given for the right side and mirrored for the left."""

    def __init__(self, sheet, sign):
        self.sheet = sheet
        self.sign = sign

    def rect(self, layer, x1, y1, x2, y2):
        self.sheet.rect(layer, self.sign * x1, y1, self.sign * x2, y2)

    def via(self, bottom, top, x, y):
        self.sheet.via(bottom, top, self.sign * x, y)

    def poly_contact(self, x, y, vertical=True):
        self.sheet.poly_contact(self.sign * x, y, vertical)

    def place(self, pcell, params, inner, bottom, flip_y=False):
        """A device whose active area starts at inner from the centre line and runs outward."""
        if self.sign > 0:
            return place(self.sheet, pcell, params, inner, bottom, False, flip_y)
        return place(self.sheet, pcell, params, -inner - active_width(params), bottom, True, flip_y)


def vertical(sheet, layer, x, y1, y2, wide=0.16):
    sheet.rect(layer, x - wide / 2, min(y1, y2), x + wide / 2, max(y1, y2))


def track(sheet, y, x1, x2):
    sheet.rect("Metal2", min(x1, x2) - 0.145, y - TRACK / 2, max(x1, x2) + 0.145, y + TRACK / 2)


def draw_comparator(layout):
    sheet = Sheet(layout, "comparator")
    sides = (Side(sheet, -1), Side(sheet, 1))
    upper, lower, bottom = [], [], []
    edge = 13.2

    # input quad: xinp's halves top left and bottom right, xinn's top right and bottom left
    # Each half is two fingers with its drain between them and the tail on both outer strips.
    # The drain tracks between the rows are ordered so that side_p and side_n get the same
    # stub length, and each net has one track next to a row of halves.
    half = COMPARATOR["input_half"]
    column = 0.57
    row_gap = 1.1
    quad_top = row_gap + width(half) / int(half["ng"])
    for side in sides:
        for top_row in (True, False):
            upper.append(side.place("pmosHV", half, column, row_gap if top_row else -quad_top, flip_y=not top_row))
    drain_x = column + active_width(half) / 2
    source_x = (column + 0.15, column + active_width(half) - 0.15)
    side_track = {"a": 0.75, "b": 0.25, "c": -0.25, "d": -0.75}
    side_spine = 5.3
    for sign, row_edge, name in ((-1, row_gap, "a"), (1, row_gap, "b"), (-1, -row_gap, "d"), (1, -row_gap, "c")):
        y = side_track[name]
        vertical(sheet, "Metal1", sign * drain_x, row_edge, y + (0.105 if row_edge < 0 else -0.105))
        sheet.via("Metal1", "Metal2", sign * drain_x, y)
    track(sheet, side_track["a"], -side_spine, -drain_x)
    track(sheet, side_track["c"], -side_spine, drain_x)
    track(sheet, side_track["b"], drain_x, side_spine)
    track(sheet, side_track["d"], -drain_x, side_spine)
    for name, sign in (("a", -1), ("c", -1), ("b", 1), ("d", 1)):
        sheet.via("Metal2", "Metal3", sign * side_spine, side_track[name])

    # input gates: poly bars over the top row and under the bottom row
    finger_left = column + 0.34
    finger_right = column + active_width(half) - 0.34
    gate_contact = quad_top + 0.53
    input_spine = 6.3
    input_track = {"inp": -gate_contact - 0.5, "inn": -gate_contact - 1.0}
    for side in sides:
        for finger in ((finger_left, finger_left + length(half)), (finger_right - length(half), finger_right)):
            side.rect("GatPoly", finger[0], quad_top, finger[1], quad_top + 0.68)
            side.rect("GatPoly", finger[0], -quad_top - 0.68, finger[1], -quad_top)
        side.rect("GatPoly", finger_left, quad_top + 0.38, finger_right, quad_top + 0.68)
        side.rect("GatPoly", finger_left, -quad_top - 0.68, finger_right, -quad_top - 0.38)
        side.poly_contact(drain_x, gate_contact, vertical=False)
        side.via("Metal1", "Metal2", drain_x, gate_contact)
        side.poly_contact(drain_x, -gate_contact)
    track(sheet, gate_contact, -input_spine, -drain_x)
    track(sheet, gate_contact, drain_x, input_spine)
    for sign, name in ((1, "inp"), (-1, "inn")):
        y = input_track[name]
        vertical(sheet, "Metal1", sign * drain_x, -gate_contact, y - 0.105)
        sheet.via("Metal1", "Metal2", sign * drain_x, y)
        track(sheet, y, sign * drain_x, -sign * input_spine)
    for sign, name in ((-1, "inp"), (1, "inn")):
        x = sign * input_spine
        sheet.via("Metal2", "Metal3", x, gate_contact)
        sheet.via("Metal2", "Metal3", x, input_track[name])
        vertical(sheet, "Metal3", x, gate_contact + 0.15, input_track[name] - 0.15, 0.2)
        sheet.pin("Metal3", name, x - 0.1, gate_contact - 0.6, x + 0.1, gate_contact - 0.2)

    # vdd rail over the quad
    top_rail = place(sheet, "ntap1", {"w": f"{edge + 7.0:.2f}u", "l": "0.8u"}, -edge, quad_top + 1.2)
    upper.append(top_rail)
    rails = [top_rail]

    # tail: the quad's source strips run down to a bar over the tail device
    bar_top = input_track["inn"] - 0.37
    bar_bottom = bar_top - 0.3
    for side in sides:
        for x in source_x:
            side.rect("Metal1", x - 0.08, bar_bottom, x + 0.08, quad_top)
    sheet.rect("Metal1", -source_x[1] - 0.08, bar_bottom, source_x[1] + 0.08, bar_top)
    tail_params = COMPARATOR["tail"]
    tail_top = bar_bottom - 0.3
    tail = place(sheet, "pmosHV", tail_params, -active_width(tail_params) / 2, tail_top - width(tail_params))
    upper.append(tail)
    tail_source, tail_drain = tail.strips[0], tail.strips[-1]
    sheet.rect("Metal1", tail_drain.left, tail_drain.bottom, tail_drain.right, bar_bottom + 0.1)
    tail_contact = tail.active.bottom - 0.53
    sheet.rect("GatPoly", -0.3, tail_contact - 0.15, 0.3, tail.active.bottom)
    sheet.poly_contact(0, tail_contact, vertical=False)
    sheet.via("Metal1", "Metal3", 0, tail_contact)

    # vdd rail under the tail, the n-well tie of the quad and of the pmos row below it
    middle_rail_top = tail_contact - 0.47
    middle_rail = place(sheet, "ntap1", {"w": f"{2 * edge:.2f}u", "l": "1u"}, -edge, middle_rail_top - 1.0)
    upper.append(middle_rail)
    rails.append(middle_rail)
    sheet.rect("Metal1", tail_source.left, middle_rail_top - 0.5, tail_source.right, tail_source.top)

    # latch and logic: pmos row under the rail, nmos row under the channel
    # Columns run outward from the centre line, out_n's side drawn on the right and mirrored.
    # Where a pmos and an nmos share a gate, one poly column joins them across the channel.
    pmos_bottom = middle_rail_top - 1.0 - 0.5 - width(COMPARATOR["latch"])
    tracks = [pmos_bottom - 0.45 - 0.5 * index for index in range(7)]
    side_level, inverted, held_b, out_p, out_n, held, strobe_b = tracks
    nmos_top = strobe_b - 0.55
    columns = [
        # gate x, pmos, nmos, gate contact on the right and on the left
        (1.34, "latch", "latch", (out_p, out_n)),
        (3.42, None, "reset", (strobe_b, strobe_b)),
        (5.30, None, "reset", (strobe_b, strobe_b)),
        (7.18, "buffer_p", "buffer_n", (out_n, out_p)),
        (9.06, "nand_p", "nand_n", (inverted, inverted)),
        (10.94, "nand_p", "nand_n", (held_b, held)),
    ]
    strips = {}
    for side in sides:
        for gate_x, pmos_name, nmos_name, contacts in columns:
            gate_length = []
            for name, pcell in ((pmos_name, "pmosHV"), (nmos_name, "nmosHV")):
                if name is None:
                    continue
                params = COMPARATOR[name]
                inner = gate_x - 0.34 - length(params) / 2
                device_bottom = pmos_bottom if pcell == "pmosHV" else nmos_top - width(params)
                device = side.place(pcell, params, inner, device_bottom)
                inner_strip = device.strips[0 if side.sign > 0 else -1].center().x
                if abs(inner_strip - side.sign * (inner + 0.15)) > 0.001:
                    raise DrawError(f"{pcell} {name}: inner strip at {inner_strip:.3f}, not where the columns expect it")
                (upper if pcell == "pmosHV" else lower).append(device)
                strips[(side.sign, gate_x, pcell)] = (inner + 0.15, inner + active_width(params) - 0.15, device)
                gate_length.append(length(params))
            poly = min(gate_length) / 2
            contact = contacts[0] if side.sign > 0 else contacts[1]
            side.rect("GatPoly", gate_x - poly, nmos_top, gate_x + poly, pmos_bottom if pmos_name else contact + 0.15)
            side.poly_contact(gate_x, contact)
            side.via("Metal1", "Metal2", gate_x, contact)

    def strip(sign, gate_x, pcell, outer=False):
        return strips[(sign, gate_x, pcell)][1 if outer else 0]

    def device_of(sign, gate_x, pcell):
        return strips[(sign, gate_x, pcell)][2]

    vss_rail_top = nmos_top - width(COMPARATOR["latch"]) - 0.8
    for side in sides:
        sign = side.sign
        own_out, own_held = (out_n, held) if sign > 0 else (out_p, held_b)

        # drains of the regenerative pair, one line through the channel
        x = strip(sign, 1.34, "nmosHV")
        side.rect("Metal1", x - 0.08, nmos_top, x + 0.08, pmos_bottom)
        side.via("Metal1", "Metal2", x, own_out)

        # side node: latch pmos source, reset drain and the spine from the quad
        x = strip(sign, 1.34, "pmosHV", outer=True)
        side.rect("Metal1", x - 0.08, side_level - 0.105, x + 0.08, pmos_bottom)
        side.via("Metal1", "Metal2", x, side_level)
        x = strip(sign, 5.30, "nmosHV")
        side.rect("Metal1", x - 0.08, nmos_top, x + 0.08, side_level + 0.105)
        side.via("Metal1", "Metal2", x, side_level)
        side.rect("Metal2", strip(sign, 1.34, "pmosHV", outer=True) - 0.145, side_level - 0.1,
                  side_spine + 0.145, side_level + 0.1)
        side.via("Metal2", "Metal3", side_spine, side_level)
        side.rect("Metal3", side_spine - 0.1, side_level - 0.15, side_spine + 0.1, side_track["a"] + 0.15)

        # out reset drain, both risers as long as the upper one
        x = strip(sign, 3.42, "nmosHV")
        side.rect("Metal1", x - 0.08, nmos_top, x + 0.08, out_p + 0.105)
        side.via("Metal1", "Metal2", x, own_out)

        # inverter output
        p_x, n_x = strip(sign, 7.18, "pmosHV", outer=True), strip(sign, 7.18, "nmosHV", outer=True)
        side.rect("Metal1", p_x - 0.08, inverted, p_x + 0.08, pmos_bottom)
        side.rect("Metal1", n_x - 0.08, nmos_top, n_x + 0.08, inverted)
        side.via("Metal1", "Metal2", (p_x + n_x) / 2, inverted)
        side.rect("Metal2", (p_x + n_x) / 2 - 0.145, inverted - 0.1, 9.06 + 0.145, inverted + 0.1)

        # nand output: the first pair's drains through the channel, the second pmos drain down to it
        p_x, n_x = strip(sign, 9.06, "pmosHV"), strip(sign, 9.06, "nmosHV")
        side.rect("Metal1", p_x - 0.08, nmos_top, p_x + 0.08, pmos_bottom)
        side.rect("Metal1", n_x - 0.08, nmos_top, n_x + 0.08, pmos_bottom)
        side.via("Metal1", "Metal2", (p_x + n_x) / 2, own_held)
        x = strip(sign, 10.94, "pmosHV")
        side.rect("Metal1", x - 0.08, own_held - 0.105, x + 0.08, pmos_bottom)
        side.via("Metal1", "Metal2", x, own_held)

        # series node of the nand's nmos pair
        bridge = nmos_top - width(COMPARATOR["nand_n"]) - 0.3
        first, second = strip(sign, 9.06, "nmosHV", outer=True), strip(sign, 10.94, "nmosHV")
        for x in (first, second):
            side.rect("Metal1", x - 0.08, bridge - 0.1, x + 0.08, nmos_top - 1.0)
        side.rect("Metal1", first - 0.08, bridge - 0.1, second + 0.08, bridge + 0.1)

        # supplies
        for gate_x in (7.18, 9.06, 10.94):
            x = strip(sign, gate_x, "pmosHV", outer=gate_x != 7.18)
            top = device_of(sign, gate_x, "pmosHV").active.top
            side.rect("Metal1", x - 0.08, top - 0.1, x + 0.08, middle_rail_top - 0.5)
        for gate_x, outer in ((1.34, True), (3.42, True), (5.30, True), (7.18, False), (10.94, True)):
            x = strip(sign, gate_x, "nmosHV", outer)
            device_bottom = device_of(sign, gate_x, "nmosHV").active.bottom
            side.rect("Metal1", x - 0.08, vss_rail_top - 0.4, x + 0.08, device_bottom + 0.1)

    # crossing tracks: out_p and out_n between held_b and held, so both see the same neighbours
    held_spine = 12.6
    track(sheet, held_b, -strip(1, 10.94, "pmosHV"), 10.94)
    track(sheet, out_p, -7.18, 1.34)
    track(sheet, out_n, -1.34, 7.18)
    track(sheet, held, -10.94, held_spine)
    track(sheet, strobe_b, -5.30, 5.30)
    sheet.via("Metal2", "Metal3", 0, strobe_b)
    sheet.via("Metal2", "Metal3", held_spine, held)

    # vss rail between the latch and the strobe and shift-down rows
    vss_rail = place(sheet, "ptap1", {"w": f"{2 * edge:.2f}u", "l": "0.8u"}, -edge, vss_rail_top - 0.8)
    lower.append(vss_rail)
    vss_rail_bottom = vss_rail_top - 0.8

    # strobe inverter on the centre line, shift-down to vdd_core at the right
    # Each pair's left strips go to the supplies and its right strips are joined through the
    # channel. The lv output pair sits outside the thick oxide, which ends at the hv pair.
    hv_top = vss_rail_bottom - 0.8
    channel_top = hv_top - 1.0
    stage_n = {
        "strobe": place(sheet, "nmosHV", COMPARATOR["strobe_n"], -0.64, channel_top),
        "down": place(sheet, "nmosHV", COMPARATOR["down_n"], 8.0, channel_top),
        "out": place(sheet, "nmos", COMPARATOR["out_n"], 11.195, channel_top),
    }
    strobe_b_level, strobe_level, decision_level = channel_top - 0.55, channel_top - 1.05, channel_top - 1.55
    stage_top = decision_level - 0.55
    stage_p = {
        "strobe": place(sheet, "pmosHV", COMPARATOR["strobe_p"], -0.59, stage_top - 2.5),
        "down": place(sheet, "pmosHV", COMPARATOR["down_p"], 8.05, stage_top - 5.0),
        "out": place(sheet, "pmos", COMPARATOR["out_p"], 11.195, stage_top - 1.0),
    }
    bottom += [stage_n["strobe"], stage_n["down"], stage_p["strobe"], stage_p["down"]]
    joined, supplies = {}, {}
    for name in ("strobe", "down", "out"):
        n_device, p_device = stage_n[name], stage_p[name]
        n_supply, n_line = n_device.strips[0], n_device.strips[-1]
        p_supply, p_line = p_device.strips[0], p_device.strips[-1]
        sheet.rect("Metal1", n_supply.left, n_supply.top - 0.1, n_supply.right, vss_rail_bottom + 0.4)
        sheet.rect("Metal1", n_line.left, stage_top, n_line.right, n_line.top)
        sheet.rect("Metal1", p_line.left, p_line.bottom, p_line.right, channel_top)
        joined[name] = (n_line.center().x + p_line.center().x) / 2
        gate = n_device.gates[0]
        if name == "out":
            sheet.rect("GatPoly", gate.left, stage_top, gate.right, channel_top)
        else:
            x = gate.center().x
            sheet.rect("GatPoly", x - 0.25, stage_top, x + 0.25, channel_top)
        supplies[name] = p_supply

    # strobe_b up the centre line to the reset switches and the tail
    x = joined["strobe"]
    sheet.via("Metal1", "Metal2", x, strobe_b_level)
    track(sheet, strobe_b_level, -0.2, x)
    sheet.via("Metal2", "Metal3", 0, strobe_b_level)
    vertical(sheet, "Metal3", 0, strobe_b_level - 0.15, tail_contact + 0.15, 0.2)
    sheet.poly_contact(0, strobe_level)
    sheet.via("Metal1", "Metal2", 0, strobe_level)
    track(sheet, strobe_level, -3.0, 0)
    sheet.pin("Metal2", "strobe", -3.145, strobe_level - 0.1, -2.6, strobe_level + 0.1)

    # held down its spine to the shift-down gates
    vertical(sheet, "Metal3", held_spine, held + 0.15, strobe_level - 0.15, 0.2)
    sheet.via("Metal2", "Metal3", held_spine, strobe_level)
    down_gate = stage_n["down"].gates[0].center().x
    sheet.poly_contact(down_gate, strobe_level)
    sheet.via("Metal1", "Metal2", down_gate, strobe_level)
    track(sheet, strobe_level, down_gate, held_spine)

    # decision_b to the lv pair's gate, contacted beside it since the lv device is too short
    x = joined["down"]
    sheet.via("Metal1", "Metal2", x, strobe_b_level)
    gate = stage_n["out"].gates[0]
    contact_x = gate.left - 0.6
    sheet.rect("GatPoly", contact_x - 0.15, strobe_b_level - 0.15, gate.right, strobe_b_level + 0.15)
    sheet.poly_contact(contact_x, strobe_b_level)
    sheet.via("Metal1", "Metal2", contact_x, strobe_b_level)
    track(sheet, strobe_b_level, x, contact_x)

    # decision out at the right edge
    x = joined["out"]
    sheet.via("Metal1", "Metal2", x, decision_level)
    track(sheet, decision_level, x, edge - 0.145)
    sheet.pin("Metal2", "decision", edge - 0.6, decision_level - 0.1, edge, decision_level + 0.1)

    # bottom rails: vdd under the strobe inverter, vdd_core under the shift-down pmos
    strobe_p, down_p = stage_p["strobe"], stage_p["down"]
    vdd_rail = place(sheet, "ntap1", {"w": f"{edge + 1.2:.2f}u", "l": "0.8u"}, -edge, strobe_p.active.bottom - 1.3)
    bottom.append(vdd_rail)
    rails.append(vdd_rail)
    core_rail = place(sheet, "ntap1", {"w": "4.7u", "l": "0.8u"}, 7.6, down_p.active.bottom - 2.1)
    for name, rail in (("strobe", vdd_rail), ("down", core_rail), ("out", core_rail)):
        supply = supplies[name]
        sheet.rect("Metal1", supply.left, rail.active.top - 0.4, supply.right, supply.bottom + 0.1)

    # vdd: the three rails joined along the left edge
    strap = -edge + 0.5
    for rail in rails:
        sheet.via("Metal1", "Metal3", strap, rail.active.center().y)
    vertical(sheet, "Metal3", strap, rails[0].active.center().y + 0.15, vdd_rail.active.center().y - 0.15, 0.3)
    for name, rail in (("vdd", top_rail), ("vss", vss_rail), ("vdd_core", core_rail)):
        box = rail.active
        sheet.rect("Metal1", box.left + 0.2, box.bottom + 0.1, box.left + 1.2, box.top - 0.1)
        sheet.pin("Metal1", name, box.left + 0.2, box.bottom + 0.1, box.left + 1.2, box.top - 0.1)

    # wells and thick oxide
    def union(devices, margin, use_active=True):
        box = pya.DBox()
        for device in devices:
            box += device.active if use_active else device.box
        return box.enlarged(margin, margin)

    sheet.cover("NWell", union(upper, 0.62))
    sheet.cover("NWell", union([strobe_p, vdd_rail], 0.62))
    sheet.cover("NWell", union([down_p, stage_p["out"], core_rail], 0.62))
    sheet.cover("ThickGateOx", union(upper + lower, 0.3, use_active=False))
    sheet.cover("ThickGateOx", union(bottom, 0.3, use_active=False))
    return sheet


write(draw_comparator)
