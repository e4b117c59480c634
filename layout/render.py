"""Renders a GDS to a small PNG with KLayout's default layer colours.

    python3 layout/render.py build/layout/conveyor_core.gds doc/conveyor_core_layout.png

Generator of doc/conveyor_core_layout.png (`make plots`).
"""
import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, 1400, 300)
    print(f"{gds} -> {png}")


if __name__ == "__main__":
    main()
