"""OTA core layout picture"""

# Run by `make layout-png` in KLayout's batch mode: klayout -zz -r layout/render_png.py
# It writes doc/ota_core_layout.png, which is generated: edit layout/ota_core.py, not the picture.

import os
import pathlib

import pya

ROOT = pathlib.Path(os.getcwd())
GDS = ROOT / "build" / "gds" / "ota_core.gds"
PNG = ROOT / "doc" / "ota_core_layout.png"

# Layers shown, bottom to top: name, layer, datatype, colour, dither pattern
SHOWN = [
    ("nwell", 64, 20, 0xC8C8A0, 9),
    ("diff", 65, 20, 0x20A020, 1),
    ("tap", 65, 44, 0x108010, 1),
    ("poly", 66, 20, 0xD02020, 1),
    ("met1", 68, 20, 0x3060F0, 5),
    ("met2", 69, 20, 0xE070E0, 5),
    ("met3", 70, 20, 0x20B0B0, 5),
    ("capm", 89, 44, 0x806020, 9),
    ("met4", 71, 20, 0xF0A020, 13),
]

print(f"rendering {GDS.relative_to(ROOT)}")
view = pya.LayoutView()
index = view.load_layout(str(GDS), True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()

# Give each layer its own colour
for name, number, datatype, colour, pattern in SHOWN:
    node = pya.LayerPropertiesNode()
    node.name = name
    node.source = f"{number}/{datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    node.transparent = True
    view.insert_layer(view.end_layers(), node)

view.max_hier()
view.zoom_fit()
view.save_image_with_options(str(PNG), 1000, 820, 0, 0, 0, pya.DBox(), False)
print(f"wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} kB)")
