"""Common-centroid placement of the drawn core's unit sources and cascodes, read from the built GDS."""

from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

GDS = Path(__file__).parent.parent / "build" / "layout" / "dac_core.gds"
POLY, DIFF = (66, 20), (65, 20)
UNIT_PROPERTY = 1
LIMIT_UM = 0.5


def gate_areas(layout):
    """{(unit, device): [(area um2, x um, y um)]}, from poly over diffusion, by the tag on each gate's poly."""
    top = layout.top_cell()
    diff = db.Region(top.begin_shapes_rec(layout.layer(*DIFF)))
    found = defaultdict(list)
    for shape in top.shapes(layout.layer(*POLY)).each():
        tag = shape.property(UNIT_PROPERTY)
        if not tag or tag == "dummy":
            continue
        unit, device = tag.split()
        for gate in (db.Region(shape.polygon) & diff).each():
            box = gate.bbox()
            found[unit, device].append((gate.area() * layout.dbu ** 2, box.center().x * layout.dbu, box.center().y * layout.dbu))
    return found


def offsets(layout):
    """{(unit, device): distance in um of its gate-area centroid from the centre of all unit gate area}."""
    areas = gate_areas(layout)
    everything = [gate for gates in areas.values() for gate in gates]
    total = sum(area for area, _, _ in everything)
    centre = (sum(area * x for area, x, _ in everything) / total, sum(area * y for area, _, y in everything) / total)
    result = {}
    for key, gates in areas.items():
        area = sum(each for each, _, _ in gates)
        x = sum(each * x for each, x, _ in gates) / area
        y = sum(each * y for each, _, y in gates) / area
        result[key] = ((x - centre[0]) ** 2 + (y - centre[1]) ** 2) ** 0.5
    return result


def read(path):
    if not path.exists():
        pytest.fail(f"{path} is missing: run make layout")
    layout = db.Layout()
    layout.read(str(path))
    return layout


def test_every_unit_is_found():
    found = offsets(read(GDS))
    units = {unit for unit, _ in found}
    assert len(units) == 8
    assert set(found) == {(unit, device) for unit in units for device in ("source", "cascode")}


def test_unit_centroids_at_the_array_centre():
    found = offsets(read(GDS))
    worst = max(found, key=found.get)
    assert found[worst] <= LIMIT_UM, f"{worst} is {found[worst]:.3f} um off the array centre"


def test_moved_fingers_are_caught(tmp_path):
    layout = read(GDS)
    poly = layout.layer(*POLY)
    shapes = layout.top_cell().shapes(poly)
    moved = [shape for shape in shapes.each() if shape.property(UNIT_PROPERTY) == "xunit3 source"]
    assert moved
    for shape in moved:
        shape.transform(db.Trans(db.Vector(round(2.0 / layout.dbu), 0)))
    copy = tmp_path / "moved.gds"
    layout.write(str(copy))
    found = offsets(read(copy))
    assert found["xunit3", "source"] > LIMIT_UM
    assert max(found.values()) > LIMIT_UM
