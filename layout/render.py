"""Renders each drawn cell's GDS to a small PNG for the docs, with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 900
HIDDEN = ("areaid", "text", "label", "pin", "boundary", "prBoundary")


def render(gds, png, layer_properties):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    for layer in view.each_layer():
        if any(word in layer.name for word in HIDDEN):
            layer.visible = False
    box = view.cellview(0).cell.dbbox()
    height = int(WIDTH * box.height() / box.width()) + 20
    view.resize(WIDTH, height)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(str(png), WIDTH, height)


def main():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for gds in sys.argv[1:]:
        gds = Path(gds)
        if not gds.is_file():
            raise SystemExit(f"render: {gds} is missing; run make layout first")
        png = Path("doc/layout") / f"{gds.stem}.png"
        render(gds, png, kit)
        print(f"{png}: {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
