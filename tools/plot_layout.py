#!/usr/bin/env python3
"""Draw a layout from its GDS as a PNG with the kit's layer colours.

Run with the Python that has the klayout module ($PYTHON_EXE), for example
$PYTHON_EXE tools/plot_layout.py build/layout/kx_mirror_p.gds doc/img/kx_mirror_p_layout.png
"""
import argparse
import os
import struct
import zlib

import klayout.db as db
import klayout.lay as lay


def add_comment(path, text):
    """Insert a tEXt chunk right after the PNG header chunk."""
    data = open(path, "rb").read()
    body = b"Comment\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header = 8 + 25
    with open(path, "wb") as out:
        out.write(data[:header] + chunk + data[header:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width() * 1.1)
    view.zoom_box(box.enlarged(db.DVector(box.width() * 0.02, box.height() * 0.05)))
    view.save_image(args.png, args.width, height)
    add_comment(args.png, f"written by tools/plot_layout.py from {os.path.basename(args.gds)}")


if __name__ == "__main__":
    main()
