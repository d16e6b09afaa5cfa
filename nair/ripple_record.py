# Long ripple record

import argparse
import math
import shlex
import sys
from pathlib import Path

from nair import records, sim
from nair.crossings import CROSSINGS_CONFIG
from nair.records import RecordError, Run

CONFIG = Path("records/ripple.toml")
RECORD = Path("doc/ripple_record.md")
BENCH = "ripple_long"
SQUARE_US = 200
WINDOW_US = 20
OUTPUTS = ("vref", "vref2")
PRINTED = ("square_us", "vref_end", "idd_ua", *(f"{output}_{window}" for output in OUTPUTS for window in ("quiet", "previous", "last", "pp")))


def ripple_figures(printed, square_us):
    """Shift, settling and ripple of both outputs in mV, from the window means that the bench printed.

    printed holds every value printed under each name, as the crossing record reads them. A name
    may be printed more than once (meas and print both show vref_end), but always with one value.
    """
    values = {}
    for name in PRINTED:
        found = printed.get(name) or []
        if not found:
            raise RecordError(f"the bench printed no {name}")
        for value in found:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RecordError(f"the bench printed {name} = {value!r}, not a number")
        if any(value != found[0] for value in found):
            raise RecordError(f"the bench printed {name} as {', '.join(f'{value:g}' for value in found)}")
        values[name] = float(found[0])

    # the run must have held the square wave as long as asked
    if not math.isclose(values["square_us"], square_us, rel_tol=1e-9):
        raise RecordError(f"the bench held the square wave for {values['square_us']:g} us, not {square_us:g} us")

    # both windows of the end against the quiet level
    figures = {"idd_ua": values["idd_ua"]}
    for output in OUTPUTS:
        quiet, previous, last = (values[f"{output}_{window}"] for window in ("quiet", "previous", "last"))
        if min(quiet, previous, last) <= 0:
            raise RecordError(f"{output} reads {quiet:g}, {previous:g} and {last:g} V in its windows, so the reference is not running")
        figures[f"{output}_v"] = last
        figures[f"{output}_shift_mv"] = 1e3 * (last - quiet)
        figures[f"{output}_settle_mv"] = 1e3 * (last - previous)
        figures[f"{output}_mvpp"] = 1e3 * values[f"{output}_pp"]
    return figures


def ripple_record(command, square_us, corners, runs, revision_before, revision_after):
    failures = [f"{run.corner} failed: {run.failure}" for run in runs if run.failure]
    failures += records.source_failures(runs, revision_before, revision_after)
    failures += [f"{name} did not run" for name in corners if name not in {run.corner for run in runs}]

    # figures of each corner
    lines = []
    for run in runs:
        if run.failure:
            lines.append([run.corner, "failed"] + [""] * 8)
            continue
        try:
            figures = ripple_figures(run.figures, square_us)
        except RecordError as failure:
            failures.append(f"{run.corner}: {failure}")
            lines.append([run.corner, "no figures"] + [""] * 8)
            continue
        cells = []
        for output in OUTPUTS:
            cells += [f"{figures[f'{output}_v']:.5f}", f"{figures[f'{output}_shift_mv']:+.3f}", f"{figures[f'{output}_settle_mv']:+.3f}",
                      f"{figures[f'{output}_mvpp']:.3f}"]
        lines.append([run.corner, *cells, f"{figures['idd_ua']:.3f}"])

    text = ["# Ripple over a long square wave", "",
            f"The ripple bench's 100 mV pk-pk square wave at 25 MHz is held on AVDD for {square_us:g} us here, against "
            "30 us in the bench that signoff runs, so a slow drift of VREF or VREF2 under the ripple shows at the end. "
            f"The runs cover {', '.join(corners)}, of the corners of {records.LIMITS} and the crossings of {CROSSINGS_CONFIG}.", "",
            f"The figures come from `{command}`, which ran `signoff sim {CONFIG} {BENCH} --corner CORNER "
            f"--at square={square_us:g}u{' --schematic' if any(run.schematic for run in runs) else ''}` at each corner.", *records.source_text(runs, revision_before, revision_after), "",
            f"**Result: {'failed, see the failures below' if failures else 'every corner gave its figures'}.**", ""]
    text += records.table(["Corner", "Process", "AVDD (V)", "Temperature (°C)", "Resistors", "Capacitors", "HBT"],
                          [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", corner.res, corner.cap, corner.hbt]
                           for corner in corners.values()])

    text += ["## Figures", "",
             f"The level is the mean over the last {WINDOW_US} us. The shift is that mean against the mean over 5 to 10 us, "
             f"before the square wave starts, and the settling is that mean against the mean over the {WINDOW_US} us before. "
             f"The ripple is the pk-pk over the last {WINDOW_US} us, and the supply current is its mean there.", ""]
    text += records.table(["Corner", "VREF (V)", "VREF shift (mV)", "VREF settling (mV)", "VREF ripple (mV pk-pk)",
                           "VREF2 (V)", "VREF2 shift (mV)", "VREF2 settling (mV)", "VREF2 ripple (mV pk-pk)", "Supply current (uA)"],
                          lines or [["none"] + [""] * 9])
    return records.runs_section(text, runs, "Corner", failures)


def ripple(square_us, names, schematic, record, command, report, cores):
    corners = records.record_corners(CROSSINGS_CONFIG, names)
    if not any(entry.get("name") == BENCH for entry in sim.load_toml(records.ROOT / CONFIG).get("bench", [])):
        raise RecordError(f"{CONFIG} defines no bench {BENCH}")

    # one run for each corner, one thread each
    runs = [Run(CONFIG, BENCH, name, records.BUILD / f"ripple.{name}", conditions=corner, names=PRINTED,
                at=(f"square={square_us:g}u",), schematic=schematic)
            for name, corner in corners.items()]
    revision_before = records.tree_state()
    report(f"{len(runs)} runs of {square_us:g} us at {', '.join(corners)}, {cores} at a time, on {revision_before.describe()}")
    runs = records.run_all(runs, cores, report)
    revision_after = records.tree_state()

    text, failures = ripple_record(command, square_us, corners, runs, revision_before, revision_after)
    return records.write_record(record, text, failures, report)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m nair.ripple_record",
                                     description="Hold the ripple bench's square wave for long at every corner and crossing, and write the record.")
    parser.add_argument("--square-us", type=float, default=SQUARE_US, help=f"length of the square wave in us (default: {SQUARE_US})")
    parser.add_argument("--corners", help="corners and crossings to run, with commas between them (default: all)")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic in place of the extracted layout")
    parser.add_argument("--record", type=Path, default=RECORD, help=f"where to write the record (default: {RECORD})")
    parser.add_argument("--cores", type=int, default=records.SIMULATORS,
                        help=f"simulator processes at once, one thread each (default: {records.SIMULATORS})")
    args = parser.parse_args(argv)
    names = [name.strip() for name in args.corners.split(",")] if args.corners else None

    # The windows need 40 us of square wave, and a trial must not replace the committed record.
    if not (math.isfinite(args.square_us) and args.square_us >= 2 * WINDOW_US):
        parser.error(f"--square-us must be at least {2 * WINDOW_US}")
    records.check_cores(parser, args.cores)
    trial = args.square_us < SQUARE_US or names or args.schematic
    if trial and (records.ROOT / args.record).resolve() == (records.ROOT / RECORD).resolve():
        parser.error(f"{RECORD} holds the full run on the extracted layout; give --record for a trial")

    command = shlex.join(["python3", "-m", "nair.ripple_record", *argv])
    report = lambda text: records.progress("ripple", text)
    return records.run_record(lambda: ripple(args.square_us, names, args.schematic, args.record, command, report, args.cores), report)


if __name__ == "__main__":
    sys.exit(main())
