"""Gate area of a drawn block by the tag on each gate's poly, read from its GDS, for the geometry tests."""

from collections import defaultdict

import klayout.db as db
import pytest

POLY, DIFF = (66, 20), (65, 20)
GROUP_PROPERTY = 1


def read(path):
    if not path.exists():
        pytest.fail(f"{path} is missing: run make layout")
    layout = db.Layout()
    layout.read(str(path))
    return layout


def gate_areas(layout):
    """{tag: [(area um2, x um, y um)]}, from poly over diffusion, by the tag on each gate's poly."""
    top = layout.top_cell()
    diff = db.Region(top.begin_shapes_rec(layout.layer(*DIFF)))
    found = defaultdict(list)
    for shape in top.shapes(layout.layer(*POLY)).each():
        tag = shape.property(GROUP_PROPERTY)
        if not tag:
            continue
        for gate in (db.Region(shape.polygon) & diff).each():
            centre = gate.bbox().center()
            found[tag].append((gate.area() * layout.dbu ** 2, centre.x * layout.dbu, centre.y * layout.dbu))
    return found


def centroid(gates):
    """(area um2, x um, y um) of the gate area in gates."""
    area = sum(each for each, _, _ in gates)
    return area, sum(each * x for each, x, _ in gates) / area, sum(each * y for each, _, y in gates) / area


def moved(path, tag, folder, um=2.0):
    """A copy of the GDS at path with every gate tagged tag moved by um along x."""
    layout = read(path)
    shapes = [shape for shape in layout.top_cell().shapes(layout.layer(*POLY)).each() if shape.property(GROUP_PROPERTY) == tag]
    assert shapes, f"no gate tagged {tag}"
    for shape in shapes:
        shape.transform(db.Trans(db.Vector(round(um / layout.dbu), 0)))
    copy = folder / "moved.gds"
    layout.write(str(copy))
    return copy
