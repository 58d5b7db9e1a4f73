"""Renders a GDS to a PNG with KLayout's layout view, without a display."""

import os
import struct
import sys
import zlib

import klayout.lay as lay

WIDTH = 900
HEIGHT = 660


def add_text_chunk(png, cell):
    note = f"Comment\x00Generated from the {cell} layout by layout/render_png.py (make layout-png)"
    note = note.encode()
    with open(png, "rb") as f:
        data = f.read()

    # The text chunk goes right after the 8-byte signature and the 25-byte IHDR chunk
    chunk = struct.pack(">I", len(note)) + b"tEXt" + note
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + note) & 0xFFFFFFFF)
    with open(png, "wb") as f:
        f.write(data[:33] + chunk + data[33:])


def main():
    gds, png = sys.argv[1], sys.argv[2]
    layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layer_file)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    add_text_chunk(png, os.path.splitext(os.path.basename(gds))[0])


if __name__ == "__main__":
    main()
