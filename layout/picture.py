"""Layout picture"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: picture.py LAYOUT.gds CELL OUT.png")
    source, cell, target = sys.argv[1:]
    if not os.path.isfile(source):
        sys.exit(f"picture: no layout {source}")
    if not os.path.isfile(LAYERS):
        sys.exit(f"picture: no layer properties {LAYERS}")

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(LAYERS)
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"picture: no cell {cell} in {source}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()

    # Write a small picture
    print(f"picture: {cell} is {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
    view.save_image(target, 900, 700)
    print(f"picture: wrote {target}")


if __name__ == "__main__":
    main()
