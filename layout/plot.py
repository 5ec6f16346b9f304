# Canceller layout picture

import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/layout/canceller.gds")
PNG = os.path.join(ROOT, "doc/canceller_layout.png")

# drawn layers, lowest first: colour and dither pattern (0 solid, 1 hollow, 2 and up hatched)
LAYERS = [
    ((64, 20), 0xc0c0ff, 0, "nwell"),
    ((65, 20), 0x30a030, 0, "diff"),
    ((65, 44), 0x80d080, 0, "tap"),
    ((66, 20), 0xd03030, 0, "poly"),
    ((68, 20), 0x3070e0, 0, "met1"),
    ((69, 20), 0xd09000, 0, "met2"),
    ((70, 20), 0xb0e0e0, 0, "met3"),
    ((89, 44), 0xe070b0, 0, "capm"),
    ((71, 20), 0x606060, 0, "met4"),
    ((72, 20), 0xc08040, 1, "met5"),
]

print(f"reading {os.path.relpath(GDS, ROOT)}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(GDS, True)
layout = view.cellview(index).layout()

# Keep only the drawn layers, with light fills so the lower ones show through.
view.clear_layers()
for (number, datatype), colour, pattern, name in LAYERS:
    if layout.find_layer(number, datatype) is None:
        continue
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@{index + 1}"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    props.width = 0
    view.insert_layer(view.end_layers(), props)

view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 1400, 440)
print(f"wrote {os.path.relpath(PNG, ROOT)}: {os.path.getsize(PNG) // 1024} kB")
