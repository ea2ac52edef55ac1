import math
import os
import sys

import pya

# klayout -r does not put the script's folder on the module path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Channel, DrawError, Sheet, drop, mos, row, wire_row, write

# beta multiplier: xm1's fingers between the two halves of xm2, a dummy at each end
# The halves end on source_r strips and xm1 on vss strips, so they keep their own diffusions.
BETA_ROW = [
    ("dummy_left", "nmosHV", mos("10u", "5u"), "vss vss", "vss"),
    ("xm2_left", "nmosHV", mos("160u", "5u", 16), " ".join(["source_r", "gate_p"] * 8 + ["source_r"]), "gate_n"),
    ("xm1", "nmosHV", mos("40u", "5u", 4), "vss gate_n vss gate_n vss", "gate_n"),
    ("xm2_right", "nmosHV", mos("160u", "5u", 16), " ".join(["source_r", "gate_p"] * 8 + ["source_r"]), "gate_n"),
    ("dummy_right", "nmosHV", mos("10u", "5u"), "vss vss", "vss"),
    ("xbuf", "nmosHV", mos("17u", "5u", 2), "vss ibuf vss", "gate_n"),
]

RESISTOR = {"w": "1u", "l": "23.76u", "b": "9"}
CAPACITOR = {"w": "12u", "l": "12u"}

STARTUP_PMOS = [
    ("xstart_sense", "pmosHV", mos("2u", "6u"), "vdd start", "gate_p"),
    ("xstart_kick", "pmosHV", mos("1u", "20u"), "vdd gate_n", "start"),
]

RANGE_PMOS = [
    ("xr1p", "pmosHV", mos("1u", "0.6u"), "vdd range1_n", "range1"),
    ("xr0p", "pmosHV", mos("1u", "0.6u"), "vdd range0_n", "range0"),
]

# range inverters, segment gate pull-downs and switches, the segment row, dac switches
SWITCH_NMOS = [
    ("xr1n", "nmosHV", mos("0.5u", "0.6u"), "vss range1_n", "range1"),
    ("xr0n", "nmosHV", mos("0.5u", "0.6u"), "vss range0_n", "range0"),
    ("xo2a", "nmosHV", mos("0.5u", "0.6u"), "gate2 off2_mid", "range1"),
    ("xo2b", "nmosHV", mos("0.5u", "0.6u"), "off2_mid vss", "range0"),
    ("xo2c", "nmosHV", mos("0.5u", "0.6u"), "vss off2_mid", "range1_n"),
    ("xo34", "nmosHV", mos("0.5u", "0.6u"), "vss gate34", "range1"),
    ("xo58a", "nmosHV", mos("0.5u", "0.6u"), "gate58 vss", "range1"),
    ("xo58b", "nmosHV", mos("0.5u", "0.6u"), "vss gate58", "range0"),
    ("xp2a", "nmosHV", mos("0.5u", "0.6u"), "gate2 vbias", "range1_n"),
    ("xp2b", "nmosHV", mos("0.5u", "0.6u"), "vbias gate2", "range0_n"),
    ("xp34", "nmosHV", mos("0.5u", "0.6u"), "gate34 vbias", "range1_n"),
    ("xp58a", "nmosHV", mos("0.5u", "0.6u"), "vbias gate58_mid", "range1_n"),
    ("xp58b", "nmosHV", mos("0.5u", "0.6u"), "gate58_mid gate58", "range0_n"),
    ("xp58c", "nmosHV", mos("0.5u", "0.6u"), "vss gate58_mid", "range1"),
]

# every segment in one orientation, source on the left
SEGMENT = mos("5u", "8u")
SEGMENTS = [
    ("segment_dummy_left", "nmosHV", SEGMENT, "vss vss", "vss"),
    ("xd1", "nmosHV", SEGMENT, "vss vbias", "vbias"),
    ("xd2", "nmosHV", SEGMENT, "vss vbias", "gate2"),
    ("xd3", "nmosHV", SEGMENT, "vss vbias", "gate34"),
    ("xd4", "nmosHV", SEGMENT, "vss vbias", "gate34"),
    ("xd5", "nmosHV", SEGMENT, "vss vbias", "gate58"),
    ("xd6", "nmosHV", SEGMENT, "vss vbias", "gate58"),
    ("xd7", "nmosHV", SEGMENT, "vss vbias", "gate58"),
    ("xd8", "nmosHV", SEGMENT, "vss vbias", "gate58"),
    ("segment_dummy_right", "nmosHV", SEGMENT, "vss vss", "vss"),
]

DAC_SWITCHES = [
    (f"xs{bit}", "nmosHV", mos("1u", "0.6u"), f"vbias bit{bit}", "check_high" if bit == 5 else f"code{bit}")
    for bit in range(6)
]

# channel tracks from the bottom up, nets on one track left to right
CHANNEL_A = ["range1 start", "range0 ibuf", "range1_n gate_n", "range0_n gate_p"]
CHANNEL_B = [
    "vbias", "ihalf", "code0 bit1", "code1 bit2", "code2 bit3", "code3 bit4", "code4 bit5", "check_high",
    "range1 bit0", "range0", "range1_n", "range0_n", "gate2", "off2_mid gate34", "gate58", "gate58_mid",
]
# range inputs and outputs cross from channel A to channel B on the left edge
CROSSING = {"range1": 13.2, "range0": 13.7, "range1_n": 14.2, "range0_n": 14.7}

# gate_p array: slots of the 0.5u by 6u unit, columns along the channel, rows across it
UNIT = mos("0.5u", "6u")
HALF = mos("0.5u", "12u")
UNIT_LENGTH, HALF_LENGTH = 6.68, 12.68
PITCH_X, PITCH_Y = 7.6, 1.5
COLUMNS, ROWS = 4, 6
# groups by drain: xm3 on gate_n, xm4 on gate_p, the thirty fixed units on vbias, bits 4 to 1
GROUPS = [("gate_n", 11), ("gate_p", 11), ("vbias", 15), ("bit4", 8), ("bit3", 4), ("bit2", 2), ("bit1", 1)]
# drain tracks over each column, on Metal3; gate_n runs down to channel A, the others up to channel B
TRACKS = ["vbias", "bit4", "bit3", "bit2", "bit1", "bit0", "bit5", "ihalf", "gate_n"]


def array_slots():
    """Drain net of each slot (column, row) about the array's centre; None is a dummy."""
    # Bit 0 sits one row pitch (1.5 um) above the centre and the end-check unit one pitch below, the
    # nearest that two single devices can share the centre. The half unit spans slots 1 and 2 of the
    # centre row and its matching dummy slots -2 and -1. The centre and three spare pairs are dummies.
    slots = {(0, 0): None, (0, 1): "bit0", (0, -1): "bit5", (1, 0): "ihalf", (2, 0): "spanned", (-1, 0): None,
             (-2, 0): "spanned"}
    for column, line in ((0, 6), (-4, 6), (4, 6)):
        slots[(column, line)] = slots[(-column, -line)] = None

    # Each pair of slots mirrored through the centre takes one group, handed out along the distance
    # from the centre in proportion to each group's size, so every group's centroid is the centre and
    # each spreads over the array as the whole does.
    free = [(column, line) for line in range(ROWS + 1) for column in range(-COLUMNS, COLUMNS + 1)
            if (line > 0 or column > 0) and (column, line) not in slots]
    free.sort(key=lambda spot: (math.hypot(spot[0] * PITCH_X, spot[1] * PITCH_Y), spot[1], spot[0]))
    total = sum(count for _, count in GROUPS)
    if len(free) != total:
        raise DrawError(f"{len(free)} slot pairs for {total} unit pairs")
    given = {net: 0 for net, _ in GROUPS}
    for index, spot in enumerate(free):
        net = max(GROUPS, key=lambda group: group[1] * (index + 1) / total - given[group[0]])[0]
        given[net] += 1
        slots[spot] = slots[(-spot[0], -spot[1])] = net
    return slots


def draw_bias(layout):
    sheet = Sheet(layout, "bias")

    # vss rail and the beta multiplier row above it, the resistor to its left
    left = 15.2
    beta = row(sheet, BETA_ROW, left, 2.0, 0.3)
    named = {device.name: device for device in beta}
    beta_right = beta[-1].box.right
    rail_a = sheet.place("ptap1", {"w": f"{beta_right:.2f}u", "l": "0.6u"}, 0.0, 0.0)
    vss_a = rail_a.strips[0].center().y
    channel_a = Channel(max(device.active.top for device in beta) + 0.95, CHANNEL_A)
    wire_row(sheet, channel_a, beta[1:-2] + beta[-1:], "vss", vss_a, "up", local=("source_r",))
    thick = rail_a.box.enlarged(0.3, 0.3)
    for device in beta:
        thick += device.box
    sheet.cover("ThickGateOx", thick)

    # end dummies: strips and gate to the rail
    for device in (named["dummy_left"], named["dummy_right"]):
        tie_down(sheet, device, vss_a)

    # source_r: xm2's source strips down to a Metal2 line under the row, on to the resistor
    source_y = 1.27
    sources = []
    for name in ("xm2_left", "xm2_right"):
        device = named[name]
        for strip, net in zip(device.strips, device.nets):
            if net == "source_r":
                x = strip.center().x
                sheet.rect("Metal1", strip.left, source_y, strip.right, strip.bottom)
                sheet.via("Metal1", "Metal2", x, source_y)
                sources.append(x)

    # rppd folded into ten stripes, both ends at the bottom, vss on the left end
    resistor = sheet.place("rppd", RESISTOR, 1.0, 1.6)
    ground_end, source_end = resistor.strips
    sheet.rect("Metal1", ground_end.left, vss_a, ground_end.right, ground_end.top)
    end_x = source_end.center().x
    sheet.via("Metal1", "Metal2", end_x, source_y)
    sheet.wire("Metal2", 0.3, (end_x, source_y), (max(sources), source_y))

    # range and start-up PMOS above channel A, facing down, under the vdd rail
    startup = row(sheet, RANGE_PMOS + STARTUP_PMOS, left + 1.0, channel_a.top + 1.6, 0.3)
    startup_top = max(device.active.top for device in startup)
    rail_n1_y = startup_top + 0.8

    # switch row on its own vss rail above the vdd rail, facing up into channel B
    rail_b_y = rail_n1_y + 1.0 + 1.5
    switches = row(sheet, SWITCH_NMOS + SEGMENTS + DAC_SWITCHES, left + 1.0, rail_b_y + 1.6, 0.0)
    switch_right = switches[-1].box.right
    rail_b = sheet.place("ptap1", {"w": f"{switch_right - left - 1.0:.2f}u", "l": "0.6u"}, left + 1.0, rail_b_y)
    vss_b = rail_b.strips[0].center().y
    # its thick oxide reaches down to the n-well's, closer than their least space
    thick = pya.DBox(rail_b.box.left - 0.3, rail_n1_y + 1.62, switch_right + 0.88, rail_b.box.top)
    for device in switches:
        thick += device.box
    sheet.cover("ThickGateOx", thick)

    # gate_p array right of the switch row, between the vdd rail and a rail of its own on top
    slots = array_slots()
    array_left = switch_right + 3.0

    def slot_x(column):
        return array_left + (column + COLUMNS + 1) * PITCH_X

    array_right = slot_x(COLUMNS + 1) + UNIT_LENGTH
    spine_left, spine_right = array_left - 0.9, array_right + 0.9
    rail_n1 = sheet.place("ntap1", {"w": f"{spine_right + 0.6 - left:.2f}u", "l": "1u"}, left, rail_n1_y)
    vdd_1 = rail_n1.strips[0].center().y
    wire_row(sheet, channel_a, startup, "vdd", vdd_1, "down")

    def slot_y(line):
        return rail_n1.active.top + 0.8 + (line + ROWS + 1) * PITCH_Y

    array_top = slot_y(ROWS + 1) + 0.5
    rail_n2 = sheet.place("ntap1", {"w": f"{spine_right - spine_left + 0.6:.2f}u", "l": "1u"}, spine_left - 0.6,
                          array_top + 0.8)
    vdd_2 = rail_n2.strips[0].center().y
    channel_b = Channel(rail_n2.active.top + 0.95, CHANNEL_B)
    wells = [pya.DBox(left - 0.62, startup[0].active.bottom - 0.62, spine_right + 1.22, rail_n1.active.top + 0.62),
             pya.DBox(spine_left - 1.22, rail_n1.active.bottom, spine_right + 1.22, rail_n2.active.top + 0.62)]
    for well in wells:
        sheet.cover("NWell", well)
        sheet.cover("ThickGateOx", well)

    # switch row wiring, its segment dummies tied to the rail below
    dummies = [device for device in switches if device.name.startswith("segment_dummy")]
    wire_row(sheet, channel_b, [device for device in switches if device not in dummies], "vss", vss_b, "up")
    for device in dummies:
        tie_down(sheet, device, vss_b)

    # range lines between the channels
    for net, x in CROSSING.items():
        low, high = channel_a.tap(net, x), channel_b.tap(net, x)
        sheet.rect("Metal3", x - 0.1, low, x + 0.1, high)
        sheet.via("Metal2", "Metal3", x, low)
        sheet.via("Metal2", "Metal3", x, high)

    # the array
    sheet.pad_vias = False
    lowest, highest = {}, {}

    def unit(column, line, net, length=UNIT_LENGTH, offset=0.0):
        x, y = slot_x(column) + offset, slot_y(line)
        sheet.place("pmosHV", HALF if length == HALF_LENGTH else UNIT, x, y)
        gate_x, gate_y = x + length / 2, y + 0.85
        drain_x = x + length - 0.15
        sheet.rect("Metal1", slot_x(column) + 0.005, y, x + 0.295, y + 0.5)
        sheet.rect("Metal1", drain_x - 0.145, y, drain_x + 0.145, y + 0.5)
        sheet.rect("GatPoly", gate_x - 0.15, y + 0.6, gate_x + 0.15, gate_y)

        # source to the column's vdd line; the patch meets Metal2's minimum area between the gate lines
        vdd_x = slot_x(column) + 0.15
        sheet.via("Metal1", "Metal3", vdd_x, y + 0.25)
        sheet.rect("Metal2", vdd_x - 0.18, y + 0.03, vdd_x + 0.18, y + 0.47)
        if net is None:
            sheet.via("GatPoly", "Metal1", gate_x, gate_y)
            sheet.rect("Metal1", slot_x(column) + 0.005, gate_y - 0.13, drain_x + 0.145, gate_y + 0.13)
            sheet.rect("Metal1", slot_x(column) + 0.005, y, x + 0.295, gate_y)
            sheet.rect("Metal1", drain_x - 0.145, y, drain_x + 0.145, gate_y)
            return
        sheet.via("GatPoly", "Metal2", gate_x, gate_y)
        sheet.rect("Metal1", gate_x - 0.2, gate_y - 0.13, gate_x + 0.2, gate_y + 0.13)
        if net == "gate_p":
            sheet.rect("Metal1", drain_x - 0.145, y, drain_x + 0.145, gate_y)
            sheet.via("Metal1", "Metal2", drain_x, gate_y)
            return
        track_column = column + (1 if length == HALF_LENGTH else 0)
        track_x = slot_x(track_column) + 0.8 + 0.5 * TRACKS.index(net)
        sheet.via("Metal1", "Metal2", drain_x, y + 0.25)
        sheet.rect("Metal2", track_x - 0.1, y + 0.15, drain_x, y + 0.35)
        sheet.via("Metal2", "Metal3", track_x, y + 0.25)
        key = (track_column, net)
        lowest[key] = min(lowest.get(key, y), y)
        highest[key] = max(highest.get(key, y), y)

    for column in range(-COLUMNS - 1, COLUMNS + 2):
        for line in range(-ROWS - 1, ROWS + 2):
            edge = abs(column) > COLUMNS or abs(line) > ROWS
            net = None if edge else slots[(column, line)]
            if net == "spanned":
                continue
            if (column, line) in ((1, 0), (-1, 0)):
                # The half unit is one 12 um device over two slots, and its dummy mirrors it.
                start = min(column, column * 2)
                unit(start, line, net, HALF_LENGTH, (PITCH_X + UNIT_LENGTH - HALF_LENGTH) / 2)
                continue
            unit(column, line, net)

    # gate lines between the rows, joined by a spine at each side that runs down to channel A
    for line in range(-ROWS, ROWS + 1):
        y = slot_y(line) + 0.85
        sheet.rect("Metal2", spine_left, y - 0.1, spine_right, y + 0.1)
        for x in (spine_left, spine_right):
            sheet.via("Metal2", "Metal3", x, y)
    for x in (spine_left, spine_right):
        sheet.rect("Metal3", x - 0.15, slot_y(-ROWS) + 0.85, x + 0.15, slot_y(ROWS) + 0.85)
        drop(sheet, channel_a, "gate_p", x, slot_y(-ROWS) + 0.85, bottom="Metal3")

    # vdd lines over the source ends, between the rails
    for column in range(-COLUMNS - 1, COLUMNS + 2):
        x = slot_x(column) + 0.15
        sheet.rect("Metal3", x - 0.15, vdd_1, x + 0.15, vdd_2)
        for y in (vdd_1, vdd_2):
            sheet.via("Metal1", "Metal3", x, y)
            sheet.rect("Metal2", x - 0.18, y - 0.22, x + 0.18, y + 0.22)

    # drain tracks to the channels
    for (column, net), y in lowest.items():
        x = slot_x(column) + 0.8 + 0.5 * TRACKS.index(net)
        if net == "gate_n":
            track = channel_a.tap(net, x)
            sheet.rect("Metal3", x - 0.1, track, x + 0.1, highest[(column, net)] + 0.25)
        else:
            track = channel_b.tap(net, x)
            sheet.rect("Metal3", x - 0.1, y + 0.25, x + 0.1, track)
        sheet.via("Metal2", "Metal3", x, track)
    sheet.pad_vias = True
    sheet.cover("pSD", pya.DBox(slot_x(-COLUMNS - 1) - 0.18, slot_y(-ROWS - 1) - 0.4, array_right + 0.18, array_top + 0.4))

    # start-up capacitor over the switch row's wires, top plate down to start in channel A
    # The bottom plate's line runs on to rail A, so it also joins the two vss rails.
    switch_top = max(device.active.top for device in switches)
    capacitor = sheet.place("cmim", CAPACITOR, left + 42.0, switch_top + 3.0)
    plate = capacitor.box
    top_x, top_y = plate.left - 1.0, plate.bottom + 2.0
    sheet.rect("TopMetal1", top_x - 0.82, top_y - 0.82, plate.left + 1.5, top_y + 0.82)
    sheet.via("Metal3", "TopMetal1", top_x, top_y)
    drop(sheet, channel_a, "start", top_x, top_y, bottom="Metal3")
    bottom_x, bottom_y = plate.right - 3.0, plate.bottom + 0.3
    sheet.via("Metal3", "Metal5", bottom_x, bottom_y)
    sheet.wire("Metal3", 0.3, (bottom_x, bottom_y), (bottom_x, vss_a))
    for y in (vss_b, vss_a):
        sheet.via("Metal1", "Metal3", bottom_x, y)

    # ports: inputs and outputs on the left edge of channel B, ibuf on the right edge of channel A
    for net in ("code4", "code3", "code2", "code1", "code0", "check_high", "range1", "range0", "vbias", "ihalf"):
        channel_b.port(sheet, net, -0.6)
    ibuf_y = channel_a.tap("ibuf", beta_right)
    sheet.rect("Metal2", beta_right - 0.2, ibuf_y - 0.15, beta_right + 0.6, ibuf_y + 0.15)
    sheet.pin("Metal2", "ibuf", beta_right + 0.1, ibuf_y - 0.15, beta_right + 0.6, ibuf_y + 0.15)
    channel_a.draw(sheet)
    channel_b.draw(sheet)
    rail = rail_a.strips[0]
    sheet.pin("Metal1", "vss", rail.left, rail.bottom, rail.left + 1.0, rail.top)
    rail = rail_n1.strips[0]
    sheet.pin("Metal1", "vdd", rail.left, rail.bottom, rail.left + 1.0, rail.top)
    return sheet


def tie_down(sheet, device, rail_y):
    """A dummy's strips and gate to the vss rail below it."""
    for strip in device.strips:
        sheet.rect("Metal1", strip.left, rail_y, strip.right, strip.bottom)
    gate = device.gates[0]
    contact = device.active.bottom - 0.55
    sheet.rect("GatPoly", gate.left, contact - 0.15, gate.right, gate.bottom + 0.05)
    sheet.poly_contact(gate.center().x, contact)
    sheet.rect("Metal1", gate.center().x - 0.15, rail_y, gate.center().x + 0.15, contact)


write(draw_bias)
