#!/usr/bin/env python3
import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def plot(gds, png, width, height):
    """The column turned on its side, so that the array reads from left to right."""
    layout = db.Layout()
    layout.read(str(gds))
    column = layout.cell("column")
    turned = layout.create_cell("column_turned")
    turned.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R270)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.cellview(index).cell = turned
    view.load_layer_props(str(LAYERS))
    for layer in view.each_layer():
        if layer.source_layer in (63, 189) or layer.source_datatype in (2, 25):
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description="Picture of the drawn column.")
    parser.add_argument("--gds", type=Path, default=ROOT / "build/layout/column.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/column_layout.png")
    parser.add_argument("--size", default="1600x200")
    args = parser.parse_args()
    width, height = map(int, args.size.split("x"))
    plot(args.gds, args.out, width, height)
    print(f"{args.out}: {args.out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
