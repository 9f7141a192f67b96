# Generator of doc/ttd_fine_core.png, the drawn ttd_fine_core in the kit's layer colours.
# Run by `make layout-png`; the PNG carries the same note in a text chunk.
import os
import struct
import sys
import zlib

import klayout.lay as lay

WIDTH = 1800
HEIGHT = 240
NOTE = b"Comment\x00Made by layout/core_png.py from build/layout/ttd_fine_core.gds (make layout-png)"


def text_chunk(data):
    body = b"tEXt" + data
    return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body))


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)

    # note after the IHDR chunk, which is always 25 bytes after the 8-byte signature
    with open(png, "rb") as handle:
        image = handle.read()
    with open(png, "wb") as handle:
        handle.write(image[:33] + text_chunk(NOTE) + image[33:])


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: core_png.py CORE.gds OUT.png")
    main(*sys.argv[1:])
