"""Renders a cell's GDS to a small PNG with the kit's layer colours.

Run with the KLayout Python: python layout/render.py build/gds/comparator.gds doc/plots/comparator_layout.png
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.load_layout(gds, True)
props = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'sg13g2.lyp')
view.load_layer_props(props)
# the PCells' own device names (TEXT, 63/0) only clutter a picture this small
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    if node.source_layer == 63:
        node.visible = False
        view.set_layer_properties(it, node)
    it.next()
view.max_hier()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(png, 640, round(640 * box.height() / box.width()))
print(png)
