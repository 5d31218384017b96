#!/usr/bin/env python3
"""Generates doc/reuvref_core_layout.png from build/gds/reuvref_core.gds (run after `make gds`)."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Drawing layers shown, with fill colours; the rest of the kit's layers stay hidden
SHOWN = [
    ((14, 0), 0xf0c8c8, "pSD"), ((1, 0), 0x3fa34d, "Activ"), ((5, 0), 0xd94c4c, "GatPoly"),
    ((128, 0), 0x8c5a2b, "PolyRes"), ((8, 0), 0x4a7bd1, "Metal1"), ((10, 0), 0xb05fc7, "Metal2"),
    ((30, 0), 0x2fb3a8, "Metal3"), ((50, 0), 0xd9a72f, "Metal4"), ((67, 0), 0x7f7f7f, "Metal5"),
    ((36, 0), 0xe07b39, "MIM"), ((134, 0), 0x404040, "TopMetal2"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "reuvref_core.gds"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "reuvref_core_layout.png"))
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args(argv)

    gds = Path(arguments.gds)
    if not gds.is_file():
        print(f"plot_layout.py: {gds} is missing; build it with `make gds`", file=sys.stderr)
        return 1
    try:
        import klayout.lay as lay
    except ImportError:
        print("plot_layout.py: the klayout Python module is not available", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.max_hier()
    layout = view.active_cellview().layout()
    for (layer, datatype), colour, name in SHOWN:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0 if layer in (14, 67, 134) else 1
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = int(arguments.width * box.height() / box.width())
    output = Path(arguments.output)
    view.save_image(str(output), arguments.width, height)
    if not output.is_file():
        print(f"plot_layout.py: no image was written to {output}", file=sys.stderr)
        return 1
    print(f"{output}: {output.stat().st_size // 1024} kB, {box.width():.1f} by {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
