# Tests of the layout rule measurement
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
         "metal5": (67, 0), "topmetal2": (134, 0)}
LAYERS = list(METAL)

# A substrate tie with its Metal1 pad at the origin, present in every case
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1)), (METAL["metal1"], (0, 0, 1, 1))]

# Metal cases are drawn here, far from the tie pad
METAL_X = 1000.0


def write_gds(path, boxes, cell_name="nair_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, (left, bottom, right, top) in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True)


def figures(tmp_path, boxes):
    result = run(write_gds(tmp_path / "case.gds", TIE + boxes))
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = int(value)
    return values


def nplus(left, bottom, right, top):
    return (ACTIV, (left, bottom, right, top))


def line_pair(layer, width, space, run_length, neighbour=0.2, vertical=False, y=0.0):
    # Draw a wide line and a neighbour above it, centred on it, at the given space
    length = run_length + 10.0
    start = METAL_X + 5.0
    boxes = [(start, y, start + length, y + width),
             (start + 5.0, y + width + space, start + 5.0 + run_length, y + width + space + neighbour)]
    if vertical:
        boxes = [(bottom, left, top, right) for left, bottom, right, top in boxes]
    return [(METAL[layer], box) for box in boxes]


# LU.b, distance along x from the tie edge at x = 1
@pytest.mark.parametrize("near, far, expected", [
    (16.0, 20.0, 0),
    (16.0, 22.0, 1),
    (21.0, 22.0, 1),
])
def test_lub_distance(tmp_path, near, far, expected):
    values = figures(tmp_path, [nplus(near, 0, far, 1)])
    assert values["nplus_areas"] == 1
    assert values["substrate_ties"] == 1
    assert values["lub_violations"] == expected


# LU.b, diagonal, where a square reach would pass both
@pytest.mark.parametrize("offset, expected", [(13.29, 0), (14.0, 1)])
def test_lub_diagonal(tmp_path, offset, expected):
    corner = 1.0 + offset
    values = figures(tmp_path, [nplus(corner, corner, corner + 0.5, corner + 0.5)])
    assert values["lub_violations"] == expected


def test_lub_counts_areas(tmp_path):
    boxes = [nplus(16.0, 0, 22.0, 1), nplus(-22.0, 0, -16.0, 1), nplus(0, 15.0, 1, 20.0)]
    values = figures(tmp_path, boxes)
    assert values["nplus_areas"] == 3
    assert values["lub_violations"] == 2


def test_lub_nplus_in_nwell(tmp_path):
    values = figures(tmp_path, [nplus(30.0, 0, 31.0, 1), (NWELL, (28.0, -2.0, 33.0, 3.0))])
    assert values["nplus_areas"] == 0
    assert values["lub_violations"] == 0


def test_lub_part_outside_nwell(tmp_path):
    values = figures(tmp_path, [nplus(16.0, 0, 30.0, 1), (NWELL, (20.0, -2.0, 40.0, 3.0))])
    assert values["nplus_areas"] == 1
    assert values["lub_violations"] == 0

    values = figures(tmp_path, [nplus(16.0, 0, 30.0, 1), (NWELL, (23.0, -2.0, 40.0, 3.0))])
    assert values["lub_violations"] == 1


def test_lub_tie_in_nwell(tmp_path):
    # A P+ area inside NWell is no substrate tie
    boxes = [nplus(30.0, 0, 31.0, 1), (ACTIV, (25.0, 0, 26.0, 1)), (PSD, (24.9, -0.1, 26.1, 1.1)),
             (NWELL, (24.0, -1.0, 27.0, 2.0))]
    values = figures(tmp_path, boxes)
    assert values["substrate_ties"] == 1
    assert values["lub_violations"] == 1

    values = figures(tmp_path, boxes[:3])
    assert values["substrate_ties"] == 2
    assert values["lub_violations"] == 0


def test_lub_nsd_block(tmp_path):
    # Activ under nSD:block is neither N+ nor a tie
    values = figures(tmp_path, [nplus(30.0, 0, 31.0, 1), (NSD_BLOCK, (29.0, -1.0, 32.0, 2.0))])
    assert values["nplus_areas"] == 0
    assert values["lub_violations"] == 0


# Wide-metal spacing, one line pair per case
@pytest.mark.parametrize("layer, width, space, run_length, expected", [
    ("metal1", 0.5, 0.21, 2.0, 1),
    ("metal1", 0.5, 0.23, 2.0, 0),
    ("metal1", 0.5, 0.21, 1.5, 1),
    ("metal1", 0.5, 0.21, 0.9, 0),
    ("metal1", 0.31, 0.21, 2.0, 1),
    ("metal1", 0.29, 0.21, 2.0, 0),
    ("metal1", 0.2, 0.19, 2.0, 0),
    ("metal2", 0.5, 0.23, 2.0, 1),
    ("metal2", 0.5, 0.25, 2.0, 0),
    ("metal3", 0.5, 0.23, 2.0, 1),
    ("metal3", 0.5, 0.25, 2.0, 0),
    ("metal4", 0.5, 0.23, 2.0, 1),
    ("metal4", 0.5, 0.25, 2.0, 0),
    ("metal5", 0.5, 0.23, 2.0, 1),
    ("metal5", 0.5, 0.25, 2.0, 0),
    ("metal2", 0.35, 0.23, 2.0, 0),
    ("metal2", 0.5, 0.23, 0.9, 0),
    ("metal1", 11.0, 0.55, 12.0, 1),
    ("metal1", 11.0, 0.65, 12.0, 0),
    ("metal1", 11.0, 0.55, 9.0, 0),
    ("metal1", 9.0, 0.55, 12.0, 0),
    ("metal4", 11.0, 0.55, 12.0, 1),
    ("metal4", 11.0, 0.65, 12.0, 0),
    ("topmetal2", 6.0, 4.9, 60.0, 1),
    ("topmetal2", 6.0, 5.1, 60.0, 0),
    ("topmetal2", 6.0, 4.9, 40.0, 0),
    ("topmetal2", 4.0, 4.9, 60.0, 0),
])
def test_wide_space(tmp_path, layer, width, space, run_length, expected):
    neighbour = 2.0 if layer == "topmetal2" else 0.2
    values = figures(tmp_path, line_pair(layer, width, space, run_length, neighbour))
    assert values[f"wide_space_{layer}"] == expected
    assert values["wide_space_violations"] == expected
    for other in LAYERS:
        if other != layer:
            assert values[f"wide_space_{other}"] == 0


@pytest.mark.parametrize("vertical", [False, True])
def test_wide_space_orientation(tmp_path, vertical):
    values = figures(tmp_path, line_pair("metal1", 0.5, 0.21, 2.0, vertical=vertical))
    assert values["wide_space_metal1"] == 1


def test_wide_space_neighbour_below(tmp_path):
    # The narrow line lies below the wide one here
    boxes = [(METAL["metal1"], (METAL_X, 0, METAL_X + 10.0, 0.2)),
             (METAL["metal1"], (METAL_X - 2.0, 0.41, METAL_X + 12.0, 0.91))]
    values = figures(tmp_path, boxes)
    assert values["wide_space_metal1"] == 1


def test_wide_beside_wide_counts_once(tmp_path):
    values = figures(tmp_path, line_pair("metal2", 0.5, 0.23, 2.0, neighbour=0.5))
    assert values["wide_space_metal2"] == 1


def test_wide_space_totals(tmp_path):
    boxes = (line_pair("metal1", 0.5, 0.21, 2.0)
             + line_pair("metal1", 0.5, 0.21, 2.0, y=20.0)
             + line_pair("metal3", 0.5, 0.23, 2.0)
             + line_pair("topmetal2", 6.0, 4.9, 60.0, neighbour=2.0))
    values = figures(tmp_path, boxes)
    assert values["wide_space_metal1"] == 2
    assert values["wide_space_metal3"] == 1
    assert values["wide_space_topmetal2"] == 1
    assert values["wide_space_metal2"] == 0
    assert values["wide_space_violations"] == 4
    assert values["metal1_polygons"] == 5
    assert values["metal3_polygons"] == 2


# Inputs the measurement cannot run on
def assert_fails(result):
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "wide_space_violations" not in result.stdout


def test_missing_file(tmp_path):
    assert_fails(run(tmp_path / "absent.gds"))


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert_fails(run(path))


def test_truncated_file(tmp_path):
    path = write_gds(tmp_path / "whole.gds", TIE + line_pair("metal1", 0.5, 0.21, 2.0))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:200])
    assert_fails(run(cut))


def test_missing_cell(tmp_path):
    path = write_gds(tmp_path / "other.gds", TIE, cell_name="other")
    assert_fails(run(path))
    assert run(path, "--cell", "other").returncode == 0


def test_empty_cell(tmp_path):
    assert_fails(run(write_gds(tmp_path / "empty.gds", [])))


def test_no_activ(tmp_path):
    assert_fails(run(write_gds(tmp_path / "metal.gds", line_pair("metal1", 0.5, 0.21, 2.0))))


def test_no_metal(tmp_path):
    assert_fails(run(write_gds(tmp_path / "activ.gds", TIE[:2])))


# drawn macro

def test_drawn_macro_meets_both_rules():
    """Stands in for the rules bench of signoff/nair_core.toml, which signoff refuses to run."""
    gds = SCRIPT.parents[1] / "build" / "gds" / "nair_core.gds"
    assert gds.is_file(), f"{gds} is missing; make layout draws it"
    result = run(gds)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    print(f"nair_core: {values['lub_violations']} LU.b and {values['wide_space_violations']} wide-metal violations")
    assert int(values["lub_violations"]) == 0
    assert int(values["wide_space_violations"]) == 0
