"""Common-centroid placement of the boost amplifier's input pair, servo pair and servo load, read from the built GDS."""

from pathlib import Path

import pytest

from gates import centroid, gate_areas, moved, read

GDS = Path(__file__).parent.parent / "build" / "layout" / "boost_amp.gds"
LIMIT_UM = 0.5
PAIRS = [("xm1", "xm2"), ("xa1", "xa2"), ("xal", "xar")]


def centroids(layout):
    """{device: (gate area um2, x um, y um)} from poly over diffusion, by the tag on each gate's poly."""
    return {tag: centroid(gates) for tag, gates in gate_areas(layout).items() if tag != "dummy"}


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
    assert offsets(read(moved(GDS, pair[0], tmp_path)), pair)[pair[0]] > LIMIT_UM
