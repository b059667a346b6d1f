# Output stage layout plot
#
# Run with: klayout -zz -r layout/plot_out_stage.py (KLAYOUT_PATH set to the kit's klayout folder).

import os
import pya

GDS = "build/gds/out_stage.gds"
PNG = "doc/plots/out_stage_layout.png"
LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# draw the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 900, 1100)
print(f"wrote {PNG}")
