import json
import os

import klayout.db as db
import klayout.lay as lay

layout = db.Layout(True)
layout.read("build/layout/int1.gds")
top = layout.top_cell()

# pin and net labels left out
for index in layout.layer_indexes():
    for cell in layout.each_cell():
        texts = [shape for shape in cell.shapes(index).each(db.Shapes.STexts)]
        for shape in texts:
            cell.shapes(index).erase(shape)

# block outlines with their names, and the assignment of each unit of the array, drawn as shapes
marks = layout.layer(1000, 0)
font = db.TextGenerator.default_generator()


def lettering(text, size):
    return font.text(text, layout.dbu, size / 0.8)


def write(shapes, x, y, centre=False):
    box = shapes.bbox()
    shift = db.Vector(-box.center().x, -box.center().y) if centre else db.Vector(-box.left, -box.top)
    top.shapes(marks).insert(shapes.moved(shift + db.DVector(x, y).to_itype(layout.dbu)))


# A names a unit of Cs1 p, B of Cs1 n, C of Ci1 p, D of Ci1 n, X a dummy. The halves of ota1 are named at their
# foot, clear of the rows across the spine, and a name too wide for its box stands to the right of it.
with open("build/layout/int1_marks.json") as stream:
    for name, (x0, y0, x1, y1) in json.load(stream):
        box = db.DBox(x0, y0, x1, y1)
        if name.startswith("unit "):
            letter = name.split()[1]
            write(lettering("X" if letter == "dummy" else letter, 6.0), box.center().x, box.center().y, True)
            continue
        frame = db.Region(box.to_itype(layout.dbu)) - db.Region(box.enlarged(-0.6, -0.6).to_itype(layout.dbu))
        top.shapes(marks).insert(frame)
        text = lettering(name, 4.0)
        if name.startswith("ota1"):
            write(text, box.left + 1.5, box.bottom + 6.0)
        elif text.bbox().width() * layout.dbu < box.width() - 3.0:
            write(text, box.left + 1.5, box.top - 1.5)
        else:
            write(text, box.right + 1.5, box.top - 1.5)

view = lay.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
properties = lay.LayerPropertiesNode()
properties.source = "1000/0"
properties.frame_color = 0xffffff
properties.fill_color = 0xffffff
properties.dither_pattern = 0
properties.width = 1
view.insert_layer(view.end_layers(), properties)
view.set_config("grid-visible", "false")

view.max_hier()
view.zoom_fit()
box = top.dbbox()
width = 700
view.save_image("doc/int1_layout.png", width, round(width * box.height() / box.width()))
