# Crossings of the specification's ranges

import dataclasses
import sys
from pathlib import Path

from nair import sim
from nair.records import (LIMITS, PROJECT, BUILD, ROOT, TRIM_BENCH, RECORD_FIGURES, SIMULATORS, RecordError, Run, load_rows,
                          row_verdict, trim_code, number, table, source_text, source_failures, runs_section, tree_state,
                          run_all, write_record, record_command)
from nair.trim import CODE_MAX

CROSSINGS_CONFIG = Path("records/crossings.toml")
CROSSINGS_RECORD = Path("doc/crossings.md")
CROSSING_BENCHES = ("startup", "restart", "dropout", "brownout", "fastramp", "slowramp", "pcas_start", "dead_start", "psrr", "stability",
                    "trim")
CROSSING_SAMPLES = 30
REACH_CODES = 2


@dataclasses.dataclass(frozen=True)
class Reach:
    least: int
    largest: int
    margin_low: int
    margin_high: int
    met: bool


def trim_reach(codes, margin=REACH_CODES):
    """Least and largest code and their distances to 0 and 15."""
    if len(codes) == 0:
        raise RecordError("there are no trim codes")
    chosen = [trim_code(code) for code in codes]
    least, largest = min(chosen), max(chosen)
    low, high = least, CODE_MAX - largest
    return Reach(least, largest, low, high, low >= margin and high >= margin)


def crossing_cells(row, by_key, corners, locked):
    """A row's cell at each crossing, with its failures where the row holds at every corner."""
    cells, failures = [], []
    held = row.held_at(locked)
    for corner in corners:
        run = by_key.get((row.bench, corner))
        if run is None:
            cells.append("not run")
            continue
        if run.failure:
            cells.append("not measured")
            if held == "every corner":
                failures.append(f"row {row.name} is not measured at {corner}, because the {row.bench} bench failed")
            continue
        try:
            verdict = row_verdict(row, run.figures)
        except RecordError as failure:
            cells.append(f"not measured ({failure})")
            if held == "every corner":
                failures.append(f"row {row.name} is not measured at {corner}: {failure}")
            continue
        where = f" at sample {verdict.index + 1}" if run.samples and not row.statistic else ""
        text = f"{number(verdict.worst)}{where}, {'met' if verdict.met else 'not met'}"
        status = run.statuses.get(row.name)
        if status is None:
            text += ", no signoff verdict"
        elif status.startswith("met") != verdict.met:
            text += f", signoff: {status}"
            failures.append(f"row {row.name} at {corner}: this record says {'met' if verdict.met else 'not met'}, signoff says {status}")
        if not verdict.met and held == "every corner":
            failures.append(f"row {row.name} is not met at {corner}: {number(verdict.worst)} against {row.limit()}")
        cells.append(text)
    return cells, failures


def figure_cell(run, name):
    if run is None:
        return "not run"
    if run.failure:
        return "failed"
    return ", ".join(number(value) for value in run.figures.get(name, [])) or "not printed"


def crossings_record(command, samples, corners, runs, rows, locked, benches, revision_before, revision_after):
    names = list(corners)
    by_key = {(run.bench, run.corner): run for run in runs}
    failures = [f"{run.bench} at {run.corner} failed: {run.failure}" for run in runs if run.failure]
    failures += [f"{bench} at {corner} did not run" for bench in CROSSING_BENCHES for corner in names if (bench, corner) not in by_key]
    failures += source_failures(runs, revision_before, revision_after)

    # rows
    row_lines = []
    for row in rows:
        if row.bench not in CROSSING_BENCHES:
            why = "bench not in the crossings" if row.bench in benches else "no such bench yet"
            row_lines.append([row.name, row.source, row.figure, row.limit(), row.held_at(locked)] + [f"not run ({why})"] * len(names))
            continue
        cells, found = crossing_cells(row, by_key, names, locked)
        failures += found
        row_lines.append([row.name, row.source, row.figure, row.limit(), row.held_at(locked)] + cells)

    # trim reach
    reach_lines = []
    for corner in names:
        run = by_key.get((TRIM_BENCH, corner))
        codes = [figures["code"] for _, figures, _ in run.sample_rows if figures is not None] if run else []
        if not codes:
            reach_lines.append([corner, 0, "-", "-", "-", "-", "not measured"])
            failures.append(f"the trim reach at {corner} is not measured")
            continue
        reach = trim_reach(codes)
        partial = "" if len(codes) == run.samples else f" (of {run.samples})"
        reach_lines.append([corner, f"{len(codes)}{partial}", reach.least, reach.largest, reach.margin_low, reach.margin_high,
                            "met" if reach.met and not partial else "not met" if not reach.met else "incomplete"])
        if not reach.met:
            failures.append(f"the trim reach at {corner} is not met: codes {reach.least} to {reach.largest}")

    text = ["# Crossings of the specification's ranges", "",
            "The locked corners pair the slow process with the worst-case passives and HBT and the fast "
            "process with the highest supply. These runs cover the other pairings that the specification's "
            "ranges allow. Each block's shortest bench ran once at each crossing, and the trim bench ran "
            f"{samples} mismatch samples there.", "",
            f"The figures come from `{command}`, which ran each bench with `signoff sim {CROSSINGS_CONFIG} BENCH "
            "--corner CROSSING`.", *source_text(runs, revision_before, revision_after), "",
            f"**Result: {'failed, see the failures below' if failures else 'every row that holds at every corner is met, and so is the trim reach'}.**", ""]
    text += table(["Crossing", "Process", "AVDD (V)", "Temperature (°C)", "Resistors", "Capacitors", "HBT"],
                  [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", corner.res, corner.cap, corner.hbt]
                   for corner in corners.values()])

    text += ["## Rows", "",
             "Each cell holds the worst value at the crossing and its verdict against the limit. A locked row "
             f"comes from {LIMITS}, a project row from {PROJECT} and a crossings row from {CROSSINGS_CONFIG}, "
             "which may add rows to these runs alone. A row held at the typical corner alone, "
             "or a stretch row, is judged for information and fails nothing.", ""]
    text += table(["Row", "File", "Figure", "Limit", "Held at"] + names, row_lines)

    text += ["## Trim reach", "",
             f"The reach is met when every sample's code stays at least {REACH_CODES} codes inside 0 to {CODE_MAX}.", ""]
    text += table(["Crossing", "Samples", "Least code", "Largest code", "Margin to 0", f"Margin to {CODE_MAX}", "Reach"], reach_lines)

    # figures of the deck benches
    text += ["## Figures", ""]
    for bench in CROSSING_BENCHES:
        if bench == TRIM_BENCH:
            continue
        bench_runs = [by_key.get((bench, corner)) for corner in names]
        quantities = []
        for run in filter(None, bench_runs):
            quantities += [name for name in run.figures if name not in quantities]
        lines = [[name] + [figure_cell(run, name) for run in bench_runs] for name in quantities]
        text += [f"### {bench}", ""] + table(["Figure"] + names, lines or [["none"] + ["no figures"] * len(names)])

    # trim samples
    for corner in names:
        run = by_key.get((TRIM_BENCH, corner))
        lines = [[sample] + ([number(figures[name]) for name in RECORD_FIGURES] if figures
                             else [f"failed: {error}"] + [""] * (len(RECORD_FIGURES) - 1))
                 for sample, figures, error in (run.sample_rows if run else [])]
        text += [f"### trim at {corner}", ""] + table(["Sample", *RECORD_FIGURES], lines or [["none"] + ["failed"] * len(RECORD_FIGURES)])

    return runs_section(text, runs, "Crossing", failures)


def bench_kind(entry):
    """Whether a bench of a configuration runs a deck or a command."""
    kinds = [kind for kind in ("deck", "command") if kind in entry]
    if len(kinds) != 1:
        raise RecordError(f"bench {entry.get('name')!r} names {' and '.join(kinds) or 'neither a deck nor a command'}")
    return kinds[0]


def crossings(samples, record, command, report, cores=SIMULATORS):
    corners = sim.corners(ROOT / CROSSINGS_CONFIG)
    locked = list(sim.corners(ROOT / LIMITS))
    rows = load_rows(LIMITS, "locked") + load_rows(PROJECT, "project") + load_rows(CROSSINGS_CONFIG, "crossings")
    entries = {entry["name"]: entry for path in (PROJECT, CROSSINGS_CONFIG) for entry in sim.load_toml(ROOT / path).get("bench", [])}
    benches = set(entries)
    missing = [bench for bench in CROSSING_BENCHES if bench not in benches]
    if missing:
        raise RecordError(f"{PROJECT} and {CROSSINGS_CONFIG} define no bench {', '.join(missing)}")

    # run the long trim runs first, so the short ones fill the other slot
    runs = [Run(CROSSINGS_CONFIG, bench, name, BUILD / f"crossings.{name}.{bench}", samples if bench == TRIM_BENCH else None,
                conditions=corner, names=RECORD_FIGURES, kind=bench_kind(entries[bench]))
            for bench in (TRIM_BENCH, *[name for name in CROSSING_BENCHES if name != TRIM_BENCH]) for name, corner in corners.items()]
    revision_before = tree_state()
    report(f"{len(runs)} runs at {', '.join(corners)}, {cores} at a time, on {revision_before.describe()}")
    runs = run_all(runs, cores, report)
    revision_after = tree_state()

    # order the runs as the benches and crossings are listed
    runs.sort(key=lambda run: (CROSSING_BENCHES.index(run.bench), list(corners).index(run.corner)))
    text, failures = crossings_record(command, samples, corners, runs, rows, locked, benches, revision_before, revision_after)
    return write_record(record, text, failures, report)


def main(argv=None):
    return record_command(argv, "crossings", "Write the crossing record of nair.", crossings, CROSSING_SAMPLES, CROSSINGS_RECORD)


if __name__ == "__main__":
    sys.exit(main())
