import os
import sys

import pya

# klayout -r does not put the script's folder on the module path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import LAYERS, PIN_PURPOSE, TEXT_PURPOSE, DrawError, Sheet, import_cell, write

# lines that cross both side edges at one height and join when columns abut
SHARED = {"vdd", "vss", "vdd_core", "vdd_bias", "vdd_buffer", "vss_sink", "sel", "shs", "shr", "test_ref",
          "bias_range1", "bias_range0"}
SIDES = ("left", "right")


def column_pins(cell, layout):
    """(layer, net, box) of every pin that the column labels in its top cell."""
    names = {number: name for name, (number, _) in LAYERS.items()}
    pins = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != PIN_PURPOSE or info.layer not in names:
            continue
        texts = layout.find_layer(info.layer, TEXT_PURPOSE)
        for shape in cell.shapes(index).each():
            box = shape.dbox
            labels = [text.text.string for text in cell.shapes(texts).each()
                      if text.is_text() and box.contains(text.dtext.trans.disp.to_p())]
            if len(labels) != 1:
                raise DrawError(f"a {names[info.layer]} pin box of the column holds {len(labels)} labels")
            pins.append((names[info.layer], labels[0], box))
    return pins


def draw_column_pair(layout):
    sheet = Sheet(layout, "column_pair")
    column = import_cell(layout, "column")
    width = column.dbbox().width()
    if abs(column.dbbox().left) > 1e-6:
        raise DrawError("the column's outline does not start at x = 0")

    # two columns abutted; every shared line meets its neighbour's at the common edge
    pins = column_pins(column, layout)
    for index, side in enumerate(SIDES):
        shift = pya.DTrans(index * width, 0)
        sheet.cell.insert(pya.DCellInstArray(column.cell_index(), shift))
        for layer, net, box in pins:
            if net in SHARED:
                # once for the pair, at its outer edges
                if (index == 0 and box.left < width / 2) or (index == 1 and box.left > width / 2):
                    moved = shift * box
                    sheet.pin(layer, net, moved.left, moved.bottom, moved.right, moved.top)
            else:
                moved = shift * box
                sheet.pin(layer, f"{net}_{side}", moved.left, moved.bottom, moved.right, moved.top)
    return sheet


write(draw_column_pair)
