import os
import sys

# klayout -r does not put the script's folder on the module path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Sheet, size, write

PIXEL = {
    "reset": {"w": "1u", "l": "0.6u", "ng": "1"},
    "follow": {"w": "6u", "l": "0.6u", "ng": "2"},
    "select": {"w": "2u", "l": "0.6u", "ng": "1"},
}


def draw_pixel(layout):
    sheet = Sheet(layout, "pixel")

    # follower at the origin, reset above left, select right, both top-aligned
    follow = sheet.place("nmosHV", PIXEL["follow"], 0, 0)
    top = size(PIXEL["follow"], "w") / int(PIXEL["follow"]["ng"])
    reset = sheet.place("nmosHV", PIXEL["reset"], -1.6, top - size(PIXEL["reset"], "w"))
    select = sheet.place("nmosHV", PIXEL["select"], follow.box.right - 0.06, 0)
    tap = sheet.place("ptap1", {"w": "0.5u", "l": "3u"}, select.box.right + 0.3, -0.75)
    sheet.cover("ThickGateOx", follow.box + reset.box + select.box + tap.box.enlarged(0.34, 0.34))

    # pd: follower gates joined over the top, to the reset source
    gate_left, gate_right = follow.gates[0], follow.gates[-1]
    sheet.rect("GatPoly", gate_left.left, gate_left.top - 0.05, gate_right.right, gate_left.top + 0.45)
    pd_x, pd_y = follow.strips[1].center().x, gate_left.top + 0.22
    sheet.via("GatPoly", "Metal1", pd_x, pd_y)
    reset_source = reset.strips[-1]
    sheet.wire("Metal1", 0.26, (pd_x, pd_y), (reset_source.center().x, pd_y))
    sheet.rect("Metal1", reset_source.left, reset_source.bottom, reset_source.right, pd_y)
    sheet.pin("Metal1", "pd", pd_x - 0.5, pd_y - 0.13, pd_x - 0.2, pd_y + 0.13)

    # rst: reset gate contact below its channel
    gate = reset.gates[0]
    rst_y = gate.bottom - 0.4
    sheet.rect("GatPoly", gate.left, rst_y - 0.15, gate.right, gate.bottom + 0.05)
    sheet.poly_contact(gate.center().x, rst_y, vertical=False)
    sheet.pin("Metal1", "rst", gate.center().x - 0.13, rst_y - 0.08, gate.center().x + 0.13, rst_y + 0.08)

    # vdd: follower drains and reset drain on a bar below
    bar_y = -0.6
    drains = [follow.strips[0], follow.strips[-1], reset.strips[0]]
    for strip in drains:
        sheet.rect("Metal1", strip.left, bar_y, strip.right, strip.top)
    sheet.wire("Metal1", 0.3, (reset.strips[0].center().x, bar_y), (follow.strips[-1].center().x, bar_y))
    sheet.pin("Metal1", "vdd", -0.3, bar_y - 0.15, 0.3, bar_y + 0.15)

    # src: follower source to select drain on Metal2
    src_y = 1.0
    source, drain = follow.strips[1], select.strips[0]
    sheet.via("Metal1", "Metal2", source.center().x, src_y)
    sheet.via("Metal1", "Metal2", drain.center().x, src_y)
    sheet.wire("Metal2", 0.2, (source.center().x, src_y), (drain.center().x, src_y))

    # sel: select gate contact above its channel
    gate = select.gates[0]
    sel_y = gate.top + 0.25
    sheet.rect("GatPoly", gate.left, gate.top - 0.05, gate.right, sel_y + 0.15)
    sheet.poly_contact(gate.center().x, sel_y, vertical=False)
    sheet.pin("Metal1", "sel", gate.center().x - 0.13, sel_y - 0.08, gate.center().x + 0.13, sel_y + 0.08)

    # col: select source
    col = select.strips[-1]
    sheet.pin("Metal1", "col", col.left, col.bottom, col.right, col.bottom + 0.5)

    # vss: substrate tie
    ring = tap.strips[0]
    sheet.pin("Metal1", "vss", ring.left, ring.bottom, ring.right, ring.bottom + 0.5)
    return sheet


write(draw_pixel)
