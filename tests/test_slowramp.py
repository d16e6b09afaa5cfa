# Tests of the start-up's own supply and the slow-ramp command
import sys
from pathlib import Path

import pytest

from nair import sim, slowramp

CASES = Path(__file__).parent / "cases"
EXTRACTED = (CASES / "startup_supply_flat.sp").read_text()
SCHEMATIC = (CASES / "startup_supply_schematic.sp").read_text()
PORTS = ".subckt nair_core AVDD AVSS VREF VREF_S VREF2 VREF2_S TRIM0 TRIM1 TRIM2 TRIM3"


def say(text):
    print(f"test_slowramp: {text}", file=sys.stderr)


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line.strip() and not line.startswith(("*", "."))}


# start-up supply on the extracted netlist

def test_extracted_devices_move_to_the_port():
    say("rewriting the extracted form")
    text = sim.startup_supply(EXTRACTED)
    assert f"{PORTS} startup_avdd\n" in text
    devices = lines_of(text)

    # the chain's top device and the arm capacitor, every AVDD node of them
    assert devices["X162"].startswith("X162 startup_avdd xstartup_l1 xstartup_l1 startup_avdd sg13_hv_pmos")
    assert devices["X98"].startswith("X98 startup_avdd xstartup_arm startup_avdd startup_avdd sg13_hv_pmos ad=1.36p")

    # the pgate kick's bulk, though its channel sits on core nets
    assert devices["X199"].startswith("X199 xstartup_kx pcas pgate startup_avdd sg13_hv_pmos")

    # core devices and wiring capacitance stay on AVDD
    assert devices["X300"] == "X300 pgate pgate AVDD AVDD sg13_hv_pmos"
    assert "\n+ w=2u l=20u\n" in text
    assert devices["Cw40"] == "Cw40 AVDD xstartup_arm 1.3123e-14"
    for name in ("X0", "X15", "X83"):
        assert devices[name] == lines_of(EXTRACTED)[name]


def test_schematic_instance_moves_to_the_port():
    say("rewriting the schematic form")
    text = sim.startup_supply(SCHEMATIC)
    devices = lines_of(text)
    assert devices["xstartup"] == "xstartup startup_avdd AVSS pgate pcas kick nair_startup"
    assert devices["xisq"] == "xisq AVDD AVSS kick pgate pcas nair_isq"
    assert f"{PORTS} startup_avdd\n" in text

    # the start-up's own definition is left alone
    assert ".subckt nair_startup vdd vss pgate pcas kick\nxl1 vdd l1 l1 vdd" in text


@pytest.mark.parametrize("text, reason", [
    # only the kick's bulk is left on AVDD, no drain or source
    ("\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("X98 ", "X162 "))), "drain or source"),
    (EXTRACTED.replace("xstartup_", "xstart_"), "drain or source"),
    (SCHEMATIC.replace("xstartup AVDD", "xstartup VDD"), "drain or source"),
    (EXTRACTED.replace("xtapbuffer_mir AVSS AVSS", "xtapbuffer_mir startup_avdd AVSS", 1), "already has"),
    (EXTRACTED.replace("nair_core", "other_core"), "0 times"),
    (EXTRACTED + EXTRACTED, "2 times"),
    (EXTRACTED.replace(".ends nair_core\n", ""), "no .ends"),
])
def test_supply_refuses_a_netlist_without_start_up_devices(text, reason):
    with pytest.raises(sim.SimulationError, match=reason):
        sim.startup_supply(text)


# start-up and core nets by name

def test_nets_by_their_flat_and_hierarchical_names():
    assert sim.startup_net(EXTRACTED, "arm") == "xdut.xstartup_arm"
    assert sim.startup_net(SCHEMATIC, "arm") == "xdut.xstartup.arm"

    # a port of the start-up is the core's net at that position
    assert sim.startup_net(SCHEMATIC, "kick") == "xdut.kick"
    assert sim.core_net(EXTRACTED, "pgate") == "xdut.pgate"
    assert sim.core_net(SCHEMATIC, "kick") == "xdut.kick"


@pytest.mark.parametrize("text, net", [(EXTRACTED, "wgate"), (SCHEMATIC, "wgate"), (SCHEMATIC.replace("xd arm", "xd armed"), "arm")])
def test_missing_start_up_net_fails(text, net):
    with pytest.raises(sim.SimulationError):
        sim.startup_net(text, net)


def test_missing_core_net_fails():
    with pytest.raises(sim.SimulationError, match="connects to vbe"):
        sim.core_net(EXTRACTED, "vbe")


# the command on a stand-in of the extracted form

def run(tmp_path, cell, capsys, deck=None):
    (tmp_path / "cell.sp").write_text(cell)
    (tmp_path / "header.sp").write_text("* no models\n.temp 27\n")
    arguments = ["--header", str(tmp_path / "header.sp"), "--netlist", str(tmp_path / "cell.sp"), "--dir", str(tmp_path / "run"),
                 "--vdd", "3.3"]
    if deck:
        (tmp_path / "deck.sp").write_text(deck)
        arguments += ["--deck", str(tmp_path / "deck.sp")]
    status = slowramp.main(arguments)
    printed = capsys.readouterr().out
    return status, dict((name, float(value)) for name, value in (line.split(" = ") for line in printed.splitlines()))


def test_command_reads_the_chain_current(tmp_path, capsys):
    say("running the slow ramp on the stand-in chain")
    status, values = run(tmp_path, (CASES / "slowramp_flat_cell.sp").read_text(), capsys)
    assert status == 0
    assert set(values) == set(slowramp.FIGURES)

    # 3.3 V over 300 Mohm, less the share of the 10 ohm source
    assert values["startup_na"] == pytest.approx(11.0, rel=1e-4)
    assert values["idd_ua"] == pytest.approx(1.0 + 0.011, rel=1e-4)
    assert values["vref_v"] == pytest.approx(1.06, rel=1e-6)
    assert values["vref2_v"] == pytest.approx(0.47, rel=1e-6)
    assert values["error_pct"] == pytest.approx(0, abs=1e-6)
    assert values["vref2_peak_v"] == pytest.approx(0.47, rel=1e-6)


def test_command_fails_without_the_chain(tmp_path, capsys):
    cell = (CASES / "slowramp_flat_cell.sp").read_text().replace("xstartup_l1", "core_l1")
    status, values = run(tmp_path, cell, capsys)
    assert status == 1 and not values


def test_command_fails_on_a_run_cut_short(tmp_path, capsys):
    deck = slowramp.DECK.read_text()
    assert deck.count(".tran 1u 5m 0 1u") == 1
    status, values = run(tmp_path, (CASES / "slowramp_flat_cell.sp").read_text(), capsys, deck.replace(".tran 1u 5m 0 1u", ".tran 1u 4.7m 0 1u"))
    assert status == 1 and not values


@pytest.mark.parametrize("change", [("nair start-up", "start-up"), (".end\n", ""), ("{vdd}", "3.3")])
def test_command_refuses_a_garbled_deck(change):
    deck = slowramp.DECK.read_text()
    assert change[0] in deck
    with pytest.raises(sim.SimulationError):
        slowramp.deck(deck.replace(*change), "* header", "* cells", 3.3)
