# ------------------------------------------------------------------
# rule_layouts.py  small layouts for the rule script's tests
# ------------------------------------------------------------------
"""$PYTHON_EXE tests/cases/rule_layouts.py FOLDER writes one GDS a case (cell 'top'), named as the case."""
import sys
from pathlib import Path

import klayout.db as db

# GDS numbers of the SG13G2 layers the rules read
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}
SIDES = ("right", "left", "above", "below")


def box(x1, y1, x2, y2, side="right"):
    """A box in um, turned so that 'right' (+x) points to the given side."""
    turn = {"right": lambda x, y: (x, y), "left": lambda x, y: (-x, y),
            "above": lambda x, y: (y, x), "below": lambda x, y: (y, -x)}[side]
    (a, b), (c, d) = turn(x1, y1), turn(x2, y2)
    return db.DBox(min(a, c), min(b, d), max(a, c), max(b, d))


def pair(metal, width, length, space, run, side, other_width=None):
    """A wide line along y at x <= 0, and a second line 'space' beyond it on the side, 'run' long."""
    other = other_width if other_width is not None else 0.2
    return [(METAL[metal], box(-width, -length / 2, 0, length / 2, side)),
            (METAL[metal], box(space, -run / 2, space + other, run / 2, side))]


def tie_and_nplus(near, far, side, nwell=None, tie_in_nwell=False):
    """A substrate tie 1 x 10 um at x <= 0 and an N+ area from x = near to x = far, 2 um tall."""
    shapes = [(ACTIV, box(-1, -5, 0, 5, side)), (PSD, box(-1.5, -5.5, 0.5, 5.5, side)),
              (ACTIV, box(near, -1, far, 1, side))]
    if nwell:
        shapes.append((NWELL, box(*nwell, side)))
    if tie_in_nwell:
        shapes.append((NWELL, box(-3, -7, 2, 7, side)))
    return shapes


def cases():
    found = {}
    for side in SIDES:
        found[f"lu_at_20_{side}"] = tie_and_nplus(18, 20, side)
        found[f"lu_past_20_{side}"] = tie_and_nplus(18, 20.005, side)
        found[f"m1_space_022_{side}"] = pair("Metal1", 0.31, 5, 0.22, 5, side)
        found[f"m1_space_0215_{side}"] = pair("Metal1", 0.31, 5, 0.215, 5, side)
        found[f"m2_space_024_{side}"] = pair("Metal2", 0.395, 5, 0.24, 5, side)
        found[f"m2_space_0235_{side}"] = pair("Metal2", 0.395, 5, 0.235, 5, side)
        found[f"m1_wide10_space_06_{side}"] = pair("Metal1", 10.005, 20, 0.6, 20, side, 0.5)
        found[f"m1_wide10_space_0595_{side}"] = pair("Metal1", 10.005, 20, 0.595, 20, side, 0.5)
        found[f"tm2_space_5_{side}"] = pair("TopMetal2", 5.005, 60, 5.0, 60, side, 2.0)
        found[f"tm2_space_4995_{side}"] = pair("TopMetal2", 5.005, 60, 4.995, 60, side, 2.0)

    # latch-up: a part beyond the reach, n-well, a tie in an n-well
    found["lu_partly_past_20"] = tie_and_nplus(15, 25, "right")
    found["lu_in_nwell"] = tie_and_nplus(28, 30, "right", nwell=(25, -4, 33, 4))
    found["lu_tie_in_nwell"] = tie_and_nplus(4, 6, "right", tie_in_nwell=True)
    found["lu_no_tie"] = [(ACTIV, box(0, 0, 2, 2))]

    # width and run at their bounds, Metal1
    found["m1_width_030"] = pair("Metal1", 0.30, 5, 0.2, 5, "right")
    found["m1_width_0305"] = pair("Metal1", 0.305, 5, 0.2, 5, "right")
    found["m1_run_1"] = pair("Metal1", 0.5, 5, 0.2, 1.0, "right")
    found["m1_run_1005"] = pair("Metal1", 0.5, 5, 0.2, 1.005, "right")
    found["m1_width_10"] = pair("Metal1", 10.0, 20, 0.5, 20, "right", 0.5)
    found["m1_run_10"] = pair("Metal1", 10.005, 20, 0.5, 10.0, "right", 0.5)
    found["m1_run_10005"] = pair("Metal1", 10.005, 20, 0.5, 10.005, "right", 0.5)

    # Metal2 to Metal5
    found["m2_width_039"] = pair("Metal2", 0.39, 5, 0.2, 5, "right")
    found["m2_run_1"] = pair("Metal2", 0.5, 5, 0.2, 1.0, "right")
    found["m2_run_1005"] = pair("Metal2", 0.5, 5, 0.2, 1.005, "right")
    for metal in ("Metal3", "Metal4", "Metal5"):
        found[f"{metal.lower()}_space_024"] = pair(metal, 0.395, 5, 0.24, 5, "left")
        found[f"{metal.lower()}_space_0235"] = pair(metal, 0.395, 5, 0.235, 5, "left")
    found["m5_wide10_space_0595"] = pair("Metal5", 10.005, 20, 0.595, 20, "above", 0.5)
    found["m3_width_10"] = pair("Metal3", 10.0, 20, 0.5, 20, "below", 0.5)

    # TopMetal2 width and run
    found["tm2_width_5"] = pair("TopMetal2", 5.0, 60, 4.0, 60, "right", 2.0)
    found["tm2_run_50"] = pair("TopMetal2", 5.005, 60, 4.0, 50.0, "right", 2.0)
    found["tm2_run_50005"] = pair("TopMetal2", 5.005, 60, 4.0, 50.005, "right", 2.0)

    # two wide lines, a wide line drawn as two shapes, a narrow stub of a wide square, a child cell
    found["m2_two_wide_0235"] = pair("Metal2", 0.395, 5, 0.235, 5, "right", 0.395)
    found["m1_wide_of_two_shapes"] = [(METAL["Metal1"], box(-0.31, -2.5, -0.11, 2.5)), (METAL["Metal1"], box(-0.2, -2.5, 0, 2.5)),
                                      (METAL["Metal1"], box(0.2, -2.5, 0.4, 2.5))]
    found["m1_stub_of_wide"] = [(METAL["Metal1"], box(-2, -1, 0, 1)), (METAL["Metal1"], box(0, -0.1, 3, 0.1)),
                                (METAL["Metal1"], box(0.5, 0.3, 3, 0.5))]
    found["m1_in_child"] = ("child", pair("Metal1", 0.31, 5, 0.215, 5, "right"))

    # ports labelled on Metal1, no rule broken
    found["labels_abc"] = [((8, 25), db.DText(name, db.DTrans(db.DVector(x, 0)))) for x, name in enumerate("abc")]
    # one layer's wide line beside another layer's line is no pair
    found["m1_beside_m2"] = [pair("Metal1", 0.5, 5, 0.1, 5, "right")[0], pair("Metal2", 0.5, 5, 0.1, 5, "right")[1]]
    return found


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, shapes in cases().items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("top")
        target = top
        if isinstance(shapes, tuple):
            target = layout.create_cell(shapes[0])
            top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(db.DVector(7, 3))))
            shapes = shapes[1]
        for (layer, datatype), shape in shapes:
            target.shapes(layout.layer(layer, datatype)).insert(shape)
        layout.write(str(folder / f"{name}.gds"))
        print(name)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    write(sys.argv[1])
