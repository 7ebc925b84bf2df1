"""Layout picture"""

import os
import sys

import klayout.lay as lay


def main(gds, picture, width="1600"):
    # Load the layout with the kit's layer colours
    print(f"plot_layout: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # Write a picture small enough for the documents, in the layout's proportions
    box = view.active_cellview().layout().top_cell().dbbox()
    width = int(width)
    view.save_image(picture, width, round(width * box.height() / box.width()))
    print(f"plot_layout: wrote {picture}, {os.path.getsize(picture) // 1024} kB")


if __name__ == "__main__":
    main(*sys.argv[1:4])
