"""A mostrix primitive placed in a layout of one's own: a 1:4 mirror, twice, the second copy mirrored."""

import sys
from pathlib import Path

import klayout.db as db

from mostrix.cells import mirror
from mostrix.kits import get_kit
from mostrix.layout import Canvas, take_pins


def main(out="build/example/own_top.gds"):
    out = Path(out)
    kit = get_kit("sky130")
    layout = db.Layout()
    layout.dbu = 0.001

    # the primitive, drawn once; its labels come off, because only the top cell may label ports
    cell = mirror.draw(kit, layout, "my_mirror", "nfet", 2.5, 1.0, 4, 4, 2, out.parent / "run")
    pins = take_pins(kit, cell)

    # Each copy is placed with a DCplxTrans in um. Note that db.DTrans(50, 0) with two integers
    # is a rotation code and a mirror flag, not a shift of 50 um: use DCplxTrans as here, or
    # db.DTrans(db.DVector(50.0, 0.0)).
    top = layout.create_cell("own_top")
    placements = {"a": db.DCplxTrans(1.0, 0.0, False, -20.0, 0.0), "b": db.DCplxTrans(1.0, 180.0, True, 20.0, 0.0)}
    for trans in placements.values():
        top.insert(db.DCellInstArray(cell.cell_index(), trans))

    # the top cell's ports, on the copies' own pin boxes
    canvas = Canvas(kit, layout, top)
    for copy, trans in placements.items():
        for name in ("in", "out"):
            metal, box = pins[name]
            moved = box.transformed(trans)
            canvas.pin(metal, f"{name}_{copy}", moved.left, moved.bottom, moved.right, moved.top)

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return top.dbbox()


if __name__ == "__main__":
    box = main(*sys.argv[1:2])
    print(f"own_top: {box.width():.2f} x {box.height():.2f} um")
