"""Writes the picture of a drawn block's GDS, as in doc/staircase_layout.png and
doc/accumulator_layout.png: python3 layout/snapshot.py build/layout/BLOCK.gds doc/BLOCK_layout.png"""
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 700)
