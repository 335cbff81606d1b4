# Generates doc/logic_layout.png from the routed logic (6_final.gds of the last flow/flow.py run).
# Run as: klayout -zz -r flow/layout_png.py -rd gds=GDS -rd out=PNG
import pathlib

import pya

SIZE = 800

# routing layers of asap7 and their colours
LAYERS = [
    ("M2", 20, 0, 0x3f6fd8),
    ("M3", 30, 0, 0x2fa84f),
    ("M4", 40, 0, 0xd8453f),
    ("M5", 50, 0, 0xe0a020),
    ("M6", 60, 0, 0x9b4fd8),
    ("M7", 70, 0, 0x2fb8c8),
]

gds = pathlib.Path(globals().get("gds", "build/flow/results/asap7/heimux_logic/base/6_final.gds"))
out = pathlib.Path(globals().get("out", "doc/logic_layout.png"))
if not gds.is_file():
    raise SystemExit(f"missing {gds}: run flow/flow.py first")

view = pya.LayoutView()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(gds), True)
view.clear_layers()
for name, layer, datatype, colour in LAYERS:
    node = pya.LayerPropertiesNode()
    node.name = name
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(str(out), SIZE, SIZE)
print(f"wrote {out}")
