# ---------------------------------------------------------------------------
# layout_png.py: picture of the pump core layout for the docs
# ---------------------------------------------------------------------------
# $PYTHON_EXE tools/layout_png.py build/layout/nb_pump.gds doc/nb_pump_layout.png

import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, colour and KLayout fill pattern of each layer, bottom up
LAYERS = [
    ("dnwell", 64, 18, 0x9090ff, 0),
    ("nwell",  64, 20, 0x90b0ff, 0),
    ("diff",   65, 20, 0x30a030, 0),
    ("tap",    65, 44, 0x60c060, 0),
    ("poly",   66, 20, 0xd03030, 0),
    ("met1",   68, 20, 0x2060e0, 1),
    ("met2",   69, 20, 0xe0a020, 1),
    ("met3",   70, 20, 0xc040c0, 1),
    ("capm",   89, 44, 0x40c0c0, 0),
    ("met4",   71, 20, 0x208020, 1),
]


def comment_chunk(text):
    body = b"Comment\0" + text.encode("ascii")
    crc = zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF
    return struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", crc)


def main(gds, png, width=1800):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    cell = view.cellview(0).layout().top_cell()
    box = cell.dbbox()
    height = int(width * box.height() / box.width()) + 40
    view.save_image(png, width, height)

    # Name the generator in the picture itself
    with open(png, "rb") as handle:
        data = handle.read()
    header = 8 + 8 + 13 + 4
    note = comment_chunk(f"Drawn by tools/layout_png.py from {gds}")
    with open(png, "wb") as handle:
        handle.write(data[:header] + note + data[header:])


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
