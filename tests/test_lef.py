# Tests of the macro's LEF
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import lef  # noqa: E402

CASES = ROOT / "tests" / "cases"
WRITTEN = ROOT / "build" / "lef" / "nair_core.lef"
SCHEMATIC = ROOT / "circuits" / "nair_core.sp"


def say(text):
    print(f"test_lef: {text}", flush=True)


# Draw a small macro with labelled Metal4 pins
def write_gds(path, pins, outline=(0, 0, 10, 20)):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("nair_core")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(*outline))
    for name, (x1, y1, x2, y2) in pins.items():
        for purpose in (0, 2):
            cell.shapes(layout.layer(50, purpose)).insert(db.DBox(x1, y1, x2, y2))
        cell.shapes(layout.layer(50, 25)).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))
    layout.write(str(path))
    return path


def write_schematic(path, names):
    path.write_text(f".subckt nair_core {' '.join(names)}\n.ends nair_core\n")
    return path


# The written LEF
def test_written_lef_obstructs_the_whole_outline_on_the_top_metals():
    say(f"reading {WRITTEN}")
    written = lef.read_lef(WRITTEN.read_text())
    for layer in ("TopMetal1", "TopMetal2"):
        assert lef.uncovered_um2(written, layer) == 0, layer
        assert not any(layer == pin_layer for shapes in written["pins"].values() for pin_layer, _ in shapes)
    for layer in lef.METALS:
        assert lef.uncovered_um2(written, layer) == 0, layer


def test_written_lef_has_every_port_at_the_edge():
    written = lef.read_lef(WRITTEN.read_text())
    width, height = written["size"]
    assert sorted(written["pins"]) == sorted(lef.ports(SCHEMATIC))
    for name, shapes in written["pins"].items():
        for layer, (x1, y1, x2, y2) in shapes:
            assert layer == "Metal4", name
            assert 0 in (x1, y1) or x2 == width or y2 == height, name
    for name in ("AVDD", "AVSS"):
        (_, (x1, _, x2, _)), = written["pins"][name]
        assert x2 - x1 >= 2.0, name


def test_written_lef_size_is_the_drawn_outline():
    written = lef.read_lef(WRITTEN.read_text())
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / "nair_core.gds"))
    outline = layout.cell("nair_core").dbbox()
    assert written["size"] == pytest.approx((outline.width(), outline.height()), abs=1e-6)


# Obstruction gaps of known size
def test_gap_on_topmetal2_is_measured():
    case = lef.read_lef((CASES / "lef_topmetal2_gap.lef").read_text())
    say("TopMetal2 open on 2 x 3 um, TopMetal1 whole")
    assert lef.uncovered_um2(case, "TopMetal2") == pytest.approx(6.0)
    assert lef.uncovered_um2(case, "TopMetal1") == 0
    assert lef.uncovered_um2(case, "Metal4") == 0


def test_gap_on_topmetal1_is_measured():
    text = (CASES / "lef_topmetal2_gap.lef").read_text()
    text = text.replace("RECT 0 0 10 20 ;", "RECT 0 0 10 12.5 ;")
    text = text.replace("RECT 0 0 10 17 ;", "RECT 0 0 10 17 ;\n      RECT 0 17 2 20 ;")
    case = lef.read_lef(text)
    say("TopMetal1 open on 10 x 7.5 um, TopMetal2 whole")
    assert lef.uncovered_um2(case, "TopMetal1") == pytest.approx(75.0)
    assert lef.uncovered_um2(case, "TopMetal2") == 0


def test_pin_shape_counts_as_covered_only_on_its_own_layer():
    text = (CASES / "lef_topmetal2_gap.lef").read_text().replace("      RECT 0 19 4 20 ;\n", "")
    case = lef.read_lef(text)
    assert lef.uncovered_um2(case, "Metal4") == pytest.approx(4.0)


def test_missing_layer_is_uncovered():
    text = (CASES / "lef_topmetal2_gap.lef").read_text()
    text = text.replace("    LAYER TopMetal1 ;\n      RECT 0 0 10 20 ;\n", "")
    case = lef.read_lef(text)
    assert lef.uncovered_um2(case, "TopMetal1") == pytest.approx(200.0)


# Garbled input
def test_garbled_lef_fails():
    with pytest.raises(lef.LefError):
        lef.read_lef((CASES / "lef_garbled.lef").read_text())


@pytest.mark.parametrize("change", [("SIZE 10 BY 20 ;", ""), ("END LIBRARY", ""), ("LAYER TopMetal2", "LAYER Metal9"),
                                    ("RECT 0 0 10 17 ;", "RECT 0 0 ten 17 ;"), ("USE ANALOG ;", "USE CLOCKED ;")])
def test_damaged_lef_fails(change):
    text = (CASES / "lef_topmetal2_gap.lef").read_text()
    assert change[0] in text
    with pytest.raises(lef.LefError):
        lef.read_lef(text.replace(change[0], change[1]))


# Writing from a drawn macro
def test_write_lef_cuts_the_pins_out_of_the_obstruction(tmp_path):
    gds = write_gds(tmp_path / "m.gds", {"VREF": (4, 19, 5, 20), "AVSS": (0, 0, 3, 2)})
    text = lef.write_lef(str(gds), str(write_schematic(tmp_path / "m.sp", ["AVSS", "VREF"])))
    written = lef.read_lef(text)
    assert written["size"] == (10.0, 20.0)
    assert written["pins"]["VREF"] == [("Metal4", (4.0, 19.0, 5.0, 20.0))]
    assert written["pins"]["AVSS"] == [("Metal4", (0.0, 0.0, 3.0, 2.0))]
    obstructed = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in written["obs"]["Metal4"])
    assert obstructed == pytest.approx(200 - 1 - 6)
    assert sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in written["obs"]["TopMetal2"]) == pytest.approx(200)
    assert "USE GROUND ;" in text and "DIRECTION OUTPUT ;" in text


def test_pin_inside_the_outline_fails(tmp_path):
    gds = write_gds(tmp_path / "m.gds", {"VREF": (4, 18, 5, 19)})
    with pytest.raises(lef.LefError, match="edge"):
        lef.write_lef(str(gds), str(write_schematic(tmp_path / "m.sp", ["VREF"])))


def test_port_without_pin_fails(tmp_path):
    gds = write_gds(tmp_path / "m.gds", {"VREF": (4, 19, 5, 20)})
    with pytest.raises(lef.LefError, match="VREF_S"):
        lef.write_lef(str(gds), str(write_schematic(tmp_path / "m.sp", ["VREF", "VREF_S"])))


def test_macro_off_the_origin_fails(tmp_path):
    gds = write_gds(tmp_path / "m.gds", {"VREF": (4, 19, 5, 20)}, outline=(-1, 0, 10, 20))
    with pytest.raises(lef.LefError, match="origin"):
        lef.write_lef(str(gds), str(write_schematic(tmp_path / "m.sp", ["VREF"])))


def test_script_fails_on_a_missing_gds(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "lef.py"), str(tmp_path / "none.gds"),
                             str(tmp_path / "out.lef"), "--schematic", str(SCHEMATIC)], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.lef").exists()
