"""Writes doc/layout.png, a picture of the drawn core, from build/layout/fosgami_core.gds."""

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# drawn layers, lowest first, with fill colour and stipple (0 solid, 1 hollow, others hatched)
LAYERS = [
    ("NWell", 31, 0, 0x268c6c, 5),
    ("Activ", 1, 0, 0x00cc66, 2),
    ("GatPoly", 5, 0, 0xbf4026, 2),
    ("PolyRes", 128, 0, 0xffa500, 2),
    ("Metal1", 8, 0, 0x39bfff, 8),
    ("Metal2", 10, 0, 0xccccd9, 9),
    ("Metal3", 30, 0, 0xd80000, 10),
    ("Metal4", 50, 0, 0x93e837, 11),
    ("Metal5", 67, 0, 0xdcd146, 12),
    ("MIM", 36, 0, 0x268c6c, 1),
    ("TopMetal1", 126, 0, 0xffe6bf, 13),
]


def plot(source, target, width=1400):
    view = lay.LayoutView()
    view.load_layout(str(source), False)
    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(target), width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/fosgami_core.gds"
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/layout.png"
    if not source.is_file():
        sys.exit(f"{source}: no layout, run make layout first")
    plot(source, target)
