import os
import sys

import pya

# klayout -r does not put the script's folder on the module path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import DrawError, Sheet, write

SAMPLER = {
    "mirror": {"w": "1.5u", "l": "6u", "ng": "1"},
    "follow": {"w": "8u", "l": "2u", "ng": "1"},
    "switch": {"w": "1u", "l": "0.6u", "ng": "1"},
    "cap": {"w": "12.91u", "l": "12.91u"},
}


def draw_sampler(layout):
    # every stack here lands on a wire that meets the minimum area, so no pads are added
    sheet = Sheet(layout, "sampler", pad_vias=False)
    devices = []

    def place(pcell, params, x, y, rotation=0):
        device = sheet.place(pcell, params, x, y, rotation)
        devices.append(device)
        return device

    # source mirror: two rows of 15 about a shared vdd bar, rotated so the 6 um gates run vertically
    # The upper row reads D s r r s s r r | ref | r s s r r s s D and the lower row swaps s and r
    # about an empty middle slot, so the two sources share one centroid in both directions.
    # Each row's gates are one poly sheet (ibuf), and the dummies are tied to vdd through their
    # own poly. Drains face away from the bar, the upper row's up and the lower row's down.
    pitch, lower_y = 2.1, -9.32
    slots = range(-7, 8)
    upper_row = {index: place("pmosHV", SAMPLER["mirror"], index * pitch + 0.75, 0, rotation=90) for index in slots}
    lower_row = {index: place("pmosHV", SAMPLER["mirror"], index * pitch + 0.75, lower_y, rotation=90)
                 for index in slots if index != 0}

    def side(index, upper):
        right = "reset" if abs(index) % 4 in (0, 1) else "signal"
        flip = (index < 0) != (not upper)
        return right if not flip else ("signal" if right == "reset" else "reset")

    bus = {"signal": 7.9, "reset": 8.7}
    lower_bus = {"signal": lower_y - 2.0, "reset": lower_y - 1.2}
    for row, base_y, buses, upper in ((upper_row, 0, bus, True), (lower_row, lower_y, lower_bus, False)):
        first, last = row[-6].active, row[6].active
        sheet.rect("GatPoly", first.left - 0.18, base_y + 0.34, last.right + 0.18, base_y + 6.34)
        for index, device in row.items():
            box = device.active
            x = box.center().x
            drain_y, source_y = (base_y + 6.53, base_y + 0.15) if upper else (base_y + 0.15, base_y + 6.53)
            bar_edge = -1.0 if upper else -1.8
            sheet.rect("Metal1", box.left, min(source_y, bar_edge), box.right, max(source_y, bar_edge))
            if index == 0:
                continue
            if abs(index) == 7:
                # dummy: own gate, drain and source on vdd
                outward = 1 if index > 0 else -1
                edge = box.right if index > 0 else box.left
                tie_x = edge + outward * 0.55
                sheet.rect("GatPoly", edge - outward * 0.05, base_y + 3.0, tie_x + outward * 0.3, base_y + 3.68)
                sheet.via("GatPoly", "Metal1", tie_x, base_y + 3.34)
                away = 0.37 if upper else -0.37
                sheet.rect("Metal1", tie_x - 0.15, bar_edge - away, tie_x + 0.15, drain_y + away)
                sheet.rect("Metal1", tie_x, drain_y - (0.1 if upper else -0.1), box.center().x, drain_y + away)
                continue
            y = buses[side(index, upper)]
            sheet.rect("Metal1", x - 0.15, min(drain_y, y) - 0.08, x + 0.15, max(drain_y, y) + 0.1)
            sheet.via("Metal1", "Metal2", x, y)

    # output buses above and below, joined past the row ends
    link_x = {"signal": -16.2, "reset": 16.2}
    for net in bus:
        for y in (bus[net], lower_bus[net]):
            sheet.wire("Metal2", 0.4, (-16.2, y), (16.2, y))
            sheet.via("Metal2", "Metal3", link_x[net], y)
        sheet.wire("Metal3", 0.3, (link_x[net], lower_bus[net]), (link_x[net], bus[net]))
    sheet.pin("Metal2", "out_signal", -16.2, bus["signal"] - 0.2, -15.2, bus["signal"] + 0.2)
    sheet.pin("Metal2", "out_reset", 15.2, bus["reset"] - 0.2, 16.2, bus["reset"] + 0.2)

    # ibuf: the reference diode, and the lower sheet through its empty middle slot
    for x in (-pitch / 2, pitch / 2):
        sheet.via("GatPoly", "Metal1", x, 3.34)
        sheet.rect("Metal1", x - 0.08, 1.3, x + 0.08, 7.3)
    sheet.rect("Metal1", -pitch / 2 - 0.08, 7.0, pitch / 2 + 0.08, 7.3)
    sheet.rect("Metal1", -0.3, 6.45, 0.3, 7.3)
    sheet.pin("Metal1", "ibuf", -0.3, 7.0, 0.3, 7.3)
    sheet.via("GatPoly", "Metal1", 0, lower_y + 3.34)
    sheet.wire("Metal1", 0.3, (0, lower_y + 3.34), (0, -2.6))
    sheet.via("Metal1", "Metal2", 0, -2.6)
    sheet.via("Metal1", "Metal2", -pitch / 2, 1.5)
    sheet.wire("Metal2", 0.3, (0, -2.6), (0, 1.5), (-pitch / 2, 1.5))

    # shared vdd bar on the well tie
    half_row = upper_row[7].active.right + 0.7
    devices.append(sheet.place("ntap1", {"w": f"{2 * half_row - 1:.2f}u", "l": "1u"}, -half_row + 0.5, -1.9))
    sheet.rect("Metal1", -half_row, -1.9, half_row, -0.9)
    sheet.rect("NWell", -half_row - 0.62, lower_y - 0.62, half_row + 0.62, 7.3)
    sheet.rect("pSD", upper_row[-7].active.left - 0.18, -0.18, upper_row[7].active.right + 0.18, 6.86)
    sheet.rect("pSD", upper_row[-7].active.left - 0.18, lower_y - 0.18, upper_row[7].active.right + 0.18, lower_y + 6.86)
    sheet.pin("Metal1", "vdd", -1, -1.9, 1, -0.9)

    # followers: halves on the diagonals, each in its own well tied to its source
    # Signal takes the top left and bottom right wells, reset the other two. In each well the
    # half's drain faces the vss plate in the middle, and a dummy with all terminals on the
    # well's net sits on the outer side, then the well tie.
    track = {"signal": 11.2, "reset": 12.0}
    bottom_row, top_row_y = 13.7, 26.2
    hold_y = top_row_y + 9.6
    spine = 17.91
    riser_x = {"signal": 8.6, "reset": 7.0}
    quadrants = ((-1, top_row_y, "signal"), (1, top_row_y, "reset"), (-1, bottom_row, "reset"), (1, bottom_row, "signal"))
    for sign, bottom, net in quadrants:
        top_row = bottom == top_row_y
        inner = sign * 1.52 if sign > 0 else sign * 4.2
        half = place("pmosHV", SAMPLER["follow"], inner, bottom)
        dummy = place("pmosHV", SAMPLER["follow"], inner + sign * 2.98, bottom)
        tap_x = sign * 8.68 - 0.5
        devices.append(sheet.place("ntap1", {"w": "1u", "l": "8u"}, tap_x, bottom))
        well = sorted((sign * 0.9, sign * 9.8))
        sheet.rect("NWell", well[0], bottom - (0.8 if top_row else 1.0), well[1], bottom + (9.0 if top_row else 9.2))

        # tie bar on the row-gap side: tap, dummy, half's source
        bar = (bottom - 0.75, bottom - 0.05) if top_row else (bottom + 8.25, bottom + 8.95)
        source = half.strips[-1] if sign > 0 else half.strips[0]
        sheet.rect("Metal1", min(source.left, sign * 9.1), bar[0], max(source.right, sign * 9.1), bar[1])
        for strip in dummy.strips + [source]:
            sheet.rect("Metal1", strip.left, min(strip.bottom, bar[0]), strip.right, max(strip.top, bar[1]))
        sheet.rect("Metal1", tap_x + 0.08, min(bottom, bar[0]), tap_x + 0.92, max(bottom + 8, bar[1]))
        gate = dummy.gates[0]
        contact_y = gate.bottom - 0.35 if top_row else gate.top + 0.35
        sheet.rect("GatPoly", gate.left, min(contact_y, gate.top) - 0.2, gate.right, max(contact_y, gate.bottom) + 0.2)
        sheet.via("GatPoly", "Metal1", gate.center().x, contact_y)
        riser, bar_y = sign * riser_x[net], (bar[0] + bar[1]) / 2
        sheet.via("Metal1", "Metal3", riser, bar_y, columns=2, rows=2)
        sheet.wire("Metal3", 0.3, (riser, bar_y), (riser, bus[net]))
        sheet.via("Metal2", "Metal3", riser, bus[net])

        # gate contact away from the row gap, to the hold line above or a track below
        gate = half.gates[0]
        x = gate.center().x
        contact_y, line_y = (gate.top + 0.4, hold_y) if top_row else (gate.bottom - 0.4, track[net])
        sheet.rect("GatPoly", gate.left, min(contact_y, gate.top) - 0.2, gate.right, max(contact_y, gate.bottom) + 0.2)
        sheet.via("GatPoly", "Metal1", x, contact_y)
        sheet.wire("Metal1", 0.3, (x, contact_y), (x, line_y))
        sheet.via("Metal1", "Metal2", x, line_y)
        sheet.wire("Metal2", 0.3, (x, line_y), ((-spine if net == "signal" else spine), line_y))

    # vss plate between the wells, on the halves' drains
    base = hold_y + 7.5
    sheet.rect("Metal1", -1.75, bottom_row, 1.75, base - 1.2)
    sheet.pin("Metal1", "vss", -1.5, top_row_y + 4, 1.5, top_row_y + 6)

    # sampling switches above the followers, drains to col, one substrate tie between them
    switch_y = hold_y + 0.9
    col_y = switch_y + 0.5
    for sign, gate_name in ((-1, "shs"), (1, "shr")):
        switch = place("nmosHV", SAMPLER["switch"], -7.0 if sign < 0 else 5.72, switch_y)
        source, drain = (switch.strips[0], switch.strips[-1]) if sign < 0 else (switch.strips[-1], switch.strips[0])
        sheet.rect("Metal1", source.left, hold_y, source.right, source.top)
        sheet.wire("Metal1", 0.3, (source.center().x, hold_y), (source.center().x, source.bottom))
        sheet.via("Metal1", "Metal2", source.center().x, hold_y)
        sheet.rect("Metal1", drain.center().x - 0.15, col_y - 0.2, drain.center().x + 0.15, col_y + 0.2)
        sheet.via("Metal1", "Metal2", drain.center().x, col_y)
        sheet.wire("Metal2", 0.3, (drain.center().x, col_y), (0, col_y))
        gate = switch.gates[0]
        x = gate.center().x
        sheet.rect("GatPoly", gate.left, gate.top - 0.05, gate.right, gate.top + 0.6)
        sheet.poly_contact(x, gate.top + 0.37, vertical=False)
        sheet.pin("Metal1", gate_name, x - 0.2, gate.top + 0.24, x + 0.2, gate.top + 0.5)
    devices.append(sheet.place("ptap1", {"w": "1u", "l": "1u"}, -0.5, switch_y))
    sheet.pin("Metal2", "col", -0.5, col_y - 0.15, 0.5, col_y + 0.15)

    # thick oxide over every device
    oxide = pya.DBox()
    for device in devices:
        oxide += device.box
    sheet.rect("ThickGateOx", oxide.left - 0.4, oxide.bottom - 0.4, oxide.right + 0.4, oxide.top + 0.4)

    # sample capacitors: halves in a cross-quad, signal on one diagonal, inside a ring of dummies
    # The dummies' plates are both tied to vss. Each hold node leaves its top-row half straight
    # to its side's spine and its bottom-row half down below the array, so no hold wire runs
    # over the other node's plate; the two nodes are wired as mirror images.
    gap, ring = 2.0, 4.0
    size = float(SAMPLER["cap"]["w"].rstrip("u"))
    inner = gap / 2 + size
    outer = inner + gap + ring
    rows = (base + ring + gap, base + ring + 2 * gap + size)
    top = rows[1] + size + gap + ring

    def cap(x1, y1, x2, y2):
        device = sheet.place("cmim", {"w": f"{x2 - x1:.2f}u", "l": f"{y2 - y1:.2f}u"}, x1, y1)
        if abs(device.box.width() - (x2 - x1 + 1.2)) > 0.01:
            raise DrawError("cmim w is not along x")

    def tie(x, y, edge, horizontal):
        # dummy top plate to its own bottom plate, outside the MIM
        sheet.via("Metal5", "TopMetal1", x, y)
        if horizontal:
            sheet.rect("TopMetal1", x, y - 0.82, edge, y + 0.82)
            sheet.rect("Metal5", x, y - 0.35, edge, y + 0.35)
        else:
            sheet.rect("TopMetal1", x - 0.82, y, x + 0.82, edge)
            sheet.rect("Metal5", x - 0.35, y, x + 0.35, edge)

    cap(-outer, base, outer, base + ring)
    cap(-outer, top - ring, outer, top)
    cap(-outer, rows[0], -inner - gap, rows[1] + size)
    cap(inner + gap, rows[0], outer, rows[1] + size)
    tie(0, top + 2.0, top - 1.0, False)
    middle = (rows[0] + rows[1] + size) / 2
    tie(-outer - 2.0, middle, -outer + 1.0, True)
    tie(outer + 2.0, middle, outer - 1.0, True)
    sheet.via("Metal1", "TopMetal1", 0, base - 1.6, columns=2, rows=2)
    sheet.rect("TopMetal1", -0.82, base - 1.6, 0.82, base + 1.0)
    sheet.rect("Metal5", -0.35, base - 1.6, 0.35, base)
    for sign in (-1, 1):
        sheet.rect("Metal5", sign * spine - 1, base, sign * spine + 1, top)

    leg_y = {"signal": base - 3.0, "reset": base - 4.2}
    quad = {(-1, 1): "signal", (1, 1): "reset", (-1, 0): "reset", (1, 0): "signal"}
    for (column, row_index), net in quad.items():
        x = -inner if column < 0 else gap / 2
        y = rows[row_index]
        cap(x, y, x + size, y + size)
        centre_x, centre_y = x + size / 2, y + size / 2

        # bottom plates joined to the ring and the neighbours
        sheet.rect("Metal5", centre_x - 1, y - gap, centre_x + 1, y + size + gap)
        sheet.rect("Metal5", x - gap, centre_y - 1, x + size + gap, centre_y + 1)

        sheet.via("TopMetal1", "TopMetal2", centre_x, centre_y)
        own_spine = -spine if net == "signal" else spine
        if row_index == 1:
            sheet.wire("TopMetal2", 2.0, (centre_x, centre_y), (own_spine, centre_y))
            sheet.wire("TopMetal2", 2.0, (own_spine, centre_y), (own_spine, leg_y[net]))
            sheet.via("Metal3", "TopMetal2", own_spine, leg_y[net], columns=2, rows=2)
            sheet.wire("Metal3", 0.3, (own_spine, leg_y[net]), (own_spine, track[net]))
            for line_y in (track[net], hold_y):
                sheet.via("Metal2", "Metal3", own_spine, line_y)
        else:
            sheet.wire("TopMetal2", 2.0, (centre_x, centre_y), (centre_x, leg_y[net]))
            sheet.via("Metal4", "TopMetal2", centre_x, leg_y[net], columns=2, rows=2)
            sheet.wire("Metal4", 0.3, (centre_x, leg_y[net]), (own_spine, leg_y[net]))
    return sheet


write(draw_sampler)
