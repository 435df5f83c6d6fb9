"""Common-centroid placement of the drawn output stage's matched pairs, read from the built GDS."""

import sys
from pathlib import Path

import pytest

from gates import centroid, gate_areas, moved, read

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from devices import subcircuit  # noqa: E402

GDS = ROOT / "build" / "layout" / "out_stage.gds"
LIMIT_UM = 0.5
GROUPS = {"bus cascodes": ("ocas", "dcas"), "sinks": ("sinko", "sinkd"), "sink cascodes": ("sinkoc", "sinkdc")}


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
        _, x0, y0 = centroid([gate for tag in tags for gate in areas[tag]])
        for tag in tags:
            _, x, y = centroid(areas[tag])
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
    found = problems(read(moved(GDS, "sinko", tmp_path)))
    assert any(message.startswith("sinks: sinko is") for message in found), found
