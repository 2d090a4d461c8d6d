# ==========================================================================
#  plot_layout.py  --  PNG of a GDS cell through KLayout
# ==========================================================================
"""Usage: python3 mk/plot_layout.py GDS CELL PNG [WIDTH_PX]

Draws CELL with the kit's layer colours, implants and markers hidden, so
that diffusion, poly, the metals and the MIM caps stay readable.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44), (64, 16), (75, 20), (92, 44), (72, 20)}


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__.strip().splitlines()[0])
    gds, cell, png = argv[:3]
    width = int(argv[3]) if len(argv) == 4 else 1400
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(props)
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()

    # keep the drawn layers, hide implants, markers and text layers
    node = view.begin_layers()
    while not node.at_end():
        props_node = node.current()
        info = (props_node.source_layer, props_node.source_datatype)
        props_node.visible = info in SHOWN
        node.next()

    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1:])
