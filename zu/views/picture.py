# zu/views/picture.py -- a PNG of one cell's layout for its datasheet, drawn by
# KLayout with the kit's own layer colours (read from $PDK_ROOT at run time).
#   $PYTHON_EXE zu/views/picture.py <gds> <cell> <png> [<width> <height>]
# (pixels; 640 x 400 unless given: the tile's picture is drawn larger)
import os
import sys

import klayout.lay as lay

gds, cell, png = sys.argv[1:4]
width, height = (int(sys.argv[4]), int(sys.argv[5])) if len(sys.argv) > 5 else (640, 400)
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
layout = view.cellview(0).layout()
view.select_cell(layout.cell(cell).cell_index(), 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
