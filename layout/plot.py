# Delay array layout plot

import os
import sys

import klayout.lay as lay

WIDTH = 1200
HEIGHT = 900
LIMIT = 200_000


def main(gds, png):
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    print(f"plot: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)

    # Keep the picture small enough to commit
    size = os.path.getsize(png)
    print(f"plot: wrote {png}, {size} bytes")
    if size >= LIMIT:
        sys.exit(f"plot: {png} is {size} bytes, over the {LIMIT} byte limit")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
