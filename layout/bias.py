import math
import os
import sys

import pya

# klayout -r does not put the script's folder on the module path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Channel, DrawError, Sheet, drop, mos, rise, row, wire_row, write

# beta multiplier in three rows of 10 um fingers, each row ending in a dummy finger shorted to source_r
# Rows one and three hold 12 fingers of xm2; the middle row holds four of xm2 on each side of
# xm1's four, so xm1 sits at the common centre. xm1 ends on vss strips and xm2 on source_r, so the
# middle row keeps three diffusions.
XM2_ROW = ("xm2", "nmosHV", mos("140u", "5u", 14),
           " ".join(["source_r"] * 2 + ["gate_p", "source_r"] * 6 + ["source_r"]),
           ["source_r"] + ["gate_n"] * 12 + ["source_r"])
BETA_MIDDLE = [
    ("xm2_left", "nmosHV", mos("50u", "5u", 5), " ".join(["source_r"] * 2 + ["gate_p", "source_r"] * 2),
     ["source_r"] + ["gate_n"] * 4),
    ("xm1", "nmosHV", mos("40u", "5u", 4), "vss gate_n vss gate_n vss", ["gate_n"] * 4),
    ("xm2_right", "nmosHV", mos("50u", "5u", 5), " ".join(["source_r", "gate_p"] * 2 + ["source_r"] * 2),
     ["gate_n"] * 4 + ["source_r"]),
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

BUFFER = [("xbuf", "nmosHV", mos("17u", "5u", 2), "vss ibuf vss", "gate_n")]

# range inverters, segment gate pull-downs and switches, dac switches; the ones on vbias together
SWITCH_NMOS = [
    ("xr1n", "nmosHV", mos("0.5u", "0.6u"), "vss range1_n", "range1"),
    ("xr0n", "nmosHV", mos("0.5u", "0.6u"), "vss range0_n", "range0"),
    ("xo2a", "nmosHV", mos("0.5u", "0.6u"), "gate2 off2_mid", "range1"),
    ("xo2b", "nmosHV", mos("0.5u", "0.6u"), "off2_mid vss", "range0"),
    ("xo2c", "nmosHV", mos("0.5u", "0.6u"), "vss off2_mid", "range1_n"),
    ("xo34", "nmosHV", mos("0.5u", "0.6u"), "vss gate34", "range1"),
    ("xo58a", "nmosHV", mos("0.5u", "0.6u"), "gate58 vss", "range1"),
    ("xo58b", "nmosHV", mos("0.5u", "0.6u"), "vss gate58", "range0"),
    ("xp58c", "nmosHV", mos("0.5u", "0.6u"), "gate58_mid vss", "range1"),
    ("xp58b", "nmosHV", mos("0.5u", "0.6u"), "gate58 gate58_mid", "range0_n"),
    ("xp58a", "nmosHV", mos("0.5u", "0.6u"), "gate58_mid vbias", "range1_n"),
    ("xp34", "nmosHV", mos("0.5u", "0.6u"), "vbias gate34", "range1_n"),
    ("xp2b", "nmosHV", mos("0.5u", "0.6u"), "gate2 vbias", "range0_n"),
    ("xp2a", "nmosHV", mos("0.5u", "0.6u"), "vbias gate2", "range1_n"),
] + [(f"xs{bit}", "nmosHV", mos("1u", "0.6u"), f"vbias bit{bit}" if bit % 2 else f"bit{bit} vbias",
      "check_high" if bit == 5 else f"code{bit}") for bit in range(6)]

# The segments are turned a quarter so that the row fits the column's width: drain below, on
# vbias, source above to the rail, gate contact on the right. The drains join along the row and
# reach vbias by one line.
SEGMENT = mos("5u", "8u")
SEGMENTS = [("segment_dummy_left", "vss"), ("xd1", "vbias"), ("xd2", "gate2"), ("xd3", "gate34"),
            ("xd4", "gate34"), ("xd5", "gate58"), ("xd6", "gate58"), ("xd7", "gate58"), ("xd8", "gate58"),
            ("segment_dummy_right", "vss")]
SEGMENT_PITCH = 6.6

# channel tracks from the bottom up, nets on one track left to right
CHANNEL_A1 = ["gate_n", "gate_p"]
CHANNEL_A2 = ["gate_p", "gate_n", "start", "ibuf"]
# vbias on the track nearest the switch row, a free track above it; vss lies below ihalf. A bit that
# is on is part of vbias, so the bits come next, with free tracks between them, which keeps their
# lines from the array short and their neighbours far.
CHANNEL_B = [
    "vbias", "", "bit0", "", "bit1", "", "bit2", "", "bit3", "", "bit4", "", "bit5", "", "range1", "range0",
    "range1_n", "range0_n", "off2_mid", "gate58_mid", "code0", "code1", "code2", "code3", "code4", "check_high",
    "vss", "ihalf", "gate2", "gate34", "gate58",
]

# gate_p array: slots of the 0.5u by 6u unit, columns along the channel, rows across it
UNIT = mos("0.5u", "6u")
HALF = mos("0.5u", "12u")
UNIT_LENGTH, HALF_LENGTH = 6.68, 12.68
PITCH_X, PITCH_Y = 7.6, 1.5
COLUMNS, ROWS = 3, 8
# groups by drain: xm3 on gate_n, xm4 on gate_p, the thirty fixed units on vbias, bits 4 to 1
GROUPS = [("gate_n", 11), ("gate_p", 11), ("vbias", 15), ("bit4", 8), ("bit3", 4), ("bit2", 2), ("bit1", 1)]
# drain tracks over each column, on Metal3, left to right; gate_n runs down to channel A2, the others
# up to channel B
TRACKS = ["gate_n", "ihalf", "bit5", "bit0", "bit1", "bit2", "bit3", "bit4"]
TRACK_LEFT, TRACK_RIGHT = 0.6, 5.8
SPARE_PAIRS = 4
# edges of a row's gate line, in um from the active's outer edge
LINE_NEAR, LINE_FAR = 0.86, 1.14
# the vbias and gate_p spines run in the gap right of a column
GAP = PITCH_X - 0.46


def array_slots():
    """Drain net of each slot (column, row) about the array's centre; None is a dummy."""
    # Bit 0 sits one row pitch (1.5 um) above the centre and the end-check unit one pitch below, the
    # nearest that two single devices can share the centre. The half unit spans slots 1 and 2 of the
    # centre row and its matching dummy slots -2 and -1. The centre is a dummy.
    slots = {(0, 0): None, (0, 1): "bit0", (0, -1): "bit5", (1, 0): "ihalf", (2, 0): "spanned", (-1, 0): None,
             (-2, 0): "spanned"}

    # The thirty fixed units fill the columns beside the centre but for the pair at their far ends,
    # so that two vbias spines serve them. Each other pair of slots mirrored through the centre takes one group,
    # handed out along the distance from the centre in proportion to each group's size, so every
    # group's centroid is the centre and each bit spreads over the array as the whole does. The
    # farthest pairs are spare dummies.
    for line in range(1, ROWS + 1):
        for column in (1, -1):
            if (column, line) != (-1, ROWS):
                slots[(column, line)] = slots[(-column, -line)] = "vbias"
    groups = [(net, count) for net, count in GROUPS if net != "vbias"]
    free = [(column, line) for line in range(ROWS + 1) for column in range(-COLUMNS, COLUMNS + 1)
            if (line > 0 or column > 0) and (column, line) not in slots]
    free.sort(key=lambda spot: (math.hypot(spot[0] * PITCH_X, spot[1] * PITCH_Y), spot[1], spot[0]))
    total = sum(count for _, count in groups)
    if len(free) != total + SPARE_PAIRS:
        raise DrawError(f"{len(free)} slot pairs for {total} unit pairs and {SPARE_PAIRS} spares")
    if sum(net == "vbias" for net in slots.values()) != 2 * dict(GROUPS)["vbias"]:
        raise DrawError("the fixed units do not fill their columns")
    given = {net: 0 for net, _ in groups}
    for index, spot in enumerate(free[:total]):
        net = max(groups, key=lambda group: group[1] * (index + 1) / total - given[group[0]])[0]
        given[net] += 1
        slots[spot] = slots[(-spot[0], -spot[1])] = net
    for spot in free[total:]:
        slots[spot] = slots[(-spot[0], -spot[1])] = None
    return slots


def track_offsets(slots):
    """x of each drain track in its column, from the column's left: only the column's own nets, spread
    evenly so that neighbouring tracks couple as little as they can."""
    present = {}
    for (column, _), net in slots.items():
        if net in TRACKS:
            # the half unit's drain ends in the next column
            present.setdefault(column + (1 if net == "ihalf" else 0), set()).add(net)
    offsets = {}
    for column, nets in present.items():
        ordered = [net for net in TRACKS if net in nets]
        pitch = (TRACK_RIGHT - TRACK_LEFT) / max(len(ordered) - 1, 1)
        for index, net in enumerate(ordered):
            offset = TRACK_RIGHT - (len(ordered) - 1 - index) * pitch
            offsets[(column, net)] = round(offset / 0.005) * 0.005
    return offsets


def gate_side(line):
    """+1 where a row's gates join the gate line above it, -1 below."""
    # Rows pair up about a line between them; row 0 has its own line above it, and rows 1 and
    # -1 begin the pairs on either side, so the pattern is point-symmetric about the centre. The
    # edge rows hold only dummies and face out.
    if abs(line) > ROWS:
        return -1 if line > 0 else 1
    if line == 0:
        return 1
    return 1 if (line % 2 == 1) == (line > 0) else -1


def beta_row(sheet, devices, x, y, gap):
    placed = row(sheet, [device[:4] + ("gate_n",) for device in devices], x, y, gap)
    for device, (*_, gates) in zip(placed, devices):
        device.gate_nets = gates
    return placed


def wire_beta(sheet, channel, devices, facing, source_y, rail_y):
    """Drains and gates to the channel, source_r to its line, vss to the rail, a dummy's gate to its end strip."""
    up = facing == "up"
    for device in devices:
        near = device.active.top if up else device.active.bottom
        far = device.active.bottom if up else device.active.top
        for strip, net in zip(device.strips, device.nets):
            x = strip.center().x
            if net in ("source_r", "vss"):
                end = source_y if net == "source_r" else rail_y
                sheet.rect("Metal1", strip.left, min(end, far), strip.right, max(end, far))
                if net == "source_r":
                    sheet.via("Metal1", "Metal2", x, source_y)
            elif up:
                rise(sheet, channel, net, x, strip.top)
            else:
                sheet.rect("Metal1", strip.left, near - 0.45, strip.right, strip.bottom)
                drop(sheet, channel, net, x, near - 0.45)
        for index, (gate, net) in enumerate(zip(device.gates, device.gate_nets)):
            x = gate.center().x
            if net == "source_r":
                contact = far - 0.55 if up else far + 0.55
                strip = device.strips[0 if index == 0 else -1]
                sheet.rect("GatPoly", gate.left, min(contact - 0.15, far), gate.right, max(contact + 0.15, far))
                sheet.poly_contact(x, contact)
                sheet.rect("Metal1", min(x, strip.left), contact - 0.13, max(x, strip.right), contact + 0.13)
            elif up:
                contact = near + 0.53
                sheet.rect("GatPoly", gate.left, gate.top - 0.05, gate.right, contact + 0.15)
                sheet.poly_contact(x, contact)
                rise(sheet, channel, net, x, contact)
            else:
                contact = near - 1.25
                sheet.rect("GatPoly", gate.left, contact - 0.15, gate.right, gate.bottom + 0.05)
                sheet.poly_contact(x, contact)
                drop(sheet, channel, net, x, contact)


def clear_x(target, taken, margin=0.8, outside=None):
    """The x nearest target that keeps margin from every x in taken and out of the box outside."""
    for step in range(200):
        for x in (target + 0.1 * step, target - 0.1 * step):
            if outside is not None and outside.left - margin < x < outside.right + margin:
                continue
            if all(abs(x - other) >= margin for other in taken):
                return x
    raise DrawError(f"no clear x near {target}")


def stack(sheet, bottom, top, x, y):
    """A via stack, or nothing where bottom and top are the same layer."""
    if bottom != top:
        sheet.via(bottom, top, x, y)


def spine(sheet, x, ends):
    """A Metal4 line at x through the given (y, layer) ends, with a via stack at each."""
    ys = [y for y, _ in ends]
    sheet.rect("Metal4", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
    for y, layer in ends:
        stack(sheet, layer, "Metal4", x, y)


def draw_bias(layout):
    sheet = Sheet(layout, "bias")
    left = 0.6

    # beta multiplier: three rows on two vss rails, the middle row facing down into channel A1
    middle_y = 15.75
    middle = beta_row(sheet, BETA_MIDDLE, left, middle_y, -0.04)
    row_right = middle[-1].box.right
    outer_x = left + (row_right - left - (75.62 + 0.54)) / 2
    lower = beta_row(sheet, [XM2_ROW], outer_x, 2.0, 0.0)
    rail_0 = sheet.place("ptap1", {"w": f"{row_right - left:.2f}u", "l": "0.6u"}, left, 0.0)
    vss_0 = rail_0.strips[0].center().y
    channel_a1 = Channel(lower[0].active.top + 0.95, CHANNEL_A1)
    if channel_a1.top + 1.6 > middle_y:
        raise DrawError("channel A1 does not fit under the middle row")
    source_1 = lower[0].active.bottom - 0.73
    source_2 = middle[0].active.top + 0.73
    rail_1 = sheet.place("ptap1", {"w": f"{row_right - left:.2f}u", "l": "0.6u"}, left, source_2 + 0.45)
    vss_1 = rail_1.strips[0].center().y
    source_3 = rail_1.active.top + 0.45
    upper = beta_row(sheet, [XM2_ROW], outer_x, source_3 + 0.73, 0.0)
    channel_a2 = Channel(upper[0].active.top + 0.95, CHANNEL_A2)
    wire_beta(sheet, channel_a1, lower, "up", source_1, vss_0)
    wire_beta(sheet, channel_a1, middle, "down", source_2, vss_1)
    wire_beta(sheet, channel_a2, upper, "up", source_3, vss_1)
    for source_y, devices in ((source_1, lower), (source_2, middle), (source_3, upper)):
        xs = [strip.center().x for device in devices for strip, net in zip(device.strips, device.nets)
              if net == "source_r"]
        sheet.rect("Metal2", min(xs) - 0.15, source_y - 0.15, max(xs) + 0.15, source_y + 0.15)
    thick = rail_0.box.enlarged(0.3, 0.3) + rail_1.box.enlarged(0.3, 0.3)
    for device in lower + middle + upper:
        thick += device.box
    sheet.cover("ThickGateOx", thick)

    # the array's place, centred over the rows; its Metal3 lines run down to channel A2 and up to channel B
    slots = array_slots()
    array_width = (2 * COLUMNS + 2) * PITCH_X + UNIT_LENGTH
    array_left = left + (row_right - left - array_width) / 2

    def slot_x(column):
        return array_left + (column + COLUMNS + 1) * PITCH_X

    array_right = slot_x(COLUMNS + 1) + UNIT_LENGTH
    well_left, well_right = array_left - 0.9, array_right + 0.9
    gate_spine_x = slot_x(-COLUMNS - 1) + GAP
    vdd_x = slot_x(-COLUMNS - 1) + 0.15
    columns = range(-COLUMNS, COLUMNS + 1)
    offsets = track_offsets(slots)
    array_lines = [gate_spine_x, vdd_x] + [slot_x(column) + GAP for column in columns]
    array_lines += [slot_x(column) + offset for (column, _), offset in offsets.items()]
    down_lines = [gate_spine_x, vdd_x]
    down_lines += [slot_x(column) + offset for (column, net), offset in offsets.items() if net == "gate_n"]

    # startup PMOS, the buffer reference and the resistor above channel A2, facing down into it
    parts_y = channel_a2.top + 1.6
    startup = row(sheet, STARTUP_PMOS, left + 1.0, parts_y, 0.3)
    buffer = row(sheet, BUFFER, startup[-1].box.right + 2.6, parts_y, 0.0)
    rail_n0 = sheet.place("ntap1", {"w": f"{startup[-1].box.right - left - 1.0:.2f}u", "l": "1u"}, left + 1.0,
                          max(device.active.top for device in startup) + 0.8)
    vdd_0 = rail_n0.strips[0].center().y
    wire_row(sheet, channel_a2, startup, "vdd", vdd_0, "down")
    well = (startup[0].active + startup[-1].active + rail_n0.active).enlarged(0.62, 0.62)
    sheet.cover("NWell", well)
    sheet.cover("ThickGateOx", well)
    resistor = sheet.place("rppd", RESISTOR, row_right - 25.965, parts_y + 11.42, rotation=270)
    rail_2 = sheet.place("ptap1", {"w": f"{resistor.box.left - 1.0 - buffer[0].box.left:.2f}u", "l": "0.6u"},
                         buffer[0].box.left, buffer[0].active.top + 0.8)
    vss_2 = rail_2.strips[0].center().y
    wire_row(sheet, channel_a2, buffer, "vss", vss_2, "down")
    sheet.cover("ThickGateOx", buffer[0].box + rail_2.box.enlarged(0.3, 0.3))
    taken = down_lines + [box.center().x for device in startup + buffer for box in device.strips + device.gates]

    # resistor: the upper end to rail 2, the lower end to source_r, which runs down to the rows on Metal4
    source_end, ground_end = sorted(resistor.strips, key=lambda box: box.bottom)
    sheet.rect("Metal1", rail_2.strips[0].right - 0.3, vss_2 - 0.15, ground_end.right, vss_2 + 0.15)
    sheet.rect("Metal1", ground_end.left, vss_2 - 0.15, ground_end.right, ground_end.top)
    end_y = source_end.center().y
    diode = middle[1].box
    source_x = clear_x(source_end.left - 0.6, taken, 0.5, diode)
    sheet.rect("Metal1", source_x - 0.2, end_y - 0.2, source_end.right, end_y + 0.2)
    spine(sheet, source_x, [(end_y, "Metal1"), (source_3, "Metal2"), (source_2, "Metal2"), (source_1, "Metal2")])

    # x of the middle row's drops into channel A1, which the taps on channel A1 keep clear of
    drops = [box.center().x for device in middle for box in device.strips + device.gates]

    # channel A1 to channel A2, and rail 0 to rail 1, on Metal4 through the rows beside xm1
    taken.append(source_x)
    for net in ("gate_n", "gate_p"):
        x = clear_x(resistor.box.left + 4.0, drops + taken, outside=diode)
        spine(sheet, x, [(channel_a1.tap(net, x), "Metal2"), (channel_a2.tap(net, x), "Metal2")])
        taken.append(x)
    spine(sheet, clear_x(resistor.box.left + 4.0, taken, outside=diode), [(vss_0, "Metal1"), (vss_1, "Metal1")])

    # the array above the parts, between two vdd rails
    parts_top = max(rail_2.box.top, resistor.box.top, rail_n0.box.top)
    rail_n1 = sheet.place("ntap1", {"w": f"{well_right - well_left + 0.6:.2f}u", "l": "1u"}, well_left - 0.3,
                          parts_top + 2.0)
    vdd_1 = rail_n1.strips[0].center().y

    def slot_y(line):
        return rail_n1.active.top + 0.8 + (line + ROWS + 1) * PITCH_Y

    array_top = slot_y(ROWS + 1) + 0.5
    rail_n2 = sheet.place("ntap1", {"w": f"{well_right - left - 0.7:.2f}u", "l": "1u"}, left + 1.0, array_top + 0.8)
    vdd_2 = rail_n2.strips[0].center().y
    well = pya.DBox(well_left - 0.92, rail_n1.active.bottom - 0.62, well_right + 0.92, rail_n2.active.top + 0.62)

    # range inverters' PMOS in the array's well above rail 2, the switch row on its own vss rail
    switch_y = rail_n2.active.top + 1.5 + 1.6
    inverters = row(sheet, RANGE_PMOS, left + 1.0, switch_y, 0.3)
    switches = row(sheet, SWITCH_NMOS, inverters[-1].box.right + 2.4, switch_y, 0.0)
    rail_b = sheet.place("ptap1", {"w": f"{switches[-1].box.right - switches[0].box.left:.2f}u", "l": "0.6u"},
                         switches[0].box.left, rail_n2.active.top + 1.5)
    vss_b = rail_b.strips[0].center().y
    channel_b = Channel(max(device.active.top for device in inverters + switches) + 0.95, CHANNEL_B)
    wire_row(sheet, channel_b, inverters, "vdd", vdd_2, "up")
    wire_row(sheet, channel_b, switches, "vss", vss_b, "up")
    wells = [well, pya.DBox(left + 0.38, rail_n2.active.bottom - 0.62, inverters[-1].box.right + 0.4,
                            max(device.active.top for device in inverters) + 0.62)]
    for box in wells:
        sheet.cover("NWell", box)
        sheet.cover("ThickGateOx", box)
    # the switch row's thick oxide reaches down to the n-well's, closer than their least space
    sheet.cover("ThickGateOx", pya.DBox(rail_b.box.left - 0.3, rail_n2.active.top + 0.62, rail_b.box.right + 0.3,
                                        max(device.box.top for device in switches)))

    # The array's gates join on poly lines under a Metal1 plane on vdd, which holds the sources and
    # leaves holes only around the drains, so no drain, track or spine above it couples to gate_p.
    dbu = layout.dbu
    holes = pya.Region()
    lowest, highest = {}, {}

    def hole(x1, y1, x2, y2, margin=0.22):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).enlarged(margin, margin)
        holes.insert(box.to_itype(dbu))

    def unit(column, line, net, length=UNIT_LENGTH, offset=0.0):
        x, y = slot_x(column) + offset, slot_y(line)
        side = gate_side(line)

        def level(depth):
            # y at a depth from the active's outer edge towards its gate line
            return y + depth if side > 0 else y + 0.5 - depth

        sheet.place("pmosHV", HALF if length == HALF_LENGTH else UNIT, x, y)
        drain_x = x + length - 0.15
        if net is None:
            # a dummy's gate to the plane on the outer side, away from the facing row's contacts
            neck = x + (2.0 if side > 0 else length - 2.0)
            sheet.rect("GatPoly", neck - 0.15, level(-0.1), neck + 0.15, level(-0.5))
            sheet.via("GatPoly", "Metal1", neck, level(-0.35))
            return
        sheet.rect("GatPoly", x + 0.34, level(0.6), x + length - 0.34, level(LINE_NEAR + 0.05))
        sheet.rect("Metal1", drain_x - 0.145, level(0), drain_x + 0.145, level(0.5))
        if net == "gate_p":
            # the diode's drain reaches its gate through a contact beside the active
            contact_x = x + length - 0.5
            sheet.via("GatPoly", "Metal1", contact_x, level(0.8))
            sheet.rect("Metal1", contact_x - 0.13, level(0.5), drain_x + 0.145, level(1.0))
            hole(contact_x - 0.13, level(0), drain_x + 0.145, level(1.0))
            return
        # The plane keeps the least space on the gate's side, over the gate line, and stands back
        # elsewhere, since each drain on vbias or on a bit that is on loads vbias.
        next_x = slot_x(column + (2 if length == HALF_LENGTH else 1))
        hole(drain_x - 0.365, level(-0.6), next_x, level(0.72), 0.0)
        middle = level(0.25)
        sheet.via("Metal1", "Metal2", drain_x, middle)
        if net == "vbias":
            track_x = slot_x(column) + GAP
            sheet.rect("Metal2", drain_x, middle - 0.13, track_x, middle + 0.13)
            sheet.via("Metal2", "Metal4", track_x, middle)
        else:
            track_column = column + (1 if length == HALF_LENGTH else 0)
            track_x = slot_x(track_column) + offsets[(track_column, net)]
            sheet.rect("Metal2", track_x - 0.1, middle - 0.1, drain_x, middle + 0.1)
            sheet.via("Metal2", "Metal3", track_x, middle)
        key = (track_x, net)
        lowest[key] = min(lowest.get(key, middle), middle)
        highest[key] = max(highest.get(key, middle), middle)

    for column in range(-COLUMNS - 1, COLUMNS + 2):
        for line in range(-ROWS - 1, ROWS + 2):
            edge = abs(column) > COLUMNS or abs(line) > ROWS
            net = None if edge else slots[(column, line)]
            if net == "spanned":
                continue
            if net is None and not edge and line == 1:
                raise DrawError("a dummy in row 1 would face row 0's gate line")
            if (column, line) in ((1, 0), (-1, 0)):
                # The half unit is one 12 um device over two slots, and its dummy mirrors it.
                start = min(column, column * 2)
                unit(start, line, net, HALF_LENGTH, (PITCH_X + UNIT_LENGTH - HALF_LENGTH) / 2)
                continue
            unit(column, line, net)

    # gate lines from the gap left of the array to the last unit's gate, each tied to the gate_p spine
    line_right = slot_x(COLUMNS) + UNIT_LENGTH - 0.34
    contacts = []
    for line in range(-ROWS, ROWS + 1):
        if gate_side(line) < 0:
            continue
        near, far = slot_y(line) + LINE_NEAR, slot_y(line) + LINE_FAR
        middle = (near + far) / 2
        sheet.rect("GatPoly", gate_spine_x - 0.15, near, line_right, far)
        sheet.rect("GatPoly", gate_spine_x - 0.15, middle - 0.15, gate_spine_x + 0.15, middle + 0.15)
        sheet.poly_contact(gate_spine_x, middle)
        sheet.via("Metal1", "Metal3", gate_spine_x, middle)
        hole(gate_spine_x - 0.2, middle - 0.25, gate_spine_x + 0.2, middle + 0.25)
        contacts.append(middle)
    sheet.rect("Metal3", gate_spine_x - 0.15, min(contacts), gate_spine_x + 0.15, max(contacts))
    drop(sheet, channel_a2, "gate_p", gate_spine_x, min(contacts), bottom="Metal3")

    # the plane, over the rails so that it meets both, and the vdd line down to the startup rail
    plane = pya.Region(pya.DBox(array_left, rail_n1.strips[0].bottom, array_right,
                                rail_n2.strips[0].top).to_itype(dbu)) - holes
    # slivers between two holes a row apart go, so the plane keeps Metal1's least width
    plane = plane.sized(-90).sized(90)
    sheet.cell.shapes(sheet.layer("Metal1")).insert(plane)
    sheet.rect("Metal3", vdd_x - 0.15, vdd_0, vdd_x + 0.15, vdd_1)
    for y in (vdd_0, vdd_1):
        sheet.via("Metal1", "Metal3", vdd_x, y)

    # drain tracks to the channels, and the vbias spines in the gaps up to channel B
    up_lines = []
    for (x, net), y in lowest.items():
        if net == "vbias":
            spine(sheet, x, [(y, "Metal4"), (channel_b.tap(net, x), "Metal2")])
            continue
        if net == "gate_n":
            track = channel_a2.tap(net, x)
            sheet.rect("Metal3", x - 0.1, track, x + 0.1, highest[(x, net)])
        else:
            track = channel_b.tap(net, x)
            sheet.rect("Metal3", x - 0.1, y, x + 0.1, track)
            up_lines.append(x)
        sheet.via("Metal2", "Metal3", x, track)
    sheet.cover("pSD", pya.DBox(slot_x(-COLUMNS - 1) - 0.18, slot_y(-ROWS - 1) - 0.4, array_right + 0.18, array_top + 0.4))

    # segment row above channel B, facing down into it, on a vss rail of its own
    segment_left = row_right - 1.0 - (len(SEGMENTS) - 1) * SEGMENT_PITCH - 5.6
    segment_y = channel_b.top + 1.0 + 8.68
    segments = []
    for index, (name, gate_net) in enumerate(SEGMENTS):
        device = sheet.place("nmosHV", SEGMENT, segment_left + index * SEGMENT_PITCH, segment_y, rotation=270)
        device.name, device.gate_net = name, gate_net
        segments.append(device)
    rail_t = sheet.place("ptap1", {"w": f"{segments[-1].box.right - segment_left + 2.0:.2f}u", "l": "0.6u"},
                         segment_left - 1.0, segment_y + 0.8)
    vss_t = rail_t.strips[0].center().y
    for device in segments:
        drain, source = sorted(device.strips, key=lambda box: box.bottom)
        gate = device.gates[0]
        contact_x, contact_y = device.active.right + 0.6, drain.top + 0.6
        sheet.rect("GatPoly", gate.right - 0.05, contact_y - 0.15, contact_x + 0.15, contact_y + 0.15)
        sheet.poly_contact(contact_x, contact_y)
        sheet.rect("Metal1", source.left, source.bottom, source.right, vss_t)
        if device.gate_net == "vss":
            sheet.rect("Metal1", contact_x - 0.13, drain.bottom, contact_x + 0.13, vss_t)
            sheet.rect("Metal1", drain.left, drain.bottom, contact_x, drain.top)
            continue
        if device.gate_net == "vbias":
            sheet.rect("Metal1", contact_x - 0.13, drain.bottom, contact_x + 0.13, contact_y)
        else:
            drop(sheet, channel_b, device.gate_net, contact_x, contact_y)
    drains = [min(device.strips, key=lambda box: box.bottom) for device in segments[1:-1]]
    sheet.rect("Metal1", drains[0].left, drains[0].bottom, drains[-1].right, drains[0].top)
    middle_drain = drains[len(drains) // 2]
    drop(sheet, channel_b, "vbias", clear_x(middle_drain.center().x, up_lines + channel_b.taps["vbias"]),
         middle_drain.center().y)
    for x in (segment_left - 0.5, segments[-1].box.right + 0.5):
        drop(sheet, channel_b, "vss", clear_x(x, up_lines), vss_t)
    sheet.cover("ThickGateOx", rail_t.box.enlarged(0.3, 0.3) + segments[0].box + segments[-1].box)

    # vss rails 1, 2, B and T joined on Metal4, clear of the array's lines where it meets rails B and 2
    vss_x = clear_x(rail_2.box.left + 7.0, array_lines)
    spine(sheet, vss_x, [(vss_1, "Metal1"), (vss_2, "Metal1"), (vss_b, "Metal1"), (vss_t, "Metal1")])

    # start-up capacitor over the startup PMOS, top plate to start in channel A2, bottom plate to vss
    capacitor = sheet.place("cmim", CAPACITOR, left + 6.0, parts_y + 1.0)
    plate = capacitor.box
    top_x, top_y = clear_x(plate.right + 1.0, taken), plate.top - 2.0
    sheet.rect("TopMetal1", plate.right - 1.5, top_y - 0.82, top_x + 0.82, top_y + 0.82)
    sheet.via("Metal3", "TopMetal1", top_x, top_y)
    drop(sheet, channel_a2, "start", top_x, top_y, bottom="Metal3")
    bottom_y = plate.bottom + 0.6
    sheet.via("Metal4", "Metal5", plate.left + 1.5, bottom_y)
    sheet.rect("Metal4", plate.left + 1.35, bottom_y - 0.15, vss_x + 0.15, bottom_y + 0.15)

    # ports: inputs and outputs on the left edge of channel B, ibuf on the right edge of channel A2
    for net in ("code4", "code3", "code2", "code1", "code0", "check_high", "range1", "range0", "vbias", "ihalf"):
        channel_b.port(sheet, net, left - 0.45)
    ibuf_y = channel_a2.tap("ibuf", row_right - 0.3)
    sheet.pin("Metal2", "ibuf", row_right - 0.45, ibuf_y - 0.15, row_right - 0.15, ibuf_y + 0.15)
    channel_a1.draw(sheet)
    channel_a2.draw(sheet)
    channel_b.draw(sheet)
    rail = rail_0.strips[0]
    sheet.pin("Metal1", "vss", rail.left, rail.bottom, rail.left + 1.0, rail.top)
    rail = rail_n1.strips[0]
    sheet.pin("Metal1", "vdd", rail.left, rail.bottom, rail.left + 1.0, rail.top)
    return sheet


write(draw_bias)
