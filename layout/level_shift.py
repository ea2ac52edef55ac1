import os
import sys

import pya

# klayout -r does not put the script's folder on the module path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Channel, Sheet, mos, wire_row, write

WIDTH = 9.55

LOW_NMOS = mos("0.5u", "0.13u")
LOW_PMOS = mos("1u", "0.13u")

# name, PCell, size, strips left to right, gate, active area's left edge
# Each pair shares its middle vss or vdd strip, both halves in one orientation. The 8 um
# pull devices are two 4 um fingers each, which LVS merges back into the schematic's one.
HV_NMOS = [
    ("xpulla", "nmosHV", mos("8u", "0.6u", 2), "vss node_a vss", "in", 2.86),
    ("xpullb", "nmosHV", mos("8u", "0.6u", 2), "vss node_b vss", "in_b", 4.82),
    ("xoutn", "nmosHV", mos("1u", "0.6u"), "vss out", "node_a", 7.48),
]
HV_PMOS = [
    ("xholda", "pmosHV", mos("0.5u", "1.5u"), "node_a vdd", "node_b", 1.6),
    ("xholdb", "pmosHV", mos("0.5u", "1.5u"), "vdd node_b", "node_a", 3.48),
    ("xoutp", "pmosHV", mos("2.5u", "0.5u"), "vdd out", "node_a", 7.58),
]

# tracks from the NMOS side up; vdd_core runs edge to edge as a rail
TRACKS = ["vdd_core", "in", "in_b", "node_a", "node_b"]


def place_row(sheet, devices, y):
    placed = []
    for name, pcell, params, strips, gate, x in devices:
        device = sheet.place(pcell, params, x, y)
        device.name, device.nets, device.gate_net = name, strips.split(), gate
        placed.append(device)
    return placed


def draw_level_shift(layout):
    sheet = Sheet(layout, "level_shift")

    # vss rail on the substrate tie
    # Only the rails' metal, the vdd well and its oxide reach the side edges, so that cells
    # abut in either orientation. The ties stop short, keeping neighbours' nBuLay 1.5 um apart.
    sheet.place("ptap1", {"w": f"{WIDTH - 0.6:.2f}u", "l": "0.6u"}, 0.3, 0.03)
    vss_y = 0.33
    sheet.rect("Metal1", 0.0, vss_y - 0.25, WIDTH, vss_y + 0.25)

    # hv NMOS row, its thick oxide clear of the tie
    nmos_bottom = 1.43
    nmos_row = place_row(sheet, HV_NMOS, nmos_bottom)
    thick = nmos_row[0].box
    for device in nmos_row[1:]:
        thick += device.box
    sheet.cover("ThickGateOx", thick)
    channel = Channel(max(device.active.top for device in nmos_row) + 0.95, TRACKS)

    # hv PMOS row above the channel, in a vdd well that runs edge to edge under a tie rail
    pmos_bottom = channel.top + 1.6
    pmos_row = place_row(sheet, HV_PMOS, pmos_bottom)
    pmos_top = max(device.active.top for device in pmos_row)
    vdd_tap = sheet.place("ntap1", {"w": f"{WIDTH - 2.0:.2f}u", "l": "1u"}, 1.0, pmos_top + 0.8)
    vdd_y = vdd_tap.active.center().y
    sheet.rect("Metal1", 0.0, vdd_y - 0.45, WIDTH, vdd_y + 0.45)
    well = pya.DBox(0.0, pmos_bottom - 0.62, WIDTH, vdd_tap.active.top + 0.62)
    sheet.cover("NWell", well)
    sheet.cover("ThickGateOx", well)

    wire_row(sheet, channel, nmos_row, "vss", vss_y, "up", local=("out",))
    wire_row(sheet, channel, pmos_row, "vdd", vdd_y, "down", local=("out",))

    # lv inverter at vdd_core: nmos over the vss rail, pmos above it in its own well
    # The well tie sits 1 um in from the edge for the nBuLay spacing to a mirrored neighbour.
    left = 0.8
    low_n = sheet.place("nmos", LOW_NMOS, left, 1.0)
    low_p = sheet.place("pmos", LOW_PMOS, left, 2.2)
    core_tap = sheet.place("ntap1", {"w": "1u", "l": "1u"}, 1.0, 3.55)
    sheet.rect("NWell", core_tap.box.left, low_p.box.bottom, core_tap.box.right, core_tap.box.top)
    source_n, drain_n = low_n.strips[0], low_n.strips[-1]
    source_p, drain_p = low_p.strips[0], low_p.strips[-1]
    sheet.rect("Metal1", source_n.left, vss_y, source_n.right, source_n.bottom)
    sheet.rect("Metal1", source_p.left, source_p.top, source_p.right, core_tap.active.bottom + 0.3)
    sheet.rect("Metal1", source_p.left, core_tap.active.bottom, core_tap.strips[0].left + 0.1, core_tap.active.bottom + 0.3)
    core_x = core_tap.active.center().x
    sheet.wire("Metal1", 0.2, (core_x, core_tap.active.center().y), (core_x, channel.tap("vdd_core", core_x)))
    sheet.via("Metal1", "Metal2", core_x, channel.y["vdd_core"])
    for x in (0.15, WIDTH - 0.15):
        channel.tap("vdd_core", x)

    # in_b: drains joined across the well gap, up on Metal3 to its track
    gap_y = (low_n.active.top + low_p.active.bottom) / 2
    sheet.rect("Metal1", drain_n.left, drain_n.top, drain_n.right, drain_p.bottom)
    in_b_x = drain_n.center().x
    sheet.via("Metal1", "Metal3", in_b_x, gap_y + 0.05)
    sheet.wire("Metal3", 0.2, (in_b_x, gap_y + 0.05), (in_b_x, channel.tap("in_b", in_b_x)))
    sheet.via("Metal2", "Metal3", in_b_x, channel.y["in_b"])

    # in: one gate line through both lv devices, contacted in the gap to the left
    gate_n, gate_p = low_n.gates[0], low_p.gates[0]
    sheet.rect("GatPoly", gate_n.left, gate_n.top - 0.05, gate_n.right, gate_p.bottom + 0.05)
    in_x = 0.4
    sheet.rect("GatPoly", in_x - 0.15, gap_y - 0.15, gate_n.right, gap_y + 0.15)
    sheet.poly_contact(in_x, gap_y, vertical=False)
    sheet.via("Metal1", "Metal3", in_x, gap_y)

    # in and out run on Metal3 from the bottom edge to the top edge
    height = well.top
    out_x = 9.11
    for net, x in (("in", in_x), ("out", out_x)):
        sheet.rect("Metal3", x - 0.15, 0.0, x + 0.15, height)
        sheet.pin("Metal3", net, x - 0.15, 0.0, x + 0.15, 0.5)
    sheet.via("Metal2", "Metal3", in_x, channel.tap("in", in_x))

    # out: both drains jog right onto the out strap
    outn = next(device for device in nmos_row if device.name == "xoutn")
    outp = next(device for device in pmos_row if device.name == "xoutp")
    strip = outn.strips[-1]
    jog_y = strip.center().y
    sheet.wire("Metal1", 0.2, (strip.center().x, jog_y), (out_x, jog_y))
    sheet.via("Metal1", "Metal3", out_x, jog_y)
    strip = outp.strips[-1]
    jog_y = outp.active.bottom - 0.45
    sheet.rect("Metal1", strip.left, jog_y, strip.right, strip.bottom)
    sheet.wire("Metal1", 0.2, (strip.center().x, jog_y), (out_x, jog_y))
    sheet.via("Metal1", "Metal3", out_x, jog_y)

    channel.draw(sheet)
    sheet.pin("Metal1", "vss", 0.0, vss_y - 0.25, 1.0, vss_y + 0.25)
    sheet.pin("Metal1", "vdd", 0.0, vdd_y - 0.45, 1.0, vdd_y + 0.45)
    core_y = channel.y["vdd_core"]
    sheet.pin("Metal2", "vdd_core", 0.0, core_y - 0.15, 1.0, core_y + 0.15)
    return sheet


write(draw_level_shift)
