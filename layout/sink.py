import os
import sys

import pya

# klayout -r does not put the script's folder on the module path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Channel, Sheet, drop, mos, row, wire_row, write

SINK_NMOS = [
    ("xinvsel_n", "nmosHV", mos("1u", "0.6u"), "selb vss", "sel"),
    ("xnor_n1", "nmosHV", mos("1u", "0.6u"), "pulse vss", "sel"),
    ("xnor_n2", "nmosHV", mos("1u", "0.6u"), "vss pulse", "delay"),
    ("xinvp_n", "nmosHV", mos("1u", "0.6u"), "vss pulseb", "pulse"),
    ("xgate_bias", "nmosHV", mos("1u", "0.6u"), "vbias gate", "pulseb"),
    ("xinvtrim_n", "nmosHV", mos("0.5u", "0.6u"), "trimb vss", "trim_mode"),
    ("xcasc_off", "nmosHV", mos("0.5u", "0.6u"), "vss casc", "trimb"),
    ("xhalf_off", "nmosHV", mos("0.5u", "0.6u"), "vss half", "trimb"),
    ("xhalf_diode", "nmosHV", mos("2u", "4u"), "half vss", "half"),
    ("xhalf_out", "nmosHV", mos("2u", "4u"), "test_sense vss", "half"),
    ("xcasc_lower", "nmosHV", mos("2u", "2u"), "half stack", "stack"),
    ("xcasc_upper", "nmosHV", mos("2u", "2u"), "stack casc", "casc"),
    ("xcascode", "nmosHV", mos("10u", "1u", 2), "col copy col", "casc"),
    ("xsink", "nmosHV", mos("20u", "8u", 4), "source col source col source", "gate"),
]

# the mirror pair sits side by side in one orientation, sources on the left
SINK_PMOS = [
    ("xinvsel_p", "pmosHV", mos("2u", "0.6u"), "selb vdd", "sel"),
    ("xnor_p1", "pmosHV", mos("4u", "0.6u"), "vdd nor_mid", "sel"),
    ("xnor_p2", "pmosHV", mos("4u", "0.6u"), "nor_mid pulse", "delay"),
    ("xinvp_p", "pmosHV", mos("2u", "0.6u"), "pulseb vdd", "pulse"),
    ("xgate_up", "pmosHV", mos("2u", "0.6u"), "vdd gate", "pulseb"),
    ("xinvtrim_p", "pmosHV", mos("1u", "0.6u"), "trimb vdd", "trim_mode"),
    ("xhalf_on", "pmosHV", mos("1u", "0.6u"), "ihalf casc", "trimb"),
    ("xcopy_off", "pmosHV", mos("0.5u", "0.6u"), "copy vdd", "trim_mode"),
    ("xcopy_diode", "pmosHV", mos("8u", "8u"), "vdd copy", "copy"),
    ("xcopy_out", "pmosHV", mos("8u", "8u"), "vdd test_sense", "copy"),
]

# tracks from the NMOS side up, nets on one track left to right
SINK_TRACKS = [
    "vbias trimb stack", "sel pulseb half", "col", "nor_mid gate", "pulse casc", "ihalf copy",
    "test_sense", "trim_mode", "selb", "delay",
]


def draw_sink(layout):
    sheet = Sheet(layout, "sink")

    # vss rail and the NMOS row above it
    nmos_row = row(sheet, SINK_NMOS, 0.0, 1.3, 0.3)
    right = nmos_row[-1].box.right
    vss_tap = sheet.place("ptap1", {"w": f"{right:.2f}u", "l": "0.6u"}, 0.0, 0.0)
    vss_y = vss_tap.strips[0].center().y
    channel = Channel(max(device.active.top for device in nmos_row) + 0.95, SINK_TRACKS)

    # PMOS row above the channel, its n-well tied by an ntap1 rail on top
    pmos_bottom = channel.top + 1.6
    pmos_row = row(sheet, SINK_PMOS, 0.0, pmos_bottom, 0.0)
    pmos_top = max(device.active.top for device in pmos_row)
    pmos_right = pmos_row[-1].active.right + 0.62
    vdd_tap = sheet.place("ntap1", {"w": f"{pmos_right - 0.62:.2f}u", "l": "1u"}, 0.0, pmos_top + 0.8)
    vdd_y = vdd_tap.strips[0].center().y
    well = pya.DBox(-0.62, pmos_bottom - 0.62, pmos_right, vdd_tap.active.top + 0.62)
    sheet.cover("NWell", well)
    thick = vss_tap.box.enlarged(0.3, 0.3)
    for device in nmos_row:
        thick += device.box
    sheet.cover("ThickGateOx", thick)
    sheet.cover("ThickGateOx", well)

    wire_row(sheet, channel, nmos_row, "vss", vss_y, "up", local=("source",))
    wire_row(sheet, channel, pmos_row, "vdd", vdd_y, "down")

    # source: the sink's source strips down to a strap between its channel and the vss rail
    sink = next(device for device in nmos_row if device.name == "xsink")
    sources = [strip for strip, net in zip(sink.strips, sink.nets) if net == "source"]
    strap_top = sink.active.bottom - 0.3
    strap_bottom = strap_top - 0.25
    for strip in sources:
        sheet.rect("Metal1", strip.left, strap_bottom, strip.right, strip.bottom)
    sheet.rect("Metal1", sources[0].left, strap_bottom, sources[-1].right, strap_top)

    # delay resistor above the n-well, turned so both ends face right
    resistor = sheet.place("rppd", {"w": "0.5u", "l": "47u", "b": "15"}, -0.6, well.top + 0.6, 90, corner=True)
    lower, upper = resistor.strips
    drop(sheet, channel, "selb", lower.center().x, lower.center().y)
    jog = upper.right + 0.8
    sheet.wire("Metal1", 0.3, (upper.center().x, upper.center().y), (jog, upper.center().y))
    drop(sheet, channel, "delay", jog, upper.center().y)

    # delay capacitor over the channel, top plate on delay
    # Nothing under the plates uses Metal4 or Metal5 but the capacitor's own vias.
    capacitor = sheet.place("cmim", {"w": "25.82u", "l": "25.82u"}, jog + 2.4, channel.bottom + 0.6)
    plate = capacitor.box
    top_x, top_y = plate.left - 1.0, plate.bottom + 2.0
    sheet.rect("TopMetal1", top_x - 0.82, top_y - 0.82, plate.left + 1.5, top_y + 0.82)
    sheet.via("Metal3", "TopMetal1", top_x, top_y)
    drop(sheet, channel, "delay", top_x, top_y, bottom="Metal3")

    # bottom plate to the vss rail, its via in the plate's margin clear of the MIM
    bottom_x, bottom_y = min(plate.right, vss_tap.active.right) - 3.0, plate.bottom + 0.3
    sheet.via("Metal3", "Metal5", bottom_x, bottom_y)
    sheet.wire("Metal3", 0.3, (bottom_x, bottom_y), (bottom_x, vss_y))
    sheet.via("Metal1", "Metal3", bottom_x, vss_y)

    # ports on the left edge
    for net in ("col", "vbias", "sel", "trim_mode", "test_sense", "ihalf"):
        channel.port(sheet, net, -0.6)
    channel.draw(sheet)
    rail = vss_tap.strips[0]
    sheet.pin("Metal1", "vss", rail.left, rail.bottom, rail.left + 1.0, rail.top)
    sheet.pin("Metal1", "source", sources[0].left, strap_bottom, sources[0].left + 1.0, strap_top)
    rail = vdd_tap.strips[0]
    sheet.pin("Metal1", "vdd", rail.left, rail.bottom, rail.left + 1.0, rail.top)
    return sheet


write(draw_sink)
