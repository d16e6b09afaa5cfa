# Production trim in ngspice

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from nair import sim, trim

ROOT = Path(__file__).parents[1]
NETLIST = ROOT / "circuits" / "nair_core.sp"


def kit_header(folder, seed, kit="ihp-sg13g2"):
    """Typical models with mismatch, laid out as signoff writes them for one sample."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must name the folder that holds the kit"
    models = f"{root}/{kit}/libs.tech/ngspice/models"
    options = tomllib.loads((ROOT / "signoff" / "nair.toml").read_text()).get("spice", {}).get("options", "")
    sections = [("MOSlv", "mos_tt_mismatch"), ("MOShv", "mos_tt_mismatch"), ("RES", "res_typ_mismatch"),
                ("CAP", "cap_typ_mismatch"), ("HBT", "hbt_typ_mismatch"), ("DIO", "dio_tt")]
    lines = [f"* tt sample {seed}", *(f".lib {models}/corner{name}.lib {section}" for name, section in sections),
             f".include {models}/sg13g2_bondpad.lib", f".option seed={seed} {options}", ".temp 27", ".param vdd=3.3"]
    path = Path(folder) / f"header{seed}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_one_process_keeps_one_part(tmp_path):
    # same draw at the same code
    with sim.Simulator(kit_header(tmp_path, 3), NETLIST, 3.3, tmp_path / "seed3") as simulator:
        temperatures, first = simulator.measure(8)
        _, other = simulator.measure(2)
        _, again = simulator.measure(8)
    print(f"seed 3: code 8 reads {first[27]:.7f} V, then code 2 {other[27]:.7f} V, then code 8 {again[27]:.7f} V")
    assert np.array_equal(first, again)
    assert abs(other[27] - first[27]) > 5e-3

    # another draw with another seed
    with sim.Simulator(kit_header(tmp_path, 4), NETLIST, 3.3, tmp_path / "seed4") as simulator:
        _, fourth = simulator.measure(8)
    print(f"seed 4: code 8 reads {fourth[27]:.7f} V")
    # One draw reads back bit for bit, so any offset far above the solver's noise is another draw
    assert abs(fourth[27] - first[27]) > 5e-5


def test_command_prints_every_figure(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(kit_header(tmp_path, 3)), SIGNOFF_NETLIST=str(NETLIST),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3")
    environment.pop("SPICE_USERINIT_DIR", None)
    done = subprocess.run([sys.executable, "-m", "nair.trim"], cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["code", "d_code8_mv", "vref_untrimmed_v", "tc_untrimmed_ppm", "vref_v", "tc_ppm",
                             "vref2_untrimmed_v", "tc2_untrimmed_ppm", "vref2_v", "tc2_ppm", "clipped"]
    assert 0 <= int(figures["code"]) <= 15
    assert figures["clipped"] == str(int(trim.DESIGN_MAP.clipped(float(figures["d_code8_mv"]))))
    assert trim.DESIGN_MAP.code(float(figures["d_code8_mv"])) == int(figures["code"])
    assert 1.0 < float(figures["vref_v"]) < 1.2
    assert 0 < float(figures["tc_ppm"]) <= float(figures["tc_untrimmed_ppm"])
    assert 0.43 < float(figures["vref2_v"]) < 0.51
    assert 0 < float(figures["tc2_ppm"])


def test_unknown_kit_fails(tmp_path):
    header = kit_header(tmp_path, 3, kit="nokit")
    with pytest.raises(sim.SimulationError):
        with sim.Simulator(header, NETLIST, 3.3, tmp_path / "nokit") as simulator:
            simulator.measure(8)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(NETLIST),
                       SIGNOFF_DIR=str(tmp_path / "command"), SIGNOFF_VDD="3.3")
    done = subprocess.run([sys.executable, "-m", "nair.trim"], cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode != 0
    assert "tc_ppm" not in done.stdout


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    with pytest.raises(sim.SimulationError):
        with sim.Simulator(kit_header(tmp_path, 3), netlist, 3.3, tmp_path / "empty") as simulator:
            simulator.measure(8)


def test_settled_point_follows_the_operating_point(tmp_path):
    with sim.Simulator(kit_header(tmp_path, 3), NETLIST, 3.3, tmp_path / "point") as simulator:
        for temperature, load, output in ((70.0, 2e-8, "vref2"), (27.0, -2e-8, "vref"), (0.0, 0.0, "vref")):
            swept, idd = simulator.settled_point(8, temperature, ("vref", "vref2"), load, output=output)
            solved = simulator.probe(8, temperature, ("vref", "vref2"), load, output=output)
            current = -sim.printed_values(simulator.command("print i(vsupply)"), ["i(vsupply)"])["i(vsupply)"]
            print(f"{temperature:g} C, {load * 1e9:+g} nA on {output}: swept {swept}, {idd * 1e6:.5f} uA; "
                  f"solved {solved}, {current * 1e6:.5f} uA")
            for node in ("vref", "vref2"):
                assert swept[node] == pytest.approx(solved[node], abs=1e-6)
            assert idd == pytest.approx(current, rel=1e-3)
            assert 0.3e-6 < idd < 3e-6

        # a load on one output moves that output alone
        low, _ = simulator.settled_point(8, 27.0, ("vref", "vref2"), 2e-8, output="vref2")
        high, _ = simulator.settled_point(8, 27.0, ("vref", "vref2"), -2e-8, output="vref2")
        assert high["vref2"] - low["vref2"] > 1e-3
        assert abs(high["vref"] - low["vref"]) < 1e-4


def test_settled_point_of_no_output_fails(tmp_path):
    with sim.Simulator(kit_header(tmp_path, 3), NETLIST, 3.3, tmp_path / "nooutput") as simulator:
        with pytest.raises(sim.SimulationError):
            simulator.settled_point(8, 27.0, ("vref",), 2e-8, output="vdd")
        with pytest.raises(sim.SimulationError):
            simulator.settled_point(8, 27.0, ("vref",), largest_step=0.0)
