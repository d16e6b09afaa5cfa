# Output drive of nair_core

import argparse
import sys
from pathlib import Path

import numpy as np

from nair import sim
from nair.boxtc import MeasurementError
from nair.characterize import check_live
from nair.trim import CODE_READ

NETLIST = sim.EXTRACTED
OUTPUT = sim.ROOT / "build/drive"
TOLERANCE = 1e-3
STEPS_NA = (0.5, 1, 1.5, 2, 3, 4, 5, 7, 10, 15, 20, 30, 50, 70, 100, 150, 200)
LOADS = tuple(sorted({0.0, *(sign * step * 1e-9 for step in STEPS_NA for sign in (-1, 1))}))
SHOWN_NA = (-200, -100, -50, -20, -10, -5, -2, 0, 2, 5, 10, 20, 50, 100, 200)
OUTPUTS = ("vref", "vref2")


def progress(text):
    sys.stderr.write(f"drive: {text}\n")
    sys.stderr.flush()


def load_curve(loads, volts):
    """Loads in A (positive drawn out of the output) and its voltage, checked and sorted by load, with the index of zero load."""
    try:
        loads, volts = np.asarray(loads, dtype=float), np.asarray(volts, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the loads and voltages are not numbers") from None
    if loads.ndim != 1 or loads.shape != volts.shape or loads.size < 3:
        raise MeasurementError("loads and voltages must be equal rows of at least 3 points")
    if not (np.all(np.isfinite(loads)) and np.all(np.isfinite(volts))):
        raise MeasurementError("the load curve holds a value that is not finite")
    order = np.argsort(loads)
    loads, volts = loads[order], volts[order]
    if np.any(np.diff(loads) == 0):
        raise MeasurementError("the load curve holds one load twice")
    zero = np.flatnonzero(loads == 0)
    if zero.size != 1:
        raise MeasurementError("the load curve has no point at zero load")
    index = int(zero[0])
    if index == 0 or index == loads.size - 1:
        raise MeasurementError("the load curve has loads on one side of zero only")
    if volts[index] <= 0:
        raise MeasurementError(f"the output is {volts[index]:g} V at zero load, so the reference is not running")
    return loads, volts, index


def output_resistance(loads, volts):
    """-dV/dI at zero load in ohms, from the loads on either side of zero."""
    loads, volts, zero = load_curve(loads, volts)
    return float((volts[zero - 1] - volts[zero + 1]) / (loads[zero + 1] - loads[zero - 1]))


def load_limit(loads, volts, direction, tolerance=TOLERANCE):
    """Largest load in A, in one direction, up to which the output stays within a fraction of its unloaded value.

    direction is +1 for current drawn out of the output (sourced) and -1 for current pushed into it
    (sunk). The first step outward from zero that leaves the band ends the walk, and the limit is
    interpolated linearly on that step. The limit comes back as a magnitude.
    """
    if direction not in (1, -1):
        raise MeasurementError(f"direction {direction!r} is neither +1 nor -1")
    if not 0 < tolerance < 1:
        raise MeasurementError(f"tolerance {tolerance!r} is not a fraction")
    loads, volts, zero = load_curve(loads, volts)
    band = tolerance * volts[zero]
    path = range(zero, loads.size) if direction > 0 else range(zero, -1, -1)
    previous = zero
    for index in path:
        moved = abs(volts[index] - volts[zero])
        if moved > band:
            before = abs(volts[previous] - volts[zero])
            fraction = (band - before) / (moved - before)
            return float(abs(loads[previous] + fraction * (loads[index] - loads[previous])))
        previous = index
    side = "drawn out of" if direction > 0 else "pushed into"
    raise MeasurementError(f"the output stays within {tolerance:.2%} up to {abs(loads[previous]) * 1e9:g} nA {side} it, "
                           "so the sweep does not reach the limit")


def drive_figures(loads, volts, tolerance=TOLERANCE):
    loads, volts, zero = load_curve(loads, volts)
    return {"unloaded_v": float(volts[zero]), "resistance_ohm": output_resistance(loads, volts),
            "source_a": load_limit(loads, volts, 1, tolerance), "sink_a": load_limit(loads, volts, -1, tolerance)}


# runs

def measure_corner(corner, netlist, folder, loads=LOADS):
    """Each output at the read code against DC load at one corner, the other output unloaded."""
    results = {}
    with sim.Simulator.at_corner(corner, netlist, Path(folder) / corner.name) as simulator:
        for output in OUTPUTS:
            name = sim.OUTPUT_NAMES[output]
            volts = []
            for load in loads:
                values = simulator.probe(CODE_READ, corner.temp, OUTPUTS, load, output=output)

                # A loaded output may leave its window, so the unloaded one shows that the reference runs.
                for node in OUTPUTS:
                    if node != output or load == 0:
                        check_live([values[node]], sim.LIVE_WINDOWS[node], f"{corner.name}, {name} at {load * 1e9:+g} nA: ",
                                   sim.OUTPUT_NAMES[node])
                volts.append(values[output])
            figures = drive_figures(loads, volts)
            progress(f"{corner.name}: {name} {figures['unloaded_v']:.5f} V, {figures['resistance_ohm'] / 1e3:.0f} kOhm, "
                     f"source {figures['source_a'] * 1e9:.2f} nA, sink {figures['sink_a'] * 1e9:.2f} nA")
            results[output] = (np.asarray(loads, dtype=float), np.asarray(volts), figures)
    return results


# record

def record(results, netlist, digest, label, revision, state, command):
    lines = [
        "# Output drive", "",
        "VREF and VREF2 are each driven by a unity-gain follower, and a DC load current moves an output by the "
        "current times the closed-loop output resistance. The only load the design specifies is 2 pF on each "
        "output. Any DC current taken from an output (leakage at the input of the load, or the average reference "
        "current of a converter) shifts it by the amounts given here, and no other record includes it.", "",
        f"The figures come from the {label} ({sim.shown_path(netlist)}, sha256 {digest}) at commit {revision} "
        f"({state}), at trim code {CODE_READ} with 2 pF on VREF and on VREF2 and one operating point per load. Each output "
        f"is loaded while the other is left unloaded. You can repeat the run with `{command}`.", "",
        "## Figures", "",
        "A positive load is drawn out of the output and is sourced by the reference. A negative load is pushed "
        "into the output and is sunk by it. The output resistance is the slope at zero load. The source and sink "
        f"limits are the largest loads that move the output by no more than {TOLERANCE * 100:g} % of its unloaded "
        "value, interpolated linearly between the loads of the sweep.", ""]

    # summary of each output
    for output in OUTPUTS:
        name = sim.OUTPUT_NAMES[output]
        lines += [f"| Corner | Conditions | {name} unloaded (V) | Output resistance (kOhm) | Source limit (nA) | Sink limit (nA) |",
                  "|---|---|---|---|---|---|"]
        for corner, outputs in results.items():
            figures = outputs[output][2]
            lines.append(f"| {corner.name} | {corner.describe()} | {figures['unloaded_v']:.5f} | {figures['resistance_ohm'] / 1e3:.0f} | "
                         f"{figures['source_a'] * 1e9:.2f} | {figures['sink_a'] * 1e9:.2f} |")
        lines.append("")

    # each output at each corner
    for output in OUTPUTS:
        name = sim.OUTPUT_NAMES[output]
        for corner, outputs in results.items():
            loads, volts, figures = outputs[output]
            lines += [f"## {name} against load at {corner.name}", "",
                      f"| Load (nA) | {name} (V) | Change (mV) | Change (%) |", "|---|---|---|---|"]
            for load_na in SHOWN_NA:
                index = int(np.argmin(np.abs(loads - load_na * 1e-9)))
                change = volts[index] - figures["unloaded_v"]
                lines.append(f"| {loads[index] * 1e9:+g} | {volts[index]:.5f} | {change * 1e3:+.3f} | {change / figures['unloaded_v'] * 100:+.3f} |")
            lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nair.drive", description="Measure the output drive of nair_core.")
    parser.add_argument("--netlist", default=str(NETLIST), help="flat netlist of nair_core (default: the extracted one)")
    parser.add_argument("--corner", action="append", help="run only this corner (repeatable)")
    parser.add_argument("--out", default=str(OUTPUT), help="folder for the runs")
    parser.add_argument("--record", help="write the record here")
    args = parser.parse_args(argv)

    try:
        netlist = Path(args.netlist).resolve()
        label = sim.netlist_label(netlist)
        chosen = sim.chosen_corners(args.corner)
        revision, state, digest = sim.commit(), sim.tree_state(), sim.netlist_digest(netlist)
        progress(f"{label} {netlist} (sha256 {digest}) at commit {revision}, {state}")

        # run the corners one after another
        results = {}
        for corner in chosen:
            progress(f"{corner.name}: {corner.describe()}, {len(LOADS)} loads on each output")
            results[corner] = measure_corner(corner, netlist, Path(args.out).resolve())
    except (sim.SimulationError, MeasurementError, OSError) as failure:
        progress(f"failed, {failure}")
        return 1

    # Commits of other files may land during the run, but the netlist must stay as it was read.
    if digest != sim.netlist_digest(netlist):
        progress(f"failed, {netlist} changed during the run")
        return 1
    command = "make drive" if not args.corner and netlist == NETLIST.resolve() else "python3 -m nair.drive " + " ".join(argv or sys.argv[1:])
    text = record(results, netlist, digest, label, revision, state, command)
    if args.record:
        Path(args.record).write_text(text)
        progress(f"wrote {args.record}")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
