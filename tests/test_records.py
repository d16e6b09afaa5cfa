# What the records share, without a simulator

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from nair import records
from nair.crossings import CROSSINGS_CONFIG
from nair.records import RecordError, Run
from record_fakes import CASES, LOCKED, TYPICAL, copy_case, deck, fake_tree, trim_run


def say(text):
    print(f"test_records: {text}", file=sys.stderr)


# statistics with known answers

def test_five_values_against_the_tables():
    # t(0.975, 4) = 2.7764, chi-square(0.975, 4) = 11.143, chi-square(0.025, 4) = 0.48442
    values = [1, 2, 3, 4, 5]
    sigma = math.sqrt(2.5)
    mean = records.mean_estimate(values)
    assert (mean.value, mean.low, mean.high) == pytest.approx((3, 3 - 2.7764 * sigma / math.sqrt(5), 3 + 2.7764 * sigma / math.sqrt(5)), rel=1e-4)
    spread = records.sigma_estimate(values)
    assert (spread.value, spread.low, spread.high) == pytest.approx((sigma, sigma * math.sqrt(4 / 11.143), sigma * math.sqrt(4 / 0.48442)), rel=1e-4)
    assert records.mean_plus_two_sigma(values).value == pytest.approx(3 + 2 * sigma, rel=1e-12)
    assert records.spread_estimate(values).value == pytest.approx(sigma / 3, rel=1e-12)


def test_normal_sample_gives_its_sigma():
    # Normal draws scaled to a mean of exactly 1.08 V and a sigma of exactly 10 mV
    say("300 normal values, mean 1.08 V, sigma 10 mV")
    draws = np.random.default_rng(7).standard_normal(300)
    values = 1.08 + 0.01 * (draws - draws.mean()) / draws.std(ddof=1)
    sigma = records.sigma_estimate(values)
    assert sigma.value == pytest.approx(0.01, rel=1e-12)
    assert (sigma.low, sigma.high) == pytest.approx((0.01 * 0.9259, 0.01 * 1.0871), rel=1e-3)
    mean = records.mean_estimate(values)
    assert mean.value == pytest.approx(1.08, rel=1e-12)
    assert (mean.low, mean.high) == pytest.approx((1.08 - 1.968 * 0.01 / math.sqrt(300), 1.08 + 1.968 * 0.01 / math.sqrt(300)), rel=1e-6)
    top = records.mean_plus_two_sigma(values)
    assert top.value == pytest.approx(1.10, rel=1e-12)
    assert top.low < 1.10 < top.high and 0.001 < top.high - top.low < 0.005
    spread = records.spread_estimate(values)
    assert spread.value == pytest.approx(0.01 / 1.08, rel=1e-12)
    assert (spread.low, spread.high) == pytest.approx((sigma.low / 1.08, sigma.high / 1.08), rel=1e-12)


def test_bootstrap_repeats_with_its_seed():
    values = np.linspace(10, 20, 30) ** 1.5
    assert records.mean_plus_two_sigma(values) == records.mean_plus_two_sigma(values)
    assert records.mean_plus_two_sigma(values, seed=2) != records.mean_plus_two_sigma(values)


def test_spread_of_a_shifted_sample():
    assert records.spread_estimate([0.99, 1.01]).value == pytest.approx(0.02 / math.sqrt(2), rel=1e-12)
    assert records.spread_estimate([1.98, 2.02]).value == pytest.approx(0.02 / math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, math.nan], [1.0, "x"], [[1.0, 2.0], [3.0, 4.0]]])
def test_statistics_refuse_bad_samples(values):
    for figure in (records.mean_estimate, records.sigma_estimate, records.spread_estimate, records.mean_plus_two_sigma):
        with pytest.raises(RecordError):
            figure(values)


def test_spread_refuses_a_dead_reference():
    with pytest.raises(RecordError):
        records.spread_estimate([-0.001, 0.001])


def test_row_statistics():
    assert records.statistic([1, 3], "mean") == 2
    assert records.statistic([1, 3], "sigma") == pytest.approx(math.sqrt(2), rel=1e-12)
    assert records.statistic([1, 3], "sigma/mean") == pytest.approx(math.sqrt(2) / 2, rel=1e-12)
    with pytest.raises(RecordError):
        records.statistic([1, 3], "3sigma")


# rows

@pytest.mark.parametrize("values, bounds, met, worst", [
    ([5.0, 1.0], (None, 4.0), False, 5.0),
    ([1.0, 5.0], (None, 4.0), False, 5.0),
    ([1.0, 3.0], (None, 4.0), True, 3.0),
    ([1.05, 1.01], (1.02, None), False, 1.01),
    ([1.01, 1.05], (1.02, None), False, 1.01),
    ([1.025, 1.12], (1.02, 1.14), True, 1.025),
    ([1.12, 1.025], (1.02, 1.14), True, 1.025),
    ([1.03, 1.135], (1.02, 1.14), True, 1.135),
    ([1.0, 1.2], (1.02, 1.14), False, 1.2),
    ([1.2, 1.0], (1.02, 1.14), False, 1.2),
])
def test_judge_picks_the_worst(values, bounds, met, worst):
    verdict = records.judge(values, *bounds)
    assert (verdict.met, verdict.worst) == (met, worst)
    assert values[verdict.index] == worst


def test_judge_on_a_bound_is_met():
    assert records.judge([40.0], None, 40.0).met
    assert records.judge([1.02], 1.02, 1.14).met


@pytest.mark.parametrize("values, bounds", [([1.0], (None, None)), ([], (None, 1.0)), ([math.nan], (None, 1.0))])
def test_judge_refuses(values, bounds):
    with pytest.raises(RecordError):
        records.judge(values, *bounds)


def test_rows_of_a_configuration():
    rows = {row.name: row for row in records.load_rows(CASES / "records_rows.toml", "project")}
    held = {name: row.held_at(LOCKED) for name, row in rows.items()}
    assert held == {"floor": "every corner", "ceiling": "every corner", "window": "every corner", "spread": "tt only",
                    "every_sample": "every corner", "typical_only": "tt only", "hope": "stretch"}
    assert rows["floor"].limit() == "at least 40 dB"
    assert rows["ceiling"].limit() == "at most 1 %"
    assert rows["window"].limit() == "at least 1.02, at most 1.14 V"
    assert rows["spread"].limit() == "sigma/mean at most 0.01"
    assert (rows["window"].bench, rows["window"].quantity) == ("startup", "vref_v")


def test_row_verdicts():
    rows = {row.name: row for row in records.load_rows(CASES / "records_rows.toml", "project")}
    trim = {"vref_v": [1.07, 1.09], "tc_ppm": [12.0, 41.0, 30.0]}
    spread = records.row_verdict(rows["spread"], trim)
    assert spread.worst == pytest.approx(math.sqrt(2e-4) / 1.08, rel=1e-12) and not spread.met
    every = records.row_verdict(rows["every_sample"], trim)
    assert (every.met, every.worst, every.index) == (False, 41.0, 1)
    assert records.row_verdict(rows["floor"], {"psrr_db": [48.6]}).met
    with pytest.raises(RecordError):
        records.row_verdict(rows["floor"], {"vref_v": [1.08]})


@pytest.mark.parametrize("text", ['[[spec]]\nname = "a"\nfigure = "x.y"\n', '[[spec]]\nname = "a"\nfigure = "xy"\nmax = 1\n',
                                  '[[spec]]\nfigure = "x.y"\nmax = 1\n'])
def test_bad_rows_are_refused(tmp_path, text):
    path = tmp_path / "rows.toml"
    path.write_text(text)
    with pytest.raises(RecordError):
        records.load_rows(path, "project")


# signoff output

def test_deck_figures_at_full_precision():
    stdout = (CASES / "records_restart_signoff.txt").read_text()
    log = CASES / "records_restart/spec/restart/ff_low_hot_bcs/run.log"
    figures = records.deck_figures(stdout, log, "restart", "ff_low_hot_bcs")
    assert list(figures) == ["vref_before", "idd_before", "vref_v", "error_pct", "idd_after", "idd_ua", "idd_ratio"]
    assert figures["vref_v"] == [1.076366]
    assert figures["idd_before"] == [-8.881866e-07]
    assert figures["error_pct"] == [1.20331e-08]
    assert records.netlist_statement(stdout) == "Schematic of nair_core"
    assert records.row_statuses(stdout)["restart_current_ratio"] == "met on the schematic"


def test_brownout_figures_at_full_precision():
    stdout = (CASES / "records_brownout_signoff.txt").read_text()
    log = CASES / "records_brownout/spec/brownout/ff_low_hot_wcs/run.log"
    figures = records.deck_figures(stdout, log, "brownout", "ff_low_hot_wcs")
    assert list(figures) == ["vref_before", "vref_v", "error_pct", "vref2_before", "vref2_v", "error2_pct", "vref_peak_v", "vref2_peak_v"]
    assert figures["vref2_peak_v"] == [0.4778468]
    assert figures["vref_peak_v"] == [1.070761]
    assert figures["error2_pct"] == [1.31327e-07]
    assert records.row_statuses(stdout)["brownout_vref2_ceiling"] == "met"
    records.check_conditions((CASES / "records_brownout/spec/brownout/ff_low_hot_wcs/run.sp").read_text(),
                             records.sim.Corner("ff_low_hot_wcs", "ff", 3.0, 70.0, "wcs", "wcs", "wcs"), "the deck")


def test_brownout_log_must_hold_the_peak(tmp_path):
    stdout = (CASES / "records_brownout_signoff.txt").read_text()
    text = (CASES / "records_brownout/spec/brownout/ff_low_hot_wcs/run.log").read_text()
    for changed, match in ((text.replace("vref2_peak_v        =  4.778468e-01", "vref2_peak_v        =  4.878468e-01"), "vref2_peak_v"),
                           (text.replace("vref2_peak_v        =  4.778468e-01", "vref2_peak_v        =  failed"), "not a number"),
                           (text.replace("vref2_peak_v", "vref2_top_v"), "prints no vref2_peak_v")):
        assert changed != text
        (tmp_path / "run.log").write_text(changed)
        with pytest.raises(RecordError, match=match):
            records.deck_figures(stdout, tmp_path / "run.log", "brownout", "ff_low_hot_wcs")


def test_deck_figures_must_match_the_summary():
    stdout = (CASES / "records_restart_signoff.txt").read_text().replace("vref_v=1.0764", "vref_v=1.0864")
    with pytest.raises(RecordError, match="vref_v"):
        records.deck_figures(stdout, CASES / "records_restart/spec/restart/ff_low_hot_bcs/run.log", "restart", "ff_low_hot_bcs")


def test_deck_figures_need_the_log(tmp_path):
    stdout = (CASES / "records_restart_signoff.txt").read_text()
    with pytest.raises(RecordError, match="does not exist"):
        records.deck_figures(stdout, tmp_path / "run.log", "restart", "ff_low_hot_bcs")
    with pytest.raises(RecordError, match="summaries"):
        records.deck_figures(stdout, tmp_path / "run.log", "restart", "tt")


def test_failed_deck_gives_its_reason():
    stdout = (CASES / "records_broken_signoff.txt").read_text()
    with pytest.raises(RecordError, match="vector nosuchnode is not available"):
        records.summary_figures(stdout, "broken", "tt")
    assert records.row_statuses(stdout)["broken_row"] == "not measured"


def test_garbled_log_value():
    with pytest.raises(RecordError, match="not a number"):
        records.logged_values("vref_v = 1.07.6\n", "vref_v")
    with pytest.raises(RecordError, match="prints no"):
        records.logged_values("Stack = 0 bytes.\n", "vref_v")
    assert records.logged_values("vref_v              =  1.076366e+00 from=  1.3e-03 to=  1.5e-03\nvref_v = 2\n", "vref_v") == [1.076366, 2.0]


def test_summary_rounding():
    assert records.agrees("1.0764", [1.076366])
    assert not records.agrees("1.0864", [1.076366])
    assert records.agrees("1.05..1.07", [1.07, 1.05, 1.06])
    assert not records.agrees("1.05..1.08", [1.07, 1.05])
    assert not records.agrees("many", [1.0])


def test_netlist_must_be_named():
    with pytest.raises(RecordError):
        records.netlist_statement("startup tt: vref_v=1.08\n")


# trim samples

def test_sample_figures():
    figures = records.sample_figures((CASES / "records_trim/spec/trim/tt_sample_2/command.log").read_text())
    assert figures == {"code": 10, "d_code8_mv": -1.1973924, "vref_untrimmed_v": 1.0628715, "tc_untrimmed_ppm": 16.205346,
                       "vref_v": 1.0662402, "tc_ppm": 15.008054}


@pytest.mark.parametrize("change", [
    ("tc_ppm = 15.008054", "tc_ppm = 15.00.8054"),
    ("tc_ppm = 15.008054", "tc_ppm = nan"),
    ("tc_ppm = 15.008054", ""),
    ("code = 10", "code = 10\ncode = 10"),
    ("code = 10", "code = 16"),
    ("code = 10", "code = 9.5"),
])
def test_garbled_sample_is_refused(change):
    text = (CASES / "records_trim/spec/trim/tt_sample_2/command.log").read_text()
    assert change[0] in text
    with pytest.raises(RecordError):
        records.sample_figures(text.replace(*change))


def tap_case(tmp_path, lines):
    out = copy_case("records_trim", tmp_path)
    for number, text in lines.items():
        with open(out / f"spec/trim/tt_sample_{number}/command.log", "a") as log:
            log.write(text)
    return out


def test_trim_samples_with_the_tap():
    say("trim samples without the tap figures must fail")
    samples = records.read_samples(CASES / "records_trim/spec", "tt", 3, names=records.RECORD_FIGURES)
    assert all(figures is None and "prints vref2_v 0 times" in error for _, figures, error in samples)


def test_trim_samples_read_the_tap(tmp_path):
    out = tap_case(tmp_path, {number: f"vref2_v = 0.46{number}\ntc2_ppm = {10 * number}.5\n" for number in (1, 2, 3)})
    samples = records.read_samples(out / "spec", "tt", 3, names=records.RECORD_FIGURES)
    assert [(figures["vref2_v"], figures["tc2_ppm"]) for _, figures, _ in samples] == [(0.461, 10.5), (0.462, 20.5), (0.463, 30.5)]
    assert samples[1][1]["tc_ppm"] == 15.008054


@pytest.mark.parametrize("tap", ["vref2_v = 0.462\ntc2_ppm = 2o.5\n", "vref2_v = 0.462\n", "vref2_v = 0.462\nvref2_v = 0.462\ntc2_ppm = 20.5\n"])
def test_garbled_tap_figures_are_refused(tmp_path, tap):
    out = tap_case(tmp_path, {1: "vref2_v = 0.461\ntc2_ppm = 10.5\n", 2: tap, 3: "vref2_v = 0.463\ntc2_ppm = 30.5\n"})
    samples = records.read_samples(out / "spec", "tt", 3, names=records.RECORD_FIGURES)
    assert samples[0][2] is None and samples[2][2] is None
    assert samples[1][1] is None and samples[1][2].startswith("sample 2 prints")


def test_read_every_sample():
    samples = records.read_samples(CASES / "records_trim/spec", "tt", 3)
    assert [number for number, _, _ in samples] == [1, 2, 3]
    assert all(error is None for _, _, error in samples)
    assert [figures["code"] for _, figures, _ in samples] == [5, 10, 9]


def test_missing_sample_is_reported(tmp_path):
    out = copy_case("records_trim", tmp_path)
    shutil.rmtree(out / "spec/trim/tt_sample_2")
    samples = records.read_samples(out / "spec", "tt", 3)
    assert samples[1][1] is None and "no command.log" in samples[1][2]
    (out / "spec/trim/tt_sample_3/command.log").unlink()
    assert records.read_samples(out / "spec", "tt", 3)[2][1] is None


def test_samples_past_the_count_or_no_folder_fail(tmp_path):
    with pytest.raises(RecordError, match="tt_sample_3"):
        records.read_samples(CASES / "records_trim/spec", "tt", 2)
    with pytest.raises(RecordError, match="does not exist"):
        records.read_samples(tmp_path / "spec", "tt", 3)


# corner of a run

HOT_LOW = records.sim.Corner("ff_low_hot_bcs", "ff", 3.0, 70.0, "bcs", "bcs", "bcs")


def test_headers_name_their_corner():
    records.check_conditions((CASES / "records_trim/spec/trim/tt_sample_1/header.spice").read_text(), TYPICAL, "the header")
    records.check_conditions((CASES / "records_restart/spec/restart/ff_low_hot_bcs/run.sp").read_text(), HOT_LOW, "the deck")


@pytest.mark.parametrize("corner", [
    records.sim.Corner("tt", "ss", 3.3, 27.0),
    records.sim.Corner("tt", "tt", 3.0, 27.0),
    records.sim.Corner("tt", "tt", 3.3, 70.0),
    records.sim.Corner("tt", "tt", 3.3, 27.0, "wcs"),
    records.sim.Corner("tt", "tt", 3.3, 27.0, cap="bcs"),
    records.sim.Corner("tt", "tt", 3.3, 27.0, hbt="wcs"),
])
def test_header_of_another_corner_is_refused(corner):
    with pytest.raises(RecordError, match="not the"):
        records.check_conditions((CASES / "records_trim/spec/trim/tt_sample_1/header.spice").read_text(), corner, "the header")


def test_header_without_a_temperature_is_refused():
    text = (CASES / "records_trim/spec/trim/tt_sample_1/header.spice").read_text().replace(".temp 27", "")
    with pytest.raises(RecordError, match="sets no temp"):
        records.check_conditions(text, TYPICAL, "the header")


# runs

def test_trim_run_is_read(tmp_path):
    run = trim_run(copy_case("records_trim", tmp_path))
    assert run.failure is None
    assert run.figures["code"] == [5, 10, 9]
    assert run.netlist == "Schematic of nair_core"
    assert run.statuses["vref_spread"].startswith("missed")


def test_trim_run_of_another_corner_fails(tmp_path):
    run = trim_run(copy_case("records_trim", tmp_path), conditions=records.sim.Corner("tt", "ff", 3.3, 27.0))
    assert run.failure and "sets process tt, not the ff" in run.failure


def test_netlist_titles(tmp_path):
    run = trim_run(copy_case("records_trim", tmp_path))
    assert run.titles == {"nair_core.schematic.spice": "stand-in netlist"}

    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists/a.spice").write_text("* nair_core, extracted by Magic\n.subckt nair_core\n")
    (tmp_path / "netlists/b.spice").write_text("")
    assert records.netlist_titles(tmp_path) == {"a.spice": "nair_core, extracted by Magic", "b.spice": ""}


def test_source_text_quotes_each_netlist_title():
    run = deck("startup", "hot", {"vref_v": [1.08]})
    run.titles = {"n.spice": "nair_core, extracted by Magic"}
    lines = records.source_text([run], fake_tree(), fake_tree())
    assert lines[-1] == 'The first line of each netlist reads: n.spice "nair_core, extracted by Magic".'
    assert records.source_text([deck("startup", "hot", {})], fake_tree(), fake_tree())[-1].endswith("no netlist was read.")


def test_run_without_netlist_fails():
    run = trim_run(CASES / "records_trim")
    assert run.failure == "signoff wrote no netlist for the run"


def test_unexplained_exit_fails(tmp_path):
    stdout = (CASES / "records_restart_signoff.txt").read_text()
    out = copy_case("records_restart", tmp_path)
    run = records.analyse(Run(CROSSINGS_CONFIG, "restart", "ff_low_hot_bcs", out, returncode=0, stdout=stdout, conditions=HOT_LOW))
    assert run.failure is None and run.figures["idd_ratio"] == [1.0]
    run = records.analyse(Run(CROSSINGS_CONFIG, "restart", "ff_low_hot_bcs", out, returncode=1, stdout=stdout, conditions=HOT_LOW))
    assert run.failure.startswith("signoff exited with 1")
    wrong = records.sim.Corner("ff_low_hot_bcs", "ff", 3.0, 70.0, "wcs", "wcs", "wcs")
    run = records.analyse(Run(CROSSINGS_CONFIG, "restart", "ff_low_hot_bcs", out, returncode=0, stdout=stdout, conditions=wrong))
    assert "sets res bcs, not the wcs" in run.failure


def test_broken_deck_run_fails_with_its_reason(tmp_path):
    out = tmp_path / "broken"
    (out / "netlists").mkdir(parents=True)
    (out / "netlists/nair_core.schematic.spice").write_text("* stand-in netlist\n")
    run = records.analyse(Run(CROSSINGS_CONFIG, "broken", "tt", out, returncode=1,
                              stdout=(CASES / "records_broken_signoff.txt").read_text()))
    assert "vector nosuchnode" in run.failure


def test_tree_names_its_changes():
    assert records.Tree("abc1234", (), "0123").describe() == "commit abc1234, circuits/ as committed (sha256 0123)"
    changed = records.Tree("abc1234", ("circuits/nair_ptat.sp", "nair/trim.py"), "0123").describe()
    assert changed == "commit abc1234, circuits/ with uncommitted changes (sha256 0123) and uncommitted changes in nair/trim.py"


# command benches and --at settings

def pcas_run(out, corner=TYPICAL, kind="command", stdout=None):
    stdout = stdout or (CASES / "records_pcas_start_signoff.txt").read_text()
    return records.analyse(Run(CROSSINGS_CONFIG, "pcas_start", "tt", out, returncode=0, stdout=stdout, conditions=corner, kind=kind))


def test_command_bench_is_read_from_its_log(tmp_path):
    run = pcas_run(copy_case("records_pcas_start", tmp_path))
    say(f"pcas_start at tt: {run.failure or 'read'}")
    assert run.failure is None
    assert run.figures["overshoot_pct"] == [11.994201]
    assert run.figures["overshoot2_pct"] == [33.01705]
    assert run.figures["error_pct"] == [0.0]
    assert run.figures["vref2_v"] == [0.4686097]
    assert run.netlist == "Schematic of nair_core"
    assert run.statuses["pcas_start_hold"].startswith("met")


def test_command_bench_of_another_corner_fails(tmp_path):
    run = pcas_run(copy_case("records_pcas_start", tmp_path), corner=records.sim.Corner("tt", "ss", 3.0, 0.0))
    assert "the header sets process tt, not the ss" in run.failure


def test_command_bench_read_as_a_deck_fails(tmp_path):
    run = pcas_run(copy_case("records_pcas_start", tmp_path), kind="deck")
    assert run.failure and "run.sp" in run.failure


@pytest.mark.parametrize("change, match", [
    (("overshoot2_pct = 33.01705", "overshoot2_pct = 3.301705"), "overshoot2_pct"),
    (("overshoot2_pct = 33.01705", "overshoot2_pct = nan"), "not a number"),
    (("overshoot_pct = 11.994201\n", ""), "prints no overshoot_pct"),
])
def test_garbled_command_log_fails(tmp_path, change, match):
    out = copy_case("records_pcas_start", tmp_path)
    log = out / "spec/pcas_start/tt/command.log"
    text = log.read_text()
    assert change[0] in text
    log.write_text(text.replace(*change))
    run = pcas_run(out)
    assert run.failure and match in run.failure


def test_summary_with_settings():
    stdout = "ripple_long tt square=40u: vref_end=1.0573, square_us=40\nripple_long tt: vref_end=1.1\n"
    assert records.summary_figures(stdout, "ripple_long", "tt", ("square=40u",)) == {"vref_end": "1.0573", "square_us": "40"}
    assert records.summary_figures(stdout, "ripple_long", "tt") == {"vref_end": "1.1"}
    with pytest.raises(RecordError, match="0 summaries of ripple_long at tt square=20u"):
        records.summary_figures(stdout, "ripple_long", "tt", ("square=20u",))
    run = Run(CROSSINGS_CONFIG, "ripple_long", "tt", Path("build/signoff/x"), at=("square=40u",), schematic=True)
    assert run.command()[-5:] == ["--at", "square=40u", "--schematic", "--out", "build/signoff/x"]
    assert run.folder() == records.ROOT / "build/signoff/x/spec/ripple_long/tt_square_40u"
