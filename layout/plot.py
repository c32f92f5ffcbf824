# ---------------------------------------------------------------------------
# plot.py  picture of a drawn cell for the datasheet
# ---------------------------------------------------------------------------
"""python3 layout/plot.py build/layout/cint1.gds doc/cint1_layout.png"""
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 700, 900


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(*sys.argv[1:3])
