# Tests of the selft=0 copy of the extracted netlist

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from selft_off import NetlistError, selft_off  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout/selft_off.py"
NETLIST = """* extracted
.subckt nair_core AVDD AVSS VREF
X1 VREF vbe AVDD AVDD sg13_hv_pmos w=1u l=10u
X281 vbe vbe AVSS AVSS npn13g2 nx=1
X282 vbe vbe AVSS AVSS NPN13G2 nx=1
.ends
"""


def test_every_npn_gets_selft_off_and_nothing_else_changes():
    text, count = selft_off(NETLIST)
    assert count == 2
    lines = text.splitlines()
    assert lines[3] == "X281 vbe vbe AVSS AVSS npn13g2 nx=1 selft=0"
    assert lines[4] == "X282 vbe vbe AVSS AVSS NPN13G2 nx=1 selft=0"
    assert lines[2] == "X1 VREF vbe AVDD AVDD sg13_hv_pmos w=1u l=10u"
    assert [line for i, line in enumerate(lines) if i not in (3, 4)] == [line for i, line in enumerate(NETLIST.splitlines()) if i not in (3, 4)]


def test_a_netlist_without_npn_fails():
    with pytest.raises(NetlistError, match="no npn13g2"):
        selft_off("* empty\n.subckt nair_core AVDD AVSS\n.ends\n")


def test_an_npn_that_already_sets_selft_fails():
    with pytest.raises(NetlistError, match="already sets selft"):
        selft_off("X1 vbe vbe AVSS AVSS npn13g2 nx=1 selft=1\n")


def test_a_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert not (tmp_path / "out.spice").exists()


def test_the_script_writes_the_copy(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(NETLIST)
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "out.spice").read_text().count("selft=0") == 2
