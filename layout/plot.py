"""Picture of the pre-amplifier's layout for the README (KLayout's Python module).

    $PYTHON_EXE layout/plot.py build/layout/preamp_core.gds doc/preamp_layout.png

Draws the GDS that `make layout` wrote with the kit's layer colours (sky130A.lyp), all cell levels,
and writes a PNG of at most 1000 pixels a side. Fails on a missing or unreadable GDS.
"""
import os
import sys

import klayout.lay as lay


def main(gds, png, width=1000):
    if not os.path.isfile(gds):
        sys.exit(f"plot: no layout {gds}")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit(f"plot: {gds} holds no shapes")
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"plot: wrote {png} ({width} x {height} px) of {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
