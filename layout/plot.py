"""Renders the drawn ring from its GDS into doc/plots/ring_layout.png."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# Metal and device layers only, so the channel and the tiles read at a small size.
SHOWN = {
    (64, 20): ("#f4d9a6", "nwell"), (65, 20): ("#2e8b57", "diff"), (66, 20): ("#c0392b", "poly"),
    (67, 20): ("#9b59b6", "li"), (68, 20): ("#2c6fbb", "met1"), (69, 20): ("#d4a017", "met2"),
    (70, 20): ("#16a085", "met3"), (71, 20): ("#8e44ad", "met4"), (89, 44): ("#555555", "capm"),
}


def render(gds, png, width):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), (colour, name) in SHOWN.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1 if layer in (64, 89) else 0
        props.transparent = layer in (64, 69, 70, 71)
        view.insert_layer(view.end_layers(), props)
    view.zoom_box(top.dbbox().enlarged(2, 2))
    box = top.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build/layout/ring.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/plots/ring_layout.png"))
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        raise SystemExit(f"{args.gds} is missing; run make draw first")
    render(Path(args.gds), Path(args.out), args.width)


if __name__ == "__main__":
    sys.exit(main())
