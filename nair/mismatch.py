# Trim over mismatch

import dataclasses
import sys
from pathlib import Path

import numpy as np

from nair import sim
from nair.records import (LIMITS, PROJECT, BUILD, ROOT, TRIM_BENCH, RECORD_FIGURES, SIMULATORS, BOOTSTRAP_RESAMPLES,
                          BOOTSTRAP_SEED, RecordError, Run, Estimate, spread_estimate, tc_figures, trim_code, load_rows,
                          estimate_text, table, source_text, source_failures, runs_section, tree_state, run_all,
                          write_record, record_command)
from nair.trim import CODE_MAX

MISMATCH_RECORD = Path("doc/mismatch.md")
MISMATCH_SAMPLES = 300
# the trim bench's figures, with VREF2 at code 8 beside VREF2 at VREF's code
MISMATCH_FIGURES = (*RECORD_FIGURES, "vref2_untrimmed_v", "tc2_untrimmed_ppm")


def code_counts(codes):
    """Number of samples at each code from 0 to 15."""
    if len(codes) == 0:
        raise RecordError("there are no trim codes")
    counts = [0] * (CODE_MAX + 1)
    for code in codes:
        counts[trim_code(code)] += 1
    return counts


@dataclasses.dataclass(frozen=True)
class Spread:
    samples: int
    tc: dict
    tc_untrimmed: dict
    vref: Estimate
    vref_untrimmed: Estimate
    level: dict
    level_untrimmed: dict
    largest_tc: float
    largest_sample: int
    tc2: dict
    tc2_untrimmed: dict
    vref2: Estimate
    vref2_untrimmed: Estimate
    level2: dict
    level2_untrimmed: dict
    largest_tc2: float
    largest_sample2: int
    counts: list
    pinned_low: list
    pinned_high: list


def level(values):
    """Mean, least and greatest of an output over the samples, in volts."""
    values = np.asarray(values, dtype=float)
    return {"mean": float(values.mean()), "least": float(values.min()), "greatest": float(values.max())}


def spread(samples):
    """Statistics of one corner's trimmed samples, given as (number, figures) pairs."""
    if len(samples) < 2:
        raise RecordError(f"{len(samples)} samples, at least 2 are needed")
    try:
        values = {name: [figures[name] for _, figures in samples] for name in MISMATCH_FIGURES}
    except KeyError as missing:
        raise RecordError(f"a sample has no {missing.args[0]}") from None
    largest = int(np.argmax(values["tc_ppm"]))
    largest2 = int(np.argmax(values["tc2_ppm"]))
    return Spread(len(samples), tc_figures(values["tc_ppm"]), tc_figures(values["tc_untrimmed_ppm"]),
                  spread_estimate(values["vref_v"]), spread_estimate(values["vref_untrimmed_v"]),
                  level(values["vref_v"]), level(values["vref_untrimmed_v"]), float(values["tc_ppm"][largest]), samples[largest][0],
                  tc_figures(values["tc2_ppm"]), tc_figures(values["tc2_untrimmed_ppm"]),
                  spread_estimate(values["vref2_v"]), spread_estimate(values["vref2_untrimmed_v"]),
                  level(values["vref2_v"]), level(values["vref2_untrimmed_v"]),
                  float(values["tc2_ppm"][largest2]), samples[largest2][0], code_counts(values["code"]),
                  [sample for sample, figures in samples if figures["code"] == 0],
                  [sample for sample, figures in samples if figures["code"] == CODE_MAX])


def corner_spread(run):
    """A corner's statistics, or the reason there are none. A lost sample voids the corner."""
    if run.failure:
        raise RecordError(run.failure)
    return spread([(sample, figures) for sample, figures, _ in run.sample_rows])


def mismatch_record(command, samples, runs, revision_before, revision_after, tc_limit, tc2_limit):
    failures = [f"trim at {run.corner} failed: {run.failure}" for run in runs if run.failure]
    failures += source_failures(runs, revision_before, revision_after)
    spreads = {}
    for run in runs:
        try:
            spreads[run.corner] = corner_spread(run)
        except RecordError as failure:
            if not run.failure:
                failures.append(f"trim at {run.corner}: {failure}")

    text = ["# Trim over mismatch", "",
            f"The production trim was run on {samples} mismatch samples at each locked corner. Each sample is "
            "one draw of the kit's mismatch with signoff's fixed seed for its number, read at code 8, given "
            "the code of the trim map and swept from 0 to 70 °C. The trim reads VREF alone, and VREF2 is "
            "judged at code 8 and at the code that VREF was given.", "",
            f"The figures come from `{command}`, which ran `signoff sim {PROJECT} trim --corner CORNER "
            f"--samples {samples}` at each corner.", *source_text(runs, revision_before, revision_after), "",
            "Every interval is a 95 % confidence interval. The mean uses Student's t, sigma the chi-square "
            "distribution of the sample variance, and sigma/mean the chi-square interval of sigma over the "
            "sample mean, whose own error is neglected. Mean plus 2 sigma uses a percentile bootstrap of "
            f"{BOOTSTRAP_RESAMPLES} resamples with seed {BOOTSTRAP_SEED}. Sigma is taken with n - 1.", "",
            f"**Result: {'failed, see the failures below' if failures else 'every sample of every corner was read'}.**", ""]

    # box TC
    lines = []
    for corner, result in spreads.items():
        for output, label, figures in (("VREF", "after trim", result.tc), ("VREF", "before trim", result.tc_untrimmed),
                                       ("VREF2", "after trim", result.tc2), ("VREF2", "before trim", result.tc2_untrimmed)):
            lines.append([corner, result.samples, output, label, estimate_text(figures["mean"], digits=2),
                          estimate_text(figures["sigma"], digits=2), estimate_text(figures["mean_2sigma"], digits=2)])
    text += ["## Box TC from 0 to 70 °C", "", "Figures are in ppm/°C.", ""]
    text += table(["Corner", "Samples", "Output", "Code", "Mean", "Sigma", "Mean + 2 sigma"], lines or [["none"] + [""] * 6])
    lines = [[corner, f"{result.largest_tc:.2f}", result.largest_sample, f"{result.largest_tc2:.2f}", result.largest_sample2]
             for corner, result in spreads.items()]
    text += [f"The row tc_trimmed holds every sample of VREF to at most {tc_limit:g} ppm/°C, and the row tc2 "
             f"holds every sample of VREF2 to at most {tc2_limit:g} ppm/°C.", ""]
    text += table(["Corner", "Largest TC of VREF after trim (ppm/°C)", "Sample", "Largest TC of VREF2 after trim (ppm/°C)", "Sample"],
                  lines or [["none", "", "", "", ""]])

    # spread
    lines = [[corner, result.samples, estimate_text(result.vref, 100), estimate_text(result.vref_untrimmed, 100),
              estimate_text(result.vref2, 100), estimate_text(result.vref2_untrimmed, 100)]
             for corner, result in spreads.items()]
    text += ["## Spread at 27 °C", "", "Figures are sigma/mean in percent.", ""]
    text += table(["Corner", "Samples", "VREF after trim (vref_v)", "VREF before trim (vref_untrimmed_v)", "VREF2 after trim (vref2_v)",
                   "VREF2 before trim (vref2_untrimmed_v)"], lines or [["none", "", "", "", "", ""]])

    # levels
    lines = [[corner, result.samples, output, label, *(f"{figures[key]:.5f}" for key in ("mean", "least", "greatest"))]
             for corner, result in spreads.items()
             for output, label, figures in (("VREF", "after trim", result.level), ("VREF", "before trim", result.level_untrimmed),
                                            ("VREF2", "after trim", result.level2), ("VREF2", "before trim", result.level2_untrimmed))]
    text += ["## Levels at 27 °C", "", "Figures are in volts, over the samples of each corner.", ""]
    text += table(["Corner", "Samples", "Output", "Code", "Mean", "Least", "Greatest"], lines or [["none"] + [""] * 6])

    # codes
    lines = [[corner, *result.counts, ", ".join(map(str, result.pinned_low)) or "none", ", ".join(map(str, result.pinned_high)) or "none"]
             for corner, result in spreads.items()]
    text += ["## Trim codes", "", "Each cell counts the samples that the map gave that code.", ""]
    text += table(["Corner", *map(str, range(CODE_MAX + 1)), "Samples at 0", f"Samples at {CODE_MAX}"],
                  lines or [["none"] + [""] * (CODE_MAX + 3)])

    return runs_section(text, runs, "Corner", failures)


def mismatch(samples, record, command, report, cores=SIMULATORS):
    corners = sim.corners(ROOT / LIMITS)
    limits = {row.name: row for row in load_rows(LIMITS, "locked")}
    if "tc_trimmed" not in limits or limits["tc_trimmed"].maximum is None:
        raise RecordError(f"{LIMITS} has no row tc_trimmed with a max")
    project = {row.name: row for row in load_rows(PROJECT, "project")}
    if "tc2" not in project or project["tc2"].maximum is None:
        raise RecordError(f"{PROJECT} has no row tc2 with a max")

    # one corner after another, each on every simulator slot
    runs = [Run(PROJECT, TRIM_BENCH, name, BUILD / f"mismatch.{name}.trim", samples, cores=cores, conditions=corner,
                names=MISMATCH_FIGURES)
            for name, corner in corners.items()]
    revision_before = tree_state()
    report(f"{samples} samples at each of {', '.join(corners)}, on {revision_before.describe()}")
    runs = run_all(runs, 1, report)
    revision_after = tree_state()
    text, failures = mismatch_record(command, samples, runs, revision_before, revision_after, limits["tc_trimmed"].maximum,
                                     project["tc2"].maximum)
    return write_record(record, text, failures, report)


def main(argv=None):
    return record_command(argv, "mismatch", "Write the mismatch record of nair.", mismatch, MISMATCH_SAMPLES, MISMATCH_RECORD)


if __name__ == "__main__":
    sys.exit(main())
