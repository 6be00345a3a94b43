"""Draws a built GDS (pll_cp, pll_ring) as a PNG with the kit's layer colours (KLayout's layout view, no window): the wells,
active, poly, Metal1 to Metal4 and the MIM; the implants, cuts and labels hidden.
Run: $PYTHON_EXE layout/png.py build/layout/CELL.gds docs/CELL_layout.png [WIDTH HEIGHT] (pixels, 900 x 1000 unless
given; make layout-png draws both)."""
import os
import sys

import klayout.lay as lay

SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (36, 0)}

gds, png = sys.argv[1], sys.argv[2]
size = [int(v) for v in sys.argv[3:5]] if len(sys.argv) == 5 else [900, 1000]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    it.next()
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(png, *size)
