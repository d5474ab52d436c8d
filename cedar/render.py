"""Render a cell's layout to PNG with KLayout's LayoutView and the kit's layer colours.

Usage: klayout -zz -r cedar/render.py -rd gds=X.gds -rd png=X.png   (or python -m with pip klayout)"""
import sys

import klayout.db as db
import klayout.lay as lay

from cedar import tech


def render(gds, png, width=1400, height=900):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(tech.KLAYOUT_TECH / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
