"""Top view of a drawn cell: python layout/plot.py GDS PNG (run with the klayout module)."""

import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

# Layer, datatype, colour and stipple, lowest layer first
LAYERS = [
    ("diff", 65, 20, 0x2ca02c, 1),
    ("tap", 65, 44, 0x8c564b, 1),
    ("poly", 66, 20, 0xd62728, 1),
    ("li", 67, 20, 0x9467bd, 5),
    ("met1", 68, 20, 0x1f77b4, 5),
    ("met2", 69, 20, 0xff7f0e, 9),
    ("met3", 70, 20, 0x17becf, 13),
    ("met4", 71, 20, 0xe377c2, 9),
    ("met1 label", 68, 5, 0x000000, 1),
    ("met2 label", 69, 5, 0x000000, 1),
    ("met3 label", 70, 5, 0x000000, 1),
    ("met4 label", 71, 5, 0x000000, 1),
]


def add_comment(path, text):
    # klayout writes no metadata, so the comment chunk goes in just before IEND.
    data = open(path, "rb").read()
    body = b"Comment\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = data.rindex(b"IEND") - 4
    open(path, "wb").write(data[:end] + chunk + data[end:])


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.set_config("text-font", "0")
    view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(view.active_cellview().cell.dbbox().enlarged(1.5, 1.0))
    view.save_image(png, 700, 1040)
    add_comment(png, f"Drawn by layout/plot.py from {gds}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
