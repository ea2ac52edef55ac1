import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "pSD": (14, 0), "MIM": (36, 0), "prBoundary": (189, 4),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
PIN_PURPOSE = 2
TEXT_PURPOSE = 25
OUT_DIR = os.environ.get("GDS_DIR", "build/gds")

# abstracts beside the GDS, in the routing layers and database units of the kit's technology LEF
LEF_DIR = os.environ.get("LEF_DIR", os.path.join(os.path.dirname(os.path.normpath(OUT_DIR)), "lef"))
ROUTING = METALS + ["TopMetal2"]
SUPPLIES = {"vdd": "POWER", "vdd_core": "POWER", "vss": "GROUND"}
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
LEF_UNITS = 1000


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


def import_cell(layout, name):
    """The drawn cell OUT_DIR/NAME.gds as a cell of this layout, copied in once."""
    cell = layout.cell(name)
    if cell is not None:
        return cell
    source = pya.Layout()
    source.read(os.path.join(OUT_DIR, name + ".gds"))
    if abs(source.dbu - layout.dbu) > 1e-9:
        raise DrawError(f"{name}: database unit {source.dbu}")
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    return cell


def size(params, key):
    return float(params[key].rstrip("u"))


def mos(w, l, ng=1):
    return {"w": w, "l": l, "ng": str(ng)}


def write(draw):
    """Draws one cell into a fresh layout and writes it to OUT_DIR/CELL.gds."""
    layout = pya.Layout()
    layout.dbu = 0.001
    os.makedirs(OUT_DIR, exist_ok=True)
    # library context would go into the GDS as an extra top-level structure
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    sheet = draw(layout)
    sheet.cell.write(os.path.join(OUT_DIR, sheet.cell.name + ".gds"), options)
    return sheet


def lef_number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def lef_shapes(region, dbu):
    """RECT lines for the region's boxes, POLYGON lines for any slanted piece."""
    pieces = region.decompose_trapezoids_to_region().each()
    lines = []
    for piece in sorted(pieces, key=lambda piece: (piece.bbox().bottom, piece.bbox().left)):
        if piece.is_box():
            box = piece.bbox()
            corners = (box.left, box.bottom, box.right, box.top)
            lines.append("RECT " + " ".join(lef_number(value * dbu) for value in corners) + " ;")
        else:
            points = [f"{lef_number(point.x * dbu)} {lef_number(point.y * dbu)}" for point in piece.each_point_hull()]
            lines.append(f"POLYGON {' '.join(points)} ;")
    return lines


def pin_metal(cell, ports, metal):
    """{port: {layer: the merged metal that carries the port's labels}}, from the top cell's labels."""
    layout = cell.layout()
    numbers = {LAYERS[layer][0]: layer for layer in ROUTING}
    pins = {port: {layer: pya.Region() for layer in ROUTING} for port in ports}
    for index in layout.layer_indexes():
        layer = numbers.get(layout.get_info(index).layer)
        if layer is None:
            continue
        for shape in cell.shapes(index).each(pya.Shapes.STexts):
            text = shape.text
            if text.string not in pins:
                continue
            found = metal[layer].interacting(pya.Texts(text))
            if found.is_empty():
                raise DrawError(f"label {text.string} at {shape.dtext.x:g}, {shape.dtext.y:g} lies on no {layer}")
            pins[text.string][layer] += found

    unlabelled = [port for port, layers in pins.items() if all(region.is_empty() for region in layers.values())]
    if unlabelled:
        raise DrawError(f"{cell.name}: no label on metal for {', '.join(unlabelled)}")
    names = list(pins)
    for first, port in enumerate(names):
        for other in names[first + 1:]:
            for layer in ROUTING:
                if not (pins[port][layer] & pins[other][layer]).is_empty():
                    raise DrawError(f"{cell.name}: {port} and {other} label one piece of {layer}")
    return pins


def write_lef(cell, ports, path=None, lower_left=(0.0, 0.0), supplies=SUPPLIES):
    """Writes a LEF abstract of a drawn cell and returns its path.

    ports maps each port, in the schematic's order, to its direction. Each port's pin is the metal
    that carries its labels, and the rest of the metal on every routing layer is obstruction.
    The cell's box must start at lower_left, given in the layout's own coordinates.
    """
    layout = cell.layout()
    dbu = layout.dbu
    if abs(dbu * LEF_UNITS - round(dbu * LEF_UNITS)) > 1e-6 or round(dbu * LEF_UNITS) < 1:
        raise DrawError(f"{cell.name}: database unit {dbu:g} um is off the LEF's grid of 1/{LEF_UNITS} um")
    box = cell.dbbox()
    if abs(box.left - lower_left[0]) > dbu / 2 or abs(box.bottom - lower_left[1]) > dbu / 2:
        raise DrawError(f"{cell.name} starts at {box.left:g}, {box.bottom:g}, "
                        f"not at {lower_left[0]:g}, {lower_left[1]:g}")
    for port, direction in ports.items():
        if direction not in DIRECTIONS:
            raise DrawError(f"{port}: direction {direction} is none of {', '.join(DIRECTIONS)}")

    # drawn metal, flattened and merged
    metal = {}
    for layer in ROUTING:
        index = layout.find_layer(*LAYERS[layer])
        metal[layer] = pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index)).merged()
    pins = pin_metal(cell, ports, metal)

    # The geometry stays in the layout's coordinates, so ORIGIN moves the box's corner to 0, 0.
    lines = ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;",
             f"  ORIGIN {lef_number(-box.left)} {lef_number(-box.bottom)} ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {lef_number(box.width())} BY {lef_number(box.height())} ;",
             "  SYMMETRY X Y ;"]

    # pins
    for port, direction in ports.items():
        use = supplies.get(port, "SIGNAL")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer in ROUTING:
            if not pins[port][layer].is_empty():
                lines.append(f"      LAYER {layer} ;")
                lines += ["        " + line for line in lef_shapes(pins[port][layer], dbu)]
        lines += ["    END", f"  END {port}"]

    # obstruction
    rest = {layer: metal[layer] - sum((pins[port][layer] for port in ports), pya.Region()) for layer in ROUTING}
    if any(not region.is_empty() for region in rest.values()):
        lines.append("  OBS")
        for layer in ROUTING:
            if not rest[layer].is_empty():
                lines.append(f"    LAYER {layer} ;")
                lines += ["      " + line for line in lef_shapes(rest[layer], dbu)]
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]

    path = path or os.path.join(LEF_DIR, cell.name + ".lef")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as stream:
        stream.write("\n".join(lines))
    return path

