# Trim codes of nair_core over temperature at every corner

import argparse
import concurrent.futures
import json
import math
import sys
from pathlib import Path

import numpy as np

from nair import sim
from nair.boxtc import MeasurementError, check_temperatures, temperature_grid, value_at
from nair.trim import BOX_STEP, CODE_READ as CODE_UNTRIMMED, READ_TEMPERATURES, SWEEP, box, code_levels, reading

CODES = range(16)
ROOM = READ_TEMPERATURES[0]
CHECK_TEMPERATURES = (0.0, 35.0, 70.0)
CHECK_LIMIT_UV = 20.0
LIVE_WINDOW = (0.8, 1.4)
LOAD = "2p"
NODES = ("v(xdut.pgate)", "v(xdut.kick)", "v(xdut.xstartup.arm)", "v(xdut.vbe)", "v(xdut.vraw)")
# the extracted netlist is flat, and names the start-up's arm xstartup_arm
FLAT_NODES = ("v(xdut.pgate)", "v(xdut.kick)", "v(xdut.xstartup_arm)", "v(xdut.vbe)", "v(xdut.vraw)")
OUTPUT = sim.ROOT / "build/characterize"

# A temperature sweep starts from Newton and gmin stepping, with a 5 ms power-up only as the
# last resort, because the 3 ms power-up alone stops on "timestep too small" at code 0 and 0 C.
# A sweep whose first point is not a true DC solution carries that error to its last point, so
# every code is checked against fresh op solves along the sweep.
SWEEP_OPTRAN = sim.optran("10u", "5m", fallback=True)


def progress(text):
    sys.stderr.write(f"characterize: {text}\n")
    sys.stderr.flush()


# temperature figures

def signed_box_tc(temperatures, volts):
    """Box TC over the 5 C grid in ppm/C, negative when VREF ends lower than it starts."""
    ends = [value_at(temperatures, volts, temperature) for temperature in (SWEEP[0], SWEEP[1])]
    return math.copysign(box(temperatures, volts), ends[1] - ends[0])


def end_point_tc(temperatures, volts):
    """(V(70) - V(0)) over the mean of the 5 C grid and the 70 C span, in ppm/C.

    Unlike the box, this has no floor set by the curvature.
    """
    grid = temperature_grid(SWEEP[0], SWEEP[1], BOX_STEP)
    values = np.array([value_at(temperatures, volts, temperature) for temperature in grid])
    mean = values.mean()
    if mean <= 0:
        raise MeasurementError(f"the mean voltage is {mean:g} V, so the reference is not running")
    return float((values[-1] - values[0]) / (mean * (grid[-1] - grid[0])) * 1e6)


def warm_minus_room_mv(temperatures, volts):
    return reading(temperatures, volts)[1]


def slope_at(temperatures, volts, temperature):
    """dVREF/dT in V/C at one point of the sweep, by a central difference over its neighbours."""
    temperatures = np.asarray(temperatures, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if temperatures.ndim != 1 or temperatures.shape != volts.shape:
        raise MeasurementError(f"{temperatures.size} temperatures but {volts.size} voltages")
    if np.any(np.diff(temperatures) <= 0):
        raise MeasurementError("the temperatures do not rise monotonically")
    found = np.flatnonzero(np.abs(temperatures - temperature) < 1e-6)
    if found.size != 1:
        raise MeasurementError(f"the sweep has no single point at {temperature:g} C")
    index = found[0]
    if index == 0 or index == temperatures.size - 1:
        raise MeasurementError(f"{temperature:g} C is an end of the sweep, so it has no neighbour on one side")
    before, after = volts[index - 1], volts[index + 1]
    if not (math.isfinite(before) and math.isfinite(after)):
        raise MeasurementError(f"a neighbour of {temperature:g} C is not finite")
    return float((after - before) / (temperatures[index + 1] - temperatures[index - 1]))


def check_live(volts, window=LIVE_WINDOW, where="", name="VREF"):
    """Refuse an output outside the window of a running reference, where naming the run in the message."""
    volts = np.asarray(volts, dtype=float)
    if volts.size == 0 or not np.all(np.isfinite(volts)):
        raise MeasurementError(f"{where}the sweep is empty or holds a value that is not finite")
    low, high = float(volts.min()), float(volts.max())
    if low < window[0] or high > window[1]:
        span = f"is {low:.4f} V" if low == high else f"runs from {low:.4f} to {high:.4f} V"
        raise MeasurementError(f"{where}{name} {span}, outside {window[0]:g} to {window[1]:g} V")


# figures across codes

def code_figures(values):
    """Per-code figures as a float array indexed by code. A short or garbled list is refused."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"the per-code figures are not numbers: {values!r}") from None
    if array.ndim != 1 or array.size < 2:
        raise MeasurementError(f"expected one figure per code, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError("a per-code figure is not finite")
    return array


def reach(tc_by_code):
    """TC at code 0 and at code 15 less the TC at the untrimmed code."""
    tc = code_figures(tc_by_code)
    if tc.size != len(CODES):
        raise MeasurementError(f"reach needs all {len(CODES)} codes, got {tc.size}")
    return float(tc[0] - tc[CODE_UNTRIMMED]), float(tc[-1] - tc[CODE_UNTRIMMED])


def largest_step(tc_by_code):
    """Largest change of TC between neighbouring codes, as (signed size, lower code)."""
    steps = np.diff(code_figures(tc_by_code))
    lower = int(np.argmax(np.abs(steps)))
    return float(steps[lower]), lower


def falling_steps(tc_by_code):
    """Lower codes of every neighbouring pair where the TC does not rise."""
    return [int(code) for code in np.flatnonzero(np.diff(code_figures(tc_by_code)) <= 0)]


def flattest_code(tc_by_code):
    """Code with the least box TC in magnitude (the lower code on a tie)."""
    return int(np.argmin(np.abs(code_figures(tc_by_code))))


NETLIST = sim.SCHEMATIC


# testbenches

def testbench(corner, code, control, netlist=None):
    levels = code_levels(code, corner.vdd)
    return "\n".join([
        f"* nair_core characterisation at {corner.name}, code {code}",
        sim.header(corner),
        f'.include "{netlist or NETLIST}"',
        "vsupply sup 0 {vdd}",
        "rsupply sup vdd 10",
        *(f"vtrim{bit} trim{bit} 0 {level:g}" for bit, level in enumerate(levels)),
        "xdut vdd 0 vref vref vref2 vref2 trim0 trim1 trim2 trim3 nair_core",
        f"cload vref 0 {LOAD}",
        f"cload2 vref2 0 {LOAD}",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def read_temperature_sweep(path, temperatures):
    columns = sim.read_wrdata(path, ["v(vref)"])
    found, volts = next(iter(columns.values())), columns["v(vref)"]
    check_temperatures(path, found, temperatures)
    return found, volts


def check_name(temperature):
    return f"check_{temperature:g}".replace("-", "m").replace(".", "p")


def sweep_code(corner, code, output=OUTPUT):
    """VREF from 0 to 70 C at one code, checked against fresh solves at a few temperatures.

    Returns the sweep and, for each check temperature, the fresh solve less the sweep in uV.
    """
    folder = output / corner.name
    name = f"code{code}"
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=9", SWEEP_OPTRAN,
               f"dc temp {SWEEP[0]:g} {SWEEP[1]:g} {SWEEP[2]:g}", f"wrdata {name}.txt v(vref)"]
    for temperature in CHECK_TEMPERATURES:
        control += [f"option temp={temperature:g}", "op", f"let {check_name(temperature)} = v(vref)",
                    f"print {check_name(temperature)}"]
    (folder / f"{name}.txt").unlink(missing_ok=True)
    log = sim.run_deck(testbench(corner, code, control), folder, name)

    # read and check
    temperatures, volts = read_temperature_sweep(folder / f"{name}.txt", temperature_grid(*SWEEP))
    check_live(volts)
    fresh = sim.printed_values(log, [check_name(temperature) for temperature in CHECK_TEMPERATURES])
    checks = {}
    for temperature in CHECK_TEMPERATURES:
        swept = value_at(temperatures, volts, temperature)
        checks[temperature] = (fresh[check_name(temperature)] - swept) * 1e6
        if abs(checks[temperature]) > CHECK_LIMIT_UV:
            raise MeasurementError(f"{corner.name} code {code}: at {temperature:g} C the sweep reads {swept:.6f} V but a "
                                   f"fresh op {fresh[check_name(temperature)]:.6f} V, so the sweep has not tracked the circuit")
    progress(f"{corner.name} code {code:2d}: box TC {signed_box_tc(temperatures, volts):+.2f} ppm/C, "
             f"fresh op less sweep {', '.join(f'{value:+.1f}' for value in checks.values())} uV")
    return (temperatures, volts), checks


def operating_point(corner, folder, powerup):
    """VREF, supply current and internal nodes at code 8, from a power-up or from a plain op."""
    names = ["v(vref)", "i(vsupply)", *NODES]
    control = ([sim.POWERUP] if powerup else []) + ["op", "print " + " ".join(names)]
    name = "op_powerup" if powerup else "op_plain"
    log = sim.run_deck(testbench(corner, CODE_UNTRIMMED, control), folder, name, check=powerup)
    error = sim.first_error(log)
    if error:
        return {"converged": False, "route": sim.op_route(log), "error": error}
    values = sim.printed_values(log, names)
    result = {"converged": True, "route": sim.op_route(log), "vref_v": values["v(vref)"], "idd_ua": -1e6 * values["i(vsupply)"]}
    result.update({name: values[name] for name in NODES})
    return result


# corners

def summarize_corner(corner, sweeps, checks, powerup, plain):
    codes = []
    for code in CODES:
        temperatures, volts = sweeps[code]
        codes.append({"code": code, "tc_ppm": signed_box_tc(temperatures, volts), "end_tc_ppm": end_point_tc(temperatures, volts),
                      "warm_minus_room_mv": warm_minus_room_mv(temperatures, volts),
                      "vref_room_v": value_at(temperatures, volts, ROOM),
                      "slope_room_uv": slope_at(temperatures, volts, ROOM) * 1e6})
    tc = [row["tc_ppm"] for row in codes]
    step, step_code = largest_step(tc)
    end_step, end_step_code = largest_step([row["end_tc_ppm"] for row in codes])
    low, high = reach(tc)
    worst_check = max((abs(value) for code in CODES for value in checks[code].values()))
    return {"corner": corner.name, "conditions": corner.describe(), "codes": codes,
            "reach_ppm": {"code0": low, "code15": high}, "largest_step_ppm": step, "largest_step_codes": [step_code, step_code + 1],
            "largest_end_step_ppm": end_step, "largest_end_step_codes": [end_step_code, end_step_code + 1],
            "falling_steps": falling_steps(tc), "flattest_code": flattest_code(tc), "worst_check_uv": worst_check,
            "op_powerup": powerup, "op_plain": plain}


def flat_level(result):
    """VREF and its slope at 27 C at the flattest code and at code 8."""
    rows = {}
    for label, code in (("flattest", result["flattest_code"]), ("untrimmed", CODE_UNTRIMMED)):
        row = result["codes"][code]
        rows[label] = {"code": code, "vref_room_v": row["vref_room_v"], "slope_room_uv": row["slope_room_uv"],
                       "slope_room_ppm": row["slope_room_uv"] / row["vref_room_v"], "tc_ppm": row["tc_ppm"]}
    return rows


# report

def op_row(corner, label, point):
    if not point["converged"]:
        return f"| {corner} | {label} | no solution: {point['error']} | - | - | " + " | ".join("-" for _ in NODES) + " |"
    nodes = " | ".join(f"{point[name]:.4f}" for name in NODES)
    return f"| {corner} | {label} | {point['route']} | {point['vref_v']:.5f} | {point['idd_ua']:.3f} | {nodes} |"


def report(results, typical):
    lines = ["## Trim at every corner", "",
             "| Corner | Code 8 TC | Code 0 less code 8 | Code 15 less code 8 | Largest step (codes) | "
             "Largest end-point step (codes) | Flattest code (TC) | Fresh op check |", "|---|---|---|---|---|---|---|---|"]
    for result in results:
        low, high = result["reach_ppm"]["code0"], result["reach_ppm"]["code15"]
        flat = result["flattest_code"]
        lines.append(f"| {result['corner']} | {result['codes'][CODE_UNTRIMMED]['tc_ppm']:+.2f} | {low:+.2f} | {high:+.2f} | "
                     f"{result['largest_step_ppm']:+.2f} ({result['largest_step_codes'][0]}-{result['largest_step_codes'][1]}) | "
                     f"{result['largest_end_step_ppm']:+.2f} ({result['largest_end_step_codes'][0]}-{result['largest_end_step_codes'][1]}) | "
                     f"{flat} ({result['codes'][flat]['tc_ppm']:+.2f}) | {result['worst_check_uv']:.1f} uV |")
    lines += ["", "TC figures in ppm/C. TC falls with a rising code after codes: " +
              "; ".join(f"{result['corner']} {result['falling_steps'] or 'none'}" for result in results), ""]

    # operating points
    lines += ["## Operating point at code 8", "",
              "| Corner | Op | Route | VREF (V) | IDD (uA) | " + " | ".join(f"{name} (V)" for name in NODES) + " |",
              "|---" * (5 + len(NODES)) + "|"]
    for result in results:
        lines.append(op_row(result["corner"], "power-up", result["op_powerup"]))
        lines.append(op_row(result["corner"], "plain", result["op_plain"]))
    lines.append("")

    # per code
    for result in results:
        lines += [f"## {result['corner']} ({result['conditions']})", "",
                  "| Code | Box TC (ppm/C) | End-point TC (ppm/C) | V(70)-V(27) (mV) | VREF at 27 C (V) |", "|---|---|---|---|---|"]
        for row in result["codes"]:
            lines.append(f"| {row['code']} | {row['tc_ppm']:+.2f} | {row['end_tc_ppm']:+.2f} | {row['warm_minus_room_mv']:+.3f} | "
                         f"{row['vref_room_v']:.5f} |")
        lines.append("")

    # flat level
    if typical:
        lines += ["## Flat level at typical", "", "| Code | VREF at 27 C (V) | dVREF/dT at 27 C (uV/C) | (ppm/C) | Box TC (ppm/C) |",
                  "|---|---|---|---|---|"]
        for label, row in typical.items():
            lines.append(f"| {row['code']} ({label}) | {row['vref_room_v']:.5f} | {row['slope_room_uv']:+.2f} | "
                         f"{row['slope_room_ppm']:+.2f} | {row['tc_ppm']:+.2f} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nair.characterize", description="Sweep every trim code of nair_core over temperature at every corner, on the netlist given (make characterize gives the extracted layout).")
    parser.add_argument("--corner", action="append", help="run only this corner (repeatable)")
    parser.add_argument("--netlist", help="flat netlist of nair_core, such as the extracted one (default: the schematic)")
    args = parser.parse_args(argv)

    # take the extracted netlist in place of the schematic
    global NETLIST, NODES
    if args.netlist:
        NETLIST = Path(args.netlist).resolve()
        NODES = FLAT_NODES
        if not NETLIST.is_file():
            progress(f"failed, {NETLIST} does not exist")
            return 1
    label = f"Extracted netlist {NETLIST.relative_to(sim.ROOT) if NETLIST.is_relative_to(sim.ROOT) else NETLIST}" if args.netlist else "Schematic"

    try:
        chosen = sim.chosen_corners(args.corner)
        OUTPUT.mkdir(parents=True, exist_ok=True)

        # run every code of every corner, two at a time
        for corner in chosen:
            progress(f"{corner.name}: {corner.describe()}")
        revision = sim.circuit_revision()
        progress(f"{label.lower()} at {revision}")
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            try:
                sweeps = {(corner.name, code): pool.submit(sweep_code, corner, code) for corner in chosen for code in CODES}
                points = {(corner.name, powerup): pool.submit(operating_point, corner, OUTPUT / corner.name, powerup)
                          for corner in chosen for powerup in (True, False)}
                results = []
                for corner in chosen:
                    done = {code: sweeps[(corner.name, code)].result() for code in CODES}
                    results.append(summarize_corner(corner, {code: done[code][0] for code in CODES},
                                                    {code: done[code][1] for code in CODES},
                                                    points[(corner.name, True)].result(), points[(corner.name, False)].result()))
                    progress(f"{corner.name}: done")
            except BaseException:
                # drop the queued runs, so a failure ends the command promptly
                pool.shutdown(cancel_futures=True)
                raise
        typical = flat_level(next(result for result in results if result["corner"] == "tt")) if any(corner.name == "tt" for corner in chosen) else {}
    except (sim.SimulationError, MeasurementError, OSError) as failure:
        progress(f"failed, {failure}")
        return 1

    if revision != sim.circuit_revision():
        progress("failed, the circuit files changed during the run")
        return 1
    text = f"{label} at {revision}.\n\n" + report(results, typical)
    (OUTPUT / "results.json").write_text(json.dumps({"revision": revision, "corners": results, "typical": typical}, indent=1) + "\n")
    (OUTPUT / "summary.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
