"""Renders the romtau_apcell GDS to a small PNG."""
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/romtau_apcell.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "build/layout/romtau_apcell.png"

# layer, datatype, name, colour, stipple (0 solid, 1 hollow, higher: hatched)
layers = [
    (31, 0, "NWell", 0x9aa8c8, 1),
    (1, 0, "Activ", 0x2ea043, 5),
    (5, 0, "GatPoly", 0xd03030, 0),
    (128, 0, "PolyRes", 0x8c2bd6, 0),
    (8, 0, "Metal1", 0x2f6fd6, 9),
    (10, 0, "Metal2", 0xc23fb8, 10),
    (30, 0, "Metal3", 0x12a4a4, 11),
    (50, 0, "Metal4", 0xe08a1e, 12),
    (67, 0, "Metal5", 0x8a6a3c, 13),
    (36, 0, "MIM", 0xe3c400, 5),
    (126, 0, "TopMetal1", 0x707070, 1),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for layer, datatype, name, colour, stipple in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.width = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

# pixels follow the cell's aspect ratio, 900 along the long side
box = view.active_cellview().cell.dbbox()
scale = 900 / max(box.width(), box.height())
view.save_image_with_options(png, int(box.width() * scale) + 20, int(box.height() * scale) + 20,
                             0, 0, 0, box.enlarged(0.5, 0.5), False)
print(f"{png}: {box.width():.2f} x {box.height():.2f} um")
