# Long ripple record, without a simulator

import math
import shutil
import sys
from pathlib import Path

import pytest

from nair import records, ripple_record
from nair.records import RecordError, Run

CASES = Path(__file__).parent / "cases"
TYPICAL = records.sim.Corner("tt", "tt", 3.3, 27.0)


def say(text):
    print(f"test_ripple_record: {text}", file=sys.stderr)


def printed(**changes):
    """Window means of a run as the record reads them, one list a name."""
    values = {"square_us": [200.0], "vref_end": [1.0601, 1.0601], "idd_ua": [0.78], "vref_quiet": [1.0600], "vref_previous": [1.0606],
              "vref_last": [1.0604], "vref_pp": [0.0016], "vref2_quiet": [0.4690], "vref2_previous": [0.4681], "vref2_last": [0.4683],
              "vref2_pp": [0.0025]}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def test_known_answers():
    figures = ripple_record.ripple_figures(printed(), 200)
    say(f"figures {figures}")
    assert figures["vref_shift_mv"] == pytest.approx(0.4, abs=1e-9)
    assert figures["vref_settle_mv"] == pytest.approx(-0.2, abs=1e-9)
    assert figures["vref_mvpp"] == pytest.approx(1.6, abs=1e-9)
    assert figures["vref2_shift_mv"] == pytest.approx(-0.7, abs=1e-9)
    assert figures["vref2_settle_mv"] == pytest.approx(0.2, abs=1e-9)
    assert figures["vref2_mvpp"] == pytest.approx(2.5, abs=1e-9)
    assert (figures["vref_v"], figures["vref2_v"], figures["idd_ua"]) == (1.0604, 0.4683, 0.78)


@pytest.mark.parametrize("changes, match", [
    ({"vref2_last": None}, "printed no vref2_last"),
    ({"vref_end": None}, "printed no vref_end"),
    ({"vref_pp": [math.nan]}, "not a number"),
    ({"vref_quiet": ["failed"]}, "not a number"),
    ({"vref_end": [1.0601, 1.0]}, "vref_end as 1.0601, 1"),
    ({"square_us": [40.0]}, "40 us, not 200 us"),
    ({"vref2_quiet": [0.0]}, "not running"),
    ({"vref_last": [-1e-3]}, "not running"),
])
def test_garbled_figures_fail(changes, match):
    with pytest.raises(RecordError, match=match):
        ripple_record.ripple_figures(printed(**changes), 200)


def test_corners_and_crossings():
    corners = records.record_corners(ripple_record.CROSSINGS_CONFIG)
    assert list(corners) == ["tt", "ss_cold", "ff_hot", "ss_cold_bcs", "ff_low_hot_wcs", "ff_low_hot_bcs"]
    assert corners["ff_low_hot_bcs"] == records.sim.Corner("ff_low_hot_bcs", "ff", 3.0, 70.0, "bcs", "bcs", "bcs")


def fake_tree():
    return records.Tree("abc1234", (), "0123456789ab")


def ran(corner, figures=None, failure=None):
    return Run(ripple_record.CONFIG, ripple_record.BENCH, corner, Path(f"build/signoff/ripple.{corner}"), returncode=0,
               figures=figures or {}, netlist="Extracted nair_core", digests={"n.spice": "aa"}, failure=failure,
               at=("square=200u",))


def test_record_text():
    corners = {name: records.sim.Corner(name, "tt", 3.3, 27.0) for name in ("tt", "warm", "cold")}
    runs = [ran("tt", printed()), ran("warm", failure="ngspice: timestep too small")]
    text, failures = ripple_record.ripple_record("python3 -m nair.ripple_record", 200, corners, runs, fake_tree(), fake_tree())
    say(f"{len(failures)} failures in the fake record")
    assert "| tt | 1.06040 | +0.400 | -0.200 | 1.600 | 0.46830 | -0.700 | +0.200 | 2.500 | 0.780 |" in text
    assert "| warm | failed |" in text
    assert failures == ["warm failed: ngspice: timestep too small", "cold did not run"]
    assert "--at square=200u` at each corner" in text and "**Result: failed" in text
    assert "The runs cover tt, warm, cold, of the corners of" in text

    # a run whose figures can't be read fails the record
    text, failures = ripple_record.ripple_record("c", 200, {"tt": TYPICAL}, [ran("tt", printed(square_us=[20.0]))], fake_tree(), fake_tree())
    assert failures == ["tt: the bench held the square wave for 20 us, not 200 us"] and "| tt | no figures |" in text
    text, failures = ripple_record.ripple_record("c", 200, {"tt": TYPICAL}, [ran("tt", printed())], fake_tree(), fake_tree())
    assert failures == [] and "**Result: every corner gave its figures.**" in text


def test_trial_of_signoff_output(tmp_path):
    # signoff sim records/ripple.toml ripple_long --corner tt --at square=40u --schematic, its deck and log
    out = tmp_path / "ripple.tt"
    shutil.copytree(CASES / "records_ripple_long", out)
    (out / "netlists").mkdir()
    (out / "netlists/nair_core.schematic.spice").write_text("* stand-in netlist\n")
    run = Run(ripple_record.CONFIG, ripple_record.BENCH, "tt", out, returncode=0, stdout=(out / "signoff.stdout").read_text(),
              conditions=TYPICAL, at=("square=40u",))
    records.analyse(run)
    assert run.failure is None
    figures = ripple_record.ripple_figures(run.figures, 40)
    say(f"trial at tt: {figures}")
    assert figures["vref_shift_mv"] == pytest.approx(1e3 * (run.figures["vref_last"][0] - run.figures["vref_quiet"][0]), rel=1e-12)
    with pytest.raises(RecordError, match="not 200 us"):
        ripple_record.ripple_figures(run.figures, 200)

    # a run without the setting has neither a folder nor a summary of its own
    run = records.analyse(Run(ripple_record.CONFIG, ripple_record.BENCH, "tt", out, returncode=0,
                              stdout=(out / "signoff.stdout").read_text(), conditions=TYPICAL))
    assert run.failure and "ripple_long/tt/run.sp" in run.failure
    with pytest.raises(RecordError, match="0 summaries"):
        records.deck_figures(run.stdout, out / "spec/ripple_long/tt_square_40u/run.log", ripple_record.BENCH, "tt")


def test_trial_cannot_replace_the_record():
    for argv in (["--square-us", "40"], ["--corners", "tt"], ["--schematic"]):
        with pytest.raises(SystemExit):
            ripple_record.main(argv)
    with pytest.raises(SystemExit):
        ripple_record.main(["--square-us", "30", "--record", "/tmp/unused.md"])
    with pytest.raises(SystemExit):
        ripple_record.main(["--cores", "0", "--record", "/tmp/unused.md"])


def test_unknown_corner_fails(tmp_path):
    assert ripple_record.main(["--corners", "nocorner", "--record", str(tmp_path / "record.md")]) == 1
    assert not (tmp_path / "record.md").exists()
