# Characterisation figures, without a simulator

import math
from pathlib import Path

import numpy as np
import pytest

from nair import characterize as ch
from nair import sim
from nair.boxtc import MeasurementError, temperature_grid

CASES = Path(__file__).parent / "cases"
FINE = temperature_grid(0, 70, 1)
GRID = temperature_grid(0, 70, 5)


# temperature figures

def test_signed_box_of_a_line_carries_its_sign():
    for slope in (2e-5, -2e-5):
        volts = 1.0 + slope * FINE
        expected = 20 / (1.0 + slope * 35)
        assert ch.signed_box_tc(FINE, volts) == pytest.approx(math.copysign(expected, slope), rel=1e-12)


def test_signed_box_of_a_tilted_parabola():
    # The box spans the peak at 30 C and the low end at 70 C, and the ends set the sign.
    volts = 1.0 - 1e-6 * (FINE - 30) ** 2
    mean = np.mean(1.0 - 1e-6 * (GRID - 30) ** 2)
    assert ch.signed_box_tc(FINE, volts) == pytest.approx(-1600e-6 / (mean * 70) * 1e6, rel=1e-12)
    mirrored = 1.0 - 1e-6 * (FINE - 40) ** 2
    assert ch.signed_box_tc(FINE, mirrored) == pytest.approx(+1600e-6 / (mean * 70) * 1e6, rel=1e-12)


def test_end_point_tc_ignores_the_bow():
    assert ch.end_point_tc(FINE, 1.0 - 1e-6 * (FINE - 35) ** 2) == pytest.approx(0.0, abs=1e-9)
    volts = 1.0 - 3e-5 * FINE
    assert ch.end_point_tc(FINE, volts) == pytest.approx(-30 / (1.0 - 3e-5 * 35), rel=1e-12)


def test_warm_minus_room_is_in_millivolts():
    assert ch.warm_minus_room_mv(FINE, 1.0 + 2e-5 * FINE) == pytest.approx(0.86, rel=1e-9)
    assert ch.warm_minus_room_mv(FINE, 1.0 - 2e-5 * FINE) == pytest.approx(-0.86, rel=1e-9)


def test_slope_of_a_parabola_is_exact_at_its_point():
    volts = 1.0 + 2e-5 * FINE - 3e-7 * FINE ** 2
    assert ch.slope_at(FINE, volts, 27) == pytest.approx(2e-5 - 6e-7 * 27, rel=1e-9)
    assert ch.slope_at(FINE, volts, 60) == pytest.approx(2e-5 - 6e-7 * 60, rel=1e-9)


@pytest.mark.parametrize("temperatures, volts, at", [
    (FINE, np.ones(FINE.size), 0),
    (FINE, np.ones(FINE.size), 70),
    (FINE, np.ones(FINE.size), 27.5),
    (FINE, np.ones(FINE.size - 1), 27),
    (FINE[::-1], np.ones(FINE.size), 27),
    (FINE, np.where(FINE == 28, math.nan, 1.0), 27),
])
def test_slope_refuses_a_bad_sweep(temperatures, volts, at):
    with pytest.raises(MeasurementError):
        ch.slope_at(temperatures, volts, at)


def test_live_window():
    ch.check_live(np.full(5, 1.08))
    for volts in ([1.08, 0.02, 1.08], [1.08, 3.3], [], [1.08, math.nan]):
        with pytest.raises(MeasurementError):
            ch.check_live(volts)
    with pytest.raises(MeasurementError, match=r"^tt at \+5 nA: VREF is 0\.0200 V, outside"):
        ch.check_live([0.02], where="tt at +5 nA: ")
    with pytest.raises(MeasurementError, match=r"^VREF runs from 0\.0200 to 1\.0800 V"):
        ch.check_live([1.08, 0.02])


# figures across codes

RISING = [3.0 * code - 24.0 for code in range(16)]


def test_reach_is_relative_to_code_8():
    assert ch.reach(RISING) == pytest.approx((-24.0, 21.0))
    assert ch.reach(RISING[::-1]) == pytest.approx((24.0, -21.0))


@pytest.mark.parametrize("values", [RISING[:15], RISING + [1.0], RISING[:8] + [math.nan] + RISING[9:], ["a"] * 16, None])
def test_reach_refuses_a_short_or_garbled_list(values):
    with pytest.raises(MeasurementError):
        ch.reach(values)


def test_largest_step_in_both_orders():
    assert ch.largest_step([0.0, 5.0, 6.0, 8.0]) == (5.0, 0)
    assert ch.largest_step([8.0, 6.0, 5.0, 0.0]) == (-5.0, 2)
    assert ch.largest_step([-14.0, -12.0, 12.0, 15.0]) == (24.0, 1)


def test_falling_steps():
    assert ch.falling_steps([1.0, 2.0, 2.0, 3.0, 1.0]) == [1, 3]
    assert ch.falling_steps(RISING) == []


def test_flattest_code_in_both_orders():
    assert ch.flattest_code([-5.0, -2.0, 3.0, 7.0]) == 1
    assert ch.flattest_code([7.0, 3.0, -2.0, -5.0]) == 2
    assert ch.flattest_code([5.0, 2.0, -3.0, -7.0]) == 1
    assert ch.flattest_code([-7.0, -3.0, 2.0, 5.0]) == 2


@pytest.mark.parametrize("function", [ch.largest_step, ch.flattest_code, ch.falling_steps])
@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [[1.0, 2.0], [3.0, 4.0]], "ab"])
def test_code_figures_refuse_garbled_input(function, values):
    with pytest.raises(MeasurementError):
        function(values)


def test_corner_summary_from_synthetic_sweeps():
    # end-point TC of (code - 5) * 4 ppm/C on a 1 V part, with no bow
    sweeps = {code: (FINE, 1.0 + (code - 5) * 4e-6 * (FINE - 35)) for code in ch.CODES}
    checks = {code: {0.0: 0.1, 35.0: -0.3 if code == 9 else 0.0, 70.0: 0.2} for code in ch.CODES}
    point = {"converged": True, "route": "Newton", "vref_v": 1.0, "idd_ua": 0.7, **{name: 0.5 for name in ch.NODES}}
    corner = sim.Corner("nokit_corner", "tt", 3.3, 27)
    result = ch.summarize_corner(corner, sweeps, checks, point, point)
    assert result["codes"][8]["tc_ppm"] == pytest.approx(12.0, rel=1e-9)
    assert result["reach_ppm"]["code0"] == pytest.approx(-32.0, rel=1e-9)
    assert result["reach_ppm"]["code15"] == pytest.approx(28.0, rel=1e-9)
    assert result["flattest_code"] == 5
    assert result["largest_step_ppm"] == pytest.approx(4.0, rel=1e-9)
    assert result["worst_check_uv"] == pytest.approx(0.3)
    level = ch.flat_level(result)
    assert level["untrimmed"]["slope_room_uv"] == pytest.approx(12.0, rel=1e-9)
    assert level["flattest"]["vref_room_v"] == pytest.approx(1.0, rel=1e-12)


# simulator output

def test_reads_a_temperature_sweep():
    temperatures, volts = ch.read_temperature_sweep(CASES / "characterize_sweep_3rows.txt", [26, 27, 28])
    assert temperatures.tolist() == [26.0, 27.0, 28.0]
    assert volts.tolist() == [1.08183, 1.08186, 1.081894]
    assert ch.slope_at(temperatures, volts, 27) == pytest.approx(32e-6, rel=1e-6)


def test_sweep_at_other_temperatures_raises():
    with pytest.raises(MeasurementError):
        ch.read_temperature_sweep(CASES / "characterize_sweep_3rows.txt", [25, 27, 28])
    with pytest.raises(sim.SimulationError):
        ch.read_temperature_sweep(CASES / "characterize_missing.txt", [26, 27, 28])


def test_printed_values():
    log = "No. of Data Rows : 1\ncheck_0 = 1.083290123e+00\ncheck_35 = 1.084567e+00\nugf_hz              =  5.477369e+04\n"
    assert sim.printed_values(log, ["check_0", "ugf_hz"]) == {"check_0": 1.083290123, "ugf_hz": 54773.69}
    with pytest.raises(sim.SimulationError):
        sim.printed_values(log, ["check_70"])
    with pytest.raises(sim.SimulationError):
        sim.printed_values(log + "check_0 = 1.0\n", ["check_0"])
    with pytest.raises(sim.SimulationError):
        sim.printed_values("v(vref) = nan\n", ["v(vref)"])


def test_op_route():
    assert sim.op_route("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") == "gmin stepping"
    assert sim.op_route("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n") \
        == "power-up transient"
    assert sim.op_route("Note: Transient op started\nError: Transient op failed, timestep too small\n") == "failed"
    assert sim.op_route("No. of Data Rows : 1\n") == "Newton"


# decks

def test_testbench_sets_the_trim_bits(tmp_path, monkeypatch):
    (tmp_path / sim.KIT).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    corner = sim.Corner("ss_cold", "ss", 3.0, 0, res="wcs", cap="wcs", hbt="wcs")
    deck = ch.testbench(corner, 5, ["op"])
    assert deck.startswith("* nair_core characterisation at ss_cold, code 5\n")
    for bit, level in enumerate(["3", "0", "3", "0"]):
        assert f"vtrim{bit} trim{bit} 0 {level}\n" in deck
    assert "cornerMOShv.lib mos_ss\n" in deck and "cornerHBT.lib hbt_wcs\n" in deck and ".temp 0\n" in deck
    assert deck.rstrip().endswith("op\n.endc\n.end")


def test_header_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sim.SimulationError):
        sim.header(sim.Corner("tt", "tt", 3.3, 27))
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(sim.SimulationError):
        sim.header(sim.Corner("tt", "tt", 3.3, 27))


def test_corners_come_from_the_limits_file(tmp_path):
    corners = sim.corners()
    assert list(corners) == ["tt", "ss_cold", "ff_hot"]
    assert corners["ss_cold"] == sim.Corner("ss_cold", "ss", 3.0, 0.0, res="wcs", cap="wcs", hbt="wcs")
    broken = tmp_path / "limits.toml"
    broken.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(sim.SimulationError):
        sim.corners(broken)
    broken.write_text("[[corner]\n")
    with pytest.raises(sim.SimulationError):
        sim.corners(broken)
    with pytest.raises(sim.SimulationError):
        sim.corners(tmp_path / "none.toml")


def test_corners_are_chosen_by_name():
    assert [corner.name for corner in sim.chosen_corners()] == ["tt", "ss_cold", "ff_hot"]
    assert [corner.name for corner in sim.chosen_corners(["ff_hot", "tt"])] == ["ff_hot", "tt"]
    assert sim.chosen_corners(["ss_cold"])[0].vdd == 3.0
    with pytest.raises(sim.SimulationError, match="no corner named slow_warm"):
        sim.chosen_corners(["tt", "slow_warm"])
