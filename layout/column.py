import os
import sys

import pya

# klayout -r does not put the script's folder on the module path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import LAYERS, METALS, DrawError, Sheet, import_cell, write, write_lef

WIDTH = 80.0
TOP = 292.5
WIRE = 0.24
RAIL = 0.6
# the blocks' metal that new vias are checked against
LEAF_METALS = {layer: LAYERS[layer] for layer in METALS if layer != "TopMetal1"}

# the left channel's Metal4 tracks, between the bit-line side pins of the sink and the bias
VSS_LEFT, VBIAS, VSS_MIDDLE, COL, IHALF, TEST_SENSE, VSS_RIGHT, TRIM_MODE = 2.0, 2.6, 3.2, 3.8, 4.4, 5.0, 5.6, 6.2
# the sink's and the bias's pin stubs take their vias in two columns, so that neighbours' pads clear
NEAR, FAR = 1.55, 0.45

# full-width Metal5 lines that columns share, by height
SHARED = {
    "vdd_core": 9.53, "vdd_buffer": 35.98, "test_ref": 74.9, "shr": 75.92, "shs": 76.77, "vss": 69.72,
    "bias_range1": 125.2, "bias_range0": 126.1, "vdd_bias": 190.14, "sel": 253.3, "vss_sink": 258.83,
    "vdd": 260.0,
}
SINK_VSS = 255.13
TEST_SENSE_BRANCH = 73.1

# the right side: the DAC's code lines, the range lines, the supplies and ibuf
CODE_TRACKS = {"code0": 60.5, "code1": 61.1, "code2": 61.7, "code3": 62.3, "code4": 62.9, "check_high": 63.5}
CODE_TURNS = {"check_high": 21.4, "code4": 22.0, "code3": 22.6, "code2": 23.2, "code1": 23.8, "code0": 24.4}
STROBE_TURN, IBUF_TURN = 25.0, 26.4
VSS_TRUNK, VDD_TRUNK = 77.4, 78.4

# level shifters: the bottom row takes the per-column inputs, the range pair sits above the comparator
SHIFT_ROW = ["trim_mode", "strobe", "check_high", "code4", "code3", "code2", "code1", "code0"]
SHIFT_PITCH = 9.55
SHIFT_X, SHIFT_Y = 0.4, 3.0
RANGE_SHIFTERS = {"bias_range1": 56.0, "bias_range0": 65.55}
RANGE_Y = 82.0
SHIFT_IN, SHIFT_OUT, SHIFT_HEIGHT = 0.4, 9.11, 15.9


class Leaf:
    """A drawn block placed in the strip, with its own metal to check new vias against."""

    def __init__(self, sheet, name, left, bottom, mirror=False):
        self.cell = import_cell(sheet.layout, name)
        # mirrored about its vertical axis: KLayout's mirror flips y, so it is turned half round too
        rotation = 180 if mirror else 0
        box = pya.DCplxTrans(1, rotation, mirror, 0, 0) * self.cell.dbbox()
        self.trans = pya.DCplxTrans(1, rotation, mirror, left - box.left, bottom - box.bottom)
        sheet.cell.insert(pya.DCellInstArray(self.cell.cell_index(), self.trans))
        self.name = name
        self.box = self.trans * self.cell.dbbox()
        self.metal = {}
        for layer, (number, datatype) in LEAF_METALS.items():
            index = sheet.layout.find_layer(number, datatype)
            region = pya.Region()
            if index is not None:
                region = pya.Region(self.cell.begin_shapes_rec(index))
            self.metal[layer] = region.transformed(self.trans.to_itrans(sheet.layout.dbu))

    def at(self, x, y):
        point = self.trans * pya.DPoint(x, y)
        return round(point.x, 3), round(point.y, 3)


class Column:
    def __init__(self, layout):
        self.sheet = Sheet(layout, "column")
        self.leaves = []

    def place(self, name, left, bottom, mirror=False):
        leaf = Leaf(self.sheet, name, left, bottom, mirror)
        self.leaves.append(leaf)
        return leaf

    def clear(self, layers, x, y, margin, owner=None):
        """Fails if a new pad at (x, y) would come within margin of a block's metal on these layers."""
        dbu = self.sheet.layout.dbu
        box = pya.Region(pya.Box(round((x - margin) / dbu), round((y - margin) / dbu),
                                 round((x + margin) / dbu), round((y + margin) / dbu)))
        for leaf in self.leaves:
            for layer in layers:
                if leaf is owner and layer == layers[0]:
                    continue
                if not (leaf.metal[layer] & box).is_empty():
                    raise DrawError(f"a via at ({x:.2f}, {y:.2f}) meets {leaf.name}'s {layer}")

    def stack(self, bottom, top, x, y, owner=None):
        """A via stack, checked against the blocks' metal on the layers it adds."""
        layers = [layer for layer in METALS[METALS.index(bottom):METALS.index(top) + 1] if layer in LEAF_METALS]
        self.clear(layers, x, y, 0.4, owner)
        self.sheet.via(bottom, top, x, y)

    def wire(self, layer, *points, width=WIRE):
        self.sheet.wire(layer, width, *points)

    def jog(self, start, turn, end):
        """Metal4 from start to the height turn, Metal5 across, and Metal4 on to end."""
        (x1, y1), (x2, y2) = start, end
        self.wire("Metal4", (x1, y1), (x1, turn))
        self.stack("Metal4", "Metal5", x1, turn)
        self.wire("Metal5", (x1, turn), (x2, turn))
        self.stack("Metal4", "Metal5", x2, turn)
        self.wire("Metal4", (x2, turn), (x2, y2))

    def line(self, net, y, layer="Metal5", width=WIRE):
        """A shared line across the whole strip, labelled at both side edges."""
        self.sheet.rect(layer, 0.0, y - width / 2, WIDTH, y + width / 2)
        for left in (0.0, WIDTH - 0.5):
            self.sheet.pin(layer, net, left, y - width / 2, left + 0.5, y + width / 2)

    def to_edge(self, layer, x, y, y_edge, width=WIRE):
        """A vertical wire from (x, y) that ends exactly on the top or bottom edge."""
        self.sheet.rect(layer, x - width / 2, y_edge, x + width / 2, y + (width / 2 if y > y_edge else -width / 2))

    def edge_pin(self, layer, net, x, y_edge):
        bottom = y_edge if y_edge == 0.0 else y_edge - 0.5
        self.sheet.pin(layer, net, x - WIRE / 2, bottom, x + WIRE / 2, bottom + 0.5)


def draw_column(layout):
    column = Column(layout)
    sheet = column.sheet

    # blocks, bottom to top
    shifters = {}
    for index, net in enumerate(SHIFT_ROW):
        shifters[net] = column.place("level_shift", SHIFT_X + index * SHIFT_PITCH, SHIFT_Y)
    for net, left in RANGE_SHIFTERS.items():
        shifters[net] = column.place("level_shift", left, RANGE_Y)
    sampler = column.place("sampler", 6.2, 27.0)
    comparator = column.place("comparator", 52.0, 37.5, mirror=True)
    bias = column.place("bias", 1.2, 127.0)
    sink = column.place("sink", 1.3, 254.5)
    if max(leaf.box.right for leaf in column.leaves) > WIDTH or sink.box.top > TOP:
        raise DrawError("a block lies outside the strip")

    # shared lines
    for net, y in SHARED.items():
        column.line(net, y)
    sheet.rect("Metal5", 0.0, SINK_VSS - WIRE / 2, WIDTH, SINK_VSS + WIRE / 2)

    def left_pin(leaf, net, column_x):
        """The block's left-edge Metal2 pin, its stub run out to column_x where the via goes."""
        local_x, pins = (-0.5, SINK_PINS) if leaf is sink else (0.25, BIAS_PINS)
        x, y = leaf.at(local_x, pins[net])
        if column_x < x:
            sheet.rect("Metal2", column_x - 0.15, y - 0.15, x, y + 0.15)
        return column_x, y


    def sink_to_bias(net, column_x, track):
        """From the sink's pin along its channel track down to the bias's pin; the two pins' heights."""
        x, y = left_pin(sink, net, column_x)
        column.stack("Metal2", "Metal4", x, y, sink)
        column.wire("Metal4", (x, y), (track, y))
        pin_x, pin_y = left_pin(bias, net, bias.at(0.25, 0)[0])
        column.wire("Metal4", (track, y), (track, pin_y))
        column.stack("Metal3", "Metal4", track, pin_y)
        column.wire("Metal3", (track, pin_y), (pin_x, pin_y))
        column.stack("Metal2", "Metal3", pin_x, pin_y, bias)
        return y, pin_y

    # vbias: sink to bias alone between two vss tracks
    y, bottom_y = sink_to_bias("vbias", NEAR, VBIAS)
    for track, top in ((VSS_LEFT, y - 0.5), (VSS_MIDDLE, sink.at(0, SINK_PINS["col"])[1] - 0.5)):
        column.wire("Metal4", (track, bottom_y - 0.5), (track, top))
        column.stack("Metal4", "Metal5", track, SINK_VSS)

    # sel down to its shared line
    x, y = left_pin(sink, "sel", FAR)
    column.stack("Metal2", "Metal4", x, y, sink)
    column.wire("Metal4", (x, y), (x, SHARED["sel"]))
    column.stack("Metal4", "Metal5", x, SHARED["sel"])

    # col: the bit line port at the top edge, down the channel to the sampler
    x, y = left_pin(sink, "col", NEAR)
    column.stack("Metal2", "Metal5", x, y, sink)
    column.to_edge("Metal5", x, y, TOP)
    column.edge_pin("Metal5", "col", x, TOP)
    column.wire("Metal4", (x, y), (COL, y))
    sampler_x, sampler_y = sampler.at(-6.0, 37.2)
    column.wire("Metal4", (COL, y), (COL, sampler_y))
    column.stack("Metal2", "Metal4", COL, sampler_y)
    column.wire("Metal2", (COL, sampler_y), (sampler_x, sampler_y), width=0.3)

    # ihalf: sink to bias
    _, pin_y = sink_to_bias("ihalf", FAR, IHALF)

    # below ihalf's pin its track carries vss, so that col and test_sense never run side by side
    column.wire("Metal4", (IHALF, 27.0), (IHALF, pin_y - 0.5))
    column.stack("Metal4", "Metal5", IHALF, SHARED["vss"])

    # test_sense: down the channel to the bottom edge, with a branch to the comparator
    x, y = left_pin(sink, "test_sense", NEAR)
    column.stack("Metal2", "Metal4", x, y, sink)
    column.wire("Metal4", (x, y), (TEST_SENSE, y))
    column.to_edge("Metal4", TEST_SENSE, y, 0.0)
    column.edge_pin("Metal4", "test_sense", TEST_SENSE, 0.0)
    def into_input(local_x, line_y):
        """From a Metal5 line down on Metal4 into a comparator input's Metal3 strap."""
        x, y = comparator.at(local_x, 6.23)
        column.stack("Metal4", "Metal5", x, line_y)
        column.wire("Metal4", (x, line_y), (x, y))
        column.stack("Metal3", "Metal4", x, y, comparator)
        # the via's pad and the input strap's widened top would leave a notch between them
        sheet.rect("Metal3", x - 0.145, y - 0.25, x + 0.145, y + 0.55)
        return x

    inp_x = comparator.at(-6.3, 0)[0]
    column.stack("Metal4", "Metal5", TEST_SENSE, TEST_SENSE_BRANCH)
    column.wire("Metal5", (TEST_SENSE, TEST_SENSE_BRANCH), (inp_x, TEST_SENSE_BRANCH))
    into_input(-6.3, TEST_SENSE_BRANCH)
    column.wire("Metal4", (VSS_RIGHT, 27.0), (VSS_RIGHT, y - 0.1))
    for y_tap in (SHARED["vss"], SINK_VSS):
        column.stack("Metal4", "Metal5", VSS_RIGHT, y_tap)

    # trim_mode: from its shifter up the channel to the sink
    x, y = left_pin(sink, "trim_mode", FAR)
    column.stack("Metal2", "Metal4", x, y, sink)
    out_x, out_y = shifters["trim_mode"].at(SHIFT_OUT, SHIFT_HEIGHT - 0.3)
    column.wire("Metal4", (x, y), (TRIM_MODE, y), (TRIM_MODE, out_y), (out_x, out_y))
    column.stack("Metal3", "Metal4", out_x, out_y, shifters["trim_mode"])

    # test_ref into the comparator's inn
    into_input(6.3, SHARED["test_ref"])

    # the DAC's code lines: up the right side, across the bias's pin rows on Metal5
    for index, net in enumerate(["range1", "range0", "code0", "code1", "code2", "code3", "code4", "check_high"]):
        pin_x, pin_y = left_pin(bias, net, NEAR - 0.1 if index % 2 == 0 else FAR + 0.05)
        column.stack("Metal2", "Metal5", pin_x, pin_y, bias)
        if net.startswith("range"):
            shifter = shifters["bias_" + net]
            track, start = shifter.at(SHIFT_OUT, SHIFT_HEIGHT - 0.3)
            column.stack("Metal3", "Metal4", track, start, shifter)
            column.wire("Metal4", (track, start), (track, pin_y))
        else:
            track = CODE_TRACKS[net]
            out_x, out_y = shifters[net].at(SHIFT_OUT, SHIFT_HEIGHT - 0.3)
            column.stack("Metal3", "Metal4", out_x, out_y, shifters[net])
            column.jog((out_x, out_y), CODE_TURNS[net], (track, pin_y))
        column.stack("Metal4", "Metal5", track, pin_y)
        column.wire("Metal5", (track, pin_y), (pin_x, pin_y))

    # range shifters' inputs from their shared lines
    for net, shifter in ((net, shifters[net]) for net in RANGE_SHIFTERS):
        in_x, in_y = shifter.at(SHIFT_IN, SHIFT_HEIGHT - 0.3)
        column.stack("Metal3", "Metal4", in_x, in_y, shifter)
        column.wire("Metal4", (in_x, in_y), (in_x, SHARED[net]))
        column.stack("Metal4", "Metal5", in_x, SHARED[net])

    # strobe into the comparator
    out_x, out_y = shifters["strobe"].at(SHIFT_OUT, SHIFT_HEIGHT - 0.3)
    strobe_x, strobe_y = comparator.at(-2.87, -24.55)
    column.stack("Metal3", "Metal4", out_x, out_y, shifters["strobe"])
    column.jog((out_x, out_y), STROBE_TURN, (strobe_x, strobe_y))
    column.stack("Metal2", "Metal4", strobe_x, strobe_y, comparator)

    # per-column inputs at the bottom edge, into the bottom row
    for net in SHIFT_ROW:
        in_x, in_y = shifters[net].at(SHIFT_IN, 0.0)
        column.to_edge("Metal3", in_x, in_y + 0.3, 0.0, width=0.3)
        column.edge_pin("Metal3", net, in_x, 0.0)

    # decision and the held outputs down to the bottom edge
    # decision's stub reaches past the comparator's edge, clear of the latch's Metal3
    stub_x, stub_y = comparator.at(13.1, -25.05)
    exit_x = comparator.at(14.3, 0)[0]
    sheet.rect("Metal2", min(stub_x, exit_x) - 0.15, stub_y - 0.1, max(stub_x, exit_x) + 0.15, stub_y + 0.1)
    for net, leaf, local in (("decision", comparator, (14.3, -25.05)), ("out_signal", sampler, (-15.65, 7.95)),
                             ("out_reset", sampler, (13.1, 8.75))):
        x, y = leaf.at(*local)
        column.stack("Metal2", "Metal4", x, y, leaf)
        column.to_edge("Metal4", x, y, 0.0)
        column.edge_pin("Metal4", net, x, 0.0)

    # shs and shr leave the sampler on Metal2 beside its switches
    for net, side, y_line in (("shs", -1, SHARED["shs"]), ("shr", 1, SHARED["shr"])):
        pad_x, pad_y = sampler.at(side * 6.36, 38.25)
        exit_x = sampler.at(side * 19.8, 0)[0]
        column.stack("Metal1", "Metal2", pad_x, pad_y, sampler)
        column.wire("Metal2", (pad_x, pad_y), (exit_x, pad_y), (exit_x, y_line))
        column.stack("Metal2", "Metal5", exit_x, y_line)

    # ibuf from the bias's right edge, straight down its pin's x and round to the sampler's followers
    # from below
    pin_x, pin_y = bias.at(78.06, 41.61)
    column.stack("Metal2", "Metal4", pin_x, pin_y, bias)
    tap_x, tap_y = sampler.at(1.05, 4.0)
    column.jog((pin_x, pin_y), IBUF_TURN, (tap_x, tap_y))
    column.stack("Metal1", "Metal4", tap_x, tap_y, sampler)

    # supplies: vss and vdd trunks on the right, each block tapped to its line or trunk
    column.wire("Metal4", (VSS_TRUNK, SHIFT_Y), (VSS_TRUNK, SINK_VSS), width=RAIL)
    column.wire("Metal4", (VDD_TRUNK, SHIFT_Y + 14.0), (VDD_TRUNK, SHARED["vdd"]), width=RAIL)
    for y_tap in (SHARED["vss"], SINK_VSS):
        column.stack("Metal4", "Metal5", VSS_TRUNK, y_tap)
    column.stack("Metal4", "Metal5", VDD_TRUNK, SHARED["vdd"])

    x, y = sink.at(20.0, 0.3)
    column.stack("Metal1", "Metal5", x, y, sink)
    x, y = sink.at(39.78, 0.88)
    column.stack("Metal1", "Metal5", x, y, sink)
    column.wire("Metal5", (x, y), (x, SHARED["vss_sink"]))
    x, y = sink.at(24.73, 23.85)
    column.stack("Metal1", "Metal4", x, y, sink)
    column.wire("Metal4", (x, y), (x, SHARED["vdd"]))
    column.stack("Metal4", "Metal5", x, SHARED["vdd"])

    x, y = bias.at(VSS_TRUNK - bias.box.left, 0.3)
    column.stack("Metal1", "Metal4", VSS_TRUNK, y, bias)
    x, y = bias.at(63.22, 62.81)
    column.stack("Metal1", "Metal5", x, SHARED["vdd_bias"], bias)

    x, y = sampler.at(0.25, 31.2)
    column.stack("Metal1", "Metal5", x, SHARED["vss"], sampler)
    x, y = sampler.at(2.35, -2.54)
    column.stack("Metal1", "Metal5", x, SHARED["vdd_buffer"], sampler)

    x, y = comparator.at(-9.04, 7.65)
    column.stack("Metal1", "Metal5", x, y, comparator)
    column.wire("Metal5", (x, y), (VDD_TRUNK, y))
    column.stack("Metal4", "Metal5", VDD_TRUNK, y)
    x, y = comparator.at(-7.75, -21.5)
    column.stack("Metal1", "Metal4", x, y, comparator)
    column.wire("Metal4", (x, y), (VSS_TRUNK, y))
    # vdd_core: the bottom row's rail at its left end, the range pair's rail and the comparator on one
    # Metal4 strap beside the comparator
    row_left = shifters["trim_mode"].box.left
    core_y = shifters["trim_mode"].at(0, 6.53)[1]
    if abs(core_y - SHARED["vdd_core"]) > 1e-6:
        raise DrawError(f"vdd_core line at {SHARED['vdd_core']}, the row's rail at {core_y}")
    sheet.rect("Metal2", 0.05, core_y - 0.15, row_left + 0.5, core_y + 0.15)
    column.stack("Metal2", "Metal5", 0.2, core_y, shifters["trim_mode"])
    strap_x, comparator_core = comparator.at(10.05, -32.35)
    range_left = shifters["bias_range1"].box.left
    range_core = shifters["bias_range1"].at(0, 6.53)[1]
    sheet.rect("Metal2", strap_x - 0.15, range_core - 0.15, range_left + 0.5, range_core + 0.15)
    column.stack("Metal2", "Metal4", strap_x, range_core, shifters["bias_range1"])
    column.stack("Metal1", "Metal4", strap_x, comparator_core, comparator)
    column.wire("Metal4", (strap_x, range_core), (strap_x, core_y))
    column.stack("Metal4", "Metal5", strap_x, core_y)

    # vss and vdd rails of both shifter rows at their right ends, onto the trunks
    for last in ("code0", "bias_range0"):
        right = shifters[last].box.right
        vss_y = shifters[last].at(0, 0.33)[1]
        vdd_y = shifters[last].at(0, 14.78)[1]
        sheet.rect("Metal1", right - 0.5, vss_y - 0.25, VSS_TRUNK + 0.3, vss_y + 0.25)
        column.stack("Metal1", "Metal4", VSS_TRUNK, vss_y)
        sheet.rect("Metal1", right - 0.5, vdd_y - 0.45, VDD_TRUNK + 0.3, vdd_y + 0.45)
        column.stack("Metal1", "Metal4", VDD_TRUNK, vdd_y)

    sheet.rect("prBoundary", 0.0, 0.0, WIDTH, TOP)
    return sheet


# pins of the sink and the bias on their left edges, in each block's own coordinates
SINK_PINS = {"vbias": 7.40, "sel": 8.00, "col": 8.60, "ihalf": 10.40, "test_sense": 11.00, "trim_mode": 11.60}
BIAS_PINS = {"vbias": 93.58, "range1": 101.98, "range0": 102.58, "code0": 105.58, "code1": 106.18, "code2": 106.78,
             "code3": 107.38, "code4": 107.98, "check_high": 108.58, "ihalf": 109.78}

# the macro's ports in the schematic's order, for its LEF
PORTS = {
    "col": "INOUT", "vdd": "INOUT", "vdd_bias": "INOUT", "vdd_buffer": "INOUT", "vss": "INOUT",
    "vss_sink": "INOUT", "vdd_core": "INOUT", "sel": "INPUT", "shs": "INPUT", "shr": "INPUT",
    "test_sense": "OUTPUT", "test_ref": "INPUT", "bias_range1": "INPUT", "bias_range0": "INPUT",
    "code4": "INPUT", "code3": "INPUT", "code2": "INPUT", "code1": "INPUT", "code0": "INPUT",
    "trim_mode": "INPUT", "strobe": "INPUT", "check_high": "INPUT", "decision": "OUTPUT",
    "out_signal": "OUTPUT", "out_reset": "OUTPUT",
}
SUPPLY_USE = {"vdd": "POWER", "vdd_bias": "POWER", "vdd_buffer": "POWER", "vdd_core": "POWER",
              "vss": "GROUND", "vss_sink": "GROUND"}

sheet = write(draw_column)
write_lef(sheet.cell, PORTS, supplies=SUPPLY_USE)
