# Tests of the supply ramp and brown-out depth record

from pathlib import Path

import pytest

from nair import ramp_record, records
from nair.records import RecordError, Run
from test_benches import figures, run_bench

LEVEL, LEVEL2 = 1.0, 0.47


# the ramp deck on a stand-in cell

def ramp_deck(tmp_path, ramp, code, peak=0.02, early=0.004, late=0.001, peak2=0.01, early2=0.006, late2=0.002):
    parameters = dict(ramp=ramp, level=LEVEL, level2=LEVEL2, peak=peak, early=early, late=late, peak2=peak2, early2=early2,
                      late2=late2, **ramp_record.code_bits(code))
    text = run_bench(tmp_path, "ramp", "ramp_record_cell.sp", parameters)
    return figures(text, ramp_record.RAMP_FIGURES)


@pytest.mark.parametrize("ramp, seconds", [("100u", 100e-6), ("1m", 1e-3)])
@pytest.mark.parametrize("early, late", [(0.004, 0.001), (0.001, 0.004)])
def test_ramp_errors_after_the_ramp_ends(tmp_path, ramp, seconds, early, late):
    found = ramp_deck(tmp_path, ramp, 8, early=early, late=late, early2=late, late2=early)
    settled = LEVEL + 8e-3
    assert found["ramp_us"] == pytest.approx(1e6 * seconds)
    assert found["vref_v"] == pytest.approx(settled, rel=1e-6)
    assert found["vref2_v"] == pytest.approx(LEVEL2, rel=1e-6)
    assert found["error_500us_pct"] == pytest.approx(100 * LEVEL * early / settled, rel=1e-3)
    assert found["error_pct"] == pytest.approx(100 * LEVEL * late / settled, rel=1e-3)
    assert found["error2_500us_pct"] == pytest.approx(100 * late, rel=1e-3)
    assert found["error2_pct"] == pytest.approx(100 * early, rel=1e-3)


def test_ramp_overshoot_halfway_up_the_ramp(tmp_path):
    found = ramp_deck(tmp_path, "100u", 0, peak=0.02, peak2=0.03)
    assert found["overshoot_pct"] == pytest.approx(2.0, rel=1e-3)
    assert found["overshoot2_pct"] == pytest.approx(3.0, rel=1e-3)
    assert found["vref2_peak_v"] == pytest.approx(1.03 * LEVEL2, rel=1e-4)


@pytest.mark.parametrize("code", [0, 8, 15, 1])
def test_ramp_trim_bits_in_order(tmp_path, code):
    found = ramp_deck(tmp_path, "100u", code)
    assert found["vref_v"] == pytest.approx(LEVEL + 1e-3 * code, abs=2e-6)


# the brown-out depth deck on a stand-in cell

@pytest.mark.parametrize("depth", [0.9, 2.7])
def test_depth_lifts_by_the_dip(tmp_path, depth):
    text = run_bench(tmp_path, "brownout_depth", "brownout_depth_cell.sp",
                     dict(depth=depth, level=LEVEL, level2=LEVEL2, peak=0.03, late=0.002))
    found = figures(text, ramp_record.DEPTH_FIGURES)
    assert found["depth_v"] == pytest.approx(depth)
    assert found["vref_before"] == pytest.approx(LEVEL, rel=1e-6)
    assert found["overshoot_pct"] == pytest.approx(3.0, rel=1e-3)
    assert found["error_pct"] == pytest.approx(0.2, rel=1e-3)
    assert found["overshoot2_pct"] == pytest.approx(3.3 - depth, rel=2e-3)
    assert found["error2_pct"] == pytest.approx(0.0, abs=1e-4)


# reading and judging

def printed(names, **changes):
    values = {name: [1.0] for name in names}
    values.update(changes)
    return values


def test_ramp_lengths_and_codes():
    assert ramp_record.ramp_seconds("100n") == pytest.approx(1e-7)
    assert ramp_record.ramp_seconds("10m") == pytest.approx(1e-2)
    assert ramp_record.code_bits(8) == {"bit0": 0, "bit1": 0, "bit2": 0, "bit3": 1}
    assert ramp_record.code_bits(1) == {"bit0": 1, "bit1": 0, "bit2": 0, "bit3": 0}
    assert ramp_record.settings(ramp="1m", bit1=1, bit0=0) == ("bit0=0.0", "bit1=1.0", "ramp=1m")


@pytest.mark.parametrize("text", ["", "10x", "0m", "-1m", "1mm"])
def test_garbled_ramp_lengths_fail(text):
    with pytest.raises(RecordError):
        ramp_record.ramp_seconds(text)


@pytest.mark.parametrize("code", [-1, 16, 7.5])
def test_codes_outside_the_trim_fail(code):
    with pytest.raises(RecordError):
        ramp_record.code_bits(code)


@pytest.mark.parametrize("changes, match", [
    ({"error_pct": []}, "printed no error_pct"),
    ({"overshoot_pct": [float("nan")]}, "not a number"),
    ({"vref_v": [1.0, 1.1]}, "as 1, 1.1"),
])
def test_garbled_figures_fail(changes, match):
    with pytest.raises(RecordError, match=match):
        ramp_record.printed_figures(printed(ramp_record.RAMP_FIGURES, **changes), ramp_record.RAMP_FIGURES)


def test_a_run_of_another_ramp_fails():
    with pytest.raises(RecordError, match="not 1m"):
        ramp_record.ramp_figures(printed(ramp_record.RAMP_FIGURES, ramp_us=[100.0]), "1m")


def test_a_run_at_another_depth_fails():
    with pytest.raises(RecordError, match="not 1.2 V"):
        ramp_record.depth_figures(printed(ramp_record.DEPTH_FIGURES, depth_v=[0.9]), 1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_depth_in_both_orders(order):
    entries = [(0.0, {"overshoot_pct": 0.5, "overshoot2_pct": 2.2}), (1.5, {"overshoot_pct": 2.7, "overshoot2_pct": 0.1}),
               (2.7, {"overshoot_pct": 1.0, "overshoot2_pct": 0.3})][::order]
    worst = ramp_record.worst_depths(entries)
    assert worst == {"overshoot_pct": (1.5, 2.7), "overshoot2_pct": (0.0, 2.2)}


def test_no_depths_fail():
    with pytest.raises(RecordError):
        ramp_record.worst_depths([])


def test_misses_above_limits_only():
    found = {"error_pct": 1.2, "error2_pct": 0.3, "overshoot_pct": 5.0, "overshoot2_pct": 6.0, "vref2_peak_v": 0.5}
    assert ramp_record.misses(found, ramp_record.ROW_LIMITS) == [("error_pct", 1.2, 1.0), ("overshoot2_pct", 6.0, 5.0)]


# the record on fake runs

def fake_tree():
    return records.Tree("abc1234", (), "0123456789ab")


def ramp_run(corner, ramp, code, **changes):
    values = dict(ramp_us=1e6 * ramp_record.ramp_seconds(ramp), vref_v=1.06, vref2_v=0.47, idd_ua=0.78, error_500us_pct=0.2,
                  error2_500us_pct=0.5, error_pct=0.01, error2_pct=0.02, overshoot_pct=0.1, overshoot2_pct=0.2, vref2_peak_v=0.471)
    values.update(changes)
    return Run(ramp_record.CONFIG, ramp_record.RAMP_BENCH, corner, Path(f"build/signoff/ramps.{corner}.{ramp}.code{code}"),
               returncode=0, figures={name: [value] for name, value in values.items()}, netlist="Extracted nair_core",
               digests={"n.spice": "aa"}, at=ramp_record.settings(ramp=ramp, **ramp_record.code_bits(code)))


def depth_run(corner, depth, **changes):
    values = dict(depth_v=depth, vref_before=1.06, vref2_before=0.47, overshoot_pct=0.5, overshoot2_pct=0.4, error_pct=0.01,
                  error2_pct=0.01, vref2_peak_v=0.472, vref_v=1.06, vref2_v=0.47)
    values.update(changes)
    return Run(ramp_record.CONFIG, ramp_record.DEPTH_BENCH, corner, Path(f"build/signoff/depths.{corner}.{depth:g}"),
               returncode=0, figures={name: [value] for name, value in values.items()}, netlist="Extracted nair_core",
               digests={"n.spice": "aa"}, at=ramp_record.settings(depth=depth))


def write(runs):
    corners = {name: corner for name, corner in records.record_corners(ramp_record.CROSSINGS_CONFIG).items() if name == "tt"}
    return ramp_record.ramp_record("python3 -m nair.ramp_record", corners, runs, fake_tree(), fake_tree())


def test_record_of_runs_that_meet_every_row():
    text, failures = write([ramp_run("tt", "1m", 8), ramp_run("tt", "100m", 0), depth_run("tt", 0.0), depth_run("tt", 1.5, overshoot_pct=2.5)])
    assert failures == []
    assert "every row is met" in text
    assert "| tt | 1.5 V (2.5 %) | 0 V (0.4 %) |" in text
    assert "dip to 1.5 V at tt: overshoot_pct = 2.5 against the budget of 2" in text


def test_record_lists_a_dead_start_and_a_late_error():
    text, failures = write([ramp_run("tt", "10m", 8, vref_v=0.05, vref2_v=0.02), ramp_run("tt", "1m", 15, error_pct=1.5)])
    assert any("10m ramp, code 8, at tt: the reference is dead" in failure for failure in failures)
    assert any("1m ramp, code 15, at tt: error_pct = 1.5 against at most 1" in failure for failure in failures)
    assert "failed, see the failures below" in text


def test_record_lists_a_failed_run():
    run = ramp_run("tt", "1m", 8)
    run.failure = "signoff exited with 1"
    _, failures = write([run])
    assert any("signoff exited with 1" in failure for failure in failures)


def test_ramp_lengths_in_words():
    assert [ramp_record.ramp_text(ramp) for ramp in ("100n", "1u", "10m", "2")] == ["100 ns", "1 us", "10 ms", "2 s"]


def test_corners_by_name():
    chosen = records.record_corners(ramp_record.CROSSINGS_CONFIG, ["ff_low_hot_bcs", "tt"])
    assert list(chosen) == ["ff_low_hot_bcs", "tt"]
    with pytest.raises(RecordError, match="no corner or crossing named nokit"):
        records.record_corners(ramp_record.CROSSINGS_CONFIG, ["tt", "nokit"])
