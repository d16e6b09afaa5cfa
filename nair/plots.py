# Datasheet figures

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from nair import records, sim
from nair.boxtc import MeasurementError, check_temperatures, temperature_grid
from nair.trim import CODE_READ, SWEEP, box, reading

BENCHES = sim.ROOT / "benches"
DOC = sim.ROOT / "doc"
OUTPUT = sim.ROOT / "build/plots"
CORNER = "tt"
STARTUP_CORNERS = ("ss_cold", "ff_hot")
STARTUP_SHOWN_S = 100e-6
STARTUP_TAP_SHOWN_S = 1.2e-3
FIGURES = ("startup", "loop_gain", "supply_rejection", "vref_temperature")
FIGURE_SIZE = sim.FIGURE_SIZE
STARTUP_SPAN_S = 1.5e-3
AGREEMENT_DEG = 1.0
TRIM_SAMPLES = 30
PALETTE = 64
# the trim prints VREF to 8 digits, so its sweep must give the same reading to well under 1 uV
READING_AGREEMENT_V = 1e-6
SAMPLE_FIGURES = records.TRIM_FIGURES + ("vref2_untrimmed_v", "vref2_v")
REJECTION_SWEEP = (1.0, 1e9, 10)
REJECTION_MARKS_HZ = (100.0, 25e6)
OUTPUT_STYLES = {"vref": "-", "vref2": "--"}


def progress(text):
    sys.stderr.write(f"plots: {text}\n")
    sys.stderr.flush()


def bench_deck(bench, corner, lines, netlist=None):
    """A bench deck as signoff runs it, with extra control lines.

    The lines go before the bench's own .endc, or into a new control block that runs the
    bench's analysis when it has none.
    """
    bench = Path(bench)
    try:
        text = bench.read_text().splitlines()
    except FileNotFoundError:
        raise sim.SimulationError(f"{bench} does not exist") from None
    if not text:
        raise sim.SimulationError(f"{bench} is empty")
    title, body = text[0], [line for line in text[1:] if line.strip().lower() != ".end"]

    # place the extra lines
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
    if len(ends) > 1:
        raise sim.SimulationError(f"{bench} has {len(ends)} control blocks")
    if ends:
        body[ends[0]:ends[0]] = lines
    else:
        body += [".control", "run", *lines, ".endc"]
    netlist = netlist or sim.SCHEMATIC
    return "\n".join([title, sim.header(corner), f'.include "{netlist}"', *body, f".param vdd={corner.vdd:g}", ".end", ""])


def unity_gain(frequency, gain_db, phase_deg):
    """Unity-gain frequency and phase margin at the first fall of the loop gain through 0 dB.

    The crossing is interpolated linearly in dB against log frequency.
    """
    frequency, gain_db, phase_deg = (np.asarray(values, dtype=float) for values in (frequency, gain_db, phase_deg))
    if not (frequency.ndim == 1 and frequency.shape == gain_db.shape == phase_deg.shape) or frequency.size < 2:
        raise sim.SimulationError("frequency, gain and phase must be equal rows of at least 2 points")
    if not all(np.all(np.isfinite(values)) for values in (frequency, gain_db, phase_deg)):
        raise sim.SimulationError("the loop gain holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise sim.SimulationError("the frequencies are not positive and rising")
    falls = np.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))
    if falls.size == 0:
        raise sim.SimulationError(f"the loop gain never falls through 0 dB ({gain_db.max():.1f} dB at most)")
    index = falls[0]
    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_f = math.log10(frequency[index]) + fraction * (math.log10(frequency[index + 1]) - math.log10(frequency[index]))
    phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
    return 10 ** log_f, 180.0 + phase


def settling(time, volts, tolerance=0.01):
    """Peak, its time, and the time after which VREF stays within a fraction of its final value."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise sim.SimulationError("time and voltage must be equal rows of at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise sim.SimulationError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise sim.SimulationError("the time does not rise")
    final = volts[-1]
    if final <= 0:
        raise sim.SimulationError(f"VREF ends at {final:g} V, so the reference has not started")
    outside = np.flatnonzero(np.abs(volts - final) > tolerance * final)
    settled = time[0] if outside.size == 0 else time[min(outside[-1] + 1, time.size - 1)]
    peak = int(np.argmax(volts))
    return {"final_v": float(final), "peak_v": float(volts[peak]), "peak_s": float(time[peak]), "settled_s": float(settled)}


def figure():
    return sim.figure()


def save(pyplot, fig, path, colours=None):
    size = sim.save(pyplot, fig, path, colours)
    progress(f"wrote {sim.shown_path(path)} ({size // 1024} kB)")


def startup(corners, netlist=None, run="schematic", folder=OUTPUT / "startup", path=DOC / "startup.png"):
    """AVDD and VREF over the first 100 us of the start-up bench's supply ramp, and VREF2 over its
    first 1.2 ms, one curve per corner."""
    records = {}
    for corner in corners:
        run_folder = folder / corner.name
        extra = ["set wr_singlescale", "set wr_vecnames", "wrdata startup.txt v(vdd) v(vref) v(vref2)"]
        (run_folder / "startup.txt").unlink(missing_ok=True)
        sim.run_deck(bench_deck(BENCHES / "startup.sp", corner, extra, netlist), run_folder, "startup")
        columns = sim.read_wrdata(run_folder / "startup.txt", ["v(vdd)", "v(vref)", "v(vref2)"])
        if columns["time"][-1] < STARTUP_SPAN_S:
            raise sim.SimulationError(f"the start-up record at {corner.name} ends at {columns['time'][-1] * 1e3:.3f} ms, "
                                      f"before {STARTUP_SPAN_S * 1e3:g} ms")
        records[corner.name] = columns

    # plot both outputs, VREF2 over its slower start
    pyplot = figure()
    fig, (axes, tap_axes) = pyplot.subplots(1, 2, figsize=(FIGURE_SIZE[0] * 1.6, FIGURE_SIZE[1]))
    figures = {}
    for name, columns in records.items():
        time = columns["time"]
        shown = time <= STARTUP_SHOWN_S
        line, = axes.plot(time[shown] * 1e6, columns["v(vref)"][shown], label=f"VREF, {name}")
        axes.plot(time[shown] * 1e6, columns["v(vdd)"][shown], color=line.get_color(), linestyle=":", label=f"AVDD, {name}")
        tap_shown = time <= STARTUP_TAP_SHOWN_S
        tap_axes.plot(time[tap_shown] * 1e6, columns["v(vref2)"][tap_shown], color=line.get_color(), label=f"VREF2, {name}")
        figures.update({f"{name}_{key}": value for key, value in settling(time, columns["v(vref)"]).items()})
        figures.update({f"{name}_vref2_{key}": value for key, value in settling(time, columns["v(vref2)"]).items()})
    axes.set_xlim(0, STARTUP_SHOWN_S * 1e6)
    tap_axes.set_xlim(0, STARTUP_TAP_SHOWN_S * 1e6)
    fig.suptitle(run, fontsize=9)
    for panel, title in ((axes, "10 us supply ramp"), (tap_axes, "VREF2 after the same ramp")):
        panel.set_xlabel("time (us)")
        panel.set_ylabel("voltage (V)")
        panel.set_title(f"Start-up bench: {title}", fontsize=10)
        panel.grid(True, alpha=0.3)
        panel.legend(loc="center right", fontsize=8)
    fig.tight_layout()
    save(pyplot, fig, path)
    return figures


def loop_gain(corner, netlist=None, run="schematic", folder=OUTPUT / "stability", path=DOC / "loop_gain.png"):
    """Loop gain of the follower from the stability bench's injection."""
    extra = ["set wr_singlescale", "set wr_vecnames", "wrdata loop.txt loop_db loop_deg"]
    (folder / "loop.txt").unlink(missing_ok=True)
    log = sim.run_deck(bench_deck(BENCHES / "stability.sp", corner, extra, netlist), folder, "stability")
    columns = sim.read_wrdata(folder / "loop.txt", ["loop_db", "loop_deg"])
    frequency, gain_db, phase_deg = columns["frequency"], columns["loop_db"], columns["loop_deg"]
    ugf_hz, margin_deg = unity_gain(frequency, gain_db, phase_deg)

    # agree with the bench's own measures
    bench = sim.printed_values(log, ["ugf_hz", "pm_deg"])
    if abs(bench["pm_deg"] - margin_deg) > AGREEMENT_DEG or abs(math.log10(bench["ugf_hz"] / ugf_hz)) > 0.01:
        raise sim.SimulationError(f"the bench measures {bench['ugf_hz']:.4g} Hz and {bench['pm_deg']:.2f} deg, "
                                  f"the plot {ugf_hz:.4g} Hz and {margin_deg:.2f} deg")

    # plot
    pyplot = figure()
    fig, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    upper.semilogx(frequency, gain_db)
    upper.axhline(0, color="gray", linewidth=0.8)
    upper.set_ylabel("gain (dB)")
    lower.semilogx(frequency, phase_deg)
    lower.axhline(-180, color="gray", linewidth=0.8)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.axvline(ugf_hz, color="tab:red", linestyle="--", linewidth=0.8)
        axes.grid(True, which="both", alpha=0.3)
    lower.plot([ugf_hz], [margin_deg - 180.0], "o", color="tab:red", markersize=4)
    lower.annotate(f"UGF {ugf_hz / 1e3:.1f} kHz\nPM {margin_deg:.1f} deg", xy=(ugf_hz, margin_deg - 180.0),
                   xytext=(-80, -30), textcoords="offset points", fontsize=9, color="tab:red")
    upper.set_title(f"Loop gain, stability bench, {corner.name} corner\n{run}", fontsize=8)
    fig.tight_layout()
    save(pyplot, fig, path)
    return {"ugf_hz": ugf_hz, "pm_deg": margin_deg, "dc_gain_db": float(gain_db[0])}


def rejection_db(gain):
    """Supply rejection in dB, -20 log10 |VREF/AVDD|, from the complex gain."""
    try:
        gain = np.asarray(gain, dtype=complex)
    except (TypeError, ValueError):
        raise sim.SimulationError("the supply gain is not a row of numbers") from None
    if gain.ndim != 1 or gain.size == 0:
        raise sim.SimulationError("the supply gain must be a row of at least 1 point")
    if not np.all(np.isfinite(gain)):
        raise sim.SimulationError("the supply gain holds a value that is not finite")
    if np.any(gain == 0):
        raise sim.SimulationError("the supply gain is zero at some frequency, so the analysis did not reach VREF")
    return -20.0 * np.log10(np.abs(gain))


def value_at_frequency(frequency, values, target):
    """A curve read at one frequency, interpolated linearly against log frequency."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 2:
        raise sim.SimulationError("frequency and values must be equal rows of at least 2 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise sim.SimulationError("the curve holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise sim.SimulationError("the frequencies are not positive and rising")
    if not frequency[0] <= target <= frequency[-1]:
        raise sim.SimulationError(f"{target:g} Hz is outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log10(target), np.log10(frequency), values))


frequency_text = sim.frequency_text


def draw_rejection(curves, title, path, extra=()):
    """Supply rejection curves by corner and output, VREF solid and VREF2 dashed in the corner's colour, and extra
    ones (label, frequency, dB) dotted."""
    pyplot = figure()
    fig, axes = pyplot.subplots(figsize=FIGURE_SIZE)

    # draw each corner in one colour
    for name, outputs in curves.items():
        colour = None
        for output, (frequency, rejection) in outputs.items():
            if output not in OUTPUT_STYLES:
                raise sim.SimulationError(f"{output!r} is not an output of nair_core")
            line, = axes.semilogx(frequency, rejection, color=colour, linestyle=OUTPUT_STYLES[output],
                                  label=f"{sim.OUTPUT_NAMES[output]}, {name}")
            colour = line.get_color()
    for name, frequency, rejection in extra:
        axes.semilogx(frequency, rejection, linestyle=":", label=name)

    # mark the frequencies of the rows
    for mark in REJECTION_MARKS_HZ:
        axes.axvline(mark, color="gray", linestyle=":", linewidth=0.8)
        axes.annotate(frequency_text(mark), xy=(mark, 1.0), xycoords=("data", "axes fraction"), xytext=(3, -12),
                      textcoords="offset points", fontsize=8, color="gray")
    axes.set_xlim(REJECTION_SWEEP[0], REJECTION_SWEEP[1])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=7)
    fig.tight_layout()
    save(pyplot, fig, path)


def rejection_figures(corner, frequency, gains):
    """Rejection curves of each output and their readings at the marked frequencies, keyed as main prints them."""
    curves, figures = {}, {}
    for output, gain in gains.items():
        rejection = rejection_db(gain)
        curves[output] = (frequency, rejection)
        prefix = corner.name if output == "vref" else f"{corner.name}_{output}"
        for mark in REJECTION_MARKS_HZ:
            figures[f"{prefix}_{frequency_text(mark).replace(' ', '').lower()}_db"] = value_at_frequency(frequency, rejection, mark)
    return curves, figures


def supply_rejection(corners, netlist, run, folder=OUTPUT / "supply", path=DOC / "supply_rejection.png", extra=()):
    """Supply rejection of both outputs at the read code, each corner at its own temperature, with 2 pF on VREF and on VREF2."""
    curves, figures = {}, {}
    for corner in corners:
        with sim.Simulator.at_corner(corner, netlist or sim.SCHEMATIC, Path(folder) / corner.name) as simulator:
            frequency, gains = simulator.supply_responses(CODE_READ, corner.temp, REJECTION_SWEEP, tuple(OUTPUT_STYLES))
        corner_curves, corner_figures = rejection_figures(corner, frequency, gains)
        curves[f"{corner.name} ({corner.vdd:g} V, {corner.temp:g} C)"] = corner_curves
        figures.update(corner_figures)
        for output, (_, rejection) in corner_curves.items():
            progress(f"supply rejection of {sim.OUTPUT_NAMES[output]} at {corner.name}: " +
                     ", ".join(f"{value_at_frequency(frequency, rejection, mark):.1f} dB at {frequency_text(mark)}"
                               for mark in REJECTION_MARKS_HZ))

    draw_rejection(curves, f"Supply rejection, code {CODE_READ}, 2 pF on each output\n{run}", path, extra)
    return figures


def single_sweep(folder, code):
    """VREF and VREF2 of the one temperature sweep that the trim wrote at a code in a sample's folder."""
    found = sorted(Path(folder).glob(f"nodes{code}_*.txt"))
    if len(found) != 1:
        raise sim.SimulationError(f"{folder} holds {len(found)} sweeps at code {code}, not 1")
    columns = sim.read_wrdata(found[0], ["v(vref)", "v(vref2)"])
    temperatures = temperature_grid(*SWEEP)
    check_temperatures(found[0], next(iter(columns.values())), temperatures)
    return temperatures, columns["v(vref)"], columns["v(vref2)"]


def sample_sweeps(spec, corner, count):
    """Both outputs over temperature of every trim sample, before and after its trim, checked against its printed figures."""
    sweeps = []
    for number, figures, error in records.read_samples(spec, corner.name, count, corner, names=SAMPLE_FIGURES):
        if figures is None:
            raise sim.SimulationError(error)
        folder = records.sample_folder(spec, corner.name, number)
        temperatures, untrimmed, untrimmed2 = single_sweep(folder, CODE_READ)
        _, trimmed, trimmed2 = ((temperatures, untrimmed, untrimmed2) if figures["code"] == CODE_READ
                                else single_sweep(folder, figures["code"]))

        # agree with the figures the sample printed
        for volts, name in ((untrimmed, "vref_untrimmed_v"), (trimmed, "vref_v"), (untrimmed2, "vref2_untrimmed_v"),
                            (trimmed2, "vref2_v")):
            room = reading(temperatures, volts)[0]
            if abs(room - figures[name]) > READING_AGREEMENT_V:
                raise sim.SimulationError(f"sample {number} printed {name} = {figures[name]:.7f} V, its sweep reads {room:.7f} V")
        sweeps.append({"number": number, "code": figures["code"], "temperatures": temperatures,
                       "untrimmed": untrimmed, "trimmed": trimmed, "untrimmed2": untrimmed2, "trimmed2": trimmed2})
    return sweeps


def temperature_figures(sweeps):
    """Worst and mean box TC and the spread at 27 C of each output, before and after trim."""
    if len(sweeps) < 2:
        raise sim.SimulationError(f"{len(sweeps)} samples give no spread")
    figures = {"samples": len(sweeps)}
    for key, prefix in (("untrimmed", "untrimmed"), ("trimmed", "trimmed"), ("untrimmed2", "vref2_untrimmed"),
                        ("trimmed2", "vref2_trimmed")):
        tc = np.array([box(sweep["temperatures"], sweep[key]) for sweep in sweeps])
        figures[f"{prefix}_worst_tc_ppm"] = float(tc.max())
        if key.endswith("2"):
            room = np.array([reading(sweep["temperatures"], sweep[key])[0] for sweep in sweeps])
            figures[f"{prefix}_mean_tc_ppm"] = float(tc.mean())
            figures[f"{prefix}_spread_pct"] = float(100 * room.std(ddof=1) / room.mean())
    return figures


def trim_run(corner, samples, folder, schematic=False, cores=2):
    """Trim mismatch samples with signoff, as the trim row does, and return the run's spec folder and what it simulated."""
    folder = Path(folder)
    command = ["signoff", "sim", "-j", str(cores), str(sim.CONFIG), "trim", "--corner", corner.name, "--samples", str(samples),
               "--out", str(folder)] + (["--schematic"] if schematic else [])
    progress(f"{' '.join(command)}")
    try:
        done = subprocess.run(command, cwd=sim.ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise sim.SimulationError("signoff is not on the PATH") from None
    if done.returncode != 0:
        last = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()[-1]
        raise sim.SimulationError(f"signoff exited with {done.returncode}: {last}")
    (folder / "signoff.stdout").write_text(done.stdout)
    titles = records.netlist_titles(folder)
    if "nair_core.spice" not in titles:
        raise sim.SimulationError(f"signoff wrote no netlist of nair_core in {folder}")
    label = "extracted layout" if "extracted" in titles["nair_core.spice"].lower() else "schematic"
    return folder / "spec", label


def draw_vref_temperature(sweeps, title, path):
    """VREF, its change from 27 C and that of VREF2 over temperature, before and after trim."""
    codes = sorted({sweep["code"] for sweep in sweeps})

    # plot both sides of the trim
    pyplot = figure()
    fig, axes = pyplot.subplots(3, 2, sharex=True, sharey="row", figsize=(6, 6.4))
    for column, (key, heading, colour) in enumerate((("untrimmed", f"code {CODE_READ}, before trim", "tab:red"),
                                                     ("trimmed", f"after trim (codes {codes[0]} to {codes[-1]})", "tab:blue"))):
        for sweep in sweeps:
            temperatures, volts, tap = sweep["temperatures"], sweep[key], sweep[f"{key}2"]
            axes[0, column].plot(temperatures, volts, color=colour, linewidth=0.6)
            axes[1, column].plot(temperatures, (volts - reading(temperatures, volts)[0]) * 1e3, color=colour, linewidth=0.6)
            axes[2, column].plot(temperatures, (tap - reading(temperatures, tap)[0]) * 1e3, color=colour, linewidth=0.6)
        axes[0, column].set_title(heading, fontsize=9)
        axes[2, column].set_xlabel("temperature (C)")
    axes[0, 0].set_ylabel("VREF (V)")
    axes[1, 0].set_ylabel("VREF less\nVREF(27 C) (mV)")
    axes[2, 0].set_ylabel("VREF2 less\nVREF2(27 C) (mV)")
    for row in axes:
        for cell in row:
            cell.set_xlim(SWEEP[0], SWEEP[1])
            cell.grid(True, alpha=0.3)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    save(pyplot, fig, path, colours=PALETTE)


def vref_temperature(corner, samples=TRIM_SAMPLES, folder=OUTPUT / "trim", path=DOC / "vref_temperature.png", schematic=False,
                     revision=None, cores=2):
    """Both outputs from 0 to 70 C of mismatch samples before and after the production trim."""
    spec, label = trim_run(corner, samples, Path(folder) / corner.name, schematic, cores)
    sweeps = sample_sweeps(spec, corner, samples)
    title = (f"VREF and VREF2 of {len(sweeps)} mismatch samples at {corner.name}, {label}\n"
             f"signoff trim bench, {revision or 'commit ' + sim.commit()}")
    draw_vref_temperature(sweeps, title, path)
    return temperature_figures(sweeps)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nair.plots", description="Draw the datasheet figures.")
    parser.add_argument("--netlist", help="flat netlist of nair_core, such as the extracted one (default: the schematic)")
    parser.add_argument("--out", default=str(OUTPUT), help=f"folder for the runs (default: {OUTPUT.relative_to(sim.ROOT)})")
    parser.add_argument("--only", choices=FIGURES, action="append", help="draw only this figure (may be repeated)")
    parser.add_argument("--cores", type=int, default=2, help="simulator processes of the trim run (default: 2)")
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores must be at least 1")
    netlist = Path(args.netlist).resolve() if args.netlist else None
    out = Path(args.out).resolve()
    try:
        corners = sim.corners()
        label = sim.netlist_label(netlist or sim.SCHEMATIC)
        revision, state = sim.commit(), sim.tree_state()
        digest = sim.netlist_digest(netlist) if netlist else f"of circuits {sim.circuits_digest()}"
        run = sim.run_name(label, revision, state, digest)
        progress(f"{run}, {sim.circuit_revision()}")
        drawers = {"startup": lambda: startup([corners[name] for name in STARTUP_CORNERS], netlist, run, out / "startup"),
                   "loop_gain": lambda: loop_gain(corners[CORNER], netlist, run, out / "stability"),
                   "supply_rejection": lambda: supply_rejection(list(corners.values()), netlist, run, out / "supply"),
                   "vref_temperature": lambda: vref_temperature(corners[CORNER], TRIM_SAMPLES, out / "trim",
                                                                schematic=netlist is None, revision=f"commit {revision}, {state}",
                                                                cores=args.cores)}
        figures = {name: drawers[name]() for name in FIGURES if not args.only or name in args.only}
    except (sim.SimulationError, MeasurementError, records.RecordError, KeyError, OSError) as failure:
        progress(f"failed, {failure}")
        return 1
    for name, values in figures.items():
        for key, value in values.items():
            print(f"{name}.{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
