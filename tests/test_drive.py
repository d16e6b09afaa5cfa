# Output drive figures, without a simulator

import math

import numpy as np
import pytest

from nair import drive, sim
from nair.boxtc import MeasurementError

NANO = 1e-9


def linear(resistance, vref=1.0, loads_na=(-200, -20, -2, 0, 2, 20, 200)):
    loads = np.array(loads_na, dtype=float) * NANO
    return loads, vref - resistance * loads


def bent(source_ohm, sink_ohm, vref=1.0, steps_na=(1, 2, 5, 10, 20, 50)):
    """VREF falling at one slope for loads drawn out and rising at another for loads pushed in."""
    loads = np.array([-step for step in steps_na] + [0] + list(steps_na), dtype=float) * NANO
    return loads, vref - np.where(loads > 0, source_ohm, sink_ohm) * loads


# output resistance

def test_resistance_of_a_linear_output():
    loads, volts = linear(300e3)
    assert drive.output_resistance(loads, volts) == pytest.approx(300e3, rel=1e-9)


def test_resistance_is_negative_when_vref_rises_with_load():
    loads, volts = linear(-50e3)
    assert drive.output_resistance(loads, volts) == pytest.approx(-50e3, rel=1e-9)


def test_resistance_takes_the_loads_next_to_zero_in_any_order():
    loads, volts = bent(200e3, 400e3)
    order = np.random.default_rng(1).permutation(loads.size)
    # the central difference over -1 and +1 nA averages both slopes
    assert drive.output_resistance(loads[order], volts[order]) == pytest.approx(300e3, rel=1e-9)


# limits

def test_limits_of_a_linear_output():
    # 0.1 % of 1 V is 1 mV, which 300 kOhm reaches at 3.333 nA
    loads, volts = linear(300e3, loads_na=(-10, -5, -2, -1, 0, 1, 2, 5, 10))
    assert drive.load_limit(loads, volts, 1) == pytest.approx(1e-3 / 300e3, rel=1e-9)
    assert drive.load_limit(loads, volts, -1) == pytest.approx(1e-3 / 300e3, rel=1e-9)


def test_limits_follow_their_own_slope():
    loads, volts = bent(200e3, 400e3)
    assert drive.load_limit(loads, volts, 1) == pytest.approx(5 * NANO, rel=1e-9)
    assert drive.load_limit(loads, volts, -1) == pytest.approx(2.5 * NANO, rel=1e-9)

    loads, volts = bent(400e3, 200e3)
    assert drive.load_limit(loads, volts, 1) == pytest.approx(2.5 * NANO, rel=1e-9)
    assert drive.load_limit(loads, volts, -1) == pytest.approx(5 * NANO, rel=1e-9)


def test_limit_scales_with_the_unloaded_voltage():
    loads, volts = bent(200e3, 200e3, vref=2.0)
    assert drive.load_limit(loads, volts, 1) == pytest.approx(10 * NANO, rel=1e-9)
    assert drive.load_limit(loads, volts, 1, tolerance=2e-3) == pytest.approx(20 * NANO, rel=1e-9)


def test_limit_stops_at_the_first_step_out_of_the_band():
    # leaves the band between 2 and 5 nA and comes back at 10 nA
    loads = np.array([-5, 0, 2, 5, 10], dtype=float) * NANO
    volts = np.array([1.0, 1.0, 0.9995, 0.9975, 1.0])
    assert drive.load_limit(loads, volts, 1) == pytest.approx(2.75 * NANO, rel=1e-9)


def test_figures_name_source_and_sink():
    loads, volts = bent(200e3, 400e3)
    figures = drive.drive_figures(loads, volts)
    assert figures["unloaded_v"] == 1.0
    assert figures["source_a"] == pytest.approx(5 * NANO)
    assert figures["sink_a"] == pytest.approx(2.5 * NANO)
    assert figures["resistance_ohm"] == pytest.approx(300e3)


def test_a_sweep_that_never_leaves_the_band_fails():
    loads, volts = linear(1e3)
    with pytest.raises(MeasurementError):
        drive.load_limit(loads, volts, 1)
    with pytest.raises(MeasurementError):
        drive.load_limit(loads, volts, -1)


@pytest.mark.parametrize("loads, volts", [
    ([-1e-9, 1e-9, 2e-9], [1.0, 0.999, 0.998]),
    ([0.0, 1e-9, 2e-9], [1.0, 0.999, 0.998]),
    ([-2e-9, -1e-9, 0.0], [1.002, 1.001, 1.0]),
    ([-1e-9, 0.0, 1e-9], [1.001, 1.0]),
    ([-1e-9, 0.0], [1.001, 1.0]),
    ([-1e-9, 0.0, 0.0, 1e-9], [1.001, 1.0, 1.0, 0.999]),
    ([-1e-9, 0.0, 1e-9], [1.001, math.nan, 0.999]),
    ([-1e-9, 0.0, 1e-9], [1.001, -0.1, 0.999]),
    ([-1e-9, 0.0, 1e-9], ["1.001", "x", "0.999"]),
])
def test_a_garbled_curve_fails(loads, volts):
    with pytest.raises(MeasurementError):
        drive.drive_figures(loads, volts)


@pytest.mark.parametrize("direction, tolerance", [(0, 1e-3), (2, 1e-3), (1, 0.0), (1, 1.5)])
def test_a_bad_direction_or_tolerance_fails(direction, tolerance):
    loads, volts = linear(300e3)
    with pytest.raises(MeasurementError):
        drive.load_limit(loads, volts, direction, tolerance)


# netlists

def test_netlist_label(tmp_path):
    extracted = tmp_path / "core.spice"
    extracted.write_text("* nair_core, extracted by Magic\n.subckt nair_core\n.ends\n")
    assert sim.netlist_label(extracted) == "extracted layout"
    assert sim.netlist_label(sim.SCHEMATIC) == "schematic"
    other = tmp_path / "other.spice"
    other.write_text("* something else\n")
    with pytest.raises(sim.SimulationError):
        sim.netlist_label(other)
    with pytest.raises(sim.SimulationError):
        sim.netlist_label(tmp_path / "none.spice")
    with pytest.raises(sim.SimulationError):
        sim.netlist_digest(tmp_path / "none.spice")


# both outputs against a stand-in simulator

class Outputs:
    """Stand-in for the pipe simulator: each output falls by its own resistance times the load drawn from it."""

    def __init__(self, resistances, levels=None, collapse=None):
        self.resistances, self.levels = resistances, levels or {"vref": 1.06, "vref2": 0.47}
        self.collapse = collapse
        self.calls = []

    def __call__(self, corner, netlist, folder):
        return self

    def __enter__(self):
        return self

    def __exit__(self, *_):
        pass

    def probe(self, code, temperature, nodes=("vref",), load=0.0, vdd=None, output="vref"):
        self.calls.append((output, load))
        values = {node: self.levels[node] - (self.resistances[node] * load if node == output else 0.0) for node in nodes}
        if self.collapse and output == self.collapse[0] and load == self.collapse[1]:
            values[self.collapse[2]] = 0.0
        return values


CORNER = sim.Corner("tt", "tt", 3.3, 27)


def measure(monkeypatch, tmp_path, stand_in):
    monkeypatch.setattr(sim.Simulator, "at_corner", stand_in)
    loads = tuple(step * NANO for step in (-50, -20, -5, -2, 0, 2, 5, 20, 50))
    return drive.measure_corner(CORNER, tmp_path / "core.spice", tmp_path, loads)


def test_each_output_is_loaded_on_its_own(monkeypatch, tmp_path):
    stand_in = Outputs({"vref": 300e3, "vref2": 120e3})
    results = measure(monkeypatch, tmp_path, stand_in)
    assert list(results) == ["vref", "vref2"]
    assert results["vref"][2]["resistance_ohm"] == pytest.approx(300e3, rel=1e-9)
    assert results["vref2"][2]["resistance_ohm"] == pytest.approx(120e3, rel=1e-9)
    assert results["vref2"][2]["unloaded_v"] == 0.47
    # 0.1 % of 0.47 V is 0.47 mV, which 120 kOhm reaches at 3.917 nA
    assert results["vref2"][2]["source_a"] == pytest.approx(0.47e-3 / 120e3, rel=1e-9)
    assert results["vref2"][2]["sink_a"] == pytest.approx(0.47e-3 / 120e3, rel=1e-9)
    assert {output for output, _ in stand_in.calls} == {"vref", "vref2"}


def test_outputs_are_not_swapped(monkeypatch, tmp_path):
    results = measure(monkeypatch, tmp_path, Outputs({"vref": 120e3, "vref2": 300e3}))
    assert results["vref"][2]["resistance_ohm"] == pytest.approx(120e3, rel=1e-9)
    assert results["vref2"][2]["resistance_ohm"] == pytest.approx(300e3, rel=1e-9)


def test_a_loaded_output_may_leave_its_window(monkeypatch, tmp_path):
    # 20 MOhm pushes VREF2 from 0.47 to 1.47 V at 50 nA sunk, as a follower that can't sink does
    results = measure(monkeypatch, tmp_path, Outputs({"vref": 300e3, "vref2": 20e6}))
    assert results["vref2"][1].max() == pytest.approx(1.47)
    assert results["vref2"][2]["sink_a"] == pytest.approx(0.47e-3 / 20e6, rel=1e-9)


@pytest.mark.parametrize("collapse", [("vref", 0.0, "vref"), ("vref2", 0.0, "vref2"), ("vref2", 20 * NANO, "vref"),
                                      ("vref", -5 * NANO, "vref2")])
def test_a_dead_output_fails(monkeypatch, tmp_path, collapse):
    with pytest.raises(MeasurementError):
        measure(monkeypatch, tmp_path, Outputs({"vref": 300e3, "vref2": 120e3}, collapse=collapse))


def test_probe_refuses_an_unknown_output():
    simulator = object.__new__(sim.Simulator)
    with pytest.raises(sim.SimulationError):
        sim.Simulator.probe(simulator, 8, 27.0, ("vref",), 1e-9, output="vtap")


# record

def test_record_names_the_run(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* nair_core, extracted by Magic\n")
    loads, volts = linear(300e3, vref=1.06, loads_na=drive.SHOWN_NA)
    tap_loads, tap_volts = linear(150e3, vref=0.47, loads_na=drive.SHOWN_NA)
    results = {CORNER: {"vref": (loads, volts, drive.drive_figures(loads, volts)),
                        "vref2": (tap_loads, tap_volts, drive.drive_figures(tap_loads, tap_volts))}}
    text = drive.record(results, netlist, sim.netlist_digest(netlist), "extracted layout", "abc1234", "clean tree", "make drive")
    assert text.startswith("# Output drive\n")
    assert "extracted layout" in text and "commit abc1234 (clean tree)" in text and "`make drive`" in text
    assert f"sha256 {sim.netlist_digest(netlist)}" in text
    assert "| tt | tt, 3.3 V, 27 C, res typ, cap typ, hbt typ | 1.06000 | 300 | 3.53 | 3.53 |" in text
    assert "| +50 | 1.04500 | -15.000 | -1.415 |" in text

    # VREF2 has its own tables, after those of VREF
    assert "| Corner | Conditions | VREF2 unloaded (V) |" in text
    assert "| tt | tt, 3.3 V, 27 C, res typ, cap typ, hbt typ | 0.47000 | 150 | 3.13 | 3.13 |" in text
    assert "## VREF2 against load at tt" in text
    assert "| +50 | 0.46250 | -7.500 | -1.596 |" in text
    assert text.index("## VREF against load at tt") < text.index("## VREF2 against load at tt")
