# Production trim, without a simulator

import math
import re
from pathlib import Path

import numpy as np
import pytest

from nair import sim, trim
from nair.boxtc import MeasurementError, box_tc_ppm, read_sweep, temperature_grid, value_at

CASES = Path(__file__).parent / "cases"
GRID = temperature_grid(0, 70, 5)
FINE = temperature_grid(0, 70, 1)


# box-method TC

def test_line_gives_its_slope():
    for sign in (1, -1):
        volts = 1.0 + sign * 2e-5 * GRID
        mean = 1.0 + sign * 2e-5 * 35
        assert box_tc_ppm(GRID, volts) == pytest.approx(20 / mean, rel=1e-12)


def test_box_width_is_the_sweep_span():
    half = temperature_grid(0, 35, 5)
    assert box_tc_ppm(half, 1.0 + 2e-5 * half) == pytest.approx(20 / (1.0 + 2e-5 * 17.5), rel=1e-12)


def test_centred_parabola():
    volts = 1.0 - 1e-6 * (GRID - 35) ** 2
    mean = 1.0 - 1e-6 * 7000 / 15
    assert box_tc_ppm(GRID, volts) == pytest.approx(1225e-6 / (mean * 70) * 1e6, rel=1e-12)


def test_parabola_peaking_near_one_end():
    volts = 1.0 - 1e-6 * (GRID - 10) ** 2
    mean = volts.mean()
    assert box_tc_ppm(GRID, volts) == pytest.approx(3600e-6 / (mean * 70) * 1e6, rel=1e-12)
    assert box_tc_ppm(GRID, volts[::-1]) == pytest.approx(3600e-6 / (mean * 70) * 1e6, rel=1e-12)


@pytest.mark.parametrize("temperatures, volts", [
    ([0, 70], [1.0, 1.001]),
    (GRID, np.where(GRID == 35, math.nan, 1.0)),
    (GRID, np.ones(GRID.size - 1)),
    (GRID[::-1], np.ones(GRID.size)),
    (GRID, np.zeros(GRID.size)),
])
def test_box_refuses_a_bad_sweep(temperatures, volts):
    with pytest.raises(MeasurementError):
        box_tc_ppm(temperatures, volts)


# simulator output

def test_reads_a_sweep_written_by_ngspice():
    temperatures, volts = read_sweep(CASES / "trim_sweep_code8.txt", FINE)
    assert temperatures.size == 71
    assert volts[0] == 1.0841171381
    assert value_at(temperatures, volts, 27) == 1.0857104560
    assert volts[-1] == 1.0861152227


def test_missing_sweep_raises(tmp_path):
    with pytest.raises(OSError):
        read_sweep(tmp_path / "none.txt", FINE)


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " 0.0 1.08\n 1.0 abc\n",
    " 0.0 1.08 2.0\n",
    " 2.7e+01 1.0857\n 7.0e+01 1.0861\n",
    "".join(f" {t:.1f} {'nan' if t == 40 else '1.08'}\n" for t in FINE),
])
def test_bad_sweep_raises(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_sweep(path, FINE)


def test_ngspice_errors_are_found():
    log = "Doing analysis at TEMP = 0.000000\nNote: Starting dynamic gmin stepping\nNo. of Data Rows : 71\n"
    assert sim.first_error(log) is None
    assert sim.first_error(log + "  Error: no such vector v(vref)\nmore\n") == "Error: no such vector v(vref)"
    assert sim.first_error("doAnalyses: TRAN:  Timestep too small; step = 1e-20\n").startswith("doAnalyses")
    assert sim.first_error("Error on line 12 :\n  xdut vdd 0 vref nair_core\n") == "Error on line 12 :"

    # an error line after a blank line is named, not an empty line
    assert sim.first_error(log + "\nError: measure  vref_end  find(AT) : out of interval\n") == "Error: measure  vref_end  find(AT) : out of interval"


def test_power_up_stands_in_only_when_it_finished():
    classical = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert sim.fallback_problem(classical) is None
    powered = ("Warning: source stepping failed\nNote: Transient op started\n"
               "Note: Transient op finished successfully\n")
    assert sim.fallback_problem(powered) is None
    assert sim.fallback_problem(powered + powered) is None
    cut = "Warning: source stepping failed\nNote: Transient op started\nError: Transient op failed, timestep too small\n"
    assert "did not finish" in sim.fallback_problem(cut)
    assert "did not finish" in sim.fallback_problem(powered + cut)


def test_every_setting_carries_the_power_up():
    assert sim.POWERUP_FALLBACK.split()[:4] == ["optran", "1", "1", "1"]
    assert sim.POWERUP_FALLBACK.split()[5] == "3m"


def test_power_up_lines():
    assert sim.POWERUP == "optran 0 0 0 200n 3m 0"
    assert sim.optran("10u", "5m", fallback=True) == "optran 1 1 1 10u 5m 0"


def test_reading_is_warm_minus_room_in_millivolts():
    volts = np.where(FINE == 70, 1.0005, np.where(FINE == 27, 1.0, 0.9))
    assert trim.reading(FINE, volts) == pytest.approx((1.0, 0.5), rel=1e-9)
    volts = np.where(FINE == 70, 0.9995, np.where(FINE == 27, 1.0, 0.9))
    assert trim.reading(FINE, volts) == pytest.approx((1.0, -0.5), rel=1e-9)


def test_box_uses_five_degree_steps():
    # A spike off the 5 C grid is not seen by the tester's box.
    volts = np.where(FINE == 27, 1.1, 1.0 + 1e-5 * FINE)
    assert trim.box(FINE, volts) == pytest.approx(10 / (1.0 + 1e-5 * 35), rel=1e-12)
    gap = FINE[FINE != 35]
    with pytest.raises(MeasurementError):
        trim.box(gap, 1.0 + 1e-5 * gap)


# code map

SYNTHETIC = trim.TrimMap(slope_mv=4.0, offset_codes=11.0, target_mv=-0.5)


def test_map_lands_on_the_code_it_was_built_for():
    d_mv = -0.5 - 4.0 * math.log(16 / 19)
    assert SYNTHETIC.code(d_mv) == 5
    assert SYNTHETIC.predicted_mv(d_mv, 5) == pytest.approx(-0.5, abs=1e-12)


def test_warm_and_cold_parts_move_in_opposite_directions():
    assert SYNTHETIC.code(+1.0) == 2
    assert SYNTHETIC.code(-1.0) == 11
    assert SYNTHETIC.code(+1.0) < SYNTHETIC.code(0.0) < SYNTHETIC.code(-1.0)


def test_design_map_codes():
    assert trim.DESIGN_MAP.code(0.432) == 4
    assert trim.DESIGN_MAP.code(-0.82) == 8


@pytest.mark.parametrize("d_mv, code", [(10.0, 0), (-10.0, 15), (1.9, 0), (-1.8, 15)])
def test_code_is_clamped(d_mv, code):
    assert SYNTHETIC.code(d_mv) == code


def test_map_refuses_nan():
    with pytest.raises(MeasurementError):
        SYNTHETIC.code(math.nan)


def test_trim_bits_are_binary_from_trim0():
    assert trim.code_levels(5, 3.3) == [3.3, 0, 3.3, 0]
    assert trim.code_levels(8, 3.0) == [0, 0, 0, 3.0]
    for code in (-1, 16, 2.5, "3"):
        with pytest.raises(ValueError):
            trim.code_levels(code, 3.3)


# map fit

def characterisation(slope=3.9, offset=11.0, zero_code=2.5):
    codes = np.arange(16)
    d_mv = 0.43 + slope * np.log((codes + offset) / (8 + offset))
    ends_mv = 0.45 * (codes - zero_code)
    return codes, d_mv, ends_mv


def test_fit_recovers_the_map():
    codes, d_mv, ends_mv = characterisation()
    for order in (slice(None), slice(None, None, -1)):
        fitted = trim.fit_map(codes[order], d_mv[order], ends_mv[order])
        assert fitted.slope_mv == pytest.approx(3.9, rel=1e-3)
        assert fitted.offset_codes == pytest.approx(11.0, abs=0.06)
        assert fitted.target_mv == pytest.approx((d_mv[2] + d_mv[3]) / 2, abs=1e-3)


def test_fit_refuses_bad_data():
    codes, d_mv, ends_mv = characterisation(zero_code=-3)
    with pytest.raises(MeasurementError):
        trim.fit_map(codes, d_mv, ends_mv)
    codes, d_mv, ends_mv = characterisation()
    d_mv[4] = math.nan
    with pytest.raises(MeasurementError):
        trim.fit_map(codes, d_mv, ends_mv)
    with pytest.raises(MeasurementError):
        trim.fit_map(codes[:3], d_mv[:3], ends_mv[:3])


# procedure on a made-up part

class LinearPart:
    """VREF rises 1 mV a code, and its slope is (code - 3) uV/C about 27 C.

    VREF2 rises 0.4 mV a code from 0.45 V, and its slope is tap_slope(code) uV/C about 27 C.
    """

    def __init__(self, broken_code=None, broken2_code=None, tap_slope=lambda code: 0.4 * (code - 3)):
        self.measured, self.broken_code, self.broken2_code, self.tap_slope = [], broken_code, broken2_code, tap_slope

    def sweep_nodes(self, code, sweep, nodes):
        assert sweep == trim.SWEEP and tuple(nodes) == ("vref", "vref2")
        self.measured.append(code)
        volts = 1.0 + 1e-3 * code + 1e-6 * (code - 3) * (FINE - 27)
        volts2 = 0.45 + 0.4e-3 * code + 1e-6 * self.tap_slope(code) * (FINE - 27)
        if code == self.broken_code:
            volts[40] = math.nan
        if code == self.broken2_code:
            volts2[40] = math.nan
        return FINE, {"vref": volts, "vref2": volts2}


def test_procedure_on_a_known_part():
    part = LinearPart()
    figures = trim.trim_part(part, report=lambda text: None)
    d_mv = 43 * 5e-3
    code = trim.DESIGN_MAP.code(d_mv)
    assert code == 5
    assert part.measured == [8, 5]
    assert figures["code"] == 5
    assert figures["d_code8_mv"] == pytest.approx(d_mv, rel=1e-9)
    assert figures["vref_untrimmed_v"] == pytest.approx(1.008, rel=1e-12)
    assert figures["tc_untrimmed_ppm"] == pytest.approx(5 * 70 / (1.008 + 5e-6 * 8) / 70, rel=1e-9)
    assert figures["vref_v"] == pytest.approx(1.005, rel=1e-12)
    assert figures["tc_ppm"] == pytest.approx(2 * 70 / (1.005 + 2e-6 * 8) / 70, rel=1e-9)

    # VREF2 from the same sweeps, at VREF's code
    assert figures["vref2_untrimmed_v"] == pytest.approx(0.4532, rel=1e-12)
    assert figures["tc2_untrimmed_ppm"] == pytest.approx(2.0 / (0.4532 + 2e-6 * 8), rel=1e-9)
    assert figures["vref2_v"] == pytest.approx(0.452, rel=1e-12)
    assert figures["tc2_ppm"] == pytest.approx(0.8 / (0.452 + 0.8e-6 * 8), rel=1e-9)


@pytest.mark.parametrize("slope_uv", [1.0, -1.0])
def test_tap_box_is_the_worst_either_way(slope_uv):
    # VREF2 rising or falling by the same amount gives the same box, about its own mean
    figures = trim.trim_part(LinearPart(tap_slope=lambda code: slope_uv), report=lambda text: None)
    mean = 0.452 + slope_uv * 1e-6 * 8
    assert figures["tc2_ppm"] == pytest.approx(abs(slope_uv) / mean, rel=1e-9)
    assert figures["vref2_v"] == pytest.approx(0.452, rel=1e-12)


@pytest.mark.parametrize("broken_code, broken2_code", [(8, None), (5, None), (None, 8), (None, 5)])
def test_procedure_stops_on_a_bad_sweep(broken_code, broken2_code):
    with pytest.raises(MeasurementError):
        trim.trim_part(LinearPart(broken_code, broken2_code), report=lambda text: None)


# authority of the trim over VREF2

def test_authority_known_answer():
    figures = trim.authority_figures({0: (2.0, 1.0), 8: (-1.0, -0.2), 15: (-3.0, -1.0)})
    assert figures["d_code0_mv"] == 2.0 and figures["d2_code15_mv"] == -1.0
    assert figures["ratio2_0_8"] == pytest.approx(1.2 / 3.0, rel=1e-12)
    assert figures["ratio2_8_15"] == pytest.approx(0.8 / 2.0, rel=1e-12)
    assert list(figures) == ["d_code0_mv", "d2_code0_mv", "d_code8_mv", "d2_code8_mv", "d_code15_mv", "d2_code15_mv",
                             "ratio2_0_8", "ratio2_8_15"]


def test_authority_ignores_the_order_of_the_readings():
    readings = {0: (2.0, 1.0), 8: (-1.0, -0.2), 15: (-3.0, -1.0)}
    assert trim.authority_figures(dict(reversed(list(readings.items())))) == trim.authority_figures(readings)


def test_authority_from_sweeps():
    # d of VREF is 43 (code - 3) uV, of VREF2 43 * 0.4 (code - 3) uV, so the ratio is 0.4 on both spans
    figures = trim.authority(LinearPart(), report=lambda text: None)
    assert figures["d_code15_mv"] == pytest.approx(43 * 12e-3, rel=1e-9)
    assert figures["ratio2_0_8"] == pytest.approx(0.4, rel=1e-9)
    assert figures["ratio2_8_15"] == pytest.approx(0.4, rel=1e-9)


@pytest.mark.parametrize("readings", [
    {0: (2.0, 1.0), 8: (-1.0, -0.2)},
    {0: (2.0, 1.0), 8: (-1.0, math.nan), 15: (-3.0, -1.0)},
    {0: (2.0, 1.0), 8: (-1.0,), 15: (-3.0, -1.0)},
    {0: (2.0, 1.0), 8: ("x", -0.2), 15: (-3.0, -1.0)},
    {0: (2.0, 1.0), 8: (2.0, -0.2), 15: (-3.0, -1.0)},
])
def test_authority_refuses_garbled_readings(readings):
    with pytest.raises(MeasurementError):
        trim.authority_figures(readings)


def test_nominal_header_drops_mismatch():
    text = (".lib /k/cornerMOShv.lib mos_ss_mismatch\n.lib /k/cornerHBT.lib hbt_wcs_mismatch\n"
            ".lib /k/cornerDIO.lib dio_ss\n.option seed=3\n")
    assert trim.nominal_header(text) == ".lib /k/cornerMOShv.lib mos_ss\n.lib /k/cornerHBT.lib hbt_wcs\n.lib /k/cornerDIO.lib dio_ss\n.option seed=3\n"
    with pytest.raises(sim.SimulationError):
        trim.nominal_header("* no models\n")


# command line

def test_command_fails_without_its_settings(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_command_fails_on_a_missing_header(tmp_path, capsys):
    netlist = Path(__file__).parents[1] / "circuits" / "nair_core.sp"
    arguments = ["--header", str(tmp_path / "none.spice"), "--netlist", str(netlist), "--dir", str(tmp_path), "--vdd", "3.3"]
    assert trim.main(arguments) == 1
    assert "does not exist" in capsys.readouterr().err


def test_code_boundaries_split_the_readings():
    boundaries = trim.DESIGN_MAP.boundaries_mv()
    assert [code for code, _ in boundaries] == list(range(trim.CODE_MAX))
    for code, d_mv in boundaries:
        assert trim.DESIGN_MAP.code(d_mv + 1e-6) == code
        assert trim.DESIGN_MAP.code(d_mv - 1e-6) == code + 1
    values = [d_mv for _, d_mv in boundaries]
    assert all(later < earlier for earlier, later in zip(values, values[1:]))


def test_code_boundary_by_hand():
    # equidistant from the target: d + s*ln(12.3/13.3) - t = -(d + s*ln(13.3/13.3) - t)
    d_mv = dict(trim.TrimMap(4.0, 5.3, -1.0).boundaries_mv())[7]
    assert d_mv == pytest.approx(-1.0 - 2.0 * math.log(12.3 / 13.3), abs=1e-9)
    assert d_mv == pytest.approx(-0.84367, abs=1e-5)


def test_code_table_command(capsys):
    assert trim.main(["--codes"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("| Code |") and len(lines) == trim.CODE_MAX + 5
    assert lines[2].startswith("| 0 | ") and lines[2].endswith(" |  |")
    assert lines[-3].startswith(f"| {trim.CODE_MAX} |  | ")
    assert lines[-1].startswith("A reading above ")


def test_code_table_clip_limits_match_the_map():
    above, below = (float(word) for word in re.findall(r"[-+]\d+\.\d+", trim.code_table()[-1]))
    assert above > below
    assert trim.DESIGN_MAP.clipped(above + 0.01) and not trim.DESIGN_MAP.clipped(above - 0.01)
    assert trim.DESIGN_MAP.clipped(below - 0.01) and not trim.DESIGN_MAP.clipped(below + 0.01)
    assert trim.DESIGN_MAP.code(above + 0.01) == 0 and trim.DESIGN_MAP.code(below - 0.01) == trim.CODE_MAX
