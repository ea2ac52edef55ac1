import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS_DIR = os.environ.get("GDS_DIR", "build/gds")
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HIDDEN = {(63, 0), (51, 0), (40, 0), (32, 0)}


def plot(name, width=600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(os.path.join(GDS_DIR, name + ".gds"), True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    # markers and labels that only clutter the picture
    layout = view.cellview(0).layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is not None and ((info.layer, info.datatype) in HIDDEN or info.datatype not in (0, 2)):
            node.visible = False
        iterator.next()

    box = view.cellview(0).cell.dbbox().enlarged(1, 1)
    height = int(width * box.height() / box.width())
    path = os.path.join("doc", name + ".png")
    view.save_image_with_options(path, width, height, 0, 1, 0, box, False)
    print(f"{path}: {box.width():.1f} x {box.height():.1f} um")


if len(sys.argv) < 2:
    sys.exit("usage: plot_layout.py CELL ...")
for cell in sys.argv[1:]:
    if not os.path.exists(os.path.join(GDS_DIR, cell + ".gds")):
        sys.exit(f"no layout for {cell} in {GDS_DIR}")
    plot(cell)
