"""Writes a PNG of a drawn cell for the documents.

Usage: python3 layout/plot.py GDS PNG
"""

import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1:3]
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 700, 800)
    return 0


if __name__ == "__main__":
    sys.exit(main())
