# ---------------------------------------------------------------- plot_layout.py
# Generates doc/integrator_layout.png from the drawn integrator

import os
import pya

# gds and png come from klayout -rd gds=... -rd png=...
kit = os.environ.get("PDK_ROOT", "/opt/pdk")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(kit, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

# Wells, implants and markers hide the devices at this scale.
hidden = ("nwell", "nsdm", "psdm", "lvtn", "hvtp", "npc", "areaid", "pwell", "text", "label", "pin")
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if any(word in properties.name.lower() for word in hidden):
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 1900)
