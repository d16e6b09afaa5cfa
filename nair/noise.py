# Output noise of nair_core

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from nair import sim
from nair.boxtc import MeasurementError
from nair.characterize import check_live
from nair.trim import CODE_READ

NETLIST = sim.EXTRACTED
OUTPUT = sim.ROOT / "build/noise"
SWEEP = (0.01, 1e7, 20)
SPOTS_HZ = (10.0, 1e3, 1e5)
LOW_BAND = (0.1, 10.0)
WIDE_BAND = (10.0, 1e5)
PEAK_TO_PEAK = 6.6
OUTPUTS = ("vref", "vref2")
SPECTRUM_PLOT = "Noise Spectral Density Curves"
PALETTE = 32

# ngspice integrates its own total as a power law between points, as integrated() does, so
# the two differ only by rounding
TOTAL_AGREEMENT = 1e-3
SOURCE_AGREEMENT = 1e-3

# wrdata prints the sweep's edges to 10 digits
EDGE = 1e-9

DEVICES = {"n": "MOS (PSP 103.6 through OSDI)", "q": "HBT (VBIC)", "r": "Resistor"}
FLICKER = {"flicker", "1overf", "1overfbe", "1overfbep"}
GROUPS = tuple((kind, flicker) for kind in DEVICES for flicker in (True, False))


def progress(text):
    sys.stderr.write(f"noise: {text}\n")
    sys.stderr.flush()


# spectra

def spectrum(frequency, density):
    """Frequencies and noise densities as checked rows, the frequencies positive and rising."""
    try:
        frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the spectrum is not numbers") from None
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError("frequency and density must be equal rows of at least 2 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("the spectrum holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequencies are not positive and rising")
    if np.any(density < 0):
        raise MeasurementError("the spectrum holds a negative density")
    return frequency, density


def interpolate(frequency, values, at):
    """A value between two points of a sweep, as a power law of frequency, or linear where a value is zero."""
    index = int(np.searchsorted(frequency, at))
    if index < frequency.size and frequency[index] == at:
        return float(values[index])
    low, high = frequency[index - 1], frequency[index]
    first, second = values[index - 1], values[index]
    if first > 0 and second > 0:
        return float(first * (second / first) ** (math.log(at / low) / math.log(high / low)))
    return float(first + (second - first) * (at - low) / (high - low))


def within(frequency, low, high):
    """A band clipped to the sweep, allowing for the last digit of the sweep's own edges."""
    if not 0 < low < high:
        raise MeasurementError(f"{low:g} to {high:g} Hz is not a band")
    if low < frequency[0] * (1 - EDGE) or high > frequency[-1] * (1 + EDGE):
        raise MeasurementError(f"{low:g} to {high:g} Hz is not inside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return max(low, frequency[0]), min(high, frequency[-1])


def density_at(frequency, density, at):
    """Noise density at one frequency, interpolated on log axes."""
    frequency, density = spectrum(frequency, density)
    if not frequency[0] * (1 - EDGE) <= at <= frequency[-1] * (1 + EDGE):
        raise MeasurementError(f"{at:g} Hz is outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return interpolate(frequency, density, min(max(at, frequency[0]), frequency[-1]))


def integrated(frequency, density, band):
    """RMS noise in V over a band (low, high) in Hz, from a density in V/sqrt(Hz).

    The power density is taken as a power law on each step of the sweep, which is exact for
    white and 1/f noise, and as linear on a step that ends at zero.
    """
    frequency, density = spectrum(frequency, density)
    low, high = within(frequency, *band)
    power = density ** 2

    # cut the sweep at the band edges
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([interpolate(frequency, power, low)], power[inside], [interpolate(frequency, power, high)]))

    # add up the steps
    total = 0.0
    for start, end, first, second in zip(points[:-1], points[1:], values[:-1], values[1:]):
        ratio = end / start
        if first > 0 and second > 0:
            exponent = math.log(second / first) / math.log(ratio) + 1
            total += first * start * (math.log(ratio) if abs(exponent) < 1e-9 else (ratio ** exponent - 1) / exponent)
        else:
            total += (first + second) / 2 * (end - start)
    return math.sqrt(total)


def noise_figures(frequency, density):
    """Densities at the spot frequencies and the rms noise in the two bands, in V/sqrt(Hz) and V."""
    return {"density": {spot: density_at(frequency, density, spot) for spot in SPOTS_HZ},
            "rms": {band: integrated(frequency, density, band) for band in (LOW_BAND, WIDE_BAND)}}


def worst(values):
    """Name and value of the largest of values by name."""
    if not values:
        raise MeasurementError("there are no values to compare")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} has the value {value}")
    name = max(values, key=values.get)
    return name, values[name]


# noise sources

def read_raw(path, plot):
    """Header fields, vector names and columns of a binary ngspice raw file of one real plot."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise sim.SimulationError(f"{path} does not exist") from None
    head, found, body = content.partition(b"Binary:\n")
    if not found:
        raise sim.SimulationError(f"{path} is not a binary raw file")

    # header
    fields, names, listing = {}, [], False
    for line in head.decode(errors="replace").splitlines():
        if listing and line[:1].isspace():
            words = line.split()
            if len(words) < 2 or words[0] != str(len(names)):
                raise sim.SimulationError(f"{path}: garbled vector line {line.strip()!r}")
            names.append(words[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise sim.SimulationError(f"{path}: garbled header line {line.strip()!r}")
        fields[key.strip().lower()] = value.strip()
        listing = key.strip().lower() == "variables"
    if fields.get("plotname") != plot:
        raise sim.SimulationError(f"{path} holds the plot {fields.get('plotname')!r}, not {plot!r}")
    if fields.get("flags") != "real":
        raise sim.SimulationError(f"{path} has flags {fields.get('flags')!r}, not real")

    # data
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise sim.SimulationError(f"{path} does not give its vector and point counts") from None
    if count != len(names) or count < 1 or points < 1:
        raise sim.SimulationError(f"{path} lists {len(names)} vectors under a count of {count}, with {points} points")
    if len(body) != count * points * 8:
        raise sim.SimulationError(f"{path} holds {len(body)} bytes of data, not {count * points * 8}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise sim.SimulationError(f"{path} holds a value that is not finite")
    return fields, names, data


def source_group(names):
    """Group (device kind, flicker) of every noise source among the vectors of a spectrum plot, by column.

    ngspice lists each device's own total beside its sources (named as the device with the
    source appended), so a name that others extend is a total and is left out.
    """
    stripped = {}
    for column, name in enumerate(names):
        if name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
            continue
        if not name.startswith("onoise_"):
            raise sim.SimulationError(f"{name} is not an output noise vector")
        stripped[column] = name[len("onoise_"):]
    present = set(stripped.values())
    totals = {name.rsplit("_", 1)[0] for name in present if "_" in name} & present
    nested = sorted(name for name in totals if "_" in name and name.rsplit("_", 1)[0] in totals)
    if nested:
        raise sim.SimulationError(f"onoise_{nested[0]} is both a device total and a source of another")

    groups = {}
    for column, name in stripped.items():
        if name in totals:
            continue
        device, _, source = name.rpartition("_")
        if device not in totals:
            raise sim.SimulationError(f"onoise_{name} is neither a device total nor one of its sources")
        kind = device[0]
        if kind not in DEVICES:
            raise sim.SimulationError(f"onoise_{name} is a device of a kind with no group ({kind!r})")
        if kind == "n" and "mos" not in device.rsplit(".", 1)[-1]:
            raise sim.SimulationError(f"onoise_{name} is an OSDI device that is not a MOS")
        groups[column] = (kind, source in FLICKER)
    if not groups:
        raise sim.SimulationError("the spectrum plot holds no noise source, so it was written without them")
    return groups


def source_spectra(names, data, frequency, density):
    """Noise density of every group of sources, checked against the frequencies and the total density."""
    if "frequency" not in names:
        raise sim.SimulationError("the spectrum plot has no frequency")
    scale = data[:, names.index("frequency")]
    if scale.shape != frequency.shape or not np.allclose(scale, frequency, rtol=1e-9):
        raise sim.SimulationError("the spectrum plot and the density were written at different frequencies")

    # add up each group's power
    power = {group: np.zeros(frequency.size) for group in GROUPS}
    for column, group in source_group(names).items():
        power[group] += data[:, column] ** 2
    summed = np.sqrt(sum(power.values()))
    off = np.flatnonzero(np.abs(summed - density) > SOURCE_AGREEMENT * density)
    if off.size:
        raise sim.SimulationError(f"the noise sources add up to {summed[off[0]]:.6g} V/sqrt(Hz) at {frequency[off[0]]:g} Hz, "
                                  f"the total density is {density[off[0]]:.6g} V/sqrt(Hz)")
    return {group: np.sqrt(values) for group, values in power.items()}


def group_label(group):
    kind, flicker = group
    if flicker:
        return f"{DEVICES[kind]}, flicker"
    return f"{DEVICES[kind]}, {'thermal' if kind == 'r' else 'thermal and shot'}"


# runs

def measure_output(simulator, corner, folder, output):
    """Level, noise figures and the noise of each group of sources of one output."""
    name = sim.OUTPUT_NAMES[output]
    sources = f"sources_{output}.raw"

    # run the operating point and the noise analysis in the corner's process
    level = simulator.probe(CODE_READ, corner.temp, (output,))[output]
    check_live([level], sim.LIVE_WINDOWS[output], f"{corner.name}: the reference is not running, ", name)
    frequency, density, total = simulator.output_noise(CODE_READ, corner.temp, SWEEP, sources=sources, node=output)
    frequency, density = spectrum(frequency, density)
    if frequency.size < round(SWEEP[2] * math.log10(SWEEP[1] / SWEEP[0])) + 1:
        raise MeasurementError(f"{corner.name}: the sweep of {name} has {frequency.size} points, fewer than {SWEEP[2]} a decade")

    # agree with ngspice's own total
    own = integrated(frequency, density, SWEEP[:2])
    if abs(own - total) > TOTAL_AGREEMENT * total:
        raise MeasurementError(f"{corner.name}: the density of {name} integrates to {own:.6g} V, ngspice gives {total:.6g} V")

    # split by source
    fields, names, data = read_raw(Path(folder) / sources, SPECTRUM_PLOT)
    groups = {group: {band: integrated(frequency, values, band) for band in (LOW_BAND, WIDE_BAND)}
              for group, values in source_spectra(names, data, frequency, density).items()}

    figures = noise_figures(frequency, density)
    progress(f"{corner.name}: {name} {level:.5f} V, " +
             ", ".join(f"{value * 1e9:.1f} nV/sqrt(Hz) at {sim.frequency_text(spot)}" for spot, value in figures["density"].items()) +
             f", {PEAK_TO_PEAK * figures['rms'][LOW_BAND] * 1e6:.2f} uV p-p in 0.1 to 10 Hz, "
             f"{figures['rms'][WIDE_BAND] * 1e6:.2f} uV rms in 10 Hz to 100 kHz")
    return {"level_v": level, "frequency": frequency, "density": density, "total_v": total, "figures": figures,
            "sources": groups, "simulator": fields.get("command", "").split(",")[0]}


def measure_corner(corner, netlist, folder):
    """Both outputs at one corner, from one ngspice process."""
    folder = Path(folder) / corner.name
    with sim.Simulator.at_corner(corner, netlist, folder) as simulator:
        return {output: measure_output(simulator, corner, folder, output) for output in OUTPUTS}


# record

def band_text(band):
    return f"{sim.frequency_text(band[0])} to {sim.frequency_text(band[1])}"


FIGURE_COLUMNS = [("density", spot, 1e9, places) for spot, places in zip(SPOTS_HZ, (0, 0, 1))] + [
    ("rms", LOW_BAND, 1e6, 2), ("pp", LOW_BAND, PEAK_TO_PEAK * 1e6, 1), ("rms", WIDE_BAND, 1e6, 2)]


def figure_table(results, output):
    """Spot densities and band noise of one output, a row a corner and the worst of each column."""
    name = sim.OUTPUT_NAMES[output]
    lines = [f"| Corner | Conditions | {name} (V) | " +
             " | ".join(f"Density at {sim.frequency_text(spot)} (nV/sqrt(Hz))" for spot in SPOTS_HZ) +
             f" | {band_text(LOW_BAND)} (uV rms) | {band_text(LOW_BAND)} (uV p-p) | {band_text(WIDE_BAND)} (uV rms) |",
             "|---|---|---|" + "---|" * (len(SPOTS_HZ) + 3)]

    # per corner and worst
    for corner, outputs in results.items():
        figures = outputs[output]["figures"]
        cells = [f"{figures['rms' if kind == 'pp' else kind][key] * scale:.{places}f}" for kind, key, scale, places in FIGURE_COLUMNS]
        lines.append(f"| {corner.name} | {corner.describe()} | {outputs[output]['level_v']:.5f} | " + " | ".join(cells) + " |")
    if len(results) > 1:
        cells = []
        for kind, key, scale, places in FIGURE_COLUMNS:
            worst_name, value = worst({corner.name: outputs[output]["figures"]["rms" if kind == "pp" else kind][key]
                                       for corner, outputs in results.items()})
            cells.append(f"{value * scale:.{places}f} ({worst_name})")
        lines.append("| Worst | | | " + " | ".join(cells) + " |")
    return lines


def source_table(results, output):
    """Band noise of each group of sources of one output, a column a corner and band."""
    lines = ["| Source | " + " | ".join(f"{corner.name}, {band_text(band)} (uV rms)" for corner in results for band in (LOW_BAND, WIDE_BAND)) + " |",
             "|---|" + "---|" * (2 * len(results))]
    for group in GROUPS:
        cells = [f"{outputs[output]['sources'][group][band] * 1e6:.3g}" for outputs in results.values() for band in (LOW_BAND, WIDE_BAND)]
        lines.append(f"| {group_label(group)} | " + " | ".join(cells) + " |")
    return lines


def record(results, netlist, digest, label, revision, state, command):
    every = [outputs[output] for outputs in results.values() for output in OUTPUTS]
    simulator = ", ".join(sorted({result["simulator"] for result in every} - {""})) or "ngspice"
    sweep = f"{sim.frequency_text(SWEEP[0])} to {sim.frequency_text(SWEEP[1])}"
    lines = [
        "# Output noise", "",
        "VREF is the core voltage buffered by a unity-gain follower and filtered by the 6 pF cap_cmim on VREF and "
        "the 2 pF load. VREF2 is the tap's voltage buffered by its own follower and filtered by a 2 pF cap_cmim and "
        "its 2 pF load. The noise of each is the small-signal noise of the transistors and of the resistors in the "
        "kit's device models, at the operating point. The supply is taken as noiseless, so noise on AVDD adds to "
        "these figures through the supply rejection.", "",
        f"The figures come from the {label} ({sim.shown_path(netlist)}, sha256 {digest}) at commit {revision} ({state}), "
        f"at trim code {CODE_READ} with 2 pF on VREF and on VREF2. Each corner is one {simulator} noise analysis of "
        f"V(vref) and one of V(vref2), both with VSUPPLY as the input source, from {sweep} at {SWEEP[2]} points a "
        f"decade. You can repeat the run with `{command}`.", "",
        "## Figures", "",
        "The rms noise over a band is the square root of the integrated power density, which is taken as a power "
        f"law of frequency between the points of the sweep. The peak-to-peak noise from {band_text(LOW_BAND)} is "
        f"given as {PEAK_TO_PEAK:g} times its rms. This is the usual convention for Gaussian noise, which stays within "
        f"±{PEAK_TO_PEAK / 2:g} times its rms for all but about 0.1 % of the time. The run also checks that the density "
        f"integrated over the whole sweep agrees with the total that ngspice gives, within {TOTAL_AGREEMENT * 100:g} %.", "",
        *figure_table(results, "vref"), "", *figure_table(results, "vref2"), "",
        f"![Output noise density of VREF and VREF2, {label}](output_noise.png)", ""]

    # sources
    lines += [
        "## Noise sources", "",
        "Every noise source that the compact models declare is included. The MOS devices give channel flicker "
        "noise and white noise from the channel, the junctions, the gate current and their parasitic resistances "
        "(PSP splits the channel thermal noise into a part of its own and a part correlated with the induced gate "
        "noise, and both are counted here). The HBTs give base flicker noise and the shot and resistance noise of "
        "VBIC. The resistors are those inside the kit's subcircuits, the series resistance of cap_cmim and the "
        "substrate and thermal-network resistors of npn13G2. The capacitors give no noise.", ""]
    for output in OUTPUTS:
        lines += [f"### {sim.OUTPUT_NAMES[output]}", "", *source_table(results, output), ""]
    silent = [DEVICES[kind] for kind in DEVICES
              if all(result["sources"][(kind, flicker)][band] == 0 for result in every
                     for flicker in (True, False) for band in (LOW_BAND, WIDE_BAND))]
    lines += [(f"{' and '.join(silent)} devices give no noise at any corner in {simulator}, so their noise is missing from "
               "these figures." if silent else f"Every device class gives noise in {simulator}."), ""]
    return "\n".join(lines)


def draw(results, title, path):
    pyplot = sim.figure()
    fig, axes = pyplot.subplots(figsize=sim.FIGURE_SIZE)
    for corner, outputs in results.items():
        line, = axes.loglog(outputs["vref"]["frequency"], outputs["vref"]["density"],
                            label=f"VREF, {corner.name} ({corner.vdd:g} V, {corner.temp:g} C)")
        axes.loglog(outputs["vref2"]["frequency"], outputs["vref2"]["density"], color=line.get_color(), linestyle="--",
                    label=f"VREF2, {corner.name}")
    axes.set_xlim(SWEEP[0], SWEEP[1])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (V/sqrt(Hz))")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=7)
    fig.tight_layout()
    size = sim.save(pyplot, fig, Path(path), PALETTE)
    progress(f"wrote {sim.shown_path(path)} ({size // 1024} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nair.noise", description="Measure the output noise of nair_core.")
    parser.add_argument("--netlist", default=str(NETLIST), help="flat netlist of nair_core (default: the extracted one)")
    parser.add_argument("--corner", action="append", help="run only this corner (repeatable)")
    parser.add_argument("--out", default=str(OUTPUT), help="folder for the runs")
    parser.add_argument("--record", help="write the record here")
    parser.add_argument("--plot", help="draw the noise density here")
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
            progress(f"{corner.name}: {corner.describe()}, {sim.frequency_text(SWEEP[0])} to {sim.frequency_text(SWEEP[1])}")
            results[corner] = measure_corner(corner, netlist, Path(args.out).resolve())
    except (sim.SimulationError, MeasurementError, OSError) as failure:
        progress(f"failed, {failure}")
        return 1

    # Commits of other files may land during the run, but the netlist must stay as it was read.
    if digest != sim.netlist_digest(netlist):
        progress(f"failed, {netlist} changed during the run")
        return 1
    command = "make noise" if not args.corner and netlist == NETLIST.resolve() else "python3 -m nair.noise " + " ".join(argv or sys.argv[1:])
    text = record(results, netlist, digest, label, revision, state, command)
    if args.plot:
        draw(results, f"Output noise of VREF and VREF2, code {CODE_READ}, 2 pF on each output\n"
                      f"{sim.run_name(label, revision, state, digest)}\n{command}", args.plot)
    if args.record:
        Path(args.record).write_text(text)
        progress(f"wrote {args.record}")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
