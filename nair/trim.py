# Production trim of nair_core

import argparse
import dataclasses
import math
import os
import re
import shlex
import sys

from pathlib import Path

import numpy as np

from nair.boxtc import MeasurementError, box_tc_ppm, read_sweep, temperature_grid, value_at
from nair.sim import CODE_MAX, SimulationError, Simulator, code_levels, setting  # noqa: F401 (code_levels and setting serve the benches)

CODE_READ = 8
READ_TEMPERATURES = (27.0, 70.0)
SWEEP = (0.0, 70.0, 1.0)
BOX_STEP = 5.0
# Both outputs come from each sweep. The procedure reads VREF alone; VREF2 is judged at the
# code that VREF's reading picks.
OUTPUTS = ("vref", "vref2")
TAP_FIGURES = ("vref2_untrimmed_v", "tc2_untrimmed_ppm", "vref2_v", "tc2_ppm")
AUTHORITY_CODES = (0, CODE_READ, CODE_MAX)


@dataclasses.dataclass(frozen=True)
class TrimMap:
    """Code from the warm-minus-room reading d = V(70 C) - V(27 C) at the read code.

    The npn bias current is I0 + code * Ilsb, and the slope of VREF moves with ln I, so
    d(code) = d(read) + slope_mv * ln((code + offset_codes) / (read + offset_codes)).
    target_mv is the d that gives the least box TC on the typical curvature, so it is not zero.
    """

    slope_mv: float
    offset_codes: float
    target_mv: float

    def predicted_mv(self, d_read_mv, code):
        return d_read_mv + self.slope_mv * math.log((code + self.offset_codes) / (CODE_READ + self.offset_codes))

    def code(self, d_read_mv):
        if not math.isfinite(d_read_mv):
            raise MeasurementError(f"the reading at code {CODE_READ} is {d_read_mv}")
        errors = [abs(self.predicted_mv(d_read_mv, code) - self.target_mv) for code in range(CODE_MAX + 1)]
        return int(np.argmin(errors))

    def solution(self, d_read_mv):
        """The code, as a real number, whose predicted d is the target."""
        if not math.isfinite(d_read_mv):
            raise MeasurementError(f"the reading at code {CODE_READ} is {d_read_mv}")
        try:
            scale = math.exp((self.target_mv - d_read_mv) / self.slope_mv)
        except OverflowError:
            return math.inf
        return (CODE_READ + self.offset_codes) * scale - self.offset_codes

    def boundaries_mv(self):
        """Readings of d at which the code steps, as (lower code, d) from code 0 to code 14.

        At or above its boundary a reading gets the lower code, below it the next one, because
        a higher code predicts a higher d.
        """
        return [(code, (self.reading_mv(code) + self.reading_mv(code + 1)) / 2) for code in range(CODE_MAX)]

    def reading_mv(self, code):
        """The reading of d that the map sends exactly to code, which may be fractional."""
        return self.target_mv - self.predicted_mv(0.0, code)

    def clipped(self, d_read_mv):
        """Whether the reading asks for more than half a code past 0 or past 15."""
        solution = self.solution(d_read_mv)
        return solution < -0.5 or solution > CODE_MAX + 0.5


# Fitted to every code at tt without mismatch, on the extracted layout with the pins at the top
# edge (make netlist at commit 78dc264; signoff's netlist sha256 21750822109e), by the
# characterisation of make trim-tolerance. The fit on the layout without the tap (commit 63a2abd)
# gave 4.067 mV and -0.956 mV, which moves each code's threshold of d by at most 1.5 uV.
DESIGN_MAP = TrimMap(slope_mv=4.068, offset_codes=5.3, target_mv=-0.957)


def fit_map(codes, d_mv, ends_mv):
    """Fit a TrimMap to a characterisation of every code.

    ends_mv holds V(70 C) - V(0 C) at each code. The box is least where both ends are level,
    so the target is the d interpolated at a zero end difference.
    """
    codes = np.asarray(codes, dtype=float)
    d_mv = np.asarray(d_mv, dtype=float)
    ends_mv = np.asarray(ends_mv, dtype=float)
    if not (codes.shape == d_mv.shape == ends_mv.shape) or codes.size < 4:
        raise MeasurementError("a fit needs at least 4 codes, each with d and an end difference")
    if not (np.all(np.isfinite(d_mv)) and np.all(np.isfinite(ends_mv))):
        raise MeasurementError("the characterisation holds a value that is not finite")
    order = np.argsort(codes)
    codes, d_mv, ends_mv = codes[order], d_mv[order], ends_mv[order]

    # least squares in slope and d(read) for each offset on a grid
    best = None
    for offset in np.arange(0.5, 80.0, 0.05):
        basis = np.log((codes + offset) / (CODE_READ + offset))
        matrix = np.column_stack([np.ones_like(basis), basis])
        solution, _, _, _ = np.linalg.lstsq(matrix, d_mv, rcond=None)
        residual = float(np.sum((matrix @ solution - d_mv) ** 2))
        if best is None or residual < best[0]:
            best = (residual, offset, solution[1])
    _, offset, slope = best

    # level ends
    if np.any(np.diff(ends_mv) <= 0):
        raise MeasurementError("the end difference does not rise with code")
    if not ends_mv[0] <= 0 <= ends_mv[-1]:
        raise MeasurementError(f"no code levels the ends ({ends_mv[0]:.3f} to {ends_mv[-1]:.3f} mV)")
    target = float(np.interp(0.0, ends_mv, d_mv))
    return TrimMap(slope_mv=round(float(slope), 3), offset_codes=round(float(offset), 2), target_mv=round(target, 3))


def progress(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def reading(temperatures, volts):
    """VREF at 27 C and V(70 C) - V(27 C) in mV, as the tester reads them."""
    room, warm = (value_at(temperatures, volts, temperature) for temperature in READ_TEMPERATURES)
    return room, (warm - room) * 1e3


def box(temperatures, volts):
    """Box TC over the tester's grid of 5 C steps."""
    grid = temperature_grid(SWEEP[0], SWEEP[1], BOX_STEP)
    return box_tc_ppm(grid, [value_at(temperatures, volts, temperature) for temperature in grid])


def slope_uv(temperatures, volts, temperature):
    """dVREF/dT in uV/C at a point of the sweep, one-sided at its ends."""
    temperatures = np.asarray(temperatures, dtype=float)
    value_at(temperatures, volts, temperature)
    if temperatures.size < 2 or np.any(np.diff(temperatures) <= 0):
        raise MeasurementError("a slope needs a sweep of at least 2 rising temperatures")
    index = int(np.flatnonzero(np.abs(temperatures - temperature) < 1e-6)[0])
    return float(np.gradient(np.asarray(volts, dtype=float), temperatures)[index] * 1e6)


def sweep_outputs(simulator, code):
    """VREF and VREF2 of the part at a code from one temperature sweep."""
    temperatures, volts = simulator.sweep_nodes(code, SWEEP, OUTPUTS)
    return temperatures, volts["vref"], volts["vref2"]


def tester_reading(simulator, temperatures, volts, reading_error_mv=0.0, temperature_error_c=0.0):
    """d at the read code as a tester with the given errors reads it.

    The sweep at the read code gives d when the part sits at the set points. Otherwise the part
    is read again at both set points plus temperature_error_c.
    """
    if not (math.isfinite(reading_error_mv) and math.isfinite(temperature_error_c)):
        raise MeasurementError(f"the tester's errors are {reading_error_mv} mV and {temperature_error_c} C")
    if temperature_error_c == 0:
        _, d_mv = reading(temperatures, volts)
    else:
        room, warm = (temperature + temperature_error_c for temperature in READ_TEMPERATURES)
        found, shifted = simulator.measure(CODE_READ, sweep=(room, warm, warm - room))
        d_mv = (value_at(found, shifted, warm) - value_at(found, shifted, room)) * 1e3
    return d_mv + reading_error_mv


def trim_part(simulator, trim_map=DESIGN_MAP, report=progress, reading_error_mv=0.0, temperature_error_c=0.0):
    """Trim one part and return its figures. d_code8_mv is d as the tester read it."""

    # read the untrimmed part
    temperatures, untrimmed, untrimmed2 = sweep_outputs(simulator, CODE_READ)
    vref_untrimmed, d_true_mv = reading(temperatures, untrimmed)
    tc_untrimmed = box(temperatures, untrimmed)
    vref2_untrimmed, tc2_untrimmed = reading(temperatures, untrimmed2)[0], box(temperatures, untrimmed2)
    report(f"code {CODE_READ} reads {vref_untrimmed:.5f} V at 27 C and {d_true_mv:+.3f} mV from 27 to 70 C; "
           f"VREF2 {vref2_untrimmed:.5f} V, box TC {tc2_untrimmed:.2f} ppm/C")

    # read d as the tester does
    d_mv = tester_reading(simulator, temperatures, untrimmed, reading_error_mv, temperature_error_c)
    if reading_error_mv or temperature_error_c:
        report(f"the tester reads {d_mv:+.3f} mV, {reading_error_mv:+g} mV off and {temperature_error_c:+g} C off its set points")

    # apply the code
    code = trim_map.code(d_mv)
    clipped = trim_map.clipped(d_mv)
    report(f"code {code} from the map, {trim_map.predicted_mv(d_mv, code):+.3f} mV expected"
           + (f", clipped from code {trim_map.solution(d_mv):.2f}" if clipped else ""))
    if code == CODE_READ:
        trimmed, trimmed2 = untrimmed, untrimmed2
    else:
        temperatures, trimmed, trimmed2 = sweep_outputs(simulator, code)

    # judge the trimmed part, both outputs at VREF's code
    vref, d_trimmed_mv = reading(temperatures, trimmed)
    tc = box(temperatures, trimmed)
    vref2, tc2 = reading(temperatures, trimmed2)[0], box(temperatures, trimmed2)
    report(f"code {code} reads {vref:.5f} V at 27 C and {d_trimmed_mv:+.3f} mV, box TC {tc:.2f} ppm/C ({tc_untrimmed:.2f} untrimmed); "
           f"VREF2 {vref2:.5f} V, box TC {tc2:.2f} ppm/C ({tc2_untrimmed:.2f} untrimmed)")
    return {"code": code, "d_code8_mv": d_mv, "vref_untrimmed_v": vref_untrimmed, "tc_untrimmed_ppm": tc_untrimmed,
            "vref_v": vref, "tc_ppm": tc, "vref2_untrimmed_v": vref2_untrimmed, "tc2_untrimmed_ppm": tc2_untrimmed,
            "vref2_v": vref2, "tc2_ppm": tc2, "clipped": int(clipped)}


def characterisation(simulator, report=progress):
    """Figures of every code, one dict a code."""
    rows = []
    for code in range(CODE_MAX + 1):
        temperatures, volts = simulator.measure(code)
        vref, d = reading(temperatures, volts)
        row = {"code": code, "vref_v": vref, "d_mv": d, "ends_mv": (volts[-1] - volts[0]) * 1e3, "tc_ppm": box(temperatures, volts),
               "slope_room_uv": slope_uv(temperatures, volts, READ_TEMPERATURES[0]),
               "slope_warm_uv": slope_uv(temperatures, volts, READ_TEMPERATURES[1])}
        rows.append(row)
        report(f"code {code:2d} reads {vref:.5f} V at 27 C, {d:+.3f} mV from 27 to 70 C, "
               f"{row['ends_mv']:+.3f} mV from 0 to 70 C, box TC {row['tc_ppm']:.2f} ppm/C")
    return rows


def characterise(simulator, report=progress):
    """Measure every code and fit a map to them."""
    rows = characterisation(simulator, report)
    return fit_map([row["code"] for row in rows], [row["d_mv"] for row in rows], [row["ends_mv"] for row in rows])


# trim authority of VREF2

def authority_figures(d_by_code):
    """V(70 C) - V(27 C) of both outputs at each code, and the ratio of VREF2's change to VREF's.

    d_by_code maps each of the codes 0, 8 and 15 to (d of VREF, d of VREF2) in mV. The ratio over
    a span of codes is VREF2's change of d over VREF's, which is also the ratio per code.
    """
    missing = [code for code in AUTHORITY_CODES if code not in d_by_code]
    if missing:
        raise MeasurementError(f"no reading at code {', '.join(map(str, missing))}")
    figures = {}
    for code in AUTHORITY_CODES:
        try:
            d_mv, d2_mv = (float(value) for value in d_by_code[code])
        except (TypeError, ValueError):
            raise MeasurementError(f"the reading at code {code} is {d_by_code[code]!r}, not two numbers") from None
        if not (math.isfinite(d_mv) and math.isfinite(d2_mv)):
            raise MeasurementError(f"the reading at code {code} is {d_mv} and {d2_mv} mV")
        figures[f"d_code{code}_mv"], figures[f"d2_code{code}_mv"] = d_mv, d2_mv
    for low, high in zip(AUTHORITY_CODES, AUTHORITY_CODES[1:]):
        change = figures[f"d_code{high}_mv"] - figures[f"d_code{low}_mv"]
        change2 = figures[f"d2_code{high}_mv"] - figures[f"d2_code{low}_mv"]
        # a trim that moves VREF's d by less than a microvolt over the span has no authority to compare with
        if abs(change) < 1e-3:
            raise MeasurementError(f"VREF's d moves {change * 1e3:.3g} uV from code {low} to {high}, so the ratio has no meaning")
        figures[f"ratio2_{low}_{high}"] = change2 / change
    return figures


def authority(simulator, report=progress):
    """Both outputs' d at codes 0, 8 and 15 and VREF2's share of VREF's trim."""
    d_by_code = {}
    for code in AUTHORITY_CODES:
        temperatures, volts, volts2 = sweep_outputs(simulator, code)
        d_by_code[code] = (reading(temperatures, volts)[1], reading(temperatures, volts2)[1])
        report(f"code {code:2d}: VREF {d_by_code[code][0]:+.3f} mV and VREF2 {d_by_code[code][1]:+.3f} mV from 27 to 70 C")
    return authority_figures(d_by_code)


MISMATCH_SECTION = re.compile(r"(?im)^(\s*\.lib\s+\S+\s+\S+?)_mismatch(\s*)$")


def nominal_header(text):
    """The header with each library section that draws mismatch replaced by its nominal one."""
    if not re.search(r"(?im)^\s*\.lib\s", text):
        raise SimulationError("the header loads no model library")
    return MISMATCH_SECTION.sub(r"\1\2", text)




def add_error_options(parser):
    parser.add_argument("--reading-error-mv", type=float, default=0.0, help="added to d as the tester reads it")
    # One offset on both readings stands for the tester's temperature error. At code 8 VREF
    # still rises at 27 C and falls at 70 C, so an offset of one sign at both set points moves
    # d the most, by the sum of both slopes, where opposite offsets partly cancel.
    parser.add_argument("--temperature-error-c", type=float, default=0.0,
                        help="the part sits this far above both set points (27 and 70 C) while it is read")


def tester_errors(arguments):
    """Reading and temperature errors that a trim command line gives, as (mV, C)."""
    words = shlex.split(arguments) if isinstance(arguments, str) else list(arguments)
    if words[:3] == ["python3", "-m", "nair.trim"]:
        words = words[3:]
    parser = argparse.ArgumentParser(add_help=False, allow_abbrev=False, exit_on_error=False)
    add_error_options(parser)
    try:
        args, rest = parser.parse_known_args(words)
    except argparse.ArgumentError as failure:
        raise ValueError(f"{shlex.join(words)!r}: {failure}") from None
    if rest:
        raise ValueError(f"{shlex.join(words)!r} holds {shlex.join(rest)}, which is not a tester error")
    if not (math.isfinite(args.reading_error_mv) and math.isfinite(args.temperature_error_c)):
        raise ValueError(f"{shlex.join(words)!r} gives an error that is not finite")
    return args.reading_error_mv, args.temperature_error_c


def code_table(trim_map=DESIGN_MAP):
    """The code for each range of the reading, as lines of a table."""
    boundaries = [d for _, d in trim_map.boundaries_mv()]
    lines = ["| Code | d from (mV) | d below (mV) |", "|---|---|---|"]
    for code in range(CODE_MAX + 1):
        low = f"{boundaries[code]:+.3f}" if code < CODE_MAX else ""
        high = f"{boundaries[code - 1]:+.3f}" if code > 0 else ""
        lines.append(f"| {code} | {low} | {high} |")

    # readings that ask for more than half a code past either end
    above, below = trim_map.reading_mv(-0.5), trim_map.reading_mv(CODE_MAX + 0.5)
    lines += ["", f"A reading above {above:+.3f} mV or below {below:+.3f} mV is clipped to the end code."]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nair.trim", description="Trim one nair_core and print its figures.")
    parser.add_argument("--header", help="models, corner and seed (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="the cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="working folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--characterise", action="store_true", help="sweep every code and fit the map instead")
    parser.add_argument("--codes", action="store_true", help="print the code for each range of the reading and stop")
    parser.add_argument("--authority", action="store_true",
                        help="read both outputs at codes 0, 8 and 15 without mismatch, and print VREF2's share of VREF's trim")
    add_error_options(parser)
    args = parser.parse_args(argv)
    if args.characterise and args.authority:
        parser.error("--characterise and --authority are separate runs")
    if (args.characterise or args.authority) and (args.reading_error_mv or args.temperature_error_c):
        parser.error("the characterisation and the authority take no tester errors")
    if args.codes:
        print("\n".join(code_table()))
        return 0

    try:
        header, netlist = setting(args.header, "SIGNOFF_HEADER"), setting(args.netlist, "SIGNOFF_NETLIST")
        folder, vdd = setting(args.dir, "SIGNOFF_DIR"), float(setting(args.vdd, "SIGNOFF_VDD"))
        if args.authority:
            # the corner's nominal models, whatever sample the header was written for
            nominal = Path(folder, "header_nominal.spice")
            nominal.parent.mkdir(parents=True, exist_ok=True)
            nominal.write_text(nominal_header(Path(header).read_text()))
            with Simulator(nominal, netlist, vdd, folder) as simulator:
                figures = authority(simulator)
            for name, value in figures.items():
                print(f"{name} = {value:.8g}")
            return 0
        with Simulator(header, netlist, vdd, folder) as simulator:
            if args.characterise:
                fitted = characterise(simulator)
                print(f"slope_mv = {fitted.slope_mv}\noffset_codes = {fitted.offset_codes}\ntarget_mv = {fitted.target_mv}")
                return 0
            figures = trim_part(simulator, reading_error_mv=args.reading_error_mv, temperature_error_c=args.temperature_error_c)
    except (SimulationError, MeasurementError, OSError, ValueError) as failure:
        progress(f"failed, {failure}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if name in ("code", "clipped") else f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
