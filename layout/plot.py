# Generates the picture of the drawn core (doc/core_layout.png) from its GDS.
# Run with the Python that has the klayout module:
#   $PYTHON_EXE layout/plot.py build/layout/core.gds doc/core_layout.png

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py CORE.gds OUT.png")
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"plot: {gds} is missing")
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                              "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"plot: {properties} is missing")

    print(f"plot: reading {gds}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    # show the wiring and devices, hide the implants and markers
    shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
             (126, 0), (134, 0), (36, 0), (31, 0), (128, 0)}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layers.next()

    view.zoom_fit()
    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    scale = 900 / max(box.width(), box.height())
    width = int(box.width() * scale) + 20
    height = int(box.height() * scale) + 20
    view.save_image(png, width, height)
    print(f"plot: wrote {png} ({width} by {height} pixels, core "
          f"{box.width():.1f} by {box.height():.1f} um)", flush=True)


if __name__ == "__main__":
    main()
