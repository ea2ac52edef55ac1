import os
import sys

import klayout.db as pya
import klayout.lay as lay

GDS_DIR = os.environ.get("GDS_DIR", "build/gds")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# marker and text layers that only clutter a small picture
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (32, 0)}
# longer side of the picture, in pixels
SIZE = 700
# cells drawn from placed blocks, whose pictures name them
NAMED = {"column"}
BLOCKS = {"sink": "sink", "bias": "bias", "sampler": "sampler", "comparator": "comparator", "level_shift": "LS"}


def name_blocks(view):
    """Writes each placed block's name at its centre, on a layer of its own."""
    layout = view.active_cellview().layout()
    top = view.active_cellview().cell
    names = layout.layer(255, 0)
    for instance in top.each_inst():
        if instance.cell.name not in BLOCKS:
            continue
        centre = instance.dbbox().center()
        top.shapes(names).insert(pya.DText(BLOCKS[instance.cell.name], pya.DTrans(centre.x, centre.y)))
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "9")
    view.add_missing_layers()
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) == (255, 0):
            node.fill_color = node.frame_color = 0x000000
            node.visible = True


def render(cell, out):
    gds = os.path.join(GDS_DIR, cell + ".gds")
    if not os.path.exists(gds):
        raise SystemExit(f"missing {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    if not os.path.exists(PROPERTIES):
        raise SystemExit(f"missing {PROPERTIES}")
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    for node in view.each_layer():
        source = node.source_layer, node.source_datatype
        if source in HIDDEN or node.source_datatype in (2, 25):
            node.visible = False
    if cell in NAMED:
        name_blocks(view)
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    scale = SIZE / max(box.width(), box.height())
    width, height = max(1, round(scale * box.width())), max(1, round(scale * box.height()))
    view.save_image_with_options(out, width, height, 0, 0, 0, box, False)


def main(cells):
    for cell in cells:
        render(cell, os.path.join("doc", cell + ".png"))


main(sys.argv[1:] or ["pixel", "sink", "sampler", "bias", "comparator", "level_shift", "column"])
