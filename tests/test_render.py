# Tests of the layout picture's floorplan

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
FLOORPLAN = ROOT / "build/gds/nair_core.floorplan.json"


def render_module():
    spec = importlib.util.spec_from_file_location("render", ROOT / "layout/render.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_floorplan_of_the_drawn_macro_lies_inside_it():
    assert FLOORPLAN.exists(), f"{FLOORPLAN} is missing: make layout writes it"
    size, shapes = render_module().read_floorplan(FLOORPLAN)
    names = [name for name, _, _ in shapes]
    assert "start-up nmos" in names and "npn13G2 array" in names
    for name, (x1, y1, x2, y2), _ in shapes:
        assert 0 <= x1 < x2 <= size[0] and 0 <= y1 < y2 <= size[1], name


def test_floorplan_blocks_do_not_overlap_but_the_start_up_inside_its_row():
    _, shapes = render_module().read_floorplan(FLOORPLAN)
    rows = [(name, box) for name, box, kind in shapes if kind == "blocks" and name != "start-up nmos"]
    for index, (name, (_, y1, _, y2)) in enumerate(rows):
        for other, (_, v1, _, v2) in rows[index + 1:]:
            assert y2 <= v1 or v2 <= y1, f"{name} and {other} overlap"


@pytest.mark.parametrize("case", ["render_floorplan_inverted.json", "render_floorplan_garbled.json", "no_such_floorplan.json"])
def test_a_bad_floorplan_fails(case):
    with pytest.raises(SystemExit):
        render_module().read_floorplan(CASES / case)


def test_a_floorplan_without_capacitors_key_fails(tmp_path):
    path = tmp_path / "plan.json"
    path.write_text(json.dumps({"size": [10, 10], "blocks": []}))
    with pytest.raises(SystemExit):
        render_module().read_floorplan(path)
