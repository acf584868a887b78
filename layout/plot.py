# Layout picture
#
# Draws build/layout/vco_core.gds with the kit's layer colours into a PNG.
import os
import sys

import klayout.lay as lay


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)
    print(f"plot: wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
