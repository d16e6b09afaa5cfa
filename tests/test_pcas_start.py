# Tests of the start from pcas held at AVDD
from pathlib import Path

import pytest

from nair import pcas_start, records, sim

CASES = Path(__file__).parent / "cases"

CELL = """* cell
.subckt nair_core AVDD AVSS VREF VREF_S VREF2 VREF2_S TRIM0 TRIM1 TRIM2 TRIM3
rpcas pcas AVSS 1meg
rload AVDD AVSS 3meg
vout VREF AVSS pwl(0 1.0 1.1m 1.0 1.2m 1.1)
vout2 VREF2 AVSS pwl(0 0.45 1.1m 0.45 1.2m 0.5)
.ends nair_core
"""


# port

def test_port_is_added_last():
    text = sim.with_port(CELL, "pcas")
    assert ".subckt nair_core AVDD AVSS VREF VREF_S VREF2 VREF2_S TRIM0 TRIM1 TRIM2 TRIM3 pcas\n" in text
    assert "rpcas pcas AVSS 1meg" in text


def test_port_follows_continued_lines():
    text = sim.with_port(CELL.replace(" TRIM2 TRIM3\n", "\n+ TRIM2 TRIM3\n"), "pcas")
    assert "\n+ TRIM2 TRIM3 pcas\n" in text


@pytest.mark.parametrize("text", [
    CELL.replace("nair_core", "other_cell"),
    CELL + CELL,
    CELL.replace(".ends nair_core\n", ""),
    CELL.replace("TRIM3\n", "TRIM3 pcas\n", 1),
    CELL.replace("rpcas pcas AVSS 1meg", "rpcas pcasx AVSS 1meg\n* pcas"),
])
def test_port_refuses_a_bad_netlist(text):
    with pytest.raises(sim.SimulationError):
        sim.with_port(text, "pcas")


def test_includes_are_inlined(tmp_path):
    (tmp_path / "inner.sp").write_text("rinner a b 1k\n")
    (tmp_path / "outer.sp").write_text('* outer\n.include "inner.sp"\nrouter b c 2k\n')
    assert sim.inline_includes(tmp_path / "outer.sp") == "* outer\nrinner a b 1k\nrouter b c 2k"


def test_missing_include_fails(tmp_path):
    (tmp_path / "outer.sp").write_text(".include missing.sp\n")
    with pytest.raises(sim.SimulationError):
        sim.inline_includes(tmp_path / "outer.sp")


# whole run on a made-up cell with known figures

def run(tmp_path, cell_text, capsys):
    (tmp_path / "cell.sp").write_text(cell_text)
    (tmp_path / "header.sp").write_text("* no models\n.temp 27\n")
    status = pcas_start.main(["--header", str(tmp_path / "header.sp"), "--netlist", str(tmp_path / "cell.sp"),
                              "--dir", str(tmp_path / "run"), "--vdd", "3.0"])
    printed = capsys.readouterr().out
    return status, dict((name, float(value)) for name, value in (line.split(" = ") for line in printed.splitlines()))


def test_known_cell(tmp_path, capsys):
    status, values = run(tmp_path, CELL, capsys)
    print(values)
    assert status == 0
    assert values["pcas_held_v"] == pytest.approx(3.0 * 1e6 / (1e6 + 100), abs=1e-6)
    assert values["hold_pct"] == pytest.approx(100 * 100 / (1e6 + 100), rel=1e-3)
    assert values["vref_at_1ms"] == pytest.approx(1.0, abs=1e-6)
    assert values["vref_v"] == pytest.approx(1.1, abs=1e-6)
    assert values["error_pct"] == pytest.approx(100 * 0.1 / 1.1, rel=1e-4)
    assert values["vref2_at_1ms"] == pytest.approx(0.45, abs=1e-6)
    assert values["vref2_v"] == pytest.approx(0.5, abs=1e-6)
    assert values["error2_pct"] == pytest.approx(100 * 0.05 / 0.5, rel=1e-4)
    assert values["overshoot_pct"] == pytest.approx(0, abs=1e-6)
    assert values["overshoot2_pct"] == pytest.approx(0, abs=1e-6)
    assert values["idd_ua"] == pytest.approx(1.0, rel=1e-3)


# Both outputs jump while pcas is held (10 us), which must not count, and peak after the release
# at 1.3 ms, 3 % and 5 % above their settled values.
BUMPS = CELL.replace("pwl(0 1.0 1.1m 1.0 1.2m 1.1)", "pwl(0 1.0 9u 1.0 10u 1.5 11u 1.0 1.1m 1.0 1.2m 1.1 1.29m 1.1 1.3m 1.133 1.31m 1.1)") \
            .replace("pwl(0 0.45 1.1m 0.45 1.2m 0.5)", "pwl(0 0.45 9u 0.45 10u 0.9 11u 0.45 1.1m 0.45 1.2m 0.5 1.29m 0.5 1.3m 0.525 1.31m 0.5)")


def test_overshoot_after_the_release(tmp_path, capsys):
    assert BUMPS != CELL
    status, values = run(tmp_path, BUMPS, capsys)
    print(values)
    assert status == 0
    assert values["vref_v"] == pytest.approx(1.1, abs=1e-6)
    assert values["overshoot_pct"] == pytest.approx(3.0, rel=1e-4)
    assert values["vref2_v"] == pytest.approx(0.5, abs=1e-6)
    assert values["overshoot2_pct"] == pytest.approx(5.0, rel=1e-4)
    assert values["error_pct"] == pytest.approx(100 * 0.1 / 1.1, rel=1e-4)


def test_dead_vref2_fails(tmp_path, capsys):
    status, values = run(tmp_path, CELL.replace("pwl(0 0.45 1.1m 0.45 1.2m 0.5)", "0"), capsys)
    assert status == 1 and not values


# deck text and a log of the schematic at tt

def test_peaks_are_taken_from_the_release():
    text = pcas_start.deck("* header", CELL, 3.3)
    for output in ("vref", "vref2"):
        assert f"meas tran {output}_peak max v({output}) from={pcas_start.HOLD_S:g} to={pcas_start.STOP_S:g}" in text
    assert "let overshoot_pct = 100*(vref_peak-vref_v)/vref_v" in text
    assert "let overshoot2_pct = 100*(vref2_peak-vref2_v)/vref2_v" in text
    printed = next(line for line in text.splitlines() if line.startswith("print "))
    assert {"overshoot_pct", "overshoot2_pct"} <= set(printed.split())


def test_log_of_the_schematic():
    # pcas_start.log of signoff sim signoff/nair.toml pcas_start --corner tt --schematic
    log = (CASES / "pcas_start_tt.log").read_text()
    values = sim.printed_values(log, ["vref_v", "overshoot_pct", "vref2_v", "overshoot2_pct"])
    peak = records.logged_values(log, "vref_peak")[0]
    peak2 = records.logged_values(log, "vref2_peak")[0]
    assert values["overshoot_pct"] == pytest.approx(100 * (peak - values["vref_v"]) / values["vref_v"], rel=1e-6)
    assert values["overshoot2_pct"] == pytest.approx(100 * (peak2 - values["vref2_v"]) / values["vref2_v"], rel=1e-6)
    assert (values["overshoot_pct"], values["overshoot2_pct"]) == pytest.approx((11.9942, 33.0171), rel=1e-5)


@pytest.mark.parametrize("change", [("overshoot2_pct = 3.3017050223e+01", "overshoot2_pct = nan"),
                                    ("overshoot2_pct = 3.3017050223e+01\n", ""),
                                    ("overshoot_pct = 1.1994200793e+01", "overshoot_pct = 1.1994200793e+01\novershoot_pct = 1")])
def test_garbled_log_fails(change):
    log = (CASES / "pcas_start_tt.log").read_text()
    assert change[0] in log
    with pytest.raises(sim.SimulationError):
        sim.printed_values(log.replace(*change), pcas_start.FIGURES)


def test_cell_without_pcas_fails(tmp_path, capsys):
    status, _ = run(tmp_path, CELL.replace("rpcas pcas AVSS 1meg\n", ""), capsys)
    assert status == 1


def test_missing_netlist_fails(tmp_path, capsys):
    status = pcas_start.main(["--header", str(tmp_path / "header.sp"), "--netlist", str(tmp_path / "none.sp"),
                              "--dir", str(tmp_path / "run"), "--vdd", "3.0"])
    assert status == 1
