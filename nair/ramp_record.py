# Supply ramp and brown-out depth record

import argparse
import math
import re
import shlex
import sys
from pathlib import Path

from nair import records, sim
from nair.crossings import CROSSINGS_CONFIG
from nair.records import RecordError, Run

CONFIG = Path("records/ramps.toml")
RECORD = Path("doc/ramp_record.md")
RAMP_BENCH = "ramp"
DEPTH_BENCH = "brownout_depth"
RAMPS = ("100n", "1u", "10u", "100u", "1m", "10m", "100m")
CODES = (0, 8, 15)
DEPTHS = (0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7)
RAMP_FIGURES = ("ramp_us", "vref_v", "vref2_v", "idd_ua", "error_500us_pct", "error2_500us_pct", "error_pct", "error2_pct",
                "overshoot_pct", "overshoot2_pct", "vref2_peak_v")
DEPTH_FIGURES = ("depth_v", "vref_before", "vref2_before", "overshoot_pct", "overshoot2_pct", "error_pct", "error2_pct",
                 "vref2_peak_v", "vref_v", "vref2_v")

# the project's rows on every start, and the plan's tighter budgets
ROW_LIMITS = {"error_pct": 1.0, "error2_pct": 1.0, "overshoot_pct": 5.0, "overshoot2_pct": 5.0, "vref2_peak_v": 1.32}
BUDGETS = {"error_500us_pct": 1.0, "error2_500us_pct": 1.0, "overshoot_pct": 2.0, "overshoot2_pct": 2.0}
DEPTH_LIMITS = {"overshoot_pct": 5.0, "overshoot2_pct": 5.0, "error_pct": 1.0, "error2_pct": 1.0, "vref2_peak_v": 1.32}
DEPTH_BUDGETS = {"overshoot_pct": 2.0, "overshoot2_pct": 2.0}
UNITS = {"k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}
OUTPUT_NAMES = {"overshoot_pct": "VREF", "overshoot2_pct": "VREF2"}


def ramp_seconds(text):
    """A ramp length as the deck takes it, such as 100n or 10m, in seconds."""
    found = re.fullmatch(r"(\d+(?:\.\d*)?)([kmun]?)", text)
    if not found or float(found.group(1)) <= 0:
        raise RecordError(f"{text!r} is not a ramp length such as 100n or 10m")
    return float(found.group(1)) * UNITS[found.group(2)]


def ramp_text(text):
    """A ramp length in words, such as 100 ns."""
    ramp_seconds(text)
    return f"{text[:-1]} {text[-1]}s" if text[-1] in UNITS else f"{text} s"


def code_bits(code):
    """The deck's bit parameters of a trim code, TRIM3 the most significant."""
    if not 0 <= code <= 15 or int(code) != code:
        raise RecordError(f"{code!r} is not a trim code from 0 to 15")
    return {f"bit{bit}": (int(code) >> bit) & 1 for bit in range(4)}


def printed_figures(printed, names):
    """One finite value of each name, from every value that a run printed under it."""
    values = {}
    for name in names:
        found = printed.get(name) or []
        if not found:
            raise RecordError(f"the bench printed no {name}")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in found):
            raise RecordError(f"the bench printed {name} = {found!r}, not a number")
        if any(value != found[0] for value in found):
            raise RecordError(f"the bench printed {name} as {', '.join(f'{value:g}' for value in found)}")
        values[name] = float(found[0])
    return values


def running(figures):
    """Whether both outputs are inside the windows in which the reference counts as running."""
    return all(low <= figures[f"{output}_v"] <= high for output, (low, high) in sim.LIVE_WINDOWS.items())


def misses(figures, limits):
    """The figures above their limits, each as (name, value, limit)."""
    return [(name, figures[name], limit) for name, limit in limits.items() if figures[name] > limit]


def ramp_figures(printed, ramp):
    figures = printed_figures(printed, RAMP_FIGURES)
    if not math.isclose(figures["ramp_us"], 1e6 * ramp_seconds(ramp), rel_tol=1e-6):
        raise RecordError(f"the bench ramped in {figures['ramp_us']:g} us, not {ramp}")
    return figures


def depth_figures(printed, depth):
    figures = printed_figures(printed, DEPTH_FIGURES)
    if not math.isclose(figures["depth_v"], depth, abs_tol=1e-9):
        raise RecordError(f"the bench dipped to {figures['depth_v']:g} V, not {depth:g} V")
    return figures


def worst_depths(entries):
    """The depth that lifts each output most, from (depth, figures) pairs: {figure: (depth, overshoot)}."""
    if not entries:
        raise RecordError("there are no depths to compare")
    worst = {}
    for name in OUTPUT_NAMES:
        depth, figures = max(entries, key=lambda entry: entry[1][name])
        worst[name] = (depth, figures[name])
    return worst


def settings(**values):
    """--at settings as signoff names a run's folder by them: sorted by name, numbers as floats."""
    return tuple(f"{name}={value if isinstance(value, str) else float(value)}" for name, value in sorted(values.items()))


def record_runs(corners, ramps, codes, depths):
    runs = []
    for name, corner in corners.items():
        for ramp in ramps:
            for code in codes:
                runs.append(Run(CONFIG, RAMP_BENCH, name, records.BUILD / f"ramps.{name}.{ramp}.code{code}", conditions=corner,
                                names=RAMP_FIGURES, at=settings(ramp=ramp, **code_bits(code))))
        for depth in depths:
            runs.append(Run(CONFIG, DEPTH_BENCH, name, records.BUILD / f"depths.{name}.{depth:g}", conditions=corner,
                            names=DEPTH_FIGURES, at=settings(depth=depth)))
    return runs


def run_setting(run, name):
    for setting in run.at:
        key, _, value = setting.partition("=")
        if key == name:
            return value
    raise RecordError(f"the run of {run.bench} at {run.corner} has no {name}")


def run_code(run):
    return sum(int(float(run_setting(run, f"bit{bit}"))) << bit for bit in range(4))


def percent(value):
    return f"{value:.3g}" if value >= 1e-3 else f"{value:.1e}"


def ramp_section(corners, runs, failures, budget_misses):
    text = ["## Ramps", "",
            "Each cell gives VREF's and VREF2's errors 0.5 ms and 1 ms after the ramp ends, against their means over "
            "the last 0.5 ms of the run, and their overshoot above those means over the whole run, in percent. "
            "The project's rows hold the errors at 1 ms to 1 %, the overshoots to 5 % and VREF2 to 1.32 V; the plan "
            "asks for 1 % by 0.5 ms and overshoots of at most 2 %.", ""]
    for name in corners:
        lines = []
        for run in (run for run in runs if run.bench == RAMP_BENCH and run.corner == name):
            ramp, code = run_setting(run, "ramp"), run_code(run)
            label = [ramp, str(code)]
            if run.failure:
                lines.append(label + ["failed"] + [""] * 4)
                continue
            try:
                figures = ramp_figures(run.figures, ramp)
            except RecordError as failure:
                failures.append(f"{ramp} ramp, code {code}, at {name}: {failure}")
                lines.append(label + ["no figures"] + [""] * 4)
                continue
            if not running(figures):
                failures.append(f"{ramp} ramp, code {code}, at {name}: the reference is dead "
                                f"(VREF {figures['vref_v']:.4f} V, VREF2 {figures['vref2_v']:.4f} V)")
            for figure, value, limit in misses(figures, ROW_LIMITS):
                failures.append(f"{ramp} ramp, code {code}, at {name}: {figure} = {value:.4g} against at most {limit:g}")
            for figure, value, limit in misses(figures, BUDGETS):
                budget_misses.append(f"{ramp} ramp, code {code}, at {name}: {figure} = {value:.4g} against the budget of {limit:g}")
            lines.append(label + [f"{figures['vref_v']:.5f} / {figures['vref2_v']:.5f}",
                                  f"{percent(figures['error_500us_pct'])} / {percent(figures['error2_500us_pct'])}",
                                  f"{percent(figures['error_pct'])} / {percent(figures['error2_pct'])}",
                                  f"{percent(figures['overshoot_pct'])} / {percent(figures['overshoot2_pct'])}",
                                  f"{figures['vref2_peak_v']:.4f}"])
        text += [f"### {name}", ""]
        text += records.table(["Ramp", "Code", "VREF / VREF2 (V)", "Errors at 0.5 ms (%)", "Errors at 1 ms (%)", "Overshoots (%)",
                               "Highest VREF2 (V)"], lines or [["none"] + [""] * 6])
    return text


def depth_section(corners, runs, failures, budget_misses):
    text = ["## Brown-out depth", "",
            "One dip of 200 us with 1 us edges from the corner's supply to each depth, 1.5 ms after a 10 us ramp, at "
            "code 8. Each cell gives the overshoot of VREF and of VREF2 above the levels held before the dip, in "
            "percent, and the last lines name the depth that lifts each output most.", ""]
    names = list(corners)
    table, worst_lines = {}, []
    for name in names:
        entries = []
        for run in (run for run in runs if run.bench == DEPTH_BENCH and run.corner == name):
            depth = float(run_setting(run, "depth"))
            if run.failure:
                table[(depth, name)] = "failed"
                continue
            try:
                figures = depth_figures(run.figures, depth)
            except RecordError as failure:
                failures.append(f"dip to {depth:g} V at {name}: {failure}")
                table[(depth, name)] = "no figures"
                continue
            if not running(figures):
                failures.append(f"dip to {depth:g} V at {name}: the reference is dead at the end "
                                f"(VREF {figures['vref_v']:.4f} V, VREF2 {figures['vref2_v']:.4f} V)")
            for figure, value, limit in misses(figures, DEPTH_LIMITS):
                failures.append(f"dip to {depth:g} V at {name}: {figure} = {value:.4g} against at most {limit:g}")
            for figure, value, limit in misses(figures, DEPTH_BUDGETS):
                budget_misses.append(f"dip to {depth:g} V at {name}: {figure} = {value:.4g} against the budget of {limit:g}")
            table[(depth, name)] = f"{percent(figures['overshoot_pct'])} / {percent(figures['overshoot2_pct'])}"
            entries.append((depth, figures))
        if entries:
            worst = worst_depths(entries)
            worst_lines.append([name] + [f"{worst[figure][0]:g} V ({percent(worst[figure][1])} %)" for figure in OUTPUT_NAMES])
        else:
            worst_lines.append([name, "not measured", "not measured"])
    depths = sorted({depth for depth, _ in table})
    text += records.table(["Depth (V)"] + names, [[f"{depth:g}"] + [table.get((depth, name), "not run") for name in names]
                                                  for depth in depths] or [["none"] + [""] * len(names)])
    text += ["The depth that lifts each output most:", ""]
    text += records.table(["Corner", "VREF", "VREF2"], worst_lines)
    return text


def ramp_record(command, corners, runs, revision_before, revision_after):
    failures = [f"{run.bench} at {run.corner} {' '.join(run.at)} failed: {run.failure}" for run in runs if run.failure]
    failures += records.source_failures(runs, revision_before, revision_after)
    budget_misses = []
    text = ["# Supply ramps and brown-out depths", "",
            "nair must start from every monotonic ramp of AVDD and come back from a brown-out to any depth. These runs "
            f"ramp AVDD from 0 V in {', '.join(ramp_text(ramp) for ramp in RAMPS)} at codes {', '.join(str(code) for code in CODES)}, and dip it from "
            f"its corner's level to {DEPTHS[0]:g} to {DEPTHS[-1]:g} V, at each corner of {records.LIMITS} and each crossing "
            f"of {CROSSINGS_CONFIG}.", "",
            f"The figures come from `{command}`, which ran `signoff sim {CONFIG} {RAMP_BENCH} --corner CORNER --at ramp=RAMP "
            f"--at bit0=B0 ...` and `signoff sim {CONFIG} {DEPTH_BENCH} --corner CORNER --at depth=DEPTH`.",
            *records.source_text(runs, revision_before, revision_after), ""]
    text += records.table(["Corner", "Process", "AVDD (V)", "Temperature (°C)", "Resistors", "Capacitors", "HBT"],
                          [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", corner.res, corner.cap, corner.hbt]
                           for corner in corners.values()])
    body = ramp_section(corners, runs, failures, budget_misses) + depth_section(corners, runs, failures, budget_misses)
    result = "failed, see the failures below" if failures else "every row is met at every ramp, code, depth and corner"
    text += [f"**Result: {result}.**", ""] + body
    text += ["## Budgets of the plan", ""]
    text += [f"- {line}" for line in budget_misses] or ["Every start met the plan's budgets."]
    text += [""]
    return records.runs_section(text, runs, "Corner", failures)


def record(ramps, codes, depths, names, record_path, command, report, cores):
    corners = records.record_corners(CROSSINGS_CONFIG, names)
    benches = {entry.get("name") for entry in sim.load_toml(records.ROOT / CONFIG).get("bench", [])}
    for bench in (RAMP_BENCH, DEPTH_BENCH):
        if bench not in benches:
            raise RecordError(f"{CONFIG} defines no bench {bench}")

    runs = record_runs(corners, ramps, codes, depths)
    revision_before = records.tree_state()
    report(f"{len(runs)} runs at {', '.join(corners)}, {cores} at a time, on {revision_before.describe()}")
    runs = records.run_all(runs, cores, report)
    revision_after = records.tree_state()
    text, failures = ramp_record(command, corners, runs, revision_before, revision_after)
    return records.write_record(record_path, text, failures, report)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m nair.ramp_record",
                                     description="Start nair from every supply ramp and brown-out depth at every corner and crossing, and write the record.")
    parser.add_argument("--ramps", help=f"ramp lengths, with commas between them (default: {','.join(RAMPS)})")
    parser.add_argument("--codes", help=f"trim codes (default: {','.join(str(code) for code in CODES)})")
    parser.add_argument("--depths", help=f"brown-out depths in V (default: {','.join(f'{depth:g}' for depth in DEPTHS)})")
    parser.add_argument("--corners", help="corners and crossings to run, with commas between them (default: all)")
    parser.add_argument("--record", type=Path, default=RECORD, help=f"where to write the record (default: {RECORD})")
    parser.add_argument("--cores", type=int, default=records.SIMULATORS,
                        help=f"simulator processes at once, one thread each (default: {records.SIMULATORS})")
    args = parser.parse_args(argv)
    report = lambda text: records.progress("ramps", text)
    try:
        ramps = tuple(args.ramps.split(",")) if args.ramps else RAMPS
        for ramp in ramps:
            ramp_seconds(ramp)
        codes = tuple(int(code) for code in args.codes.split(",")) if args.codes else CODES
        for code in codes:
            code_bits(code)
        depths = tuple(float(depth) for depth in args.depths.split(",")) if args.depths else DEPTHS
    except (RecordError, ValueError) as failure:
        parser.error(str(failure))
    names = [name.strip() for name in args.corners.split(",")] if args.corners else None
    records.check_cores(parser, args.cores)

    # a trial must not replace the committed record
    trial = ramps != RAMPS or codes != CODES or depths != DEPTHS or names
    if trial and (records.ROOT / args.record).resolve() == (records.ROOT / RECORD).resolve():
        parser.error(f"{RECORD} holds the full run; give --record for a trial")

    command = shlex.join(["python3", "-m", "nair.ramp_record", *argv])
    return records.run_record(lambda: record(ramps, codes, depths, names, args.record, command, report, args.cores), report)


if __name__ == "__main__":
    sys.exit(main())
