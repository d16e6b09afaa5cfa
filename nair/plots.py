# Datasheet figures

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from nair import sim

BENCHES = sim.ROOT / "benches"
DOC = sim.ROOT / "doc"
OUTPUT = sim.ROOT / "build/plots"
CORNER = "tt"
STARTUP_CORNERS = ("ss_cold", "ff_hot")
STARTUP_SHOWN_S = 100e-6
FIGURE_SIZE = (6, 4)
DPI = 100
STARTUP_SPAN_S = 1.5e-3
AGREEMENT_DEG = 1.0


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
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def save(pyplot, fig, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    pyplot.close(fig)
    progress(f"wrote {path.relative_to(sim.ROOT)} ({path.stat().st_size // 1024} kB)")


def startup(corners, netlist=None, label="schematic", folder=OUTPUT / "startup", path=DOC / "startup.png"):
    """VDD and VREF over the first 100 us of the start-up bench's supply ramp, one pair per corner."""
    records = {}
    for corner in corners:
        run_folder = folder / corner.name
        extra = ["set wr_singlescale", "set wr_vecnames", "wrdata startup.txt v(vdd) v(vref)"]
        (run_folder / "startup.txt").unlink(missing_ok=True)
        sim.run_deck(bench_deck(BENCHES / "startup.sp", corner, extra, netlist), run_folder, "startup")
        columns = sim.read_wrdata(run_folder / "startup.txt", ["v(vdd)", "v(vref)"])
        if columns["time"][-1] < STARTUP_SPAN_S:
            raise sim.SimulationError(f"the start-up record at {corner.name} ends at {columns['time'][-1] * 1e3:.3f} ms, "
                                      f"before {STARTUP_SPAN_S * 1e3:g} ms")
        records[corner.name] = columns

    # plot
    pyplot = figure()
    fig, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    figures = {}
    for name, columns in records.items():
        time = columns["time"]
        shown = time <= STARTUP_SHOWN_S
        line, = axes.plot(time[shown] * 1e6, columns["v(vref)"][shown], label=f"VREF, {name}")
        axes.plot(time[shown] * 1e6, columns["v(vdd)"][shown], color=line.get_color(), linestyle=":", label=f"VDD, {name}")
        figures.update({f"{name}_{key}": value for key, value in settling(time, columns["v(vref)"]).items()})
    axes.set_xlim(0, STARTUP_SHOWN_S * 1e6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"Start-up bench, {label}: 10 us supply ramp", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="center right", fontsize=8)
    fig.tight_layout()
    save(pyplot, fig, path)
    return figures


def loop_gain(corner, netlist=None, label="schematic", folder=OUTPUT / "stability", path=DOC / "loop_gain.png"):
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
    upper.set_title(f"Loop gain, stability bench, {corner.name} corner, {label}", fontsize=10)
    fig.tight_layout()
    save(pyplot, fig, path)
    return {"ugf_hz": ugf_hz, "pm_deg": margin_deg, "dc_gain_db": float(gain_db[0])}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nair.plots", description="Draw the datasheet figures.")
    parser.add_argument("--netlist", help="flat netlist of nair_core, such as the extracted one (default: the schematic)")
    args = parser.parse_args(argv)
    label = "extracted layout" if args.netlist else "schematic"
    netlist = Path(args.netlist).resolve() if args.netlist else None
    try:
        corners = sim.corners()
        progress(f"{label} at {sim.circuit_revision()}")
        figures = {"startup": startup([corners[name] for name in STARTUP_CORNERS], netlist, label),
                   "loop_gain": loop_gain(corners[CORNER], netlist, label)}
    except (sim.SimulationError, KeyError, OSError) as failure:
        progress(f"failed, {failure}")
        return 1
    for name, values in figures.items():
        for key, value in values.items():
            print(f"{name}.{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
