# Trim at the tester's errors, without a simulator

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from nair import records, trim, trim_tolerance
from nair.boxtc import MeasurementError, temperature_grid
from nair.records import RecordError, Run

CASES = Path(__file__).parent / "cases"
FINE = temperature_grid(0, 70, 1)
SYNTHETIC = trim.TrimMap(slope_mv=4.0, offset_codes=11.0, target_mv=-0.5)


def say(text):
    print(f"test_trim_tolerance: {text}", file=sys.stderr)


def d_for(solution, trim_map=SYNTHETIC):
    """The reading whose continuous code is the given one."""
    return trim_map.target_mv - trim_map.slope_mv * math.log((solution + trim_map.offset_codes) / (8 + trim_map.offset_codes))


# continuous code and clipping

def test_solution_is_the_code_of_the_target():
    assert SYNTHETIC.solution(-0.5) == pytest.approx(8, abs=1e-12)
    for code in (0, 5, 15):
        assert SYNTHETIC.solution(d_for(code)) == pytest.approx(code, abs=1e-9)
        assert SYNTHETIC.code(d_for(code)) == code
    assert SYNTHETIC.solution(0.0) < 8 < SYNTHETIC.solution(-1.0)


@pytest.mark.parametrize("solution, code, clipped", [
    (-0.6, 0, True), (-0.4, 0, False), (0.3, 0, False),
    (15.6, 15, True), (15.4, 15, False), (14.7, 15, False),
    (7.2, 7, False),
])
def test_clipping_at_both_ends(solution, code, clipped):
    d_mv = d_for(solution)
    assert SYNTHETIC.code(d_mv) == code
    assert SYNTHETIC.clipped(d_mv) is clipped


def test_far_readings_are_clipped():
    assert SYNTHETIC.clipped(1e6) and SYNTHETIC.code(1e6) == 0
    assert SYNTHETIC.solution(-1e6) == math.inf
    assert SYNTHETIC.clipped(-1e6) and SYNTHETIC.code(-1e6) == 15
    with pytest.raises(MeasurementError):
        SYNTHETIC.clipped(math.nan)


# tester reading

class CurvedPart:
    """VREF = 1 V + 20 uV/C (T - 27) - 1 uV/C^2 (T - 27)^2 at every code, at any temperature."""

    def __init__(self):
        self.sweeps = []

    @staticmethod
    def volts(temperatures):
        return 1.0 + 2e-5 * (temperatures - 27) - 1e-6 * (temperatures - 27) ** 2

    def measure(self, code, sweep=(0.0, 70.0, 1.0)):
        self.sweeps.append((code, sweep))
        temperatures = temperature_grid(*sweep)
        return temperatures, self.volts(temperatures)

    def sweep_nodes(self, code, sweep, nodes):
        temperatures, volts = self.measure(code, sweep)
        return temperatures, {"vref": volts, "vref2": 0.45 * volts}


def test_reading_error_is_added_to_d():
    part = CurvedPart()
    temperatures, volts = part.measure(8)
    exact = (CurvedPart.volts(np.array([70.0]))[0] - 1.0) * 1e3
    assert exact == pytest.approx(0.86 - 1.849, rel=1e-9)
    for error in (0.1, -0.1):
        assert trim.tester_reading(part, temperatures, volts, reading_error_mv=error) == pytest.approx(exact + error, rel=1e-9)
    assert len(part.sweeps) == 1


@pytest.mark.parametrize("error", [1.0, -1.0, 2.5])
def test_part_sits_above_the_set_points_by_the_error(error):
    part = CurvedPart()
    temperatures, volts = part.measure(8)
    d_mv = trim.tester_reading(part, temperatures, volts, temperature_error_c=error)
    assert part.sweeps[-1] == (8, (27 + error, 70 + error, 43))

    # d(X) = 20 uV/C * 43 C - 1 uV/C^2 * ((43 + X)^2 - X^2)
    expected = (2e-5 * 43 - 1e-6 * ((43 + error) ** 2 - error ** 2)) * 1e3
    assert d_mv == pytest.approx(expected, rel=1e-9)
    say(f"{error:+g} C moves d by {(d_mv - (0.86 - 1.849)) * 1e3:+.1f} uV")
    assert (d_mv - (0.86 - 1.849)) * error < 0


def test_errors_that_are_not_finite_are_refused():
    part = CurvedPart()
    temperatures, volts = part.measure(8)
    for errors in ((math.nan, 0.0), (0.0, math.inf)):
        with pytest.raises(MeasurementError):
            trim.tester_reading(part, temperatures, volts, *errors)


def test_slopes():
    volts = 1.0 + 2e-5 * FINE
    assert trim.slope_uv(FINE, volts, 27) == pytest.approx(20, rel=1e-9)
    assert trim.slope_uv(FINE, volts, 70) == pytest.approx(20, rel=1e-9)

    # central at 27 C, exact for a parabola, and one-sided at the end of the sweep
    volts = 1.0 - 1e-6 * (FINE - 40) ** 2
    assert trim.slope_uv(FINE, volts, 27) == pytest.approx(26, rel=1e-9)
    assert trim.slope_uv(FINE, volts, 70) == pytest.approx(-59, rel=1e-9)
    with pytest.raises(MeasurementError):
        trim.slope_uv(FINE, volts, 27.5)


class LinearPart:
    """VREF rises 1 mV a code, and its slope is (code - 3) uV/C about 27 C."""

    def measure(self, code, sweep=(0.0, 70.0, 1.0)):
        temperatures = temperature_grid(*sweep)
        return temperatures, 1.0 + 1e-3 * code + 1e-6 * (code - 3) * (temperatures - 27)

    def sweep_nodes(self, code, sweep, nodes):
        temperatures, volts = self.measure(code, sweep)
        return temperatures, {"vref": volts, "vref2": 0.45 * volts}


def test_reading_error_moves_the_code_the_right_way():
    quiet = lambda text: None
    exact = trim.trim_part(LinearPart(), report=quiet)
    assert exact["code"] == 5 and exact["clipped"] == 0
    high = trim.trim_part(LinearPart(), report=quiet, reading_error_mv=0.5)
    low = trim.trim_part(LinearPart(), report=quiet, reading_error_mv=-0.5)
    assert high["code"] == trim.DESIGN_MAP.code(0.215 + 0.5) == 4
    assert low["code"] == trim.DESIGN_MAP.code(0.215 - 0.5) == 6
    assert high["d_code8_mv"] == pytest.approx(0.715, rel=1e-9)

    # the part's own figures stay those of its sweeps
    assert high["vref_untrimmed_v"] == exact["vref_untrimmed_v"]
    assert high["tc_ppm"] == pytest.approx(1 * 70 / (1.004 + 1e-6 * 8) / 70, rel=1e-9)
    assert low["vref_v"] == pytest.approx(1.006, rel=1e-12)


def test_temperature_error_moves_the_code_the_right_way():
    # The slope at code 8 is 5 uV/C at every temperature, so 10 C moves d by nothing.
    quiet = lambda text: None
    assert trim.trim_part(LinearPart(), report=quiet, temperature_error_c=10)["code"] == 5

    # On the curved part, d falls as the part warms, so the code rises.
    warm = trim.trim_part(CurvedPart(), report=quiet, temperature_error_c=2)
    cold = trim.trim_part(CurvedPart(), report=quiet, temperature_error_c=-2)
    exact = trim.trim_part(CurvedPart(), report=quiet)
    assert warm["d_code8_mv"] < exact["d_code8_mv"] < cold["d_code8_mv"]
    assert warm["d_code8_mv"] - exact["d_code8_mv"] == pytest.approx(-2 * 2 * 43e-3, rel=1e-9)


@pytest.mark.parametrize("error, code", [(10.0, 0), (-10.0, 15)])
def test_trim_reports_clipping(error, code):
    figures = trim.trim_part(LinearPart(), report=lambda text: None, reading_error_mv=error)
    assert (figures["code"], figures["clipped"]) == (code, 1)


def test_command_prints_clipped_last(monkeypatch, capsys):
    class Stub:
        def __init__(self, *arguments):
            pass

        def __enter__(self):
            return LinearPart()

        def __exit__(self, *arguments):
            return False

    monkeypatch.setattr(trim, "Simulator", Stub)
    arguments = ["--header", "h", "--netlist", "n", "--dir", "d", "--vdd", "3.3", "--reading-error-mv", "-10"]
    assert trim.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [*records.TRIM_FIGURES, *trim.TAP_FIGURES, "clipped"]
    assert lines[0] == "code = 15" and lines[-1] == "clipped = 1"


# command lines

def test_tester_errors_from_a_command():
    assert trim.tester_errors("python3 -m nair.trim") == (0.0, 0.0)
    assert trim.tester_errors("python3 -m nair.trim --reading-error-mv 0.1") == (0.1, 0.0)
    assert trim.tester_errors(["--temperature-error-c=-1", "--reading-error-mv", "-0.1"]) == (-0.1, -1.0)
    assert trim.tester_errors(["--reading-error-mv", "-0.1", "--temperature-error-c=-1"]) == (-0.1, -1.0)


@pytest.mark.parametrize("command", [
    "python3 -m nair.trim --reading-error-mv abc",
    "python3 -m nair.trim --reading-error-mv",
    "python3 -m nair.trim --temperature-error-c nan",
    "python3 -m nair.trim --reading-error 0.1",
    "python3 -m nair.trim 0.1",
])
def test_garbled_errors_are_refused(command):
    with pytest.raises(ValueError):
        trim.tester_errors(command)
    with pytest.raises(RecordError):
        trim_tolerance.bench_errors(command)


def test_bench_must_run_the_trim():
    for command in (None, "python3 -m nair.characterize --reading-error-mv 0.1", "--reading-error-mv 0.1"):
        with pytest.raises(RecordError):
            trim_tolerance.bench_errors(command)
    assert trim_tolerance.bench_errors("python3 -m nair.trim --temperature-error-c 1") == (0.0, 1.0)


def test_characterisation_takes_no_errors():
    with pytest.raises(SystemExit):
        trim.main(["--characterise", "--reading-error-mv", "0.1"])


# characterisation and budget

def fake_rows(steps=None, room=18.0, warm=-50.0):
    """Codes 0 to 15, d rising by the given steps, box TC least at code 7."""
    steps = [0.3] * 15 if steps is None else steps
    d_mv = np.concatenate([[-3.0], -3.0 + np.cumsum(steps)])
    tc = [14.0 + 2.0 * abs(code - 7) + (1.0 if code > 7 else 0.0) for code in range(16)]
    return [{"code": code, "vref_v": 1.06, "d_mv": float(d_mv[code]), "ends_mv": 0.5 * (code - 7), "tc_ppm": tc[code],
             "slope_room_uv": room, "slope_warm_uv": warm} for code in range(16)]


def test_budget_against_the_least_step():
    steps = [0.3] * 15
    steps[13] = 0.2
    budget = trim_tolerance.reading_budget(fake_rows(steps), 0.1, 1.0)
    assert budget.step_mv == pytest.approx(0.2) and budget.step_codes == (13, 14)
    assert budget.d_per_c_mv == pytest.approx(-0.068)
    assert budget.worst_per_c_mv == pytest.approx(0.068)
    assert budget.error_mv == pytest.approx(0.168)
    assert budget.met
    assert not trim_tolerance.reading_budget(fake_rows(steps), 0.1, 2.0).met
    assert not trim_tolerance.reading_budget(fake_rows(steps), -0.2, 0.0).met

    # slopes of one sign: a common offset partly cancels, one of each sign does not
    budget = trim_tolerance.reading_budget(fake_rows(room=-10.0, warm=-50.0), 0.0, -1.0)
    assert budget.d_per_c_mv == pytest.approx(-0.04)
    assert budget.error_mv == pytest.approx(0.06)


def test_broken_characterisation_is_refused():
    rows = fake_rows()
    rows[4]["d_mv"] = rows[5]["d_mv"] + 0.01
    with pytest.raises(RecordError, match="does not rise"):
        trim_tolerance.reading_budget(rows, 0.1, 1.0)
    with pytest.raises(RecordError, match="codes 0 to 15"):
        trim_tolerance.reading_budget(fake_rows()[:-1], 0.1, 1.0)
    rows = fake_rows()
    rows[8]["slope_warm_uv"] = math.nan
    with pytest.raises(RecordError, match="slope_warm_uv"):
        trim_tolerance.reading_budget(rows, 0.1, 1.0)
    rows = fake_rows()
    del rows[3]["tc_ppm"]
    with pytest.raises(RecordError):
        trim_tolerance.code_penalty(rows)


def test_penalty_takes_the_worse_neighbour():
    assert trim_tolerance.code_penalty(fake_rows()) == (7, 8, pytest.approx(3.0))
    rows = fake_rows()
    rows[6]["tc_ppm"] = 20.0
    assert trim_tolerance.code_penalty(rows) == (7, 6, pytest.approx(6.0))
    rows = fake_rows()
    for row in rows:
        row["tc_ppm"] = 10.0 + row["code"]
    assert trim_tolerance.code_penalty(rows) == (0, 1, pytest.approx(1.0))


# runs against the error-free run

def part(code, d_mv=-0.7, clipped=0, vref=1.06, tc=14.0):
    return {"code": code, "d_code8_mv": d_mv, "vref_untrimmed_v": vref, "tc_untrimmed_ppm": 16.0, "vref_v": 1.06,
            "tc_ppm": tc, "clipped": clipped}


def test_directions():
    assert trim_tolerance.move_direction(0.1, 0.0, -0.068) == -1
    assert trim_tolerance.move_direction(-0.1, 0.0, -0.068) == 1
    assert trim_tolerance.move_direction(0.0, 1.0, -0.068) == 1
    assert trim_tolerance.move_direction(0.0, -1.0, -0.068) == -1
    assert trim_tolerance.move_direction(0.0, 1.0, 0.068) == -1
    assert trim_tolerance.move_direction(0.0, 0.0, -0.068) == 0


def test_compare_samples():
    base = [(1, part(7, -0.78)), (2, part(7, -0.69)), (3, part(9, -0.4)), (4, part(15, -3.0))]
    run = [(1, part(8, -0.88)), (2, part(7, -0.79)), (3, part(11, -0.5)), (4, part(15, -3.1, clipped=1))]
    shift = trim_tolerance.compare_samples(base, run, -0.1, 0.0, 1)
    assert shift.moved == [(1, 7, 8), (3, 9, 11)]
    assert shift.far == [3]
    assert shift.wrong_way == [] and shift.other_parts == [] and shift.clipped == [4]
    assert trim_tolerance.compare_samples(base, run, -0.1, 0.0, -1).wrong_way == [1, 3]

    # the reading must shift d by exactly the error, and the untrimmed part must be the same
    assert trim_tolerance.compare_samples(base, run, 0.1, 0.0, 1).other_parts == [1, 2, 3, 4]
    assert trim_tolerance.compare_samples(base, run, 0.0, 1.0, 1).other_parts == []
    changed = [(1, part(8, -0.88, vref=1.061))] + run[1:]
    assert trim_tolerance.compare_samples(base, changed, -0.1, 0.0, 1).other_parts == [1]
    with pytest.raises(RecordError):
        trim_tolerance.compare_samples(base, run[:3], -0.1, 0.0, 1)
    with pytest.raises(RecordError):
        trim_tolerance.compare_samples(base, [(5, part(7))] + run[1:], -0.1, 0.0, 1)


def test_sample_figures_with_clipping():
    text = "\n".join(f"{name} = {value}" for name, value in part(15, clipped=1).items())
    assert records.sample_figures(text, names=trim_tolerance.TOLERANCE_FIGURES)["clipped"] == 1
    assert "clipped" not in records.sample_figures(text)
    for changed in (text.replace("clipped = 1", "clipped = 2"), text.replace("clipped = 1", "clipped = yes"),
                    text.replace("clipped = 1", "")):
        with pytest.raises(RecordError):
            records.sample_figures(changed, names=trim_tolerance.TOLERANCE_FIGURES)


def test_samples_of_a_named_bench(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(CASES / "records_trim/spec/trim", spec / "trim_reading_high")
    for number in (1, 2, 3):
        with open(spec / f"trim_reading_high/tt_sample_{number}/command.log", "a") as log:
            log.write(f"clipped = {int(number == 2)}\n")
    samples = records.read_samples(spec, "tt", 3, bench="trim_reading_high", names=trim_tolerance.TOLERANCE_FIGURES)
    assert [figures["clipped"] for _, figures, _ in samples] == [0, 1, 0]
    assert records.finished_samples(spec, "tt", 3, "trim_reading_high") == 3
    with pytest.raises(RecordError, match="does not exist"):
        records.read_samples(spec, "tt", 3, bench="trim")
    assert records.is_trim("trim") and records.is_trim("trim_part_warm")
    assert not records.is_trim("trimmer") and not records.is_trim("startup")


# record

ERRORS = {"trim": (0.0, 0.0), "trim_reading_high": (0.1, 0.0), "trim_part_warm": (0.0, 1.0)}


def tolerance_runs(codes_high=(7, 7), codes_warm=(8, 8)):
    def run(bench, codes, d_shift):
        found = Run(trim_tolerance.TOLERANCE_CONFIG, bench, "tt", Path(f"build/signoff/tolerance.tt.{bench}"), 2, returncode=0,
                    netlist="Configured netlists", digests={"nair_core.spice": "aa"}, names=trim_tolerance.TOLERANCE_FIGURES)
        found.sample_rows = [(number, part(code, d_mv + d_shift, tc=14.0 + code / 10), None)
                             for number, code, d_mv in zip((1, 2), codes, (-0.78, -0.69))]
        return found
    return [run("trim", (7, 8), 0.0), run("trim_reading_high", codes_high, 0.1), run("trim_part_warm", codes_warm, -0.068)]


def tolerance_text(runs, rows=None, failure=None):
    tree = records.Tree("abc1234", (), "0123456789ab")
    return trim_tolerance.tolerance_record("python3 -m nair.trim_tolerance", 2, records.sim.Corner("tt", "tt", 3.3, 27.0),
                                    runs, ERRORS, rows, failure, Path("n.spice"), tree, tree, 40)


def fitted_rows():
    """A characterisation that the design map fits, with the measured slopes at code 8."""
    design = trim.DESIGN_MAP
    rows = fake_rows(room=18.3, warm=-49.7)
    for row in rows:
        row["d_mv"] = -0.711 + design.slope_mv * math.log((row["code"] + design.offset_codes) / (8 + design.offset_codes))
    d_mv = [row["d_mv"] for row in rows]
    for row in rows:
        row["ends_mv"] = float(np.interp(row["d_mv"], d_mv, np.linspace(-6, 3, 16))) - float(np.interp(design.target_mv, d_mv, np.linspace(-6, 3, 16)))
    return rows


def test_tolerance_record():
    rows = fitted_rows()
    assert trim.fit_map(range(16), [row["d_mv"] for row in rows], [row["ends_mv"] for row in rows]) == trim.DESIGN_MAP
    text, failures = tolerance_text(tolerance_runs(), rows)
    say(f"{len(failures)} failures in the fake record")
    assert failures == []
    assert "| d at code 8 | ±0.1 mV |" in text
    assert "| Temperature of the part at 27 °C and at 70 °C | ±1 °C |" in text
    assert "move d by at most 68.0 µV, the same figure here" in text
    assert "| trim_part_warm | 0 | +1 | 1 | none | none | none |" in text
    assert "| trim_part_warm | 1 (7 to 8) |" in text
    assert "| trim_reading_high | 2 (8 to 7) |" in text
    assert "| 1 | -0.780 | 7, 14.70 | 7, 14.70 | 8, 14.80 |" in text
    assert "| fitted | 4.068 | 5.3 | -0.957 |" in text
    assert "**Result: every part stayed within one code" in text

    # a move up on a reading that is too high
    _, failures = tolerance_text(tolerance_runs(codes_high=(8, 8)), rows)
    assert failures == ["trim_reading_high: samples 1 moved against the error"]


def test_tolerance_record_names_every_failure():
    runs = tolerance_runs(codes_high=(5, 8))
    runs[2].failure = "2 of 2 samples gave no figures"
    text, failures = tolerance_text(runs, failure="ngspice stopped")
    assert "trim_part_warm failed: 2 of 2 samples gave no figures" in failures
    assert "the characterisation failed: ngspice stopped" in failures
    assert "trim_reading_high: samples 1 moved by more than one code" in failures
    assert "| trim_part_warm | 0 | +1 | failed |" in text
    assert "**Result: failed" in text

    rows = fitted_rows()
    for row in rows:
        row["d_mv"] *= 2
    _, failures = tolerance_text(tolerance_runs(codes_warm=(7, 8)), rows)
    assert any(failure.startswith("the characterisation fits") for failure in failures)


def test_short_trial_cannot_replace_the_tolerance_record():
    with pytest.raises(SystemExit):
        trim_tolerance.main(["--samples", "3"])
