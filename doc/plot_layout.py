import os
import sys

import klayout.lay as lay

GDS_DIR = os.environ.get("GDS_DIR", "build/gds")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# marker and text layers that only clutter a small picture
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (32, 0)}
# longer side of the picture, in pixels
SIZE = 700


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
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    scale = SIZE / max(box.width(), box.height())
    width, height = max(1, round(scale * box.width())), max(1, round(scale * box.height()))
    view.save_image_with_options(out, width, height, 0, 0, 0, box, False)


def main(cells):
    for cell in cells:
        render(cell, os.path.join("doc", cell + ".png"))


main(sys.argv[1:] or ["pixel", "sink", "sampler", "bias", "comparator", "level_shift"])
