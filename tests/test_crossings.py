# Crossing record, without a simulator

import math
import sys

import pytest

from nair import crossings, records
from nair.records import RecordError
from record_fakes import LOCKED, deck, fake_tree, tap_sample


def say(text):
    print(f"test_crossings: {text}", file=sys.stderr)


# trim reach

@pytest.mark.parametrize("codes, least, largest, met", [
    ([3, 12], 3, 12, True),
    ([12, 3], 3, 12, True),
    ([2, 13], 2, 13, True),
    ([1, 8], 1, 8, False),
    ([8, 14], 8, 14, False),
    ([0, 15], 0, 15, False),
])
def test_trim_reach(codes, least, largest, met):
    reach = crossings.trim_reach(codes)
    assert (reach.least, reach.largest, reach.margin_low, reach.margin_high, reach.met) == (least, largest, least, 15 - largest, met)


def test_trim_reach_refuses_no_codes():
    with pytest.raises(RecordError):
        crossings.trim_reach([])


# record

def test_crossings_record_names_every_failure():
    corners = {"hot": records.sim.Corner("hot", "ff", 3.0, 70.0, "wcs", "wcs", "wcs")}
    samples = [(1, {"code": 1, "d_code8_mv": 1.0, "vref_untrimmed_v": 1.08, "tc_untrimmed_ppm": 40.0, "vref_v": 1.07, "tc_ppm": 12.0,
                    "vref2_v": 0.468, "tc2_ppm": 41.5}, None),
               (2, {"code": 6, "d_code8_mv": 0.5, "vref_untrimmed_v": 1.09, "tc_untrimmed_ppm": 30.0, "vref_v": 1.08, "tc_ppm": 45.0,
                    "vref2_v": 0.471, "tc2_ppm": 20.5}, None)]
    trim = deck("trim", "hot", {name: [figures[name] for _, figures, _ in samples] for name in records.RECORD_FIGURES},
                {"tc_trimmed": "missed on the schematic"})
    trim.samples, trim.sample_rows = 2, samples
    runs = [deck("startup", "hot", {"vref_v": [1.08], "error_pct": [1e-6]}, {"vref": "met on the schematic"}),
            deck("psrr", "hot", {}, failure="ngspice: timestep too small"), trim]
    rows = [records.Row("vref", "locked", "startup.vref_v", 1.02, 1.14, "V"), records.Row("psrr_100hz", "locked", "psrr.psrr_db", 40),
            records.Row("tc_trimmed", "locked", "trim.tc_ppm", maximum=40, samples=30, corners=tuple(LOCKED)),
            records.Row("idd", "locked", "startup.idd_ua", maximum=3, corners=("tt",)), records.Row("ripple", "locked", "ripple.vref_mvpp", maximum=10)]
    text, failures = crossings.crossings_record("python3 -m nair.crossings", 2, corners, runs, rows, LOCKED,
                                              {"startup", "psrr", "trim", "ripple"}, fake_tree(), fake_tree())
    say(f"{len(failures)} failures in the fake record")
    assert "psrr at hot failed: ngspice: timestep too small" in failures
    assert any(failure.startswith("row psrr_100hz is not measured") for failure in failures)
    assert any(failure.startswith("row tc_trimmed is not met at hot: 45") for failure in failures)
    assert any("trim reach at hot is not met: codes 1 to 6" in failure for failure in failures)
    assert not any("idd" in failure or "ripple" in failure for failure in failures)
    assert "| vref | locked | startup.vref_v | at least 1.02, at most 1.14 V | every corner | 1.08, met |" in text
    assert "| tc_trimmed | locked | trim.tc_ppm | at most 40 | every corner | 45 at sample 2, not met |" in text
    assert "| hot | 2 | 1 | 6 | 1 | 9 | not met |" in text
    assert "not run (bench not in the crossings)" in text
    assert "### psrr\n\n| Figure | hot |\n|---|---|\n| none | no figures |" in text
    assert "| error_pct | 1e-06 |" in text
    assert "| 2 | 6 | 0.5 | 1.09 | 30 | 1.08 | 45 | 0.471 | 20.5 |" in text
    assert "**Result: failed" in text


def tap_crossing(startup=None, brownout=None, fastramp=None, trim_samples=None):
    """A fake crossing record at one crossing, with the tap's rows of the three configurations."""
    corners = {"hot": records.sim.Corner("hot", "ff", 3.0, 70.0, "wcs", "wcs", "wcs")}
    runs = []
    for bench, figures in (("startup", startup), ("brownout", brownout), ("fastramp", fastramp)):
        if figures is not None:
            runs.append(deck(bench, "hot", figures))
    if trim_samples is not None:
        run = deck("trim", "hot", {name: [figures[name] for _, figures, _ in trim_samples] for name in records.RECORD_FIGURES})
        run.samples, run.sample_rows = len(trim_samples), trim_samples
        runs.append(run)
    rows = [records.Row("vref2_level", "project", "startup.vref2_v", 0.4311, 0.5061, "V"),
            records.Row("tc2", "project", "trim.tc2_ppm", maximum=40, samples=30, corners=tuple(LOCKED)),
            records.Row("vref2_spread", "project", "trim.vref2_v", maximum=0.01, statistic="sigma/mean", samples=30, corners=("tt",)),
            records.Row("fastramp_vref2_ceiling", "project", "fastramp.vref2_peak_v", maximum=1.32, unit="V"),
            records.Row("ripple2", "project", "ripple.vref2_mvpp", maximum=10, unit="mV"),
            records.Row("brownout_vref2_ceiling", "crossings", "brownout.vref2_peak_v", maximum=1.32, unit="V")]
    return crossings.crossings_record("c", 2, corners, runs, rows, LOCKED, {"startup", "brownout", "fastramp", "trim", "ripple"},
                                    fake_tree(), fake_tree())


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_crossings_judge_the_tap(order):
    samples = [tap_sample(1, 4, 0.470, 12.0), tap_sample(2, 11, 0.466, 44.0)]
    samples = [(number, samples[index][1], None) for number, index in zip((1, 2), order)]
    worst = order.index(1) + 1
    text, failures = tap_crossing({"vref2_v": [0.4686], "vref2_peak_v": [0.47]}, {"vref2_peak_v": [1.35], "vref2_v": [0.4686]},
                                  {"vref2_peak_v": [0.48]}, samples)
    say(f"tap rows with the worse sample at {worst}: {len(failures)} failures")
    assert f"| tc2 | project | trim.tc2_ppm | at most 40 | every corner | 44 at sample {worst}, not met" in text
    assert any(failure.startswith("row tc2 is not met at hot: 44") for failure in failures)
    assert "| brownout_vref2_ceiling | crossings | brownout.vref2_peak_v | at most 1.32 V | every corner | 1.35, not met" in text
    assert any(failure.startswith("row brownout_vref2_ceiling is not met at hot: 1.35") for failure in failures)
    assert "| fastramp_vref2_ceiling | project | fastramp.vref2_peak_v | at most 1.32 V | every corner | 0.48, met" in text
    assert "| vref2_level | project | startup.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.4686, met" in text
    assert not any("vref2_spread" in failure or "ripple2" in failure for failure in failures)
    spread = math.sqrt(8e-6) / 0.468
    assert f"| vref2_spread | project | trim.vref2_v | sigma/mean at most 0.01 | tt only | {spread:.6g}, met" in text
    assert "| ripple2 | project | ripple.vref2_mvpp | at most 10 mV | every corner | not run (bench not in the crossings) |" in text
    assert "### brownout\n\n| Figure | hot |\n|---|---|\n| vref2_peak_v | 1.35 |\n| vref2_v | 0.4686 |" in text


def test_crossings_fail_without_the_tap_figures():
    _, failures = tap_crossing({"vref_v": [1.08]}, {"vref_peak_v": [1.1]}, {"vref2_peak_v": [0.48]})
    assert any(failure.startswith("row vref2_level is not measured at hot: the bench printed no vref2_v") for failure in failures)
    assert any(failure.startswith("row brownout_vref2_ceiling is not measured at hot: the bench printed no vref2_peak_v")
               for failure in failures)
    _, failures = tap_crossing({"vref2_v": [0.4686]}, None, {"vref2_peak_v": [0.48]})
    assert "brownout at hot did not run" in failures
    assert not any(failure.startswith("row brownout_vref2_ceiling is not measured") for failure in failures)


def test_failed_brownout_fails_its_row():
    corners = {"hot": records.sim.Corner("hot", "ff", 3.0, 70.0, "wcs", "wcs", "wcs")}
    runs = [deck("brownout", "hot", {}, failure="ngspice: timestep too small")]
    rows = [records.Row("brownout_vref2_ceiling", "crossings", "brownout.vref2_peak_v", maximum=1.32, unit="V")]
    text, failures = crossings.crossings_record("c", 2, corners, runs, rows, LOCKED, {"brownout"}, fake_tree(), fake_tree())
    assert "brownout at hot failed: ngspice: timestep too small" in failures
    assert "row brownout_vref2_ceiling is not measured at hot, because the brownout bench failed" in failures
    assert "| brownout_vref2_ceiling | crossings | brownout.vref2_peak_v | at most 1.32 V | every corner | not measured |" in text


def test_crossings_record_flags_a_changed_circuit():
    changed = records.Tree("abc1234", ("circuits/nair_ptat.sp",), "ba9876543210")
    runs = [deck("startup", "hot", {"vref_v": [1.08]})]
    _, failures = crossings.crossings_record("c", 2, {}, runs, [], LOCKED, set(), fake_tree(), changed)
    assert any("changed while the runs went on" in failure for failure in failures)


def test_crossings_record_shows_the_new_benches():
    corners = {"hot": records.sim.Corner("hot", "ff", 3.0, 70.0, "wcs", "wcs", "wcs")}
    runs = [deck("dropout", "hot", {"overshoot_pct": [0.25], "overshoot2_pct": [0.5]}),
            deck("pcas_start", "hot", {"overshoot_pct": [12.0], "error_pct": [0.0]})]
    text, failures = crossings.crossings_record("c", 2, corners, runs, [], LOCKED, {"dropout", "pcas_start"}, fake_tree(), fake_tree())
    assert "### dropout\n\n| Figure | hot |\n|---|---|\n| overshoot_pct | 0.25 |\n| overshoot2_pct | 0.5 |" in text
    assert "### pcas_start\n\n| Figure | hot |\n|---|---|\n| overshoot_pct | 12 |\n| error_pct | 0 |" in text
    assert "startup at hot did not run" in failures and not any(failure.startswith("dropout") for failure in failures)


# runs

def test_bench_kinds():
    assert crossings.bench_kind({"name": "dropout", "deck": "benches/dropout.sp"}) == "deck"
    assert crossings.bench_kind({"name": "pcas_start", "command": "python3 -m nair.pcas_start", "cell": "nair_core"}) == "command"
    for entry in ({"name": "both", "deck": "a.sp", "command": "b"}, {"name": "neither"}):
        with pytest.raises(RecordError):
            crossings.bench_kind(entry)


def test_crossings_run_the_supply_events(tmp_path, monkeypatch):
    """The crossing record's runs, each kind from the configurations, without a simulator."""
    started = []

    def fake_runs(runs, parallel, report):
        started.extend(runs)
        for run in runs:
            run.failure = "not simulated"
        return runs

    monkeypatch.setattr(crossings, "run_all", fake_runs)
    monkeypatch.setattr(crossings, "tree_state", fake_tree)
    status = crossings.crossings(2, tmp_path / "crossings.md", "c", say)
    kinds = {run.bench: run.kind for run in started}
    say(f"{len(started)} runs, kinds {kinds}")
    assert status == 1
    assert set(kinds) == set(crossings.CROSSING_BENCHES)
    assert {"dropout", "pcas_start", "brownout"} <= set(kinds)
    assert kinds["dropout"] == kinds["brownout"] == "deck" and kinds["pcas_start"] == "command"
    assert len(started) == 3 * len(crossings.CROSSING_BENCHES)
    text = (tmp_path / "crossings.md").read_text()
    assert "### dropout\n" in text and "### pcas_start\n" in text
    assert "dropout at ss_cold_bcs failed: not simulated" in text


def test_short_trial_cannot_replace_the_record():
    with pytest.raises(SystemExit):
        crossings.main(["--samples", "3"])
