# PNGs of the drawn cells with the kit's layer colours: klayout -zz -r layout/snapshot.py
import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")

# cell, picture width and height in pixels
for cell, width, height in (("slab_opamp", 900, 900), ("slab_gain_net", 1200, 380)):
    view = pya.LayoutView()
    view.load_layout(os.path.join(root, "build/layout", cell + ".gds"), True)
    view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(os.path.join(root, "doc", cell + "_layout.png"), width, height)
