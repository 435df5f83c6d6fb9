"""Common-centroid placement of the boost amplifier's input pair, servo pair and servo load, read from the built GDS."""

from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

GDS = Path(__file__).parent.parent / "build" / "layout" / "boost_amp.gds"
POLY, DIFF = (66, 20), (65, 20)
GROUP_PROPERTY = 1
LIMIT_UM = 0.5
PAIRS = [("xm1", "xm2"), ("xa1", "xa2"), ("xal", "xar")]


def read(path):
    if not path.exists():
        pytest.fail(f"{path} is missing: run make layout")
    layout = db.Layout()
    layout.read(str(path))
    return layout


def centroids(layout):
    """{device: (gate area um2, x um, y um)} from poly over diffusion, by the tag on each gate's poly."""
    top = layout.top_cell()
    diff = db.Region(top.begin_shapes_rec(layout.layer(*DIFF)))
    sums = defaultdict(lambda: [0.0, 0.0, 0.0])
    for shape in top.shapes(layout.layer(*POLY)).each():
        tag = shape.property(GROUP_PROPERTY)
        if not tag or tag == "dummy":
            continue
        for gate in (db.Region(shape.polygon) & diff).each():
            area = gate.area() * layout.dbu ** 2
            centre = gate.bbox().center()
            sums[tag][0] += area
            sums[tag][1] += area * centre.x * layout.dbu
            sums[tag][2] += area * centre.y * layout.dbu
    return {tag: (area, x / area, y / area) for tag, (area, x, y) in sums.items()}


def offsets(layout, pair):
    """{device: distance in um of its gate-area centroid from the pair's common centroid}."""
    found = centroids(layout)
    missing = [device for device in pair if device not in found]
    assert not missing, f"no tagged gates for {', '.join(missing)}"
    total = sum(found[device][0] for device in pair)
    x = sum(found[device][0] * found[device][1] for device in pair) / total
    y = sum(found[device][0] * found[device][2] for device in pair) / total
    return {device: ((found[device][1] - x) ** 2 + (found[device][2] - y) ** 2) ** 0.5 for device in pair}


@pytest.mark.parametrize("pair", PAIRS, ids="/".join)
def test_pair_centroids_at_the_common_centre(pair):
    layout = read(GDS)
    found = centroids(layout)
    assert found[pair[0]][0] == pytest.approx(found[pair[1]][0], rel=1e-6), f"{pair} differ in gate area"
    worst = max(offsets(layout, pair).items(), key=lambda item: item[1])
    assert worst[1] <= LIMIT_UM, f"{worst[0]} is {worst[1]:.3f} um off the centre of {'/'.join(pair)}"


@pytest.mark.parametrize("pair", PAIRS, ids="/".join)
def test_moved_fingers_are_caught(pair, tmp_path):
    layout = read(GDS)
    shapes = layout.top_cell().shapes(layout.layer(*POLY))
    moved = [shape for shape in shapes.each() if shape.property(GROUP_PROPERTY) == pair[0]]
    assert moved
    for shape in moved:
        shape.transform(db.Trans(db.Vector(round(2.0 / layout.dbu), 0)))
    copy = tmp_path / "moved.gds"
    layout.write(str(copy))
    assert offsets(read(copy), pair)[pair[0]] > LIMIT_UM
