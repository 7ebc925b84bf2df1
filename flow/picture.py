"""Routed decoder picture"""

import os
import sys

import klayout.lay as lay

WIDTH = 720


def main(gds, picture):
    # Load the routed decoder with the kit's layer colours
    print(f"flow picture: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # Write a square picture small enough for the documents
    view.save_image(picture, WIDTH, WIDTH)
    print(f"flow picture: wrote {picture}, {os.path.getsize(picture) // 1024} kB")


if __name__ == "__main__":
    main(*sys.argv[1:3])
