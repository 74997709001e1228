# generates doc/wesel_core_layout.png from build/gds/wesel_core.gds: python3 layout/plot_layout.py
# a leaf's picture: python3 layout/plot_layout.py build/gds/NAME.gds doc/NAME_layout.png WIDTH HEIGHT
import os
import sys

import klayout.lay as lay

GDS = "build/gds/wesel_core.gds"
PNG = "doc/wesel_core_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# implants, oxide and marker layers hide the devices at this scale
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (126, 0), (128, 0)}


def main(argv):
    gds, png, width, height = GDS, PNG, 700, 1150
    if argv:
        gds, png, width, height = argv[0], argv[1], int(argv[2]), int(argv[3])
    if not os.path.exists(gds):
        print(f"{gds} is missing: run make layout", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
