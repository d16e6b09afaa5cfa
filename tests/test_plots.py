# Datasheet figures, without a simulator

import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nair import plots, records, sim
from nair.boxtc import MeasurementError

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


# supply rejection

def test_rejection_of_known_gains():
    rejection = plots.rejection_db([0.1, 1e-3j, -1e-4, 3e-3 + 4e-3j])
    assert rejection.tolist() == pytest.approx([20.0, 60.0, 80.0, 20 * math.log10(200)], rel=1e-12)


@pytest.mark.parametrize("gain", [[], [0.1, 0.0], [0.1, math.nan], [[0.1, 0.2]], ["a", "b"]])
def test_rejection_refuses_a_bad_gain(gain):
    with pytest.raises(sim.SimulationError):
        plots.rejection_db(gain)


def test_value_at_a_frequency_is_log_interpolated():
    frequency = np.array([10.0, 1e3, 1e5])
    values = np.array([80.0, 60.0, 20.0])
    assert plots.value_at_frequency(frequency, values, 100.0) == pytest.approx(70.0, rel=1e-12)
    assert plots.value_at_frequency(frequency, values, 1e4) == pytest.approx(40.0, rel=1e-12)
    assert plots.value_at_frequency(frequency, values, 10.0) == 80.0


@pytest.mark.parametrize("frequency, values, target", [
    ([10.0, 1e3], [80.0, 60.0], 1.0),
    ([10.0, 1e3], [80.0, 60.0], 1e4),
    ([1e3, 10.0], [80.0, 60.0], 100.0),
    ([0.0, 1e3], [80.0, 60.0], 100.0),
    ([10.0, 1e3], [80.0, math.nan], 100.0),
    ([10.0, 1e3, 1e4], [80.0, 60.0], 100.0),
])
def test_value_at_a_frequency_refuses_a_bad_curve(frequency, values, target):
    with pytest.raises(sim.SimulationError):
        plots.value_at_frequency(frequency, values, target)


def test_frequency_text():
    assert [plots.frequency_text(value) for value in (1.0, 100.0, 2.5e3, 25e6, 1e9)] == ["1 Hz", "100 Hz", "2.5 kHz", "25 MHz", "1 GHz"]


def capture_lines(monkeypatch, drawn):
    real = plots.save

    def keep(pyplot, fig, path, colours=None):
        axes = fig.axes[0]
        drawn.append({"title": axes.get_title(),
                      "lines": [(line.get_label(), line.get_linestyle(), line.get_color()) for line in axes.get_lines()
                                if not line.get_label().startswith("_")]})
        real(pyplot, fig, path, colours)

    monkeypatch.setattr(plots, "save", keep)


def test_rejection_draws_each_output_and_extra_curves(tmp_path, monkeypatch):
    drawn = []
    capture_lines(monkeypatch, drawn)
    frequency = np.logspace(0, 9, 10)
    curves = {"tt": {"vref": (frequency, 60.0 - np.log10(frequency)), "vref2": (frequency, 50.0 - np.log10(frequency))},
              "ff_hot": {"vref": (frequency, 65.0 - np.log10(frequency)), "vref2": (frequency, 55.0 - np.log10(frequency))}}
    plots.draw_rejection(curves, "test", tmp_path / "rejection.png", extra=[("model", frequency, 70.0 - np.log10(frequency))])
    lines = drawn[0]["lines"]
    assert [(label, style) for label, style, _ in lines] == [("VREF, tt", "-"), ("VREF2, tt", "--"), ("VREF, ff_hot", "-"),
                                                             ("VREF2, ff_hot", "--"), ("model", ":")]
    # each corner keeps one colour for both outputs, and the corners differ
    assert lines[0][2] == lines[1][2] and lines[2][2] == lines[3][2] and lines[0][2] != lines[2][2]
    assert (tmp_path / "rejection.png").stat().st_size > 0


def test_rejection_refuses_an_unknown_output(tmp_path):
    frequency = np.logspace(0, 9, 10)
    with pytest.raises(sim.SimulationError):
        plots.draw_rejection({"tt": {"vtap": (frequency, frequency)}}, "test", tmp_path / "rejection.png")


CASE_GAINS = CASES / "supply_gains_4rows.txt"


def test_supply_gains_of_the_four_row_case():
    frequency, gains = sim.supply_gains(CASE_GAINS, ("vref", "vref2"))
    assert frequency.tolist() == [1.0, 100.0, 1e4, 25e6]
    assert gains["vref"].tolist() == [1e-3, -1e-3j, -1e-2, 3e-3 + 4e-3j]
    assert gains["vref2"].tolist() == [1e-2, 6e-3 + 8e-3j, 0.1j, -0.1]
    assert plots.rejection_db(gains["vref2"]).tolist() == pytest.approx([40.0, 40.0, 20.0, 20.0], rel=1e-12)


def test_supply_gains_read_one_output_alone(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency real(v(vref2)) imag(v(vref2))\n 1 0.01 0\n 10 0 0.001\n")
    frequency, gains = sim.supply_gains(path, ("vref2",))
    assert list(gains) == ["vref2"] and gains["vref2"].tolist() == [0.01, 0.001j]


@pytest.mark.parametrize("text, nodes", [
    (None, ("vref", "vref2")),
    (" frequency real(v(vref)) imag(v(vref))\n 1 1e-3 0\n 10 1e-3 0\n", ("vref", "vref2")),
    (" frequency real(v(vref2)) imag(v(vref2)) real(v(vref)) imag(v(vref))\n 1 1 0 1 0\n 10 1 0 1 0\n", ("vref", "vref2")),
    (" frequency imag(v(vref)) real(v(vref))\n 1 0 1e-3\n 10 0 1e-3\n", ("vref",)),
    (" frequency real(v(vref)) imag(v(vref))\n 1 1e-3 0\n 1 1e-3 0\n", ("vref",)),
    (" frequency real(v(vref)) imag(v(vref))\n 10 1e-3 0\n 1 1e-3 0\n", ("vref",)),
    (" frequency real(v(vref)) imag(v(vref))\n 1 1e-3 0\n", ("vref",)),
    (" frequency real(v(vref)) imag(v(vref))\n 1 nan 0\n 10 1e-3 0\n", ("vref",)),
    (" frequency real(v(vref)) imag(v(vref))\n 1 1e-3\n 10 1e-3 0\n", ("vref",)),
    (" frequency real(v(vref)) imag(v(vref))\n 1 1e-3 0\n", ()),
])
def test_supply_gains_refuse_a_missing_or_garbled_file(tmp_path, text, nodes):
    path = tmp_path / "ac.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sim.SimulationError):
        sim.supply_gains(path, nodes)


def test_rejection_figures_keep_the_outputs_apart():
    corner = sim.Corner("tt", "tt", 3.3, 27)
    frequency, gains = sim.supply_gains(CASE_GAINS, ("vref", "vref2"))
    curves, figures = plots.rejection_figures(corner, frequency, gains)
    assert list(curves) == ["vref", "vref2"]
    assert figures == {"tt_100hz_db": pytest.approx(60.0), "tt_25mhz_db": pytest.approx(20 * math.log10(200)),
                       "tt_vref2_100hz_db": pytest.approx(40.0), "tt_vref2_25mhz_db": pytest.approx(20.0)}


class Supply:
    """Stand-in for the pipe simulator, with the gains of the four-row case at every corner."""

    def __call__(self, corner, netlist, folder):
        self.corner = corner
        return self

    def __enter__(self):
        return self

    def __exit__(self, *_):
        pass

    def supply_responses(self, code, temperature, frequencies, nodes, vdd=None):
        frequency, gains = sim.supply_gains(CASE_GAINS, nodes)
        # ff_hot rejects 6 dB less on VREF2
        if self.corner.name == "ff_hot":
            gains["vref2"] = gains["vref2"] * 2
        return frequency, gains


def test_supply_rejection_of_both_outputs_names_the_run(tmp_path, monkeypatch):
    drawn = []
    capture_lines(monkeypatch, drawn)
    monkeypatch.setattr(sim.Simulator, "at_corner", Supply())
    monkeypatch.setattr(plots, "REJECTION_SWEEP", (1.0, 25e6, 10))
    corners = [sim.Corner("tt", "tt", 3.3, 27), sim.Corner("ff_hot", "ff", 3.6, 70)]
    run = sim.run_name("extracted layout", "abc1234", "clean tree", "0123456789ab")
    figures = plots.supply_rejection(corners, tmp_path / "core.spice", run, tmp_path, tmp_path / "rejection.png")
    assert figures["tt_vref2_100hz_db"] == pytest.approx(40.0)
    assert figures["ff_hot_vref2_100hz_db"] == pytest.approx(40.0 - 20 * math.log10(2))
    assert figures["ff_hot_100hz_db"] == pytest.approx(60.0)
    assert "extracted layout, netlist sha256 0123456789ab, commit abc1234, clean tree" in drawn[0]["title"]
    assert [label for label, _, _ in drawn[0]["lines"]] == ["VREF, tt (3.3 V, 27 C)", "VREF2, tt (3.3 V, 27 C)",
                                                           "VREF, ff_hot (3.6 V, 70 C)", "VREF2, ff_hot (3.6 V, 70 C)"]


# runs

def git(folder, *words):
    subprocess.run(["git", *words], cwd=folder, check=True, capture_output=True,
                   env={**os.environ, "GIT_AUTHOR_NAME": "test", "GIT_AUTHOR_EMAIL": "test@localhost",
                        "GIT_COMMITTER_NAME": "test", "GIT_COMMITTER_EMAIL": "test@localhost"})


def test_tree_state_sees_every_change(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    with pytest.raises(sim.SimulationError):
        sim.tree_state()
    git(tmp_path, "init", "-q")
    (tmp_path / "a.txt").write_text("a\n")
    git(tmp_path, "add", "a.txt")
    git(tmp_path, "commit", "-q", "-m", "a")
    assert sim.tree_state() == "clean tree"
    (tmp_path / "a.txt").write_text("b\n")
    assert sim.tree_state() == "tree with 1 uncommitted change"
    (tmp_path / "b.txt").write_text("b\n")
    assert sim.tree_state() == "tree with 2 uncommitted changes"


# mismatch samples of the trim

CORNER = sim.Corner("tt", "tt", 3.3, 27.0)
GRID = np.arange(0.0, 71.0)


def sweep_text(temperatures, vref, vref2):
    return " temp-sweep v(vref) v(vref2)\n" + "".join(f" {t:g} {a:.10f} {b:.10f}\n" for t, a, b in zip(temperatures, vref, vref2))


def write_sample(spec, number, code, offset=0.0, printed=None, printed2=None, slope2=2e-5):
    folder = spec / "trim" / f"tt_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(
        f"* tt sample {number}\n.lib m/cornerMOShv.lib mos_tt_mismatch\n.lib m/cornerRES.lib res_typ_mismatch\n"
        ".lib m/cornerCAP.lib cap_typ_mismatch\n.lib m/cornerHBT.lib hbt_typ_mismatch\n.temp 27\n.param vdd=3.3\n")
    untrimmed = 1.06 + offset + 1e-5 * (GRID - 27.0)
    trimmed = untrimmed - 1e-3
    untrimmed2 = 0.47 + offset / 2 + slope2 * (GRID - 27.0)
    trimmed2 = 0.47 + offset / 2 - 0.5e-3 + slope2 / 4 * (GRID - 27.0)
    (folder / "nodes8_2.txt").write_text(sweep_text(GRID, untrimmed, untrimmed2))
    if code != 8:
        (folder / f"nodes{code}_3.txt").write_text(sweep_text(GRID, trimmed, trimmed2))
    else:
        trimmed, trimmed2 = untrimmed, untrimmed2
    vref = printed if printed is not None else trimmed[27]
    vref2 = printed2 if printed2 is not None else trimmed2[27]
    (folder / "command.log").write_text(f"code = {code}\nd_code8_mv = 0.43\nvref_untrimmed_v = {1.06 + offset:.8f}\n"
                                        f"tc_untrimmed_ppm = 13.5\nvref_v = {vref:.8f}\ntc_ppm = 13.5\n"
                                        f"vref2_untrimmed_v = {untrimmed2[27]:.8f}\ntc2_untrimmed_ppm = 40.0\n"
                                        f"vref2_v = {vref2:.8f}\ntc2_ppm = 10.0\n")
    return folder


def test_sample_sweeps_pair_each_part_with_its_code(tmp_path):
    write_sample(tmp_path, 1, 7)
    write_sample(tmp_path, 2, 8, offset=0.002)
    sweeps = plots.sample_sweeps(tmp_path, CORNER, 2)
    assert [(sweep["number"], sweep["code"]) for sweep in sweeps] == [(1, 7), (2, 8)]
    assert sweeps[0]["trimmed"][27] == pytest.approx(1.059) and sweeps[0]["untrimmed"][27] == pytest.approx(1.06)
    assert sweeps[1]["trimmed"][27] == pytest.approx(1.062) and sweeps[1]["untrimmed"][70] == pytest.approx(1.06243)
    assert sweeps[0]["trimmed2"][27] == pytest.approx(0.4695) and sweeps[0]["untrimmed2"][70] == pytest.approx(0.47086)
    assert sweeps[1]["trimmed2"][70] == pytest.approx(0.47186)


@pytest.mark.parametrize("change", [{"printed": 1.0595}, {"printed2": 0.4705}])
def test_sample_sweeps_refuse_a_sweep_that_disagrees_with_its_figures(tmp_path, change):
    write_sample(tmp_path, 1, 7, **change)
    with pytest.raises(sim.SimulationError):
        plots.sample_sweeps(tmp_path, CORNER, 1)


def test_sample_sweeps_refuse_a_missing_or_garbled_sample(tmp_path):
    folder = write_sample(tmp_path, 1, 7)
    (folder / "nodes7_3.txt").unlink()
    with pytest.raises(sim.SimulationError):
        plots.sample_sweeps(tmp_path, CORNER, 1)
    with pytest.raises(sim.SimulationError):
        plots.sample_sweeps(tmp_path, CORNER, 2)
    write_sample(tmp_path, 2, 8)
    (folder / "nodes7_3.txt").write_text("")
    with pytest.raises(sim.SimulationError):
        plots.sample_sweeps(tmp_path, CORNER, 2)
    (folder / "nodes7_3.txt").write_text(sweep_text(GRID[:-1], GRID[:-1] * 0 + 1.059, GRID[:-1] * 0 + 0.4695))
    with pytest.raises(MeasurementError):
        plots.sample_sweeps(tmp_path, CORNER, 2)
    (folder / "nodes7_3.txt").write_text(sweep_text(GRID, GRID * 0 + 1.059, GRID * 0 + 0.4695).replace("v(vref2)", "v(vtap)"))
    with pytest.raises(sim.SimulationError):
        plots.sample_sweeps(tmp_path, CORNER, 2)


def test_temperature_figures_of_known_sweeps(tmp_path):
    # A line has a box TC of 1e6 x slope / level at 35 C, the middle of the grid.
    write_sample(tmp_path, 1, 7)
    write_sample(tmp_path, 2, 8, offset=0.002, slope2=4e-5)
    figures = plots.temperature_figures(plots.sample_sweeps(tmp_path, CORNER, 2))
    steep, shallow = 1e6 * 4e-5 / (0.4710 + 8 * 4e-5), 1e6 * 2e-5 / (0.47 + 8 * 2e-5)
    assert figures["samples"] == 2
    assert figures["vref2_untrimmed_worst_tc_ppm"] == pytest.approx(steep, rel=1e-9)
    assert figures["vref2_untrimmed_mean_tc_ppm"] == pytest.approx((steep + shallow) / 2, rel=1e-9)
    # the second part stays at code 8, so its VREF2 keeps its slope after trim
    trimmed = 1e6 * 0.5e-5 / (0.4695 + 8 * 0.5e-5)
    assert figures["vref2_trimmed_worst_tc_ppm"] == pytest.approx(steep, rel=1e-9)
    assert figures["vref2_trimmed_mean_tc_ppm"] == pytest.approx((steep + trimmed) / 2, rel=1e-9)
    # two readings d apart at 27 C have a sigma of d / sqrt(2)
    assert figures["vref2_untrimmed_spread_pct"] == pytest.approx(100 * 1e-3 / math.sqrt(2) / 0.4705, rel=1e-9)
    assert figures["vref2_trimmed_spread_pct"] == pytest.approx(100 * 1.5e-3 / math.sqrt(2) / 0.47025, rel=1e-9)
    assert figures["untrimmed_worst_tc_ppm"] == pytest.approx(1e6 * 1e-5 / (1.06 + 8e-5), rel=1e-9)


def test_temperature_figures_need_two_samples(tmp_path):
    write_sample(tmp_path, 1, 7)
    with pytest.raises(sim.SimulationError):
        plots.temperature_figures(plots.sample_sweeps(tmp_path, CORNER, 1))


def test_sample_sweeps_refuse_a_folder_past_the_count(tmp_path):
    write_sample(tmp_path, 1, 7)
    write_sample(tmp_path, 2, 7)
    with pytest.raises(records.RecordError):
        plots.sample_sweeps(tmp_path, CORNER, 1)


def test_trim_run_passes_its_cores_and_fails_with_signoff(tmp_path, monkeypatch):
    seen = []

    def refuse(command, **kwargs):
        seen.append(command)
        return subprocess.CompletedProcess(command, 1, "", "signoff: no such bench\n")

    monkeypatch.setattr(plots.subprocess, "run", refuse)
    with pytest.raises(sim.SimulationError, match="exited with 1"):
        plots.trim_run(CORNER, 30, tmp_path / "trim", cores=1)
    assert seen[0][:4] == ["signoff", "sim", "-j", "1"]
    assert seen[0][seen[0].index("--samples") + 1] == "30"
