# Datasheet figures, without a simulator

import math
from pathlib import Path

import numpy as np
import pytest

from nair import plots, sim

CASES = Path(__file__).parent / "cases"
LOOP = CASES / "characterize_loop_3rows.txt"


# wrdata files

def test_reads_three_rows_by_name():
    columns = sim.read_wrdata(LOOP, ["loop_db", "loop_deg"])
    assert list(columns) == ["frequency", "loop_db", "loop_deg"]
    assert columns["frequency"].tolist() == [1e3, 1e4, 1e5]
    assert columns["loop_db"].tolist() == [20.0, 10.0, -10.0]
    assert columns["loop_deg"].tolist() == [-90.0, -100.0, -120.0]


def test_names_must_match_the_header():
    with pytest.raises(sim.SimulationError):
        sim.read_wrdata(LOOP, ["loop_deg", "loop_db"])
    with pytest.raises(sim.SimulationError):
        sim.read_wrdata(LOOP, ["loop_db"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.read_wrdata(tmp_path / "loop.txt", ["loop_db", "loop_deg"])


@pytest.mark.parametrize("text", [
    "",
    " frequency loop_db loop_deg\n",
    " frequency loop_db loop_deg\n 1e3 20 -90\n 1e4 10\n",
    " frequency loop_db loop_deg\n 1e3 20 -90 0\n",
    " frequency loop_db loop_deg\n 1e3 20 abc\n",
    " frequency loop_db loop_deg\n 1e3 nan -90\n",
    " 1e3 20 -90\n 1e4 10 -100\n",
])
def test_garbled_file_raises(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(sim.SimulationError):
        sim.read_wrdata(path, ["loop_db", "loop_deg"])


# unity-gain frequency and phase margin

def single_pole(frequency, gain=1000.0, pole_hz=10.0):
    loop = gain / (1 + 1j * frequency / pole_hz)
    return 20 * np.log10(np.abs(loop)), np.degrees(np.angle(loop))


def test_crossing_of_the_three_row_case():
    columns = sim.read_wrdata(LOOP, ["loop_db", "loop_deg"])
    ugf, margin = plots.unity_gain(columns["frequency"], columns["loop_db"], columns["loop_deg"])
    assert ugf == pytest.approx(10 ** 4.5, rel=1e-12)
    assert margin == pytest.approx(70.0, rel=1e-12)


def test_single_pole_loop():
    frequency = np.logspace(-1, 8, 181)
    gain_db, phase_deg = single_pole(frequency)
    ugf, margin = plots.unity_gain(frequency, gain_db, phase_deg)
    assert ugf == pytest.approx(1e4, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.2)


def test_first_fall_through_unity_is_taken():
    # Falls through 0 dB at 100 Hz, returns at 1 kHz, and falls again at 10 kHz.
    frequency = np.array([10.0, 100.0, 1e3, 1e4, 1e5])
    gain_db = np.array([10.0, 0.0, -5.0, 0.0, -10.0])
    ugf, margin = plots.unity_gain(frequency, gain_db, np.array([-10.0, -20.0, -30.0, -40.0, -50.0]))
    assert (ugf, margin) == (pytest.approx(100.0), pytest.approx(160.0))
    gain_db = np.array([10.0, 5.0, -5.0, 5.0, -10.0])
    ugf, _ = plots.unity_gain(frequency, gain_db, np.zeros(5))
    assert ugf == pytest.approx(10 ** 2.5, rel=1e-12)


@pytest.mark.parametrize("frequency, gain_db, phase_deg", [
    ([1.0, 10.0, 100.0], [-10.0, 0.5, 5.0], [0.0, 0.0, 0.0]),
    ([1.0, 10.0, 100.0], [10.0, 5.0, 1.0], [0.0, 0.0, 0.0]),
    ([1.0, 10.0, 100.0], [10.0, math.nan, -1.0], [0.0, 0.0, 0.0]),
    ([1.0, 10.0], [10.0, -10.0, -20.0], [0.0, 0.0, 0.0]),
    ([10.0, 1.0, 100.0], [10.0, 5.0, -1.0], [0.0, 0.0, 0.0]),
    ([0.0, 1.0, 100.0], [10.0, 5.0, -1.0], [0.0, 0.0, 0.0]),
])
def test_crossing_refuses_a_bad_loop(frequency, gain_db, phase_deg):
    with pytest.raises(sim.SimulationError):
        plots.unity_gain(frequency, gain_db, phase_deg)


# start-up settling

def test_settling_of_a_known_step():
    time = np.arange(0, 11) * 1e-6
    volts = np.array([0.0, 0.5, 1.5, 1.2, 1.05, 1.02, 1.005, 1.0, 1.0, 1.0, 1.0])
    figures = plots.settling(time, volts)
    assert figures == {"final_v": 1.0, "peak_v": 1.5, "peak_s": 2e-6, "settled_s": pytest.approx(6e-6)}
    # an undershoot settles the same way
    figures = plots.settling(time, 2.0 - volts + 0.0 * time)
    assert figures["settled_s"] == pytest.approx(6e-6)
    assert figures["peak_v"] == 2.0 and figures["peak_s"] == 0.0


@pytest.mark.parametrize("time, volts", [
    ([0.0, 1.0, 2.0], [0.0, 0.5, 0.0]),
    ([0.0, 1.0], [0.0, 0.5, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
])
def test_settling_refuses_a_bad_record(time, volts):
    with pytest.raises(sim.SimulationError):
        plots.settling(time, volts)


# decks

def test_bench_deck_keeps_the_bench_and_adds_lines(tmp_path, monkeypatch):
    (tmp_path / sim.KIT).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    corner = sim.Corner("tt", "tt", 3.3, 27)
    bench = tmp_path / "bench.sp"
    bench.write_text("nair test bench\nvsup vdd 0 {vdd}\n.tran 1u 1m\n.end\n")
    deck = plots.bench_deck(bench, corner, ["wrdata a.txt v(vref)"])
    assert deck.startswith("nair test bench\n")
    assert ".tran 1u 1m\n.control\nrun\nwrdata a.txt v(vref)\n.endc\n" in deck
    assert deck.count(".end\n") == 1 and deck.rstrip().endswith(".end")

    bench.write_text("nair test bench\n.control\nop\n.endc\n.end\n")
    deck = plots.bench_deck(bench, corner, ["wrdata a.txt v(vref)"])
    assert ".control\nop\nwrdata a.txt v(vref)\n.endc\n" in deck and "\nrun\n" not in deck

    bench.write_text("nair test bench\n.control\nop\n.endc\n.control\nop\n.endc\n")
    with pytest.raises(sim.SimulationError):
        plots.bench_deck(bench, corner, [])
    with pytest.raises(sim.SimulationError):
        plots.bench_deck(tmp_path / "none.sp", corner, [])
