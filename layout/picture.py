import os
import sys

import klayout.db as db
import klayout.lay as lay

# writes doc/comparator_core.png from the drawn GDS, the column turned on its side with its bottom on the left;
# the picture is generated, so redraw it with make layout
gds, png = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(gds)
core = layout.top_cell()
turned = layout.create_cell("comparator_core_turned")
turned.insert(db.CellInstArray(core.cell_index(), db.Trans(db.Trans.R270)))
view = lay.LayoutView()
view.show_layout(layout, True)
view.active_cellview().cell = turned
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = turned.dbbox()
view.save_image(png, 2400, max(120, int(2400 * box.height() / box.width())))
