# deliberate test bug: deletes one of the mcons under a metal1 port label from a cell's GDS alone and leaves
# its .mag as it was; a pair left with one cut where two fit must fail the contact report of the GDS
# $PYTHON_EXE tests/faults/drop_gds_mcon.py GDS CELL LABEL, with any Python that has the klayout module
import sys

import klayout.db as db

METAL1 = (68, 20)
METAL1_LABEL = (68, 5)
MCON = (67, 44)


def fail(message):
    print(f"drop_gds_mcon.py: {message}", file=sys.stderr)
    sys.exit(1)


def shapes(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        fail(f"{cell.name} has nothing on layer {number}/{datatype}")
    return cell.shapes(index)


def drop(path, name, label):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        fail(f"{path} holds no cell {name}")
    if cell.child_instances() > 0:
        fail(f"{name} in {path} is not flat")

    # label, on met1 only
    texts = shapes(layout, cell, *METAL1_LABEL).each(db.Shapes.STexts)
    points = [db.Point(shape.text.x, shape.text.y) for shape in texts if shape.text.string == label]
    if not points:
        fail(f"{name} has no metal1 label {label}")

    # met1 under the label
    metal = db.Region(shapes(layout, cell, *METAL1)).merged()
    pieces = db.Region([polygon for polygon in metal.each() if any(polygon.inside(point) for point in points)])
    if pieces.is_empty():
        fail(f"no metal1 under label {label} of {name}")

    # cuts that lie inside it
    mcons = shapes(layout, cell, *MCON)
    cuts = [shape for shape in mcons.each() if (db.Region(shape.bbox()) - pieces).is_empty()]
    if len(cuts) < 2:
        fail(f"label {label} of {name} holds {len(cuts)} mcon, at least 2 are needed")

    # leftmost, the lowest on a tie
    target = min(cuts, key=lambda shape: (shape.bbox().left, shape.bbox().bottom))
    box = target.bbox().to_dtype(layout.dbu)
    before = mcons.size()
    mcons.erase(target)
    if mcons.size() != before - 1:
        fail(f"erasing the mcon at {box} left {mcons.size()} of {before} mcons")

    layout.write(path)
    print(f"drop_gds_mcon.py: {name} {label}: deleted the mcon at {box} um, {len(cuts) - 1} of {len(cuts)} left")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: tests/faults/drop_gds_mcon.py GDS CELL LABEL", file=sys.stderr)
        sys.exit(2)
    drop(*sys.argv[1:])
