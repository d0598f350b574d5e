# ------------------------------------------------------------------
# finish.py  kit layers Magic omits, and the layout plot
# ------------------------------------------------------------------
"""$PYTHON_EXE layout/finish.py MAGIC_GDS CORE_GDS [PNG]"""

import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

GATPOLY = (5, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
EXT_ENCLOSURE = 0.18    # Rppd.d
EXT_SPACE = 0.31        # EXTB.b
LAYER_PROPS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
GENERATOR = "layout/finish.py from layout/core.tcl (make layout)"


def add_extblock(layout):
    """Cover every rppd body and its heads with EXTBlock, merged across gaps."""
    top = layout.top_cell()
    dbu = layout.dbu

    def region(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec)))

    bodies = region(POLYRES) & region(SALBLOCK)
    if bodies.is_empty():
        raise SystemExit("finish.py: no rppd body found in the layout")
    resistors = region(GATPOLY).interacting(bodies) + region(POLYRES)
    grow = round(EXT_ENCLOSURE / dbu)
    close = round(EXT_SPACE / dbu / 2)
    block = resistors.merged().sized(grow).sized(close).sized(-close)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    return block.count()


def render(gds, png):
    """Plot the finished layout and name its generator in a PNG text chunk."""
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYER_PROPS))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 700)
    with open(png, "rb") as handle:
        data = handle.read()
    text = b"Software\0" + GENERATOR.encode()
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text))
    end_of_header = 8 + 25
    with open(png, "wb") as handle:
        handle.write(data[:end_of_header] + chunk + data[end_of_header:])


def main():
    source, target = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.read(source)
    count = add_extblock(layout)
    layout.write(target)
    print(f"finish.py: {count} EXTBlock shapes added, wrote {target}")
    if len(sys.argv) > 3:
        render(target, sys.argv[3])


if __name__ == "__main__":
    main()
