"""Writes doc/layout_CELL.png for each drawn cell from build/layout/CELL.gds (run by make plots)."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# fill and marker layers that only hide the devices
HIDDEN = {"EXTBlock", "TEXT", "Recog", "PR_boundary"}


def plot(gds, png, width=800):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    for layer in view.each_layer():
        if any(word in layer.name for word in HIDDEN):
            layer.visible = False
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(str(png), width, height)


def main(cells):
    for cell in cells:
        gds = Path("build/layout") / f"{cell}.gds"
        if not gds.exists():
            sys.exit(f"no layout: {gds} (run make layout)")
        plot(gds, Path("doc") / f"layout_{cell}.png")


if __name__ == "__main__":
    main(sys.argv[1:] or ["ota_cal", "mdac_cal"])
