# ------------------------------------------------------------------
# rules.py  latch-up reach and wide-metal spacing on a GDS
# ------------------------------------------------------------------
"""$PYTHON_EXE layout/rules.py GDS [CELL] [--layers LYP] [--netlist SPICE]

Prints one count of violations a rule, as 'name = N'. Exits non-zero when the GDS, the cell or
the kit's layer table can't be read, or when a layer that a rule needs is not in the table.
With --netlist, the cell's ports in that netlist must all be labelled in the cell, so that the
figures are those of the layout the netlist was extracted from.
"""
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

# kit layer names as the KLayout layer table of SG13G2 spells them
LAYERS = ("Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "DigiSub.drawing",
          "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing",
          "TopMetal2.drawing")

# SG13G2 Layout Rules, section 7.2 (Latch-up), LU.b
LU_B_REACH = 20.0
CIRCLE_POINTS = 256

# SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25: figure, layers, space, wider than, run above
SPACING = (
    ("m1_wide_space",        ["Metal1"],                                   0.22, 0.30, 1.0),
    ("m1_wide10_space",      ["Metal1"],                                   0.60, 10.0, 10.0),
    ("m2to5_wide_space",     ["Metal2", "Metal3", "Metal4", "Metal5"],     0.24, 0.39, 1.0),
    ("m2to5_wide10_space",   ["Metal2", "Metal3", "Metal4", "Metal5"],     0.60, 10.0, 10.0),
    ("tm2_wide_space",       ["TopMetal2"],                                5.00, 5.00, 50.0),
)


class RuleError(Exception):
    """The GDS, its cell or the layer table can't be used."""


def kit_layer_table():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer table can't be found")
    return Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def layer_numbers(path):
    """{name: (layer, datatype)} of the layers the rules need, from a KLayout layer table."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"layer table {path}: {error}") from None
    found = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name in LAYERS and source:
            try:
                layer, datatype = source.split("@")[0].split("/")
                found[name] = (int(layer), int(datatype))
            except ValueError:
                raise RuleError(f"layer table {path}: {name} has source {source!r}") from None
    if missing := [name for name in LAYERS if name not in found]:
        raise RuleError(f"layer table {path} has no {', '.join(missing)}")
    return found


def load(gds, cell_name):
    if not Path(gds).is_file():
        raise RuleError(f"{gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RuleError(f"{gds} can't be read: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{gds} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{gds} has {len(tops)} top cells: name one")
        cell = tops[0]
    return layout, cell


def ports(netlist, cell_name):
    """The ports of .subckt cell_name in a SPICE netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise RuleError(f"netlist {netlist}: {error.strerror}") from None
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell_name:
            return [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
    raise RuleError(f"netlist {netlist} has no .subckt {cell_name}")


def labels(layout, cell):
    """Every text string placed in the cell itself, on any layer."""
    found = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found.add(shape.text_string)
    return found


def region(layout, cell, numbers, name):
    index = layout.find_layer(*numbers[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius, dbu):
    """A polygon inside the circle of the radius, with vertices on both axes."""
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius / dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latch_up(layout, cell, numbers):
    """N+ areas outside an n-well with any part more than LU_B_REACH from a substrate tie.

    As the kit's DRC deck derives them (common derivations): p-well is the layout's extent less
    PWell block, NWell and the DigiSub boundary; N+ is Activ outside pSD and nSD block; a tie is
    Activ inside pSD, in p-well. The reach is a true circle, not the deck's octagons."""
    layer = {name: region(layout, cell, numbers, name) for name in LAYERS[:6]}
    extent = db.Region(cell.bbox())
    digisub = layer["DigiSub.drawing"]
    digisub_edge = digisub - digisub.sized(-1)
    pwell = extent - layer["PWell.block"] - layer["NWell.drawing"] - digisub_edge
    nplus = (layer["Activ.drawing"] - (layer["pSD.drawing"] + layer["nSD.block"])) & pwell
    ties = (layer["Activ.drawing"] & layer["pSD.drawing"]) & pwell
    reach = ties.minkowski_sum(circle(LU_B_REACH, layout.dbu)).merged() if not ties.is_empty() else db.Region()
    return nplus.merged().overlapping(nplus - reach).count()


def wide_spacing(layout, cell, numbers, metals, space, width, run):
    """Places where facing edges are closer than space, one of them on a part wider than width, over a run
    above run. Two wide lines find each other twice, so the pairs are merged into places."""
    dbu = layout.dbu
    count = 0
    for metal in metals:
        shapes = region(layout, cell, numbers, f"{metal}.drawing")
        half = round(width / 2 / dbu)
        wide = shapes.sized(-half).sized(half) & shapes
        if wide.is_empty():
            continue
        # unshielded: the wide part's own edges lie on its line's edges and would shield every pair
        pairs = shapes.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                        round(run / dbu) + 1, None, False)
        count += pairs.polygons(1).merged().count()
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--layers", help="KLayout layer table (default: the kit's)")
    parser.add_argument("--netlist", help="SPICE netlist whose .subckt of the cell gives the ports to find")
    options = parser.parse_args()
    try:
        numbers = layer_numbers(Path(options.layers) if options.layers else kit_layer_table())
        layout, cell = load(options.gds, options.cell)
        if options.netlist:
            if missing := [port for port in ports(options.netlist, cell.name) if port not in labels(layout, cell)]:
                raise RuleError(f"{options.gds} labels no {', '.join(missing)} in {cell.name}: "
                                f"not the layout of {options.netlist}")
        figures = {"lu_b": latch_up(layout, cell, numbers)}
        for name, metals, space, width, run in SPACING:
            figures[name] = wide_spacing(layout, cell, numbers, metals, space, width, run)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for name, count in figures.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
