# Mismatch record, without a simulator

import math
import os
import sys

import pytest

from nair import mismatch, records
from nair.records import RecordError
from record_fakes import copy_case, deck, fake_tree, tap_sample, trim_run


def say(text):
    print(f"test_mismatch: {text}", file=sys.stderr)


# trim codes

def test_code_counts():
    counts = mismatch.code_counts([0, 15, 15, 7, 7.0])
    assert len(counts) == 16 and sum(counts) == 5
    assert (counts[0], counts[7], counts[15]) == (1, 2, 2)


@pytest.mark.parametrize("codes", [[], [16], [-1], [3.5], [math.nan], ["seven"]])
def test_code_counts_refuse_bad_codes(codes):
    with pytest.raises(RecordError):
        mismatch.code_counts(codes)


# record

def test_trim_run_with_a_lost_sample_fails(tmp_path):
    out = copy_case("records_trim", tmp_path)
    (out / "spec/trim/tt_sample_1/command.log").write_text("trim: failed, ngspice stopped\n")
    run = trim_run(out)
    assert run.failure and "1 of 3 samples" in run.failure
    with pytest.raises(RecordError):
        mismatch.corner_spread(run)


def test_mismatch_record():
    samples = [(1, {"code": 0, "d_code8_mv": 1.4, "vref_untrimmed_v": 1.08, "tc_untrimmed_ppm": 40.0, "vref_v": 1.07, "tc_ppm": 12.0,
                    "vref2_v": 0.46, "tc2_ppm": 30.0, "vref2_untrimmed_v": 0.45, "tc2_untrimmed_ppm": 5.0}, None),
               (2, {"code": 15, "d_code8_mv": -2.0, "vref_untrimmed_v": 1.06, "tc_untrimmed_ppm": 30.0, "vref_v": 1.08, "tc_ppm": 14.0,
                    "vref2_v": 0.48, "tc2_ppm": 10.0, "vref2_untrimmed_v": 0.47, "tc2_untrimmed_ppm": 25.0}, None),
               (3, {"code": 15, "d_code8_mv": -2.1, "vref_untrimmed_v": 1.07, "tc_untrimmed_ppm": 20.0, "vref_v": 1.09, "tc_ppm": 13.0,
                    "vref2_v": 0.47, "tc2_ppm": 20.0, "vref2_untrimmed_v": 0.49, "tc2_untrimmed_ppm": 15.0}, None)]
    good = deck("trim", "tt", {})
    good.samples, good.sample_rows = 3, samples
    lost = deck("trim", "ss_cold", {}, failure="1 of 3 samples gave no figures")
    text, failures = mismatch.mismatch_record("python3 -m nair.mismatch", 3, [good, lost], fake_tree(), fake_tree(), 40, 35)
    assert failures == ["trim at ss_cold failed: 1 of 3 samples gave no figures"]
    assert "| tt | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 1 | 2, 3 |" in text
    assert "| tt | 14.00 | 2 | 30.00 | 1 |" in text
    assert "| tt | 3 | VREF | after trim | 13.00 (" in text
    assert "| tt | 3 | VREF | after trim | 1.08000 | 1.07000 | 1.09000 |" in text
    assert "| tt | 3 | VREF | before trim | 1.07000 | 1.06000 | 1.08000 |" in text
    assert "ss_cold | 3 |" not in text

    # VREF2: mean 20 and sigma 10 ppm/°C, so mean + 2 sigma is 40, and sigma/mean is 0.01/0.47
    tap = mismatch.mismatch_record("c", 3, [good], fake_tree(), fake_tree(), 40, 35)[0]
    say("VREF2 mean + 2 sigma of 10, 20 and 30 ppm/°C")
    line = next(line for line in tap.splitlines() if line.startswith("| tt | 3 | VREF2 | after trim | 20.00 ("))
    assert "| 10.00 (" in line and line.split(" | ")[-1].startswith("40.00 (")
    spread = records.spread_estimate([0.46, 0.48, 0.47])
    assert f"| {records.estimate_text(spread, 100)} |" in tap and f"{100 * 0.01 / 0.47:.3f} (" in tap
    assert "| tt | 3 | VREF2 | after trim | 0.47000 | 0.46000 | 0.48000 |" in tap
    assert "the row tc2 holds every sample of VREF2 to at most 35 ppm/°C" in tap

    # VREF2 at code 8: 5, 25 and 15 ppm/°C, so mean 15, sigma 10 and mean + 2 sigma 35; 0.45 to 0.49 V
    line = next(line for line in tap.splitlines() if line.startswith("| tt | 3 | VREF2 | before trim | 15.00 ("))
    assert "| 10.00 (" in line and line.split(" | ")[-1].startswith("35.00 (")
    assert "| tt | 3 | VREF2 | before trim | 0.47000 | 0.45000 | 0.49000 |" in tap
    spread = records.spread_estimate([0.45, 0.47, 0.49])
    assert tap.count(f"| {records.estimate_text(spread, 100)} |") == 1 and f"{100 * 0.02 / 0.47:.3f} (" in tap


@pytest.mark.parametrize("first, second, worst", [((1, 30.0), (2, 10.0), (30.0, 1)), ((1, 10.0), (2, 30.0), (30.0, 2))])
def test_mismatch_largest_tap_tc_in_both_orders(first, second, worst):
    samples = [tap_sample(first[0], 8, 0.47, first[1])[:2], tap_sample(second[0], 8, 0.48, second[1])[:2]]
    result = mismatch.spread(samples)
    assert (result.largest_tc2, result.largest_sample2) == worst
    assert result.tc2["mean_2sigma"].value == pytest.approx(20 + 2 * math.sqrt(200), rel=1e-12)
    assert result.vref2.value == pytest.approx(math.sqrt(5e-5) / 0.475, rel=1e-12)


def test_mismatch_refuses_a_sample_without_the_tap():
    samples = [tap_sample(1, 8, 0.47, 12.0)[:2], tap_sample(2, 8, 0.48, 13.0)[:2]]
    del samples[1][1]["tc2_ppm"]
    with pytest.raises(RecordError, match="a sample has no tc2_ppm"):
        mismatch.spread(samples)
    samples[1][1]["tc2_ppm"] = math.nan
    with pytest.raises(RecordError, match="not finite"):
        mismatch.spread(samples)
    samples[1][1]["tc2_ppm"] = 13.0
    del samples[0][1]["vref2_untrimmed_v"]
    with pytest.raises(RecordError, match="a sample has no vref2_untrimmed_v"):
        mismatch.spread(samples)

def test_short_trial_cannot_replace_the_record():
    with pytest.raises(SystemExit):
        mismatch.main(["--samples", "1", "--record", "/tmp/unused.md"])


def test_cores_must_fit_the_machine():
    for cores in ("0", "-1", str((os.cpu_count() or 1) + 1), "two"):
        with pytest.raises(SystemExit):
            mismatch.main(["mismatch", "--samples", "2", "--record", "/tmp/unused.md", "--cores", cores])
