# render: pictures of the drawn core
# Generates docs/img/gain_cell.png and docs/img/inj_pair.png.
# Run by KLayout after `make layout`:
#   klayout -zz -rd root=. -r layout/render.py
import os
import pya

LAYERS = {  # layer/datatype: (name, colour)
    (1, 0): ("Activ", 0x00ff00), (5, 0): ("GatPoly", 0xbf4026), (8, 0): ("Metal1", 0x39bfff),
    (10, 0): ("Metal2", 0xccccd9), (30, 0): ("Metal3", 0xd80000), (50, 0): ("Metal4", 0x93e837),
    (67, 0): ("Metal5", 0xdcd146), (126, 0): ("TopMetal1", 0xffe6bf), (36, 0): ("MIM", 0x268c6b),
    (128, 0): ("PolyRes", 0x7e0026),
}

for cell in ("gain_cell", "inj_pair"):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(os.path.join(root, "build", "gds", cell + ".gds"), True)
    view.clear_layers()
    for (layer, dt), (name, colour) in LAYERS.items():
        lp = pya.LayerPropertiesNode()
        lp.source = "%d/%d" % (layer, dt)
        lp.name = name
        lp.fill_color = colour
        lp.frame_color = colour
        lp.dither_pattern = 5
        view.insert_layer(view.end_layers(), lp)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    h = 800
    w = max(240, int(h * box.width() / box.height()))
    view.resize(w, h)
    view.zoom_box(box.enlarged(2, 2))
    view.save_image(os.path.join(root, "docs", "img", cell + ".png"), w, h)
