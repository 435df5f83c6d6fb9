"""Common-centroid placement of the drawn output stage's matched pairs, read from the built GDS."""

import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from devices import GROUP_PROPERTY, subcircuit  # noqa: E402

GDS = ROOT / "build" / "layout" / "out_stage.gds"
POLY, DIFF = (66, 20), (65, 20)
LIMIT_UM = 0.5
GROUPS = {"bus cascodes": ("ocas", "dcas"), "sinks": ("sinko", "sinkd"), "sink cascodes": ("sinkoc", "sinkdc")}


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
    area = sum(each for each, _, _ in gates)
    return sum(each * x for each, x, _ in gates) / area, sum(each * y for each, _, y in gates) / area


def problems(layout):
    """What keeps each group off common centroid: a device with no gate area, or one whose
    gate-area centroid is more than LIMIT_UM from the centroid of its whole group."""
    areas = gate_areas(layout)
    found = []
    for group, tags in GROUPS.items():
        missing = [tag for tag in tags if not areas[tag]]
        if missing:
            found.append(f"{group}: no gate area tagged {missing}")
            continue
        x0, y0 = centroid([gate for tag in tags for gate in areas[tag]])
        for tag in tags:
            x, y = centroid(areas[tag])
            offset = ((x - x0) ** 2 + (y - y0) ** 2) ** 0.5
            if offset > LIMIT_UM:
                found.append(f"{group}: {tag} is {offset:.3f} um off the common centre")
    return found


def test_gate_area_as_in_the_schematic():
    areas = gate_areas(read(GDS))
    _, elements = subcircuit("out_stage")
    for name, _, _, sizes in elements:
        tag = name.removeprefix("xm")
        if any(tag in tags for tags in GROUPS.values()):
            drawn = sum(area for area, _, _ in areas[tag])
            assert drawn == pytest.approx(sizes["w"] * sizes["l"], rel=1e-3), f"{tag}: {drawn:.3f} um2 of gate drawn"


def test_groups_on_common_centroid():
    found = problems(read(GDS))
    assert not found, "; ".join(found)


def test_moved_fingers_are_caught(tmp_path):
    layout = read(GDS)
    shapes = layout.top_cell().shapes(layout.layer(*POLY))
    moved = [shape for shape in shapes.each() if shape.property(GROUP_PROPERTY) == "sinko"]
    assert moved
    for shape in moved:
        shape.transform(db.Trans(db.Vector(round(2.0 / layout.dbu), 0)))
    copy = tmp_path / "moved.gds"
    layout.write(str(copy))
    found = problems(read(copy))
    assert any(message.startswith("sinks: sinko is") for message in found), found
