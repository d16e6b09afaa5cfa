# Trim at the tester's errors

import dataclasses
import math
import shlex
import shutil
import sys
from pathlib import Path

import numpy as np

from nair import sim, trim
from nair.records import (LIMITS, PROJECT, BUILD, ROOT, TRIM_BENCH, TRIM_FIGURES, TYPICAL, SIMULATORS, RecordError, Run,
                          tc_figures, is_trim, load_rows, estimate_text, table, source_text, source_failures,
                          runs_section, tree_state, run_all, write_record, record_command)
from nair.trim import CODE_MAX

TOLERANCE_CONFIG = Path("records/trim_tolerance.toml")
TOLERANCE_RECORD = Path("doc/trim_tolerance.md")
TOLERANCE_FIGURES = (*TRIM_FIGURES, "clipped")
TOLERANCE_SAMPLES = 30
CHARACTERISATION_KEYS = ("vref_v", "d_mv", "ends_mv", "tc_ppm", "slope_room_uv", "slope_warm_uv")


@dataclasses.dataclass(frozen=True)
class Budget:
    step_mv: float
    step_codes: tuple
    slope_room_uv: float
    slope_warm_uv: float
    reading_error_mv: float
    temperature_error_c: float

    @property
    def d_per_c_mv(self):
        """Shift of d when the part sits one degree above both set points."""
        return (self.slope_warm_uv - self.slope_room_uv) * 1e-3

    @property
    def worst_per_c_mv(self):
        """Largest shift of d for one degree off at each set point, in any direction."""
        return (abs(self.slope_room_uv) + abs(self.slope_warm_uv)) * 1e-3

    @property
    def error_mv(self):
        return abs(self.reading_error_mv) + abs(self.temperature_error_c) * self.worst_per_c_mv

    @property
    def met(self):
        return self.error_mv < self.step_mv


def code_steps(rows):
    """Step of d from each code to the next, from a characterisation of every code."""
    if [row.get("code") for row in rows] != list(range(CODE_MAX + 1)):
        raise RecordError(f"the characterisation does not hold codes 0 to {CODE_MAX} in order")
    for row in rows:
        for key in CHARACTERISATION_KEYS:
            value = row.get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RecordError(f"the characterisation gives code {row['code']} {key} = {value!r}")
    steps = np.diff([row["d_mv"] for row in rows])
    if np.any(steps <= 0):
        raise RecordError("d does not rise with code in the characterisation")
    return steps


def reading_budget(rows, reading_error_mv, temperature_error_c):
    """The stated errors against the least step of d between neighbouring codes."""
    steps = code_steps(rows)
    least = int(np.argmin(steps))
    read = rows[trim.CODE_READ]
    return Budget(float(steps[least]), (least, least + 1), read["slope_room_uv"], read["slope_warm_uv"],
                  abs(reading_error_mv), abs(temperature_error_c))


def code_penalty(rows):
    """The code of least box TC, its worse neighbour, and the TC that the neighbour adds."""
    code_steps(rows)
    tc = [row["tc_ppm"] for row in rows]
    best = int(np.argmin(tc))
    worse = max((code for code in (best - 1, best + 1) if 0 <= code <= CODE_MAX), key=lambda code: tc[code])
    return best, worse, tc[worse] - tc[best]


def bench_errors(command):
    """Tester errors of a trim bench, from its command."""
    if not isinstance(command, str) or shlex.split(command)[:3] != ["python3", "-m", "nair.trim"]:
        raise RecordError(f"the command {command!r} does not run python3 -m nair.trim")
    try:
        return trim.tester_errors(command)
    except ValueError as failure:
        raise RecordError(str(failure)) from None


def move_direction(reading_error_mv, temperature_error_c, d_per_c_mv):
    """Sign of the code move that an error can cause. The map lowers the code as d rises."""
    return -int(np.sign(reading_error_mv + temperature_error_c * d_per_c_mv))


@dataclasses.dataclass(frozen=True)
class Shift:
    moved: list
    far: list
    wrong_way: list
    clipped: list
    other_parts: list


def compare_samples(base, samples, reading_error_mv, temperature_error_c, direction):
    """Codes of a run against the error-free run, with samples given as (number, figures) pairs.

    A sample whose untrimmed figures differ from the error-free run's is another part, and so is
    one whose d is not shifted by exactly the reading error when the temperatures are right.
    """
    reference = dict(base)
    if sorted(reference) != sorted(number for number, _ in samples) or len(reference) != len(samples):
        raise RecordError("the run does not hold the same samples as the error-free run")
    moved, far, wrong_way, clipped, other_parts = [], [], [], [], []
    for number, figures in samples:
        before = reference[number]
        same = all(math.isclose(figures[name], before[name], rel_tol=1e-7) for name in ("vref_untrimmed_v", "tc_untrimmed_ppm"))
        if temperature_error_c == 0:
            same = same and abs(figures["d_code8_mv"] - before["d_code8_mv"] - reading_error_mv) < 1e-5
        if not same:
            other_parts.append(number)
        move = figures["code"] - before["code"]
        if move:
            moved.append((number, before["code"], figures["code"]))
        if abs(move) > 1:
            far.append(number)
        if move and direction is not None and int(np.sign(move)) != direction:
            wrong_way.append(number)
        if figures.get("clipped"):
            clipped.append(number)
    return Shift(moved, far, wrong_way, clipped, other_parts)


def signed(value):
    return f"{value:+g}" if value else "0"


def sample_list(numbers):
    return ", ".join(map(str, numbers)) or "none"


def characterise_netlist(netlist, corner, folder, report):
    """Every code at the corner without mismatch, on one netlist."""
    folder = (ROOT / folder).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(sim.header(corner) + "\n")
    with sim.Simulator(header, netlist, corner.vdd, folder / "ngspice") as simulator:
        return trim.characterisation(simulator, report=lambda text: report(f"characterisation: {text}"))


def run_netlist(run):
    found = sorted((ROOT / run.out / "netlists").glob("*.spice"))
    if len(found) != 1:
        raise RecordError(f"the {run.bench} run left {len(found)} netlists, not one")
    return found[0]


def tolerance_record(command, samples, corner, runs, errors, rows, characterisation_failure, netlist,
                     revision_before, revision_after, tc_limit):
    failures = [f"{run.bench} failed: {run.failure}" for run in runs if run.failure]
    failures += source_failures(runs, revision_before, revision_after)
    base = runs[0]
    reading_error = max(abs(errors[run.bench][0]) for run in runs)
    temperature_error = max(abs(errors[run.bench][1]) for run in runs)

    # characterisation and budget
    budget = penalty = fitted = None
    if characterisation_failure:
        failures.append(f"the characterisation failed: {characterisation_failure}")
    else:
        try:
            budget = reading_budget(rows, reading_error, temperature_error)
            penalty = code_penalty(rows)
            fitted = trim.fit_map([row["code"] for row in rows], [row["d_mv"] for row in rows], [row["ends_mv"] for row in rows])
        except (RecordError, trim.MeasurementError) as failure:
            failures.append(f"the characterisation can't be used: {failure}")
    if budget and not budget.met:
        failures.append(f"the stated errors move d by up to {budget.error_mv:.3f} mV, not less than the least step of {budget.step_mv:.3f} mV")
    if fitted and fitted != trim.DESIGN_MAP:
        failures.append(f"the characterisation fits {fitted}, but the trim uses {trim.DESIGN_MAP}")

    # each run against the error-free one
    shifts, spreads = {}, {}
    for run in runs:
        if run.failure:
            continue
        pairs = [(number, figures) for number, figures, _ in run.sample_rows]
        spreads[run.bench] = tc_figures([figures["tc_ppm"] for _, figures in pairs])
        if spreads[run.bench]["mean_2sigma"].value > tc_limit:
            failures.append(f"{run.bench}: mean + 2 sigma of the trimmed TC is {spreads[run.bench]['mean_2sigma'].value:.2f} ppm/°C, over {tc_limit:g}")
        if base.failure:
            continue
        reading_mv, temperature_c = errors[run.bench]
        direction = None if temperature_c and budget is None else move_direction(reading_mv, temperature_c, budget.d_per_c_mv if budget else 0.0)
        try:
            shift = compare_samples([(number, figures) for number, figures, _ in base.sample_rows], pairs, reading_mv, temperature_c, direction)
        except RecordError as failure:
            failures.append(f"{run.bench}: {failure}")
            continue
        shifts[run.bench] = shift
        for samples_found, what in ((shift.far, "moved by more than one code"), (shift.wrong_way, "moved against the error"),
                                    (shift.other_parts, "are not the parts of the error-free run")):
            if samples_found:
                failures.append(f"{run.bench}: samples {sample_list(samples_found)} {what}")

    text = ["# Trim at the tester's accuracy", "",
            "The production trim reads d = V(70 °C) - V(27 °C) at code 8, maps it to a code and applies it. A tester "
            "that reads d wrong, or holds the part at other temperatures than the set points, can pick another code. "
            f"The same {samples} mismatch samples at {corner.name} were trimmed once with an exact tester and once "
            "with each stated error in each direction.", "",
            f"The figures come from `{command}`, which ran `signoff sim {TOLERANCE_CONFIG} BENCH --corner {corner.name} "
            f"--samples {samples}` for each bench below and then characterised every code at {corner.name} without "
            f"mismatch on the netlist of the error-free run ({netlist or 'none, see the failures'}), with the trim's own "
            "characterisation.", *source_text(runs, revision_before, revision_after), "",
            f"**Result: {'failed, see the failures below' if failures else 'every part stayed within one code of its error-free code, and mean + 2 sigma of the trimmed TC stayed within the limit in every run'}.**", ""]

    # stated accuracy
    text += ["## The production reading", "",
             "You must read d and hold both set points within these bounds:", ""]
    text += table(["Quantity", "Stated error"],
                  [["d at code 8", f"±{reading_error:g} mV"],
                   ["Temperature of the part at 27 °C and at 70 °C", f"±{temperature_error:g} °C"]])
    if budget:
        room, warm = budget.slope_room_uv, budget.slope_warm_uv
        cancel = "the same figure here, because the two slopes have opposite signs" if room * warm < 0 else \
            "more than a common offset gives, because the two slopes have the same sign"
        text += [
            "The map picks the code whose predicted d lies nearest to its target, so an error in d below the least "
            f"step of d between neighbouring codes moves the code by one at most. The least step is {budget.step_mv:.3f} mV "
            f"(code {budget.step_codes[0]} to {budget.step_codes[1]}).", "",
            f"At code 8, VREF moves by {room:+.1f} µV/°C at 27 °C and {warm:+.1f} µV/°C at 70 °C. A part that sits 1 °C "
            f"above both set points is read with d off by {budget.d_per_c_mv * 1e3:+.1f} µV. Errors of up to 1 °C at each set "
            f"point, in any direction, move d by at most {budget.worst_per_c_mv * 1e3:.1f} µV, {cancel}.", "",
            f"Alone, the reading of d may be off by {budget.step_mv:.3f} mV, or each temperature by "
            f"{budget.step_mv / budget.worst_per_c_mv:.1f} °C. With both stated errors at once, d is off by at most "
            f"{abs(budget.reading_error_mv):g} + {abs(budget.temperature_error_c):g} × {budget.worst_per_c_mv:.3f} = "
            f"{budget.error_mv:.3f} mV, which is {100 * budget.error_mv / budget.step_mv:.0f} % of the least step.", ""]
    if penalty:
        best, worse, added = penalty
        text += [f"One code away from the code of least box TC (code {best}) adds at most {added:.2f} ppm/°C (code {worse}) "
                 f"on the typical part, far inside the {tc_limit:g} ppm/°C of row tc_trimmed.", ""]
    if rows and budget:
        steps = code_steps(rows)
        lines = [[row["code"], f"{row['vref_v']:.5f}", f"{row['d_mv']:+.3f}", f"{steps[row['code']]:.3f}" if row["code"] < CODE_MAX else "",
                  f"{row['ends_mv']:+.3f}", f"{row['tc_ppm']:.2f}", f"{row['slope_room_uv']:+.1f}", f"{row['slope_warm_uv']:+.1f}"]
                 for row in rows]
        text += ["### Characterisation", "",
                 f"Every code at {corner.name} without mismatch, on the netlist named above.", ""]
        text += table(["Code", "VREF at 27 °C (V)", "d (mV)", "Step to the next code (mV)", "V(70 °C) - V(0 °C) (mV)",
                       "Box TC (ppm/°C)", "dVREF/dT at 27 °C (µV/°C)", "dVREF/dT at 70 °C (µV/°C)"], lines)
    if fitted:
        design = trim.DESIGN_MAP
        text += ["The map fitted to these codes and the map that the trim uses:", ""]
        text += table(["Map", "slope_mv", "offset_codes", "target_mv"],
                      [["fitted", f"{fitted.slope_mv:g}", f"{fitted.offset_codes:g}", f"{fitted.target_mv:g}"],
                       ["DESIGN_MAP", f"{design.slope_mv:g}", f"{design.offset_codes:g}", f"{design.target_mv:g}"]])

    # runs
    lines = []
    for run in runs:
        reading_mv, temperature_c = errors[run.bench]
        shift, spread_figures = shifts.get(run.bench), spreads.get(run.bench)
        if run.failure:
            lines.append([run.bench, signed(reading_mv), signed(temperature_c), "failed", "", "", "", "", "", ""])
            continue
        clipped = [number for number, figures, _ in run.sample_rows if figures["clipped"]]
        lines.append([run.bench, signed(reading_mv), signed(temperature_c),
                      len(shift.moved) if shift else "not compared", sample_list(shift.far) if shift else "",
                      sample_list(shift.wrong_way) if shift else "", sample_list(clipped),
                      estimate_text(spread_figures["mean"], digits=2), estimate_text(spread_figures["sigma"], digits=2),
                      estimate_text(spread_figures["mean_2sigma"], digits=2)])
    text += ["## Runs at the stated errors", "",
             "A positive temperature error puts the part above both set points. Codes moved counts the samples whose "
             "code differs from the error-free run. A clipped sample asked for more than half a code past 0 or past 15 "
             "and was given the end code. TC figures are the box TC after trim from 0 to 70 °C in ppm/°C, with 95 % "
             "intervals as in the mismatch record.", ""]
    text += table(["Bench", "Reading error (mV)", "Temperature error (°C)", "Codes moved", "Moved more than one code",
                   "Moved against the error", "Clipped", "Mean TC", "Sigma", "Mean + 2 sigma"], lines)
    moved_lines = [[bench, ", ".join(f"{number} ({old} to {new})" for number, old, new in shift.moved) or "none"]
                   for bench, shift in shifts.items() if bench != base.bench]
    text += ["Samples whose code moved, with the code without and with the error:", ""]
    text += table(["Bench", "Samples"], moved_lines or [["none", "no run was compared"]])

    # samples
    if not base.failure:
        header = ["Sample", "d without error (mV)"] + [run.bench for run in runs]
        lines = []
        for index, (number, figures, _) in enumerate(base.sample_rows):
            cells = [number, f"{figures['d_code8_mv']:+.3f}"]
            for run in runs:
                if run.failure:
                    cells.append("failed")
                    continue
                found = run.sample_rows[index][1]
                cells.append(f"{found['code']}, {found['tc_ppm']:.2f}" + (", clipped" if found["clipped"] else ""))
            lines.append(cells)
        text += ["## Samples", "", "Each cell holds the code and the box TC after trim (ppm/°C).", ""]
        text += table(header, lines)

    return runs_section(text, runs, "Corner", failures)


def trim_tolerance(samples, record, command, report, cores=SIMULATORS):
    corner = sim.corners(ROOT / LIMITS)[TYPICAL]
    limits = {row.name: row for row in load_rows(LIMITS, "locked")}
    if "tc_trimmed" not in limits or limits["tc_trimmed"].maximum is None:
        raise RecordError(f"{LIMITS} has no row tc_trimmed with a max")

    # benches and their errors
    project = {entry.get("name"): entry for entry in sim.load_toml(ROOT / PROJECT).get("bench", [])}
    if TRIM_BENCH not in project:
        raise RecordError(f"{PROJECT} has no bench {TRIM_BENCH}")
    errors = {TRIM_BENCH: bench_errors(project[TRIM_BENCH].get("command"))}
    if errors[TRIM_BENCH] != (0.0, 0.0):
        raise RecordError(f"the {TRIM_BENCH} bench of {PROJECT} carries tester errors")
    for entry in sim.load_toml(ROOT / TOLERANCE_CONFIG).get("bench", []):
        name = entry.get("name", "")
        if not is_trim(name) or name in errors:
            raise RecordError(f"{TOLERANCE_CONFIG}: bench {name!r} is not a new trim_NAME bench")
        errors[name] = bench_errors(entry.get("command"))
        if errors[name] == (0.0, 0.0):
            raise RecordError(f"{TOLERANCE_CONFIG}: bench {name} carries no tester error")
    if len(errors) < 2:
        raise RecordError(f"{TOLERANCE_CONFIG} adds no trim bench with tester errors")

    # the runs, then the characterisation on the error-free run's netlist
    runs = [Run(TOLERANCE_CONFIG, bench, TYPICAL, BUILD / f"tolerance.{TYPICAL}.{bench}", samples, conditions=corner,
                names=TOLERANCE_FIGURES) for bench in errors]
    revision_before = tree_state()
    report(f"{len(runs)} runs of {samples} samples at {TYPICAL}, {cores} at a time, on {revision_before.describe()}")
    runs = run_all(runs, cores, report)
    rows, characterisation_failure, netlist = None, None, None
    try:
        netlist = run_netlist(runs[0])
        rows = characterise_netlist(netlist, corner, BUILD / "tolerance.characterise", report)
    except (RecordError, sim.SimulationError, trim.MeasurementError, OSError) as failure:
        characterisation_failure = str(failure)
    revision_after = tree_state()
    if revision_after != revision_before:
        raise RecordError(f"the inputs changed while the runs went on (from {revision_before.describe()} "
                          f"to {revision_after.describe()}), so no record is written")

    shown = netlist.relative_to(ROOT) if netlist else None
    text, failures = tolerance_record(command, samples, corner, runs, errors, rows, characterisation_failure, shown,
                                      revision_before, revision_after, limits["tc_trimmed"].maximum)
    return write_record(record, text, failures, report)


def main(argv=None):
    return record_command(argv, "trim-tolerance", "Write the trim-tolerance record of nair.", trim_tolerance, TOLERANCE_SAMPLES, TOLERANCE_RECORD)


if __name__ == "__main__":
    sys.exit(main())
