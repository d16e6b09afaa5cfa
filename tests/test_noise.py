# Output noise figures, without a simulator

import math
from pathlib import Path

import numpy as np
import pytest

from nair import noise, sim
from nair.boxtc import MeasurementError

CASES = Path(__file__).parent / "cases"
SPECTRUM = CASES / "noise_spectrum_5rows.txt"


def white(level, first=0.01, last=1e7, per_decade=20):
    frequency = np.logspace(math.log10(first), math.log10(last), round(per_decade * math.log10(last / first)) + 1)
    return frequency, np.full(frequency.size, level)


def flicker(level, corner_hz=1.0, first=0.01, last=1e7, per_decade=20):
    """A density of level at corner_hz falling as 1/sqrt(f), so its power falls as 1/f."""
    frequency, _ = white(1.0, first, last, per_decade)
    return frequency, level * np.sqrt(corner_hz / frequency)


def write_raw(path, names, data, plot=noise.SPECTRUM_PLOT, flags="real", points=None, count=None):
    """A binary raw file as ngspice writes one plot."""
    data = np.asarray(data, dtype="<f8")
    lines = ["Title: * test", "Date: today", "Command: ngspice-45, Build test", f"Plotname: {plot}", f"Flags: {flags}",
             f"No. Variables: {len(names) if count is None else count}", f"No. Points: {data.shape[0] if points is None else points}",
             "Variables:", *(f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)), "Binary:", ""]
    path.write_bytes("\n".join(lines).encode() + data.tobytes())
    return path


# spectrum file

def read_case(path):
    columns = sim.read_wrdata(path, ["onoise_spectrum"])
    return noise.spectrum(columns["frequency"], columns["onoise_spectrum"])


def test_reads_the_five_row_case():
    frequency, density = read_case(SPECTRUM)
    assert frequency.tolist() == [0.1, 1.0, 10.0, 100.0, 1000.0]
    assert density[1] == 1e-6


def test_missing_spectrum_file_raises(tmp_path):
    with pytest.raises(sim.SimulationError):
        read_case(tmp_path / "noise.txt")


@pytest.mark.parametrize("text", [
    "",
    " frequency onoise_spectrum\n",
    " frequency inoise_spectrum\n 1 1e-6\n 10 1e-7\n",
    " frequency onoise_spectrum\n 1 1e-6\n 10\n",
    " frequency onoise_spectrum\n 1 1e-6\n 10 1e-7 3\n",
    " frequency onoise_spectrum\n 1 1e-6\n 10 x\n",
    " frequency onoise_spectrum\n 1 nan\n 10 1e-7\n",
    " 1 1e-6\n 10 1e-7\n",
])
def test_garbled_spectrum_file_raises(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(sim.SimulationError):
        read_case(path)


@pytest.mark.parametrize("text", [
    " frequency onoise_spectrum\n 10 1e-6\n 1 1e-7\n",
    " frequency onoise_spectrum\n 1 1e-6\n 1 1e-7\n",
    " frequency onoise_spectrum\n 0 1e-6\n 1 1e-7\n",
    " frequency onoise_spectrum\n 1 1e-6\n 10 -1e-7\n",
    " frequency onoise_spectrum\n 1 1e-6\n",
])
def test_implausible_spectrum_file_raises(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_case(path)


# integration

def test_white_noise_over_a_band():
    frequency, density = white(50e-9)
    assert noise.integrated(frequency, density, (10, 1e5)) == pytest.approx(50e-9 * math.sqrt(1e5 - 10), rel=1e-9)
    assert noise.integrated(frequency, density, (0.1, 10)) == pytest.approx(50e-9 * math.sqrt(9.9), rel=1e-9)


def test_white_noise_with_band_edges_between_points():
    frequency, density = white(1e-6, per_decade=3)
    assert noise.integrated(frequency, density, (0.15, 7.3)) == pytest.approx(1e-6 * math.sqrt(7.15), rel=1e-9)


def test_flicker_noise_over_a_band():
    # S0^2 f0 / f over f1 to f2 gives S0 sqrt(f0 ln(f2/f1))
    frequency, density = flicker(3e-6, corner_hz=10.0)
    assert noise.integrated(frequency, density, (0.1, 10)) == pytest.approx(3e-6 * math.sqrt(10 * math.log(100)), rel=1e-9)
    assert noise.integrated(frequency, density, (10, 1e5)) == pytest.approx(3e-6 * math.sqrt(10 * math.log(1e4)), rel=1e-9)


def test_flicker_noise_is_the_same_in_every_decade():
    frequency, density = flicker(1e-6, per_decade=7)
    decades = [noise.integrated(frequency, density, (start, 10 * start)) for start in (0.013, 0.5, 20, 3e4)]
    assert decades == pytest.approx([1e-6 * math.sqrt(math.log(10))] * 4, rel=1e-9)


def test_flicker_noise_of_the_five_row_case():
    frequency, density = read_case(SPECTRUM)
    assert noise.integrated(frequency, density, (1, 100)) == pytest.approx(1e-6 * math.sqrt(math.log(100)), rel=1e-8)


def test_the_whole_sweep_is_a_band():
    frequency, density = white(1e-8)
    assert noise.integrated(frequency, density, (0.01, 1e7)) == pytest.approx(1e-8 * math.sqrt(1e7 - 0.01), rel=1e-9)


def test_a_zero_density_adds_nothing():
    frequency = np.array([1.0, 10.0, 100.0, 1000.0])
    assert noise.integrated(frequency, np.zeros(4), (1, 1000)) == 0.0
    # linear on the steps that touch zero, a power law elsewhere
    density = np.array([0.0, 1e-6, 1e-6, 1e-6])
    assert noise.integrated(frequency, density, (1, 1000)) == pytest.approx(math.sqrt(1e-12 * (4.5 + 990)), rel=1e-9)


@pytest.mark.parametrize("band", [(0.001, 10), (10, 1e8), (1e8, 1e9), (0.001, 0.005), (10, 10), (100, 10), (-1, 10), (0, 10)])
def test_a_band_outside_the_sweep_raises(band):
    frequency, density = white(1e-6)
    with pytest.raises(MeasurementError):
        noise.integrated(frequency, density, band)


@pytest.mark.parametrize("frequency, density", [
    ([1.0, 10.0, 100.0], [1e-6, math.nan, 1e-6]),
    ([1.0, math.nan, 100.0], [1e-6, 1e-6, 1e-6]),
    ([1.0, 10.0, 100.0], [1e-6, math.inf, 1e-6]),
    ([1.0, 10.0, 10.0], [1e-6, 1e-6, 1e-6]),
    ([1.0, 100.0, 10.0], [1e-6, 1e-6, 1e-6]),
    ([0.0, 10.0, 100.0], [1e-6, 1e-6, 1e-6]),
    ([1.0, 10.0, 100.0], [1e-6, -1e-9, 1e-6]),
    ([1.0, 10.0, 100.0], [1e-6, 1e-6]),
    ([1.0], [1e-6]),
    ([1.0, 10.0], ["x", 1e-6]),
])
def test_a_garbled_spectrum_raises(frequency, density):
    with pytest.raises(MeasurementError):
        noise.integrated(frequency, density, (1, 10))
    with pytest.raises(MeasurementError):
        noise.density_at(frequency, density, 5.0)


# spot densities

def test_density_between_points_follows_a_power_law():
    frequency, density = read_case(SPECTRUM)
    assert noise.density_at(frequency, density, 2.0) == pytest.approx(1e-6 / math.sqrt(2), rel=1e-9)
    assert noise.density_at(frequency, density, 300.0) == pytest.approx(1e-6 / math.sqrt(300), rel=1e-9)


def test_density_at_a_point_and_at_the_sweep_edges():
    frequency, density = read_case(SPECTRUM)
    assert noise.density_at(frequency, density, 10.0) == density[2]
    assert noise.density_at(frequency, density, 0.1) == density[0]
    assert noise.density_at(frequency, density, 1000.0) == density[-1]


@pytest.mark.parametrize("at", [0.05, 2000.0, 0.0, -1.0])
def test_density_outside_the_sweep_raises(at):
    frequency, density = read_case(SPECTRUM)
    with pytest.raises(MeasurementError):
        noise.density_at(frequency, density, at)


def test_figures_of_a_white_density():
    frequency, density = white(2e-7)
    figures = noise.noise_figures(frequency, density)
    assert figures["density"] == pytest.approx({10.0: 2e-7, 1e3: 2e-7, 1e5: 2e-7}, rel=1e-9)
    assert figures["rms"][noise.LOW_BAND] == pytest.approx(2e-7 * math.sqrt(9.9), rel=1e-9)
    assert figures["rms"][noise.WIDE_BAND] == pytest.approx(2e-7 * math.sqrt(1e5 - 10), rel=1e-9)


# worst corner

def test_worst_is_the_largest_in_either_order():
    assert noise.worst({"tt": 1e-6, "ss_cold": 3e-6}) == ("ss_cold", 3e-6)
    assert noise.worst({"ss_cold": 3e-6, "tt": 1e-6}) == ("ss_cold", 3e-6)
    assert noise.worst({"tt": 5e-6, "ff_hot": 2e-6, "ss_cold": 3e-6}) == ("tt", 5e-6)
    assert noise.worst({"ff_hot": 2e-6, "ss_cold": 3e-6, "tt": 5e-6}) == ("tt", 5e-6)


@pytest.mark.parametrize("values", [{}, {"tt": math.nan, "ss_cold": 1e-6}, {"tt": 1e-6, "ss_cold": math.inf}])
def test_worst_of_nothing_or_not_finite_raises(values):
    with pytest.raises(MeasurementError):
        noise.worst(values)


# raw files and noise sources

SOURCE_NAMES = ["frequency", "inoise_spectrum",
                "onoise_n.xdut.x0.nsg13_hv_pmos", "onoise_n.xdut.x0.nsg13_hv_pmos_flicker", "onoise_n.xdut.x0.nsg13_hv_pmos_flicker",
                "onoise_n.xdut.x0.nsg13_hv_pmos_idid",
                "onoise_q.xdut.x213.qnpn13g2", "onoise_q.xdut.x213.qnpn13g2_1overfbe", "onoise_q.xdut.x213.qnpn13g2_ic",
                "onoise_r.xdut.x130.r1", "onoise_r.xdut.x130.r1_1overf", "onoise_r.xdut.x130.r1_thermal",
                "onoise_spectrum"]


def source_data(frequency, channel=3e-7, edge=4e-7, thermal=2e-7, base=1e-8, collector=5e-8, resistor=1e-9):
    """Columns of SOURCE_NAMES, each source flat, with the device totals and the total density filled in."""
    columns = [frequency, np.full(frequency.size, 1.0),
               None, np.full(frequency.size, channel), np.full(frequency.size, edge), np.full(frequency.size, thermal),
               None, np.full(frequency.size, base), np.full(frequency.size, collector),
               None, np.zeros(frequency.size), np.full(frequency.size, resistor), None]
    columns[2] = np.sqrt(channel ** 2 + edge ** 2 + thermal ** 2) * np.ones(frequency.size)
    columns[6] = np.hypot(base, collector) * np.ones(frequency.size)
    columns[9] = np.full(frequency.size, resistor)
    columns[12] = np.sqrt(columns[2] ** 2 + columns[6] ** 2 + columns[9] ** 2)
    return np.column_stack(columns)


def test_raw_file_reads_back(tmp_path):
    frequency = np.array([1.0, 10.0, 100.0])
    path = write_raw(tmp_path / "sources.raw", SOURCE_NAMES, source_data(frequency))
    fields, names, data = noise.read_raw(path, noise.SPECTRUM_PLOT)
    assert names == SOURCE_NAMES
    assert fields["command"].startswith("ngspice-45")
    assert data.shape == (3, len(SOURCE_NAMES))
    assert data[:, 0].tolist() == [1.0, 10.0, 100.0]


def test_missing_raw_file_raises(tmp_path):
    with pytest.raises(sim.SimulationError):
        noise.read_raw(tmp_path / "sources.raw", noise.SPECTRUM_PLOT)


@pytest.mark.parametrize("change", [
    {"plot": "Integrated Noise"},
    {"flags": "complex"},
    {"points": 4},
    {"count": len(SOURCE_NAMES) + 1},
])
def test_raw_file_with_a_wrong_header_raises(tmp_path, change):
    path = write_raw(tmp_path / "sources.raw", SOURCE_NAMES, source_data(np.array([1.0, 10.0, 100.0])), **change)
    with pytest.raises(sim.SimulationError):
        noise.read_raw(path, noise.SPECTRUM_PLOT)


def test_truncated_or_unfinished_raw_file_raises(tmp_path):
    path = write_raw(tmp_path / "sources.raw", SOURCE_NAMES, source_data(np.array([1.0, 10.0, 100.0])))
    content = path.read_bytes()
    path.write_bytes(content[:-8])
    with pytest.raises(sim.SimulationError):
        noise.read_raw(path, noise.SPECTRUM_PLOT)
    path.write_bytes(content.split(b"Binary:")[0])
    with pytest.raises(sim.SimulationError):
        noise.read_raw(path, noise.SPECTRUM_PLOT)
    data = source_data(np.array([1.0, 10.0, 100.0]))
    data[1, 4] = math.nan
    with pytest.raises(sim.SimulationError):
        noise.read_raw(write_raw(path, SOURCE_NAMES, data), noise.SPECTRUM_PLOT)


def test_sources_are_grouped_by_kind_and_flicker():
    frequency = np.array([1.0, 10.0, 100.0])
    data = source_data(frequency)
    spectra = noise.source_spectra(SOURCE_NAMES, data, frequency, data[:, -1])
    assert spectra[("n", True)] == pytest.approx(np.full(3, 5e-7), rel=1e-12)
    assert spectra[("n", False)] == pytest.approx(np.full(3, 2e-7), rel=1e-12)
    assert spectra[("q", True)] == pytest.approx(np.full(3, 1e-8), rel=1e-12)
    assert spectra[("q", False)] == pytest.approx(np.full(3, 5e-8), rel=1e-12)
    assert spectra[("r", True)].tolist() == [0.0, 0.0, 0.0]
    assert spectra[("r", False)] == pytest.approx(np.full(3, 1e-9), rel=1e-12)


def test_sources_that_miss_the_total_raise():
    frequency = np.array([1.0, 10.0, 100.0])
    data = source_data(frequency)
    with pytest.raises(sim.SimulationError):
        noise.source_spectra(SOURCE_NAMES, data, frequency, data[:, -1] * 1.01)
    with pytest.raises(sim.SimulationError):
        noise.source_spectra(SOURCE_NAMES, data, frequency * 2, data[:, -1])


@pytest.mark.parametrize("index, name", [
    (5, "vref"),
    (5, "onoise_n.xdut.x9.nsg13_hv_pmos_idid"),
    (5, "onoise_d.xdut.x0.diode_shot"),
    (3, "onoise_n.xdut.x0.nsg13_hv_pmos_flicker_extra"),
])
def test_unknown_sources_raise(index, name):
    names = list(SOURCE_NAMES)
    names[index] = name
    with pytest.raises(sim.SimulationError):
        noise.source_group(names)


def test_an_osdi_device_that_is_not_a_mos_raises():
    names = ["frequency", "onoise_n.xdut.x1.nrpoly", "onoise_n.xdut.x1.nrpoly_thermal", "onoise_spectrum"]
    with pytest.raises(sim.SimulationError):
        noise.source_group(names)


def test_a_plot_without_sources_raises():
    with pytest.raises(sim.SimulationError):
        noise.source_group(["frequency", "inoise_spectrum", "onoise_spectrum"])


# both outputs against a stand-in simulator

class Outputs:
    """Stand-in for the pipe simulator: each output has its own level and white noise, with its sources file."""

    def __init__(self, folder, levels=None, densities=None):
        self.folder, self.levels = folder, levels or {"vref": 1.06, "vref2": 0.47}
        self.densities = densities or {"vref": 1e-6, "vref2": 3e-6}

    def probe(self, code, temperature, nodes=("vref",), load=0.0, vdd=None, output="vref"):
        return {node: self.levels[node] for node in nodes}

    def output_noise(self, code, temperature, frequencies, vdd=None, sources=None, node="vref"):
        frequency, density = white(self.densities[node])
        data = source_data(frequency, channel=0.0, edge=0.0, thermal=self.densities[node], base=0.0, collector=0.0, resistor=0.0)
        write_raw(self.folder / sources, SOURCE_NAMES, data)
        return frequency, density, self.densities[node] * math.sqrt(1e7 - 0.01)


TT = sim.Corner("tt", "tt", 3.3, 27)


def test_each_output_gets_its_own_noise(tmp_path):
    simulator = Outputs(tmp_path)
    found = {output: noise.measure_output(simulator, TT, tmp_path, output) for output in noise.OUTPUTS}
    assert found["vref"]["level_v"] == 1.06 and found["vref2"]["level_v"] == 0.47
    assert found["vref"]["figures"]["density"][1e3] == pytest.approx(1e-6, rel=1e-9)
    assert found["vref2"]["figures"]["density"][1e3] == pytest.approx(3e-6, rel=1e-9)
    assert found["vref2"]["figures"]["rms"][noise.WIDE_BAND] == pytest.approx(3e-6 * math.sqrt(1e5 - 10), rel=1e-9)
    assert found["vref2"]["sources"][("n", False)][noise.WIDE_BAND] == pytest.approx(3e-6 * math.sqrt(1e5 - 10), rel=1e-9)
    assert sorted(path.name for path in tmp_path.glob("*.raw")) == ["sources_vref.raw", "sources_vref2.raw"]


@pytest.mark.parametrize("levels", [{"vref": 1.06, "vref2": 0.0}, {"vref": 1.06, "vref2": 1.06}, {"vref": 0.47, "vref2": 0.47}])
def test_an_output_outside_its_window_fails(tmp_path, levels):
    simulator = Outputs(tmp_path, levels=levels)
    with pytest.raises(MeasurementError):
        for output in noise.OUTPUTS:
            noise.measure_output(simulator, TT, tmp_path, output)


def test_a_missing_sources_file_fails(tmp_path):
    simulator = Outputs(tmp_path)
    simulator.output_noise = lambda *args, **kwargs: (*white(1e-6), 1e-6 * math.sqrt(1e7 - 0.01))
    with pytest.raises(sim.SimulationError):
        noise.measure_output(simulator, TT, tmp_path, "vref2")


def test_a_total_that_disagrees_fails(tmp_path):
    simulator = Outputs(tmp_path)
    real = simulator.output_noise
    simulator.output_noise = lambda *args, **kwargs: (*real(*args, **kwargs)[:2], 2e-6 * math.sqrt(1e7))
    with pytest.raises(MeasurementError):
        noise.measure_output(simulator, TT, tmp_path, "vref")


def test_output_noise_refuses_an_unknown_output():
    simulator = object.__new__(sim.Simulator)
    with pytest.raises(sim.SimulationError):
        sim.Simulator.output_noise(simulator, 8, 27.0, node="vtap")


# record

def result(level, sources=None, volts=1.06):
    frequency, density = white(level)
    groups = {group: {band: 0.0 for band in (noise.LOW_BAND, noise.WIDE_BAND)} for group in noise.GROUPS}
    groups.update(sources or {})
    return {"level_v": volts, "frequency": frequency, "density": density, "total_v": level * math.sqrt(1e7),
            "figures": noise.noise_figures(frequency, density), "sources": groups, "simulator": "ngspice-45"}


def both(level, tap_level, sources=None, tap_sources=None):
    return {"vref": result(level, sources), "vref2": result(tap_level, tap_sources, volts=0.47)}


def some_noise(value):
    return {band: value for band in (noise.LOW_BAND, noise.WIDE_BAND)}


def test_record_names_the_run(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* nair_core, extracted by Magic\n")
    tt, hot = sim.Corner("tt", "tt", 3.3, 27), sim.Corner("ff_hot", "ff", 3.6, 70)
    sources = {group: some_noise(1e-6) for group in noise.GROUPS}
    tap_sources = {group: some_noise(2e-6) for group in noise.GROUPS}
    # VREF2 is worst at tt and VREF at ff_hot, so each table picks its own worst
    results = {tt: both(1e-6, 3e-6, sources, tap_sources), hot: both(2e-6, 1e-6, sources, tap_sources)}
    text = noise.record(results, netlist, sim.netlist_digest(netlist), "extracted layout", "abc1234", "clean tree", "make noise")
    assert text.startswith("# Output noise\n")
    assert "extracted layout" in text and "commit abc1234 (clean tree)" in text and "`make noise`" in text
    assert f"sha256 {sim.netlist_digest(netlist)}" in text
    assert "6.6 times its rms" in text and "usual convention" in text
    # 1 uV/sqrt(Hz) white gives 3.15 uV rms over 0.1 to 10 Hz and 316.21 uV rms over 10 Hz to 100 kHz, twice that at ff_hot
    assert "| tt | tt, 3.3 V, 27 C, res typ, cap typ, hbt typ | 1.06000 | 1000 | 1000 | 1000.0 | 3.15 | 20.8 | 316.21 |" in text
    assert "| Worst | | | 2000 (ff_hot) | 2000 (ff_hot) | 2000.0 (ff_hot) | 6.29 (ff_hot) | 41.5 (ff_hot) | 632.42 (ff_hot) |" in text
    assert "| Corner | Conditions | VREF2 (V) |" in text
    assert "| tt | tt, 3.3 V, 27 C, res typ, cap typ, hbt typ | 0.47000 | 3000 | 3000 | 3000.0 | 9.44 | 62.3 | 948.64 |" in text
    assert "| Worst | | | 3000 (tt) | 3000 (tt) | 3000.0 (tt) | 9.44 (tt) | 62.3 (tt) | 948.64 (tt) |" in text
    assert text.index("VREF2 (V)") > text.index("| Worst | | | 2000 (ff_hot)")
    assert "### VREF\n" in text and "### VREF2\n" in text
    assert text.split("### VREF2\n")[1].count("| 2 | 2 | 2 | 2 |") == 6
    assert "Every device class gives noise in ngspice-45." in text


def test_record_says_which_devices_give_no_noise(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* nair_core, extracted by Magic\n")
    sources = {("n", True): some_noise(1e-6), ("n", False): some_noise(1e-6), ("r", False): some_noise(1e-9)}
    text = noise.record({TT: both(1e-6, 1e-6, sources, sources)}, netlist, sim.netlist_digest(netlist),
                        "extracted layout", "abc1234", "clean tree", "make noise")
    assert "HBT (VBIC) devices give no noise at any corner in ngspice-45" in text
    assert "Worst" not in text


def test_a_device_silent_at_one_output_only_is_not_called_silent(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* nair_core, extracted by Magic\n")
    sources = {group: some_noise(1e-6) for group in noise.GROUPS if group[0] != "q"}
    tap_sources = {group: some_noise(1e-6) for group in noise.GROUPS}
    text = noise.record({TT: both(1e-6, 1e-6, sources, tap_sources)}, netlist, sim.netlist_digest(netlist),
                        "extracted layout", "abc1234", "clean tree", "make noise")
    assert "devices give no noise" not in text
