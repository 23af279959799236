# klayout -zz -r layout/leaves.py -rd folder=build/extracted -rd cells="ldo_pass ldo_miller" -rd png=doc/leaves_layout.png
import os
import pya

gap = 10.0

layout = pya.Layout()
layout.dbu = 0.001
for cell in cells.split():
    layout.read(os.path.join(folder, cell + ".gds"))

# one row, bottoms aligned, each leaf named under it
top = layout.create_cell("leaves")
text_layer = layout.layer(68, 5)
x = 0.0
height = 0.0
for cell in cells.split():
    leaf = layout.cell(cell)
    if leaf is None:
        raise RuntimeError("no cell " + cell + " in " + folder)
    box = leaf.dbbox()
    shift = pya.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
    top.insert(pya.DCellInstArray(leaf.cell_index(), shift))
    label = pya.DText(cell, x + box.width() / 2.0, -9.0)
    label.halign = pya.HAlign.HAlignCenter
    label.size = 4.0
    top.shapes(text_layer).insert(label)
    x += box.width() + gap
    height = max(height, box.height())

path = os.path.join(os.path.dirname(png) or ".", "leaves.gds")
layout.write(path)

view = pya.LayoutView()
view.load_layout(path, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "5")
view.set_config("text-color", "#000000")
view.max_hier()
frame = pya.DBox(-gap, -16.0, x, height + gap)
view.zoom_box(frame)
view.save_image(png, 1600, int(1600 * frame.height() / frame.width()) + 40)
os.remove(path)
