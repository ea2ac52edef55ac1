import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
PIN_PURPOSE = 2
TEXT_PURPOSE = 25
OUT_DIR = os.environ.get("GDS_DIR", "build/gds")


# KLayout ends a script that raises SystemExit with status 0, so a failed drawing raises this instead
class DrawError(Exception):
    pass


class Device:
    """A placed PCell, with its Metal1 strips, gates and active area in the parent's um."""

    def __init__(self, sheet, cell, trans):
        self.cell = cell
        self.trans = trans
        self.strips = self._boxes(sheet, "Metal1")
        self.gates = self._boxes(sheet, "GatPoly")
        active = self._boxes(sheet, "Activ")
        self.active = max(active, key=lambda box: box.area()) if active else None
        self.box = trans * cell.dbbox()

    def _boxes(self, sheet, layer):
        index = sheet.layer(layer)
        boxes = [self.trans * shape.dbox for shape in self.cell.shapes(index).each() if shape.is_box()]
        return sorted(boxes, key=lambda box: (box.left, box.bottom))


class Sheet:
    """One cell being drawn."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def pcell(self, pcell, params):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise DrawError(f"no PCell {pcell} in SG13_dev")
        return cell

    def place(self, pcell, params, x, y, rotation=0, mirror=False, corner=False):
        """Places a PCell at (x, y), its origin there or, with corner, its box's lower left."""
        cell = self.pcell(pcell, params)
        if corner:
            box = pya.DCplxTrans(1, rotation, mirror, 0, 0) * cell.dbbox()
            x, y = x - box.left, y - box.bottom
        trans = pya.DCplxTrans(1, rotation, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return Device(self, cell, trans)

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layer(layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cover(self, layer, box, margin=0.0):
        box = box.enlarged(margin, margin)
        self.rect(layer, box.left, box.bottom, box.right, box.top)

    def wire(self, layer, width, *points):
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, bottom, top, x, y):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}
        cell = self.layout.create_cell("via_stack", "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        # A stack's inner pads are under the metal minimum area, so each gets a taller patch.
        # Metal5's pad under TopVia1 is large enough.
        if bottom in METALS:
            for layer in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
                if layer != "Metal5":
                    self.rect(layer, x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def poly_contact(self, x, y, vertical=True):
        # a lone contact's Metal1 is under the minimum area (M1.d), so it gets a longer pad
        self.via("GatPoly", "Metal1", x, y)
        if vertical:
            self.rect("Metal1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)
        else:
            self.rect("Metal1", x - 0.2, y - 0.13, x + 0.2, y + 0.13)

    def pin(self, layer, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(layer, PIN_PURPOSE)).insert(pya.DBox(x1, y1, x2, y2))
        text = pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.cell.shapes(self.layer(layer, TEXT_PURPOSE)).insert(text)


class Channel:
    """Horizontal Metal2 tracks, one a row of the list; nets sharing a row must not overlap."""

    def __init__(self, bottom, rows, pitch=0.6, width=0.3):
        self.width = width
        self.bottom = bottom
        self.y = {}
        for index, row in enumerate(rows):
            for net in row.split():
                self.y[net] = bottom + width / 2 + index * pitch
        self.rows = rows
        self.top = bottom + len(rows) * pitch
        self.taps = {net: [] for net in self.y}

    def tap(self, net, x):
        self.taps[net].append(x)
        return self.y[net]

    def draw(self, sheet):
        for row in self.rows:
            spans = []
            for net in row.split():
                xs = self.taps[net]
                if len(xs) < 2:
                    raise DrawError(f"net {net} has {len(xs)} tap(s) on its track")
                spans.append((min(xs) - 0.15, max(xs) + 0.15, net))
            spans.sort()
            for (_, right, net), (left, _, other) in zip(spans, spans[1:]):
                if left - right < 0.3:
                    raise DrawError(f"nets {net} and {other} overlap on their shared track")
            for left, right, net in spans:
                sheet.rect("Metal2", left, self.y[net] - self.width / 2, right, self.y[net] + self.width / 2)

    def port(self, sheet, net, x):
        y = self.tap(net, x)
        sheet.pin("Metal2", net, x - 0.15, y - self.width / 2, x + 0.35, y + self.width / 2)


def rise(sheet, channel, net, x, y):
    """Metal1 up from (x, y) to the net's track, for a row below the channel."""
    track = channel.tap(net, x)
    sheet.wire("Metal1", 0.2, (x, y), (x, track))
    sheet.via("Metal1", "Metal2", x, track)


def drop(sheet, channel, net, x, y, bottom="Metal1"):
    """Metal3 down from a pad at (x, y) to the net's track, for anything above the channel."""
    track = channel.tap(net, x)
    if bottom != "Metal3":
        sheet.via(bottom, "Metal3", x, y)
    sheet.wire("Metal3", 0.2, (x, y), (x, track))
    sheet.via("Metal2", "Metal3", x, track)


def row(sheet, devices, x, y, gap):
    """Places transistors left to right with their active areas' bottoms at y."""
    placed = []
    for name, pcell, params, strips, gate in devices:
        left = sheet.pcell(pcell, params).dbbox().left
        device = sheet.place(pcell, params, x - left, y)
        device.name, device.nets, device.gate_net = name, strips.split(), gate
        if len(device.nets) != len(device.strips) or len(device.gates) != len(device.strips) - 1:
            raise DrawError(f"{name}: {len(device.strips)} strips and {len(device.gates)} gates drawn")
        placed.append(device)
        x = device.box.right + gap
    return placed


def wire_row(sheet, channel, devices, rail, rail_y, facing, local=()):
    """Ties the rail's strips to the rail and takes the other terminals to their tracks, except nets in local."""
    for device in devices:
        edge = device.active.top if facing == "up" else device.active.bottom
        for strip, net in zip(device.strips, device.nets):
            x = strip.center().x
            if net in local:
                continue
            if net == rail:
                sheet.rect("Metal1", strip.left, rail_y, strip.right, strip.bottom if facing == "up" else strip.top)
            elif facing == "up":
                rise(sheet, channel, net, x, strip.top)
            else:
                sheet.rect("Metal1", strip.left, edge - 0.45, strip.right, strip.bottom)
                drop(sheet, channel, net, x, edge - 0.45)
        for gate in device.gates:
            # gate contacts sit one pad further out than the strips' pads, so the pads never face each other
            x = gate.center().x
            if facing == "up":
                contact = edge + 0.53
                sheet.rect("GatPoly", gate.left, gate.top - 0.05, gate.right, contact + 0.15)
                sheet.poly_contact(x, contact)
                rise(sheet, channel, device.gate_net, x, contact)
            else:
                contact = edge - 1.25
                sheet.rect("GatPoly", gate.left, contact - 0.15, gate.right, gate.bottom + 0.05)
                sheet.poly_contact(x, contact)
                drop(sheet, channel, device.gate_net, x, contact)


# pixel
PIXEL = {
    "reset": {"w": "1u", "l": "0.6u", "ng": "1"},
    "follow": {"w": "6u", "l": "0.6u", "ng": "2"},
    "select": {"w": "2u", "l": "0.6u", "ng": "1"},
}


def size(params, key):
    return float(params[key].rstrip("u"))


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


# sink
def mos(w, l, ng=1):
    return {"w": w, "l": l, "ng": str(ng)}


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


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    os.makedirs(OUT_DIR, exist_ok=True)
    for draw in (draw_pixel, draw_sink):
        sheet = draw(layout)
        sheet.cell.write(os.path.join(OUT_DIR, sheet.cell.name + ".gds"))


main()
