"""Layout pictures for the documentation"""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Show the layers a reader needs to see the placement and wiring
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0), (14, 0)}


def render(gds, png, width):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    layout = view.active_cellview().layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        iterator.next()
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, round(width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.save_image(str(png), width, height)
    print(f"wrote {png} ({width} x {height}, {png.stat().st_size // 1024} kB)")


def main():
    parser = argparse.ArgumentParser(description="render GDS files to PNG")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for gds in args.gds:
        render(Path(gds), folder / f"layout_{Path(gds).stem}.png", args.width)


if __name__ == "__main__":
    main()
