# klayout -zz -r layout/picture.py -rd gds=build/extracted/ldo_miller.gds -rd png=doc/ldo_miller_layout.png
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.2")
view.set_config("text-color", "#000000")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 780)
