"""Draws doc/plots/ofc_layout.png from build/layout/zv_ofc.gds (run from the project root)."""
import klayout.db as db
import klayout.lay as lay

# sky130 GDS layers shown: wells, diffusion, poly, metals 1 to 4, MIM
LAYERS = [("dnwell", 64, 18, 0x9090c0), ("nwell", 64, 20, 0xc0c0ff), ("diff", 65, 20, 0x40a040),
          ("tap", 65, 44, 0x80c080), ("poly", 66, 20, 0xd04040), ("li", 67, 20, 0xa060c0),
          ("met1", 68, 20, 0x4060ff), ("met2", 69, 20, 0xff60a0), ("met3", 70, 20, 0x30c0c0),
          ("met4", 71, 20, 0xe0a000), ("capm", 89, 44, 0x805000)]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
idx = view.load_layout("build/layout/zv_ofc.gds", False)
view.clear_layers()
for name, layer, datatype, color in LAYERS:
    p = lay.LayerPropertiesNode()
    p.source = f"{layer}/{datatype}@1"
    p.name = name
    p.fill_color = p.frame_color = color
    p.dither_pattern = 0
    view.insert_layer(view.end_layers(), p)
view.max_hier()
view.zoom_fit()
view.save_image("doc/plots/ofc_layout.png", 800, 800)
