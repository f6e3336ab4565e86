# ------------------------------------------------------------------------------
# plot_slice.py  draws a layout picture for the documents from a GDS
# ------------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

WIDTH_PX = 1400
HIDDEN = {(189, 4), (63, 0), (52, 0), (28, 0), (14, 0), (111, 0)}


def plot(gds, png, lyp, width=WIDTH_PX):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if lyp:
        view.load_layer_props(lyp)
    view.max_hier()

    # Markers and implants hide the devices, so only masks that a reader
    # recognises stay on.
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        key = (node.source_layer, node.source_datatype)
        if key in HIDDEN:
            node.visible = False
        it.next()

    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width()) + 1
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_slice.py LAYOUT.gds OUT.png [WIDTH_PX]")
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    props = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    width = int(sys.argv[3]) if len(sys.argv) == 4 else WIDTH_PX
    plot(sys.argv[1], sys.argv[2], props if os.path.exists(props) else None, width)
