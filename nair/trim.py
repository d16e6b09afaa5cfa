# Production trim of nair_core

import argparse
import dataclasses
import math
import os
import queue
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from nair.boxtc import MeasurementError, box_tc_ppm, read_sweep, temperature_grid, value_at
from nair.sim import SimulationError, first_error, kit_init

CODE_READ = 8
CODE_MAX = 15
READ_TEMPERATURES = (27.0, 70.0)
SWEEP = (0.0, 70.0, 1.0)
BOX_STEP = 5.0
LOAD_FARADS = 2e-12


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


# Fitted to every code at the typical corner on the extracted layout, without mismatch
# (python3 -m nair.trim --characterise on build/extracted/nair_core.spice)
DESIGN_MAP = TrimMap(slope_mv=4.067, offset_codes=5.3, target_mv=-0.956)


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


def code_levels(code, vdd):
    if not (isinstance(code, (int, np.integer)) and 0 <= code <= CODE_MAX):
        raise ValueError(f"trim code {code!r} is not an integer from 0 to {CODE_MAX}")
    return [vdd * ((code >> bit) & 1) for bit in range(4)]


class Simulator:
    """One nair_core in one ngspice process, driven through its pipe mode.

    The kit draws mismatch when ngspice parses the deck, so every reading of a part must come
    from this one process: a second process would parse again and see another part.
    """

    def __init__(self, header, netlist, vdd, folder):
        self.header, self.netlist = Path(header).resolve(), Path(netlist).resolve()
        self.vdd, self.folder = float(vdd), Path(folder).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        if not (0 < self.vdd < 10):
            raise SimulationError(f"supply {vdd} V is out of range")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.commands = 0

        # deck at the read code
        levels = code_levels(CODE_READ, self.vdd)
        deck = self.folder / "trim.sp"
        deck.write_text("\n".join([
            "* nair_core production trim",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f"vsupply vdd 0 {self.vdd}",
            *(f"vtrim{bit} trim{bit} 0 {level}" for bit, level in enumerate(levels)),
            "xdut vdd 0 vref vref trim0 trim1 trim2 trim3 nair_core",
            f"cload vref 0 {LOAD_FARADS}",
            ".end", ""]))

        # ngspice with the kit's models
        environment = dict(os.environ)
        if not environment.get("SPICE_USERINIT_DIR"):
            environment["SPICE_USERINIT_DIR"] = str(kit_init(self.folder / "spiceinit"))
        self.transcript = open(self.folder / "ngspice.log", "w")
        # Both streams are line buffered, so a message on stderr can't split the line that
        # carries a marker.
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", str(deck)], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        try:
            self.command("set num_threads=1")
        except BaseException:
            self.close()
            raise

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, *lines):
        """Send commands, wait for them to finish, and return what ngspice printed."""
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice has exited with {self.process.returncode}; see {self.transcript.name}")
        self.commands += 1
        marker = f"trim-marker-{self.commands}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in (*lines, f"echo {marker}")))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice closed its input; see {self.transcript.name}") from None
        # A hung ngspice is left to the bench's own time-out in signoff, because a wait in
        # seconds misfires on a loaded machine. The line count bounds a run that never ends.
        printed = []
        for _ in range(1_000_000):
            line = self.lines.get()
            if line is None:
                self.transcript.flush()
                cause = first_error("".join(printed)) or f"during {lines[0]!r}"
                raise SimulationError(f"ngspice stopped: {cause}; see {self.transcript.name}")
            self.transcript.write(line)
            if line.strip() == marker:
                break
            printed.append(line)
        else:
            raise SimulationError(f"ngspice printed too much during {lines[0]!r}")
        self.transcript.flush()
        text = "".join(printed)
        # ngspice's transient fallback runs 10 us, far short of this reference's start-up, and
        # returns an unsettled VREF without an error, so it counts as a failure here.
        if "Transient op started" in text:
            raise SimulationError(f"the operating point needed ngspice's transient fallback; see {self.transcript.name}")
        if cause := first_error(text):
            raise SimulationError(f"ngspice: {cause}; see {self.transcript.name}")
        return text

    def measure(self, code):
        """VREF of the part at a code from 0 to 70 C in 1 C steps."""
        levels = code_levels(code, self.vdd)
        temperatures = temperature_grid(*SWEEP)
        path = self.folder / f"code{code}_{self.commands + 1}.txt"
        path.unlink(missing_ok=True)
        # Every sweep starts from the parsed deck (the kit keeps its mismatch draw across reset),
        # so a reading never depends on the sweeps before it. Old plots are dropped, so a
        # failed analysis can't hand back an earlier sweep.
        self.command("destroy all", "reset",
                     *(f"alter vtrim{bit} dc = {level}" for bit, level in enumerate(levels)),
                     f"dc temp {SWEEP[0]:g} {SWEEP[1]:g} {SWEEP[2]:g}", f"wrdata {path.name} v(vref)")
        return read_sweep(path, temperatures)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=10)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.transcript.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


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


def trim_part(simulator, trim_map=DESIGN_MAP, report=progress):
    """Trim one part and return its figures."""

    # read the untrimmed part
    temperatures, untrimmed = simulator.measure(CODE_READ)
    vref_untrimmed, d_mv = reading(temperatures, untrimmed)
    tc_untrimmed = box(temperatures, untrimmed)
    report(f"code {CODE_READ} reads {vref_untrimmed:.5f} V at 27 C and {d_mv:+.3f} mV from 27 to 70 C")

    # apply the code
    code = trim_map.code(d_mv)
    report(f"code {code} from the map, {trim_map.predicted_mv(d_mv, code):+.3f} mV expected")
    temperatures, trimmed = (temperatures, untrimmed) if code == CODE_READ else simulator.measure(code)

    # judge the trimmed part
    vref, d_trimmed_mv = reading(temperatures, trimmed)
    tc = box(temperatures, trimmed)
    report(f"code {code} reads {vref:.5f} V at 27 C and {d_trimmed_mv:+.3f} mV, box TC {tc:.2f} ppm/C ({tc_untrimmed:.2f} untrimmed)")
    return {"code": code, "d_code8_mv": d_mv, "vref_untrimmed_v": vref_untrimmed, "tc_untrimmed_ppm": tc_untrimmed,
            "vref_v": vref, "tc_ppm": tc}


def characterise(simulator, report=progress):
    """Measure every code and fit a map to them."""
    d_mv, ends_mv = [], []
    for code in range(CODE_MAX + 1):
        temperatures, volts = simulator.measure(code)
        vref, d = reading(temperatures, volts)
        d_mv.append(d)
        ends_mv.append((volts[-1] - volts[0]) * 1e3)
        report(f"code {code:2d} reads {vref:.5f} V at 27 C, {d:+.3f} mV from 27 to 70 C, "
               f"{ends_mv[-1]:+.3f} mV from 0 to 70 C, box TC {box(temperatures, volts):.2f} ppm/C")
    return fit_map(range(CODE_MAX + 1), d_mv, ends_mv)


def setting(value, name):
    if value:
        return value
    if not os.environ.get(name):
        raise SimulationError(f"{name} is not set (signoff sets it for a command bench)")
    return os.environ[name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nair.trim", description="Trim one nair_core and print its figures.")
    parser.add_argument("--header", help="models, corner and seed (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="the cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="working folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--characterise", action="store_true", help="sweep every code and fit the map instead")
    args = parser.parse_args(argv)

    try:
        header, netlist = setting(args.header, "SIGNOFF_HEADER"), setting(args.netlist, "SIGNOFF_NETLIST")
        folder, vdd = setting(args.dir, "SIGNOFF_DIR"), float(setting(args.vdd, "SIGNOFF_VDD"))
        with Simulator(header, netlist, vdd, folder) as simulator:
            if args.characterise:
                fitted = characterise(simulator)
                print(f"slope_mv = {fitted.slope_mv}\noffset_codes = {fitted.offset_codes}\ntarget_mv = {fitted.target_mv}")
                return 0
            figures = trim_part(simulator)
    except (SimulationError, MeasurementError, OSError, ValueError) as failure:
        progress(f"failed, {failure}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
