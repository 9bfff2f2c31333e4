"""Picture of a drawn cell for the docs, from its GDS and the kit's layer colours."""

import argparse
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

# drawn layers only, so pins, texts and PCell markers stay out of the picture
SHOWN = {(1, 0), (5, 0), (6, 0), (31, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0),
         (50, 0), (66, 0), (67, 0), (36, 0), (125, 0), (126, 0)}


def tagged(path, text):
    """Add a tEXt chunk after IHDR, so the file names its generator."""
    data = open(path, "rb").read()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 4 + 4 + 13 + 4
    with open(path, "wb") as output:
        output.write(data[:header_end] + chunk + data[header_end:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no such GDS {args.gds}")
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(properties)
    view.max_hier()
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = view.cellview(0).cell.dbbox()
    width = int(args.height * box.width() / box.height())
    view.save_image_with_options(args.png, width, args.height, 0, 0, 0, db.DBox(), False)
    tagged(args.png, f"Made by scripts/layout_png.py from {args.gds}; "
                     f"{layout.top_cell().name}, {box.width():.1f} x {box.height():.1f} um")
    print(f"wrote {args.png}: {width} x {args.height} pixels, {os.path.getsize(args.png)} bytes")


if __name__ == "__main__":
    main()
