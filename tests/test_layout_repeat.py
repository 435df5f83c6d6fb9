"""Every block script draws the same geometry whatever Python's string-hash seed."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
BLOCKS = ["dac_core", "out_stage", "boost_amp"]


def draw(block, seed, folder):
    path = folder / f"{block}_{seed}.gds"
    environment = dict(os.environ, PYTHONHASHSEED=str(seed))
    done = subprocess.run([sys.executable, str(ROOT / "layout" / f"{block}.py"), str(path)], env=environment,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    layout = db.Layout()
    layout.read(str(path))
    return layout


def layers(layout):
    """{(layer, datatype): (merged region, sorted texts)} of the top cell."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = layout.top_cell().begin_shapes_rec(index)
        texts = sorted((shape.text.string, shape.text.x, shape.text.y)
                       for shape in layout.top_cell().shapes(index).each() if shape.is_text())
        found[info.layer, info.datatype] = (db.Region(shapes).merged(), texts)
    return found


@pytest.mark.parametrize("block", BLOCKS)
def test_same_geometry_under_two_hash_seeds(block, tmp_path):
    first, second = (layers(draw(block, seed, tmp_path)) for seed in (1, 2))
    assert sorted(first) == sorted(second)
    for key, (region, texts) in first.items():
        other, other_texts = second[key]
        assert (region ^ other).is_empty(), f"{block}: layer {key} differs between hash seeds 1 and 2"
        assert texts == other_texts, f"{block}: labels on {key} differ between hash seeds 1 and 2"
