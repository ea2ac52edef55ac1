import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "pSD": (14, 0), "MIM": (36, 0),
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

    def __init__(self, layout, name, pad_vias=True):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pad_vias = pad_vias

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

    def via(self, bottom, top, x, y, columns=1, rows=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        cell = self.layout.create_cell("via_stack", "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        # A stack's inner pads are under the metal minimum area, so each gets a taller patch.
        # Metal5's pad under TopVia1 is large enough.
        if self.pad_vias and bottom in METALS:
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


# sampler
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



def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    os.makedirs(OUT_DIR, exist_ok=True)
    # library context would go into the GDS as an extra top-level structure
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    for draw in (draw_pixel, draw_sink, draw_sampler):
        sheet = draw(layout)
        sheet.cell.write(os.path.join(OUT_DIR, sheet.cell.name + ".gds"), options)


main()
