# Picture of the drawn core for the notes: klayout -zz -r layout/core_png.py
import pya

COLOURS = {
    (64, 20): 0x9fd89f,  # nwell
    (65, 20): 0x2e8b57,  # diffusion
    (66, 20): 0xd62728,  # poly
    (67, 20): 0x7f7fff,  # li
    (68, 20): 0x1f3fbf,  # met1
    (69, 20): 0xc040c0,  # met2
    (70, 20): 0x20b0b0,  # met3
    (89, 44): 0x8c564b,  # MIM top plate
    (71, 20): 0xe0a030,  # met4
}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout("build/layout/core.gds")
layout = view.cellview(index).layout()
view.select_cell(layout.cell("core").cell_index(), index)
view.clear_layers()
for (layer, datatype), colour in COLOURS.items():
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 1 if layer in (64, 89) else 5
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image("doc/core_layout.png", 420, 1000)
