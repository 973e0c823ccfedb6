"""Layout pictures of the drawn leaves"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LEAVES = ("balun_core", "mixer_pair", "mixer_quad")

# Layers shown, as (layer, datatype): deep n-well, n-well, diffusion, tap, poly, li, metal 1 to 4, MIM
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def plot(cell):
    gds = ROOT / f"build/layout/{cell}.gds"
    png = ROOT / f"doc/{cell}_layout.png"
    if not gds.exists():
        print(f"error: {gds} is missing, run make layout first", file=sys.stderr)
        return False

    print(f"reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PDK_ROOT / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # hide every layer that the picture does not need
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        view.set_layer_properties(node, properties)
        node.next()

    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    print(f"{cell} is {box.width():.2f} um by {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    view.zoom_box(box.enlarged(1.0))
    view.save_image(str(png), 1200, int(1200 * box.height() / box.width()) + 30)
    print(f"wrote {png}")
    return True


def main():
    cells = sys.argv[1:] or LEAVES
    results = [plot(cell) for cell in cells]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
