# Crossing and mismatch records

import argparse
import concurrent.futures
import dataclasses
import hashlib
import math
import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy import stats

from nair import sim, trim
from nair.trim import CODE_MAX

ROOT = sim.ROOT
LIMITS = Path("signoff/nair.limits.toml")
PROJECT = Path("signoff/nair.toml")
CROSSINGS_CONFIG = Path("records/crossings.toml")
CROSSINGS_RECORD = Path("doc/crossings.md")
MISMATCH_RECORD = Path("doc/mismatch.md")
TOLERANCE_CONFIG = Path("records/trim_tolerance.toml")
TOLERANCE_RECORD = Path("doc/trim_tolerance.md")
BUILD = Path("build/signoff")
INPUTS = ("circuits/", "benches/", "nair/", "signoff/", "records/")

CROSSING_BENCHES = ("startup", "restart", "dropout", "brownout", "fastramp", "pcas_start", "psrr", "stability", "trim")
TRIM_BENCH = "trim"
TRIM_FIGURES = ("code", "d_code8_mv", "vref_untrimmed_v", "tc_untrimmed_ppm", "vref_v", "tc_ppm")
TAP_TRIM_FIGURES = ("vref2_v", "tc2_ppm")
RECORD_FIGURES = (*TRIM_FIGURES, *TAP_TRIM_FIGURES)
TOLERANCE_FIGURES = (*TRIM_FIGURES, "clipped")
CROSSING_SAMPLES = 30
MISMATCH_SAMPLES = 300
TOLERANCE_SAMPLES = 30
REACH_CODES = 2
TYPICAL = "tt"

CONFIDENCE = 0.95
BOOTSTRAP_RESAMPLES = 10000
BOOTSTRAP_SEED = 1

# Two simulator processes at most by default, shared between the runs in flight.
SIMULATORS = 2
POLL_SECONDS = 10
POLLS = 4320
LIVE = set()


class RecordError(RuntimeError):
    pass


def progress(tool, text):
    sys.stderr.write(f"{tool}: {text}\n")
    sys.stderr.flush()


# statistics

@dataclasses.dataclass(frozen=True)
class Estimate:
    value: float
    low: float
    high: float


def sample_values(values, least=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise RecordError(f"the values are not numbers: {values!r}") from None
    if array.ndim != 1 or array.size < least:
        raise RecordError(f"{array.size} values, at least {least} are needed")
    if not np.all(np.isfinite(array)):
        raise RecordError("a value is not finite")
    return array


def mean_estimate(values, confidence=CONFIDENCE):
    """Mean with its Student t interval."""
    array = sample_values(values)
    mean, sigma = float(array.mean()), float(array.std(ddof=1))
    half = float(stats.t.ppf(0.5 + confidence / 2, array.size - 1)) * sigma / math.sqrt(array.size)
    return Estimate(mean, mean - half, mean + half)


def sigma_estimate(values, confidence=CONFIDENCE):
    """Sample sigma with the chi-square interval of a normal population."""
    array = sample_values(values)
    sigma, freedom = float(array.std(ddof=1)), array.size - 1
    low = sigma * math.sqrt(freedom / stats.chi2.ppf(0.5 + confidence / 2, freedom))
    high = sigma * math.sqrt(freedom / stats.chi2.ppf(0.5 - confidence / 2, freedom))
    return Estimate(sigma, low, high)


def spread_estimate(values, confidence=CONFIDENCE):
    """sigma/mean with the chi-square interval of sigma over the sample mean.

    The mean's own error is left out, which is fair while sigma/mean is small (at 1 % and 30
    samples the mean is known to 0.2 %).
    """
    array = sample_values(values)
    mean = float(array.mean())
    if mean <= 0:
        raise RecordError(f"the mean is {mean:g}, so sigma/mean has no meaning")
    sigma = sigma_estimate(array, confidence)
    return Estimate(sigma.value / mean, sigma.low / mean, sigma.high / mean)


def mean_plus_two_sigma(values, confidence=CONFIDENCE, resamples=BOOTSTRAP_RESAMPLES, seed=BOOTSTRAP_SEED):
    """Mean plus two sigma with a percentile bootstrap interval."""
    array = sample_values(values)
    value = float(array.mean() + 2 * array.std(ddof=1))
    draws = array[np.random.default_rng(seed).integers(0, array.size, size=(resamples, array.size))]
    figures = draws.mean(axis=1) + 2 * draws.std(axis=1, ddof=1)
    low, high = np.percentile(figures, [50 * (1 - confidence), 50 * (1 + confidence)])
    return Estimate(value, float(low), float(high))


def statistic(values, kind):
    """One figure over the samples, as a row's statistic names it."""
    array = sample_values(values)
    if kind == "mean":
        return float(array.mean())
    if kind == "sigma":
        return float(array.std(ddof=1))
    if kind == "sigma/mean":
        return spread_estimate(array).value
    raise RecordError(f"the statistic {kind!r} is not handled here")


def trim_code(value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise RecordError(f"trim code {value!r} is not a number") from None
    if not (math.isfinite(number) and number == int(number) and 0 <= number <= CODE_MAX):
        raise RecordError(f"trim code {value!r} is not an integer from 0 to {CODE_MAX}")
    return int(number)


def code_counts(codes):
    """Number of samples at each code from 0 to 15."""
    if len(codes) == 0:
        raise RecordError("there are no trim codes")
    counts = [0] * (CODE_MAX + 1)
    for code in codes:
        counts[trim_code(code)] += 1
    return counts


@dataclasses.dataclass(frozen=True)
class Reach:
    least: int
    largest: int
    margin_low: int
    margin_high: int
    met: bool


def trim_reach(codes, margin=REACH_CODES):
    """Least and largest code and their distances to 0 and 15."""
    if len(codes) == 0:
        raise RecordError("there are no trim codes")
    chosen = [trim_code(code) for code in codes]
    least, largest = min(chosen), max(chosen)
    low, high = least, CODE_MAX - largest
    return Reach(least, largest, low, high, low >= margin and high >= margin)


# rows

@dataclasses.dataclass(frozen=True)
class Verdict:
    met: bool
    worst: float
    index: int
    margin: float


def judge(values, minimum=None, maximum=None):
    """Every value against the bounds. The worst value is the one nearest to, or furthest past, a bound."""
    if minimum is None and maximum is None:
        raise RecordError("a row needs a min or a max")
    array = sample_values(values, least=1)
    margins = np.full(array.size, math.inf)
    if minimum is not None:
        margins = np.minimum(margins, array - minimum)
    if maximum is not None:
        margins = np.minimum(margins, maximum - array)
    index = int(np.argmin(margins))
    return Verdict(bool(margins[index] >= 0), float(array[index]), index, float(margins[index]))


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    source: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    statistic: str | None = None
    samples: int | None = None
    corners: tuple | None = None
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        parts = ([f"at least {self.minimum:g}"] if self.minimum is not None else []) + \
                ([f"at most {self.maximum:g}"] if self.maximum is not None else [])
        text = ", ".join(parts) + unit
        return f"{self.statistic} {text}" if self.statistic else text

    def held_at(self, locked_corners):
        """Where the specification holds the row: every corner, or only the ones it names."""
        if self.stretch:
            return "stretch"
        if self.corners is not None and not set(locked_corners) <= set(self.corners):
            return f"{', '.join(self.corners)} only"
        if self.corners is None and self.samples:
            return f"{TYPICAL} only"
        return "every corner"


def load_rows(path, source):
    rows = []
    for entry in sim.load_toml(ROOT / path).get("spec", []):
        try:
            name, figure = entry["name"], entry["figure"]
        except KeyError as missing:
            raise RecordError(f"{path}: a row has no {missing}") from None
        if "." not in figure:
            raise RecordError(f"{path}: row {name} has the figure {figure!r}, not BENCH.NAME")
        if "min" not in entry and "max" not in entry:
            raise RecordError(f"{path}: row {name} has neither min nor max")
        corners = tuple(entry["corners"]) if "corners" in entry else None
        rows.append(Row(name, source, figure, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        entry.get("statistic"), entry.get("samples"), corners, bool(entry.get("stretch", False))))
    return rows


def row_verdict(row, figures):
    """Judge a row on one corner's figures (name to values, one a sample for a mismatch bench)."""
    values = figures.get(row.quantity)
    if not values:
        raise RecordError(f"the bench printed no {row.quantity}")
    if row.statistic:
        values = [statistic(values, row.statistic)]
    return judge(values, row.minimum, row.maximum)


# signoff output

SUMMARY = re.compile(r"^(?P<bench>\S+) (?P<corner>[^\s:]+)(?P<at>(?: [^\s:=]+=[^\s:]+)*)(?: mismatch)?: (?P<text>.*)$", re.M)
ITEM = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>\S+)$")
ROW_LINE = re.compile(r"^row (?P<name>[^,\s]+), (?P<status>[^:\n]+)", re.M)
NETLIST_LINE = re.compile(r"^Not a sign-off\. (?P<netlist>[^;\n]+); runs in", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def netlist_statement(stdout):
    found = NETLIST_LINE.findall(stdout)
    if len(found) != 1:
        raise RecordError("signoff did not say which netlist it simulated")
    return found[0].strip()


def row_statuses(stdout):
    return {name: status.strip() for name, status in ROW_LINE.findall(stdout)}


def summaries(stdout, bench, corner, at=()):
    """Summaries of a bench at a corner, with the --at settings of the run after the corner."""
    settings = "".join(f" {setting}" for setting in at)
    return [found["text"].strip() for found in SUMMARY.finditer(stdout)
            if found["bench"] == bench and found["corner"] == corner and found["at"] == settings]


def summary_line(stdout, bench, corner):
    lines = summaries(stdout, bench, corner)
    return lines[0] if len(lines) == 1 else ""


def summary_figures(stdout, bench, corner, at=()):
    """The figures signoff read from a run, by name, as it printed them.

    When the run gave no figure, signoff prints the reason in their place, and that reason is raised.
    """
    lines = summaries(stdout, bench, corner, at)
    if len(lines) != 1:
        where = " ".join([corner, *at])
        raise RecordError(f"signoff printed {len(lines)} summaries of {bench} at {where}, not one")
    items = [ITEM.match(item) for item in lines[0].split(", ")]
    if not all(items):
        raise RecordError(lines[0])
    return {item["name"]: item["value"] for item in items}


def logged_values(text, name):
    """Every value a run log prints under a name, as 'name = value' (print, meas or echo)."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise RecordError(f"the run log prints no {name}")
    values = []
    for word in found:
        if not re.fullmatch(NUMBER, word):
            raise RecordError(f"the run log prints {name} = {word!r}, not a number")
        values.append(float(word))
    if not all(math.isfinite(value) for value in values):
        raise RecordError(f"the run log prints {name} = {found}")
    return values


def agrees(printed, values):
    """Whether the full values of the log are the ones signoff rounded in its summary."""
    close = lambda a, b: math.isclose(a, b, rel_tol=1e-4, abs_tol=1e-15)
    if re.fullmatch(NUMBER, printed):
        return any(close(value, float(printed)) for value in values)
    ends = printed.split("..")
    if len(ends) == 2 and all(re.fullmatch(NUMBER, end) for end in ends):
        return close(min(values), float(ends[0])) and close(max(values), float(ends[1]))
    return False


def deck_figures(stdout, log_path, bench, corner, at=()):
    """Figures of one deck run at full precision, by name."""
    printed = summary_figures(stdout, bench, corner, at)
    try:
        text = Path(log_path).read_text(errors="replace")
    except FileNotFoundError:
        raise RecordError(f"{log_path} does not exist") from None
    figures = {}
    for name, shown in printed.items():
        values = logged_values(text, name)
        if not agrees(shown, values):
            raise RecordError(f"signoff printed {name}={shown}, but the run log holds {values}")
        figures[name] = values
    return figures


def is_trim(bench):
    """Whether a bench runs the production trim, alone or with tester errors (trim_NAME)."""
    return bench == TRIM_BENCH or bench.startswith(f"{TRIM_BENCH}_")


def sample_figures(text, where="the sample", names=TRIM_FIGURES):
    """The figures that one trim sample prints, each exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(found) != 1:
            raise RecordError(f"{where} prints {name} {len(found)} times, not once")
        word = found[0].strip()
        if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
            raise RecordError(f"{where} prints {name} = {word!r}, not a number")
        figures[name] = float(word)
    figures["code"] = trim_code(figures["code"])
    if "clipped" in figures:
        if figures["clipped"] not in (0, 1):
            raise RecordError(f"{where} prints clipped = {figures['clipped']:g}, not 0 or 1")
        figures["clipped"] = int(figures["clipped"])
    return figures


def check_conditions(text, corner, where):
    """Refuse a deck or header that was written for another corner than the run's."""
    patterns = {"process": r"cornerMOShv\.lib mos_([a-z]+)", "res": r"cornerRES\.lib res_([a-z]+)",
                "cap": r"cornerCAP\.lib cap_([a-z]+)", "hbt": r"cornerHBT\.lib hbt_([a-z]+)",
                "temp": r"\.temp\s+(\S+)", "vdd": r"\.param vdd=(\S+)"}
    for key, pattern in patterns.items():
        found = re.search(rf"(?m)^(?:\.lib \S*)?{pattern}", text)
        expected = getattr(corner, key)
        if found is None:
            raise RecordError(f"{where} sets no {key}")
        if isinstance(expected, float):
            same = re.fullmatch(NUMBER, found[1]) is not None and float(found[1]) == expected
            expected = f"{expected:g}"
        else:
            same = found[1] == expected
        if not same:
            raise RecordError(f"{where} sets {key} {found[1]}, not the {expected} of {corner.name}")


def sample_folder(spec, corner, number, bench=TRIM_BENCH):
    return Path(spec) / bench / f"{corner}_sample_{number}"


def read_samples(spec, corner, count, conditions=None, bench=TRIM_BENCH, names=TRIM_FIGURES):
    """Per-sample trim figures of a run, as (number, figures, error) for samples 1 to count.

    With conditions, the corner that each sample's header must set.

    A sample that is missing or unreadable carries its error in place of figures. A folder past
    the count is an error for the whole run, because it can't come from this run.
    """
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise RecordError(f"{folder} does not exist")
    expected = {sample_folder(spec, corner, number, bench).name for number in range(1, count + 1)}
    extra = sorted(path.name for path in folder.iterdir() if path.name not in expected)
    if extra:
        raise RecordError(f"{folder} holds {', '.join(extra)}, which are not samples 1 to {count} of {corner}")
    samples = []
    for number in range(1, count + 1):
        folder = sample_folder(spec, corner, number, bench)
        try:
            if conditions is not None:
                check_conditions((folder / "header.spice").read_text(errors="replace"), conditions, f"the header of sample {number}")
            text = (folder / "command.log").read_text(errors="replace")
            samples.append((number, sample_figures(text, f"sample {number}", names), None))
        except FileNotFoundError as missing:
            samples.append((number, None, f"sample {number} has no {Path(missing.filename).name}"))
        except RecordError as failure:
            samples.append((number, None, str(failure)))
    return samples


def finished_samples(spec, corner, count, bench=TRIM_BENCH):
    done = 0
    for number in range(1, count + 1):
        try:
            done += "tc_ppm = " in (sample_folder(spec, corner, number, bench) / "command.log").read_text(errors="replace")
        except OSError:
            pass
    return done


@dataclasses.dataclass(frozen=True)
class Tree:
    commit: str
    changed: tuple
    digest: str

    def describe(self):
        circuits = [path for path in self.changed if path.startswith("circuits/")]
        others = [path for path in self.changed if not path.startswith("circuits/")]
        text = f"commit {self.commit}, circuits/ {'with uncommitted changes' if circuits else 'as committed'} (sha256 {self.digest})"
        return text + (f" and uncommitted changes in {', '.join(others)}" if others else "")


def tree_state():
    """Commit of the work tree, the files of the runs' inputs that differ from it, and a digest of circuits/."""
    try:
        commit = sim.commit()
        status = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout
    except sim.SimulationError as failure:
        raise RecordError(str(failure)) from None
    except (OSError, subprocess.CalledProcessError) as failure:
        raise RecordError(f"git can't list the changed files of the tree: {failure}") from None
    changed = tuple(line[3:] for line in status.splitlines() if line.strip())
    return Tree(commit, changed, sim.circuits_digest())


def netlist_digests(out):
    """Netlists that signoff wrote for a run, by file name, with the start of their sha256."""
    return {path.name: hashlib.sha256(path.read_bytes()).hexdigest()[:12] for path in sorted(Path(out, "netlists").glob("*.spice"))}


def netlist_titles(out):
    """First line of each netlist that signoff wrote for a run, which says where it came from."""
    titles = {}
    for path in sorted(Path(out, "netlists").glob("*.spice")):
        lines = path.read_text(errors="replace").splitlines()
        titles[path.name] = lines[0].lstrip("*").strip() if lines else ""
    return titles


# runs

@dataclasses.dataclass
class Run:
    config: Path
    bench: str
    corner: str
    out: Path
    samples: int | None = None
    cores: int = 1
    conditions: sim.Corner | None = None
    returncode: int | None = None
    stdout: str = ""
    stderr: str = ""
    seconds: float = 0.0
    figures: dict = dataclasses.field(default_factory=dict)
    sample_rows: list = dataclasses.field(default_factory=list)
    statuses: dict = dataclasses.field(default_factory=dict)
    netlist: str = ""
    digests: dict = dataclasses.field(default_factory=dict)
    titles: dict = dataclasses.field(default_factory=dict)
    failure: str | None = None
    names: tuple = TRIM_FIGURES
    kind: str = "deck"
    at: tuple = ()
    schematic: bool = False

    def command(self):
        words = ["signoff", "sim", "-j", str(self.cores), str(self.config), self.bench, "--corner", self.corner]
        if self.samples is not None:
            words += ["--samples", str(self.samples)]
        for setting in self.at:
            words += ["--at", setting]
        if self.schematic:
            words.append("--schematic")
        return words + ["--out", str(self.out)]

    def folder(self):
        """Where signoff leaves the run's deck and log: the corner, with each --at setting as _NAME_VALUE."""
        name = self.corner + "".join(f"_{setting.replace('=', '_')}" for setting in self.at)
        return ROOT / self.out / "spec" / self.bench / name

    def seconds_per_sample(self):
        return self.seconds * self.cores / self.samples if self.samples else None


def stop(process):
    """End a signoff run and the simulators it started, which share its process group."""
    if process.poll() is None:
        try:
            os.killpg(process.pid, signal.SIGTERM)
        except ProcessLookupError:
            pass
        process.wait()


def simulate(run, report):
    """Run signoff sim in the run's own folder and keep what it printed."""
    out = (ROOT / run.out).resolve()
    if (ROOT / BUILD).resolve() not in out.parents:
        raise RecordError(f"{run.out} is not under {BUILD}")
    shutil.rmtree(out, ignore_errors=True)
    label = f"{run.bench} at {run.corner}"
    report(f"{label} started: {shlex.join(run.command())}")
    start = time.monotonic()
    process = subprocess.Popen(run.command(), cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, start_new_session=True)
    LIVE.add(process)
    try:
        shown = 0
        for _ in range(POLLS):
            try:
                run.stdout, run.stderr = process.communicate(timeout=POLL_SECONDS)
                break
            except subprocess.TimeoutExpired:
                if run.samples:
                    done = finished_samples(out / "spec", run.corner, run.samples, run.bench)
                    if done != shown:
                        report(f"{label}: {done} of {run.samples} samples")
                        shown = done
        else:
            stop(process)
            run.stdout, run.stderr = process.communicate()
            run.failure = f"signoff ran longer than {POLLS * POLL_SECONDS} s and was stopped"
    finally:
        stop(process)
        LIVE.discard(process)
    run.seconds = time.monotonic() - start
    run.returncode = process.returncode

    # keep what signoff printed beside its own files
    if out.is_dir():
        (out / "signoff.stdout").write_text(run.stdout)
        (out / "signoff.stderr").write_text(run.stderr)
    analyse(run)
    state = f"failed, {run.failure}" if run.failure else f"{sum(len(values) for values in run.figures.values())} values"
    report(f"{label} ended in {run.seconds:.1f} s with exit {run.returncode}: {state}")
    return run


def analyse(run):
    """Read the figures of a finished run, and set its failure when it gave none or lost some."""
    out = ROOT / run.out
    run.statuses = row_statuses(run.stdout)
    run.digests = netlist_digests(out) if out.is_dir() else {}
    run.titles = netlist_titles(out) if out.is_dir() else {}
    try:
        run.netlist = netlist_statement(run.stdout)
        if is_trim(run.bench):
            if not run.samples:
                raise RecordError("the trim bench needs a sample count")
            run.sample_rows = read_samples(out / "spec", run.corner, run.samples, run.conditions, run.bench, run.names)
            lost = [error for _, figures, error in run.sample_rows if figures is None]
            if lost:
                said = summary_line(run.stdout, run.bench, run.corner)
                raise RecordError(f"{len(lost)} of {run.samples} samples gave no figures ({lost[0]})" + (f"; signoff: {said}" if said else ""))
            run.figures = {name: [figures[name] for _, figures, _ in run.sample_rows] for name in run.names}
        else:
            # a command bench prints its figures into command.log beside the header it was given
            setup, log, what = ("header.spice", "command.log", "the header") if run.kind == "command" else ("run.sp", "run.log", "the deck")
            folder = run.folder()
            if run.conditions is not None:
                check_conditions((folder / setup).read_text(errors="replace"), run.conditions, what)
            run.figures = deck_figures(run.stdout, folder / log, run.bench, run.corner, run.at)
        if not run.digests:
            raise RecordError("signoff wrote no netlist for the run")
    except RecordError as failure:
        run.failure = run.failure or str(failure)
    except OSError as failure:
        run.failure = run.failure or f"the run's files can't be read: {failure}"

    # A non-zero exit with every row met is not explained by a limit, so it voids the run.
    if run.failure is None and run.returncode != 0 and all(status.startswith("met") for status in run.statuses.values()):
        last = (run.stderr.strip() or run.stdout.strip()).splitlines()
        run.failure = f"signoff exited with {run.returncode}" + (f": {last[-1]}" if last else "")
    return run


def run_all(runs, parallel, report):
    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel) as pool:
        try:
            return [future.result() for future in [pool.submit(simulate, run, report) for run in runs]]
        except BaseException:
            # The runs have their own sessions, so an interrupt does not reach them.
            pool.shutdown(wait=False, cancel_futures=True)
            for process in list(LIVE):
                stop(process)
            raise


# record text

def number(value):
    return f"{value:.6g}"


def estimate_text(estimate, scale=1.0, digits=3):
    return f"{estimate.value * scale:.{digits}f} ({estimate.low * scale:.{digits}f} to {estimate.high * scale:.{digits}f})"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines + [""]


def source_text(runs, revision_before, revision_after):
    netlists = sorted({run.netlist for run in runs if run.netlist})
    digests = sorted({f"{name} {digest}" for run in runs for name, digest in run.digests.items()})
    lines = [f"The tree was at {revision_before.describe()} when the runs started"
             + (", and unchanged when they ended." if revision_after == revision_before else f", and at {revision_after.describe()} when they ended.")]
    named = " or ".join(f'"{netlist}"' for netlist in netlists) or "nothing"
    lines.append(f"signoff named the netlist of the runs as {named} (sha256 {', '.join(digests) or 'none'}).")
    titles = sorted({f'{name} "{title}"' for run in runs for name, title in run.titles.items()})
    lines.append(f"The first line of each netlist reads: {', '.join(titles) or 'no netlist was read'}.")
    return lines


def source_failures(runs, revision_before, revision_after):
    failures = []
    if revision_after != revision_before:
        failures.append("the tree changed while the runs went on, so the runs may not share one circuit")
    if len({digest for run in runs for digest in run.digests.values()}) > 1:
        failures.append("the runs simulated different netlists")
    return failures


def run_table(runs, first):
    rows = []
    for run in runs:
        per_sample = run.seconds_per_sample()
        missed = [f"{name} {status}" for name, status in run.statuses.items() if not status.startswith("met")]
        rows.append([run.bench, run.corner, run.returncode, "; ".join(missed) or "none", f"{run.seconds:.1f}",
                     f"{per_sample:.2f}" if per_sample else "", run.netlist or "not stated", f"`{shlex.join(run.command())}`"])
    return table([first[0], first[1], "Exit", "Rows signoff did not pass", "Time (s)", "Per sample (s)", "Netlist", "Command"], rows)


def failure_lines(failures):
    if not failures:
        return []
    return ["## Failures", ""] + [f"- {failure}" for failure in failures] + [""]


# crossings

def crossing_cells(row, by_key, corners, locked):
    """A row's cell at each crossing, with its failures where the row holds at every corner."""
    cells, failures = [], []
    held = row.held_at(locked)
    for corner in corners:
        run = by_key.get((row.bench, corner))
        if run is None:
            cells.append("not run")
            continue
        if run.failure:
            cells.append("not measured")
            if held == "every corner":
                failures.append(f"row {row.name} is not measured at {corner}, because the {row.bench} bench failed")
            continue
        try:
            verdict = row_verdict(row, run.figures)
        except RecordError as failure:
            cells.append(f"not measured ({failure})")
            if held == "every corner":
                failures.append(f"row {row.name} is not measured at {corner}: {failure}")
            continue
        where = f" at sample {verdict.index + 1}" if run.samples and not row.statistic else ""
        text = f"{number(verdict.worst)}{where}, {'met' if verdict.met else 'not met'}"
        status = run.statuses.get(row.name)
        if status is None:
            text += ", no signoff verdict"
        elif status.startswith("met") != verdict.met:
            text += f", signoff: {status}"
            failures.append(f"row {row.name} at {corner}: this record says {'met' if verdict.met else 'not met'}, signoff says {status}")
        if not verdict.met and held == "every corner":
            failures.append(f"row {row.name} is not met at {corner}: {number(verdict.worst)} against {row.limit()}")
        cells.append(text)
    return cells, failures


def figure_cell(run, name):
    if run is None:
        return "not run"
    if run.failure:
        return "failed"
    return ", ".join(number(value) for value in run.figures.get(name, [])) or "not printed"


def crossings_record(command, samples, corners, runs, rows, locked, benches, revision_before, revision_after):
    names = list(corners)
    by_key = {(run.bench, run.corner): run for run in runs}
    failures = [f"{run.bench} at {run.corner} failed: {run.failure}" for run in runs if run.failure]
    failures += [f"{bench} at {corner} did not run" for bench in CROSSING_BENCHES for corner in names if (bench, corner) not in by_key]
    failures += source_failures(runs, revision_before, revision_after)

    # rows
    row_lines = []
    for row in rows:
        if row.bench not in CROSSING_BENCHES:
            why = "bench not in the crossings" if row.bench in benches else "no such bench yet"
            row_lines.append([row.name, row.source, row.figure, row.limit(), row.held_at(locked)] + [f"not run ({why})"] * len(names))
            continue
        cells, found = crossing_cells(row, by_key, names, locked)
        failures += found
        row_lines.append([row.name, row.source, row.figure, row.limit(), row.held_at(locked)] + cells)

    # trim reach
    reach_lines = []
    for corner in names:
        run = by_key.get((TRIM_BENCH, corner))
        codes = [figures["code"] for _, figures, _ in run.sample_rows if figures is not None] if run else []
        if not codes:
            reach_lines.append([corner, 0, "-", "-", "-", "-", "not measured"])
            failures.append(f"the trim reach at {corner} is not measured")
            continue
        reach = trim_reach(codes)
        partial = "" if len(codes) == run.samples else f" (of {run.samples})"
        reach_lines.append([corner, f"{len(codes)}{partial}", reach.least, reach.largest, reach.margin_low, reach.margin_high,
                            "met" if reach.met and not partial else "not met" if not reach.met else "incomplete"])
        if not reach.met:
            failures.append(f"the trim reach at {corner} is not met: codes {reach.least} to {reach.largest}")

    text = ["# Crossings of the specification's ranges", "",
            "The locked corners pair the slow process with the worst-case passives and HBT and the fast "
            "process with the highest supply. These runs cover the other pairings that the specification's "
            "ranges allow. Each block's shortest bench ran once at each crossing, and the trim bench ran "
            f"{samples} mismatch samples there.", "",
            f"The figures come from `{command}`, which ran each bench with `signoff sim {CROSSINGS_CONFIG} BENCH "
            "--corner CROSSING`.", *source_text(runs, revision_before, revision_after), "",
            f"**Result: {'failed, see the failures below' if failures else 'every row that holds at every corner is met, and so is the trim reach'}.**", ""]
    text += table(["Crossing", "Process", "VDD (V)", "Temperature (°C)", "Resistors", "Capacitors", "HBT"],
                  [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", corner.res, corner.cap, corner.hbt]
                   for corner in corners.values()])

    text += ["## Rows", "",
             "Each cell holds the worst value at the crossing and its verdict against the limit. A locked row "
             f"comes from {LIMITS}, a project row from {PROJECT} and a crossings row from {CROSSINGS_CONFIG}, "
             "which may add rows to these runs alone. A row held at the typical corner alone, "
             "or a stretch row, is judged for information and fails nothing.", ""]
    text += table(["Row", "File", "Figure", "Limit", "Held at"] + names, row_lines)

    text += ["## Trim reach", "",
             f"The reach is met when every sample's code stays at least {REACH_CODES} codes inside 0 to {CODE_MAX}.", ""]
    text += table(["Crossing", "Samples", "Least code", "Largest code", "Margin to 0", f"Margin to {CODE_MAX}", "Reach"], reach_lines)

    # figures of the deck benches
    text += ["## Figures", ""]
    for bench in CROSSING_BENCHES:
        if bench == TRIM_BENCH:
            continue
        bench_runs = [by_key.get((bench, corner)) for corner in names]
        quantities = []
        for run in filter(None, bench_runs):
            quantities += [name for name in run.figures if name not in quantities]
        lines = [[name] + [figure_cell(run, name) for run in bench_runs] for name in quantities]
        text += [f"### {bench}", ""] + table(["Figure"] + names, lines or [["none"] + ["no figures"] * len(names)])

    # trim samples
    for corner in names:
        run = by_key.get((TRIM_BENCH, corner))
        lines = [[sample] + ([number(figures[name]) for name in RECORD_FIGURES] if figures
                             else [f"failed: {error}"] + [""] * (len(RECORD_FIGURES) - 1))
                 for sample, figures, error in (run.sample_rows if run else [])]
        text += [f"### trim at {corner}", ""] + table(["Sample", *RECORD_FIGURES], lines or [["none"] + ["failed"] * len(RECORD_FIGURES)])

    return runs_section(text, runs, "Crossing", failures)


def runs_section(text, runs, where, failures):
    """Close a record with its table of runs and its failures."""
    text = text + ["## Runs", "", "Per sample is the time of the run times its cores over its samples.", ""]
    text += run_table(runs, ("Bench", where))
    text += failure_lines(failures)
    return "\n".join(text), failures


def bench_kind(entry):
    """Whether a bench of a configuration runs a deck or a command."""
    kinds = [kind for kind in ("deck", "command") if kind in entry]
    if len(kinds) != 1:
        raise RecordError(f"bench {entry.get('name')!r} names {' and '.join(kinds) or 'neither a deck nor a command'}")
    return kinds[0]


def crossings(samples, record, command, report, cores=SIMULATORS):
    corners = sim.corners(ROOT / CROSSINGS_CONFIG)
    locked = list(sim.corners(ROOT / LIMITS))
    rows = load_rows(LIMITS, "locked") + load_rows(PROJECT, "project") + load_rows(CROSSINGS_CONFIG, "crossings")
    entries = {entry["name"]: entry for path in (PROJECT, CROSSINGS_CONFIG) for entry in sim.load_toml(ROOT / path).get("bench", [])}
    benches = set(entries)
    missing = [bench for bench in CROSSING_BENCHES if bench not in benches]
    if missing:
        raise RecordError(f"{PROJECT} and {CROSSINGS_CONFIG} define no bench {', '.join(missing)}")

    # run the long trim runs first, so the short ones fill the other slot
    runs = [Run(CROSSINGS_CONFIG, bench, name, BUILD / f"crossings.{name}.{bench}", samples if bench == TRIM_BENCH else None,
                conditions=corner, names=RECORD_FIGURES, kind=bench_kind(entries[bench]))
            for bench in (TRIM_BENCH, *[name for name in CROSSING_BENCHES if name != TRIM_BENCH]) for name, corner in corners.items()]
    revision_before = tree_state()
    report(f"{len(runs)} runs at {', '.join(corners)}, {cores} at a time, on {revision_before.describe()}")
    runs = run_all(runs, cores, report)
    revision_after = tree_state()

    # order the runs as the benches and crossings are listed
    runs.sort(key=lambda run: (CROSSING_BENCHES.index(run.bench), list(corners).index(run.corner)))
    text, failures = crossings_record(command, samples, corners, runs, rows, locked, benches, revision_before, revision_after)
    write_record(record, text, report)
    for failure in failures:
        report(f"failure: {failure}")
    return 1 if failures else 0


# mismatch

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
    vref2: Estimate
    level2: dict
    largest_tc2: float
    largest_sample2: int
    counts: list
    pinned_low: list
    pinned_high: list


def tc_figures(values):
    return {"mean": mean_estimate(values), "sigma": sigma_estimate(values), "mean_2sigma": mean_plus_two_sigma(values)}


def level(values):
    """Mean, least and greatest of an output over the samples, in volts."""
    values = np.asarray(values, dtype=float)
    return {"mean": float(values.mean()), "least": float(values.min()), "greatest": float(values.max())}


def spread(samples):
    """Statistics of one corner's trimmed samples, given as (number, figures) pairs."""
    if len(samples) < 2:
        raise RecordError(f"{len(samples)} samples, at least 2 are needed")
    try:
        values = {name: [figures[name] for _, figures in samples] for name in RECORD_FIGURES}
    except KeyError as missing:
        raise RecordError(f"a sample has no {missing.args[0]}") from None
    largest = int(np.argmax(values["tc_ppm"]))
    largest2 = int(np.argmax(values["tc2_ppm"]))
    return Spread(len(samples), tc_figures(values["tc_ppm"]), tc_figures(values["tc_untrimmed_ppm"]),
                  spread_estimate(values["vref_v"]), spread_estimate(values["vref_untrimmed_v"]),
                  level(values["vref_v"]), level(values["vref_untrimmed_v"]), float(values["tc_ppm"][largest]), samples[largest][0],
                  tc_figures(values["tc2_ppm"]), spread_estimate(values["vref2_v"]), level(values["vref2_v"]),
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
            "judged at the code that VREF was given.", "",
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
                                       ("VREF2", "after trim", result.tc2)):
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
              estimate_text(result.vref2, 100)]
             for corner, result in spreads.items()]
    text += ["## Spread at 27 °C", "", "Figures are sigma/mean in percent.", ""]
    text += table(["Corner", "Samples", "VREF after trim (vref_v)", "VREF before trim (vref_untrimmed_v)", "VREF2 after trim (vref2_v)"],
                  lines or [["none", "", "", "", ""]])

    # levels
    lines = [[corner, result.samples, output, label, *(f"{figures[key]:.5f}" for key in ("mean", "least", "greatest"))]
             for corner, result in spreads.items()
             for output, label, figures in (("VREF", "after trim", result.level), ("VREF", "before trim", result.level_untrimmed),
                                            ("VREF2", "after trim", result.level2))]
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
                names=RECORD_FIGURES)
            for name, corner in corners.items()]
    revision_before = tree_state()
    report(f"{samples} samples at each of {', '.join(corners)}, on {revision_before.describe()}")
    runs = run_all(runs, 1, report)
    revision_after = tree_state()
    text, failures = mismatch_record(command, samples, runs, revision_before, revision_after, limits["tc_trimmed"].maximum,
                                     project["tc2"].maximum)
    write_record(record, text, report)
    for failure in failures:
        report(f"failure: {failure}")
    return 1 if failures else 0


# trim at the tester's errors

CHARACTERISATION_KEYS = ("vref_v", "d_mv", "ends_mv", "tc_ppm", "slope_room_uv", "slope_warm_uv")


@dataclasses.dataclass(frozen=True)
class Budget:
    step_mv: float
    step_codes: tuple
    slope_room_uv: float
    slope_warm_uv: float
    reading_error_mv: float
    temperature_error_c: float

    @property
    def d_per_c_mv(self):
        """Shift of d when the part sits one degree above both set points."""
        return (self.slope_warm_uv - self.slope_room_uv) * 1e-3

    @property
    def worst_per_c_mv(self):
        """Largest shift of d for one degree off at each set point, in any direction."""
        return (abs(self.slope_room_uv) + abs(self.slope_warm_uv)) * 1e-3

    @property
    def error_mv(self):
        return abs(self.reading_error_mv) + abs(self.temperature_error_c) * self.worst_per_c_mv

    @property
    def met(self):
        return self.error_mv < self.step_mv


def code_steps(rows):
    """Step of d from each code to the next, from a characterisation of every code."""
    if [row.get("code") for row in rows] != list(range(CODE_MAX + 1)):
        raise RecordError(f"the characterisation does not hold codes 0 to {CODE_MAX} in order")
    for row in rows:
        for key in CHARACTERISATION_KEYS:
            value = row.get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RecordError(f"the characterisation gives code {row['code']} {key} = {value!r}")
    steps = np.diff([row["d_mv"] for row in rows])
    if np.any(steps <= 0):
        raise RecordError("d does not rise with code in the characterisation")
    return steps


def reading_budget(rows, reading_error_mv, temperature_error_c):
    """The stated errors against the least step of d between neighbouring codes."""
    steps = code_steps(rows)
    least = int(np.argmin(steps))
    read = rows[trim.CODE_READ]
    return Budget(float(steps[least]), (least, least + 1), read["slope_room_uv"], read["slope_warm_uv"],
                  abs(reading_error_mv), abs(temperature_error_c))


def code_penalty(rows):
    """The code of least box TC, its worse neighbour, and the TC that the neighbour adds."""
    code_steps(rows)
    tc = [row["tc_ppm"] for row in rows]
    best = int(np.argmin(tc))
    worse = max((code for code in (best - 1, best + 1) if 0 <= code <= CODE_MAX), key=lambda code: tc[code])
    return best, worse, tc[worse] - tc[best]


def bench_errors(command):
    """Tester errors of a trim bench, from its command."""
    if not isinstance(command, str) or shlex.split(command)[:3] != ["python3", "-m", "nair.trim"]:
        raise RecordError(f"the command {command!r} does not run python3 -m nair.trim")
    try:
        return trim.tester_errors(command)
    except ValueError as failure:
        raise RecordError(str(failure)) from None


def move_direction(reading_error_mv, temperature_error_c, d_per_c_mv):
    """Sign of the code move that an error can cause. The map lowers the code as d rises."""
    return -int(np.sign(reading_error_mv + temperature_error_c * d_per_c_mv))


@dataclasses.dataclass(frozen=True)
class Shift:
    moved: list
    far: list
    wrong_way: list
    clipped: list
    other_parts: list


def compare_samples(base, samples, reading_error_mv, temperature_error_c, direction):
    """Codes of a run against the error-free run, with samples given as (number, figures) pairs.

    A sample whose untrimmed figures differ from the error-free run's is another part, and so is
    one whose d is not shifted by exactly the reading error when the temperatures are right.
    """
    reference = dict(base)
    if sorted(reference) != sorted(number for number, _ in samples) or len(reference) != len(samples):
        raise RecordError("the run does not hold the same samples as the error-free run")
    moved, far, wrong_way, clipped, other_parts = [], [], [], [], []
    for number, figures in samples:
        before = reference[number]
        same = all(math.isclose(figures[name], before[name], rel_tol=1e-7) for name in ("vref_untrimmed_v", "tc_untrimmed_ppm"))
        if temperature_error_c == 0:
            same = same and abs(figures["d_code8_mv"] - before["d_code8_mv"] - reading_error_mv) < 1e-5
        if not same:
            other_parts.append(number)
        move = figures["code"] - before["code"]
        if move:
            moved.append((number, before["code"], figures["code"]))
        if abs(move) > 1:
            far.append(number)
        if move and direction is not None and int(np.sign(move)) != direction:
            wrong_way.append(number)
        if figures.get("clipped"):
            clipped.append(number)
    return Shift(moved, far, wrong_way, clipped, other_parts)


def signed(value):
    return f"{value:+g}" if value else "0"


def sample_list(numbers):
    return ", ".join(map(str, numbers)) or "none"


def characterise_netlist(netlist, corner, folder, report):
    """Every code at the corner without mismatch, on one netlist."""
    folder = (ROOT / folder).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(sim.header(corner) + "\n")
    with sim.Simulator(header, netlist, corner.vdd, folder / "ngspice") as simulator:
        return trim.characterisation(simulator, report=lambda text: report(f"characterisation: {text}"))


def run_netlist(run):
    found = sorted((ROOT / run.out / "netlists").glob("*.spice"))
    if len(found) != 1:
        raise RecordError(f"the {run.bench} run left {len(found)} netlists, not one")
    return found[0]


def tolerance_record(command, samples, corner, runs, errors, rows, characterisation_failure, netlist,
                     revision_before, revision_after, tc_limit):
    failures = [f"{run.bench} failed: {run.failure}" for run in runs if run.failure]
    failures += source_failures(runs, revision_before, revision_after)
    base = runs[0]
    reading_error = max(abs(errors[run.bench][0]) for run in runs)
    temperature_error = max(abs(errors[run.bench][1]) for run in runs)

    # characterisation and budget
    budget = penalty = fitted = None
    if characterisation_failure:
        failures.append(f"the characterisation failed: {characterisation_failure}")
    else:
        try:
            budget = reading_budget(rows, reading_error, temperature_error)
            penalty = code_penalty(rows)
            fitted = trim.fit_map([row["code"] for row in rows], [row["d_mv"] for row in rows], [row["ends_mv"] for row in rows])
        except (RecordError, trim.MeasurementError) as failure:
            failures.append(f"the characterisation can't be used: {failure}")
    if budget and not budget.met:
        failures.append(f"the stated errors move d by up to {budget.error_mv:.3f} mV, not less than the least step of {budget.step_mv:.3f} mV")
    if fitted and fitted != trim.DESIGN_MAP:
        failures.append(f"the characterisation fits {fitted}, but the trim uses {trim.DESIGN_MAP}")

    # each run against the error-free one
    shifts, spreads = {}, {}
    for run in runs:
        if run.failure:
            continue
        pairs = [(number, figures) for number, figures, _ in run.sample_rows]
        spreads[run.bench] = tc_figures([figures["tc_ppm"] for _, figures in pairs])
        if spreads[run.bench]["mean_2sigma"].value > tc_limit:
            failures.append(f"{run.bench}: mean + 2 sigma of the trimmed TC is {spreads[run.bench]['mean_2sigma'].value:.2f} ppm/°C, over {tc_limit:g}")
        if base.failure:
            continue
        reading_mv, temperature_c = errors[run.bench]
        direction = None if temperature_c and budget is None else move_direction(reading_mv, temperature_c, budget.d_per_c_mv if budget else 0.0)
        try:
            shift = compare_samples([(number, figures) for number, figures, _ in base.sample_rows], pairs, reading_mv, temperature_c, direction)
        except RecordError as failure:
            failures.append(f"{run.bench}: {failure}")
            continue
        shifts[run.bench] = shift
        for samples_found, what in ((shift.far, "moved by more than one code"), (shift.wrong_way, "moved against the error"),
                                    (shift.other_parts, "are not the parts of the error-free run")):
            if samples_found:
                failures.append(f"{run.bench}: samples {sample_list(samples_found)} {what}")

    text = ["# Trim at the tester's accuracy", "",
            "The production trim reads d = V(70 °C) - V(27 °C) at code 8, maps it to a code and applies it. A tester "
            "that reads d wrong, or holds the part at other temperatures than the set points, can pick another code. "
            f"The same {samples} mismatch samples at {corner.name} were trimmed once with an exact tester and once "
            "with each stated error in each direction.", "",
            f"The figures come from `{command}`, which ran `signoff sim {TOLERANCE_CONFIG} BENCH --corner {corner.name} "
            f"--samples {samples}` for each bench below and then characterised every code at {corner.name} without "
            f"mismatch on the netlist of the error-free run ({netlist or 'none, see the failures'}), with the trim's own "
            "characterisation.", *source_text(runs, revision_before, revision_after), "",
            f"**Result: {'failed, see the failures below' if failures else 'every part stayed within one code of its error-free code, and mean + 2 sigma of the trimmed TC stayed within the limit in every run'}.**", ""]

    # stated accuracy
    text += ["## The production reading", "",
             "You must read d and hold both set points within these bounds:", ""]
    text += table(["Quantity", "Stated error"],
                  [["d at code 8", f"±{reading_error:g} mV"],
                   ["Temperature of the part at 27 °C and at 70 °C", f"±{temperature_error:g} °C"]])
    if budget:
        room, warm = budget.slope_room_uv, budget.slope_warm_uv
        cancel = "the same figure here, because the two slopes have opposite signs" if room * warm < 0 else \
            "more than a common offset gives, because the two slopes have the same sign"
        text += [
            "The map picks the code whose predicted d lies nearest to its target, so an error in d below the least "
            f"step of d between neighbouring codes moves the code by one at most. The least step is {budget.step_mv:.3f} mV "
            f"(code {budget.step_codes[0]} to {budget.step_codes[1]}).", "",
            f"At code 8, VREF moves by {room:+.1f} µV/°C at 27 °C and {warm:+.1f} µV/°C at 70 °C. A part that sits 1 °C "
            f"above both set points is read with d off by {budget.d_per_c_mv * 1e3:+.1f} µV. Errors of up to 1 °C at each set "
            f"point, in any direction, move d by at most {budget.worst_per_c_mv * 1e3:.1f} µV, {cancel}.", "",
            f"Alone, the reading of d may be off by {budget.step_mv:.3f} mV, or each temperature by "
            f"{budget.step_mv / budget.worst_per_c_mv:.1f} °C. With both stated errors at once, d is off by at most "
            f"{abs(budget.reading_error_mv):g} + {abs(budget.temperature_error_c):g} × {budget.worst_per_c_mv:.3f} = "
            f"{budget.error_mv:.3f} mV, which is {100 * budget.error_mv / budget.step_mv:.0f} % of the least step.", ""]
    if penalty:
        best, worse, added = penalty
        text += [f"One code away from the code of least box TC (code {best}) adds at most {added:.2f} ppm/°C (code {worse}) "
                 f"on the typical part, far inside the {tc_limit:g} ppm/°C of row tc_trimmed.", ""]
    if rows and budget:
        steps = code_steps(rows)
        lines = [[row["code"], f"{row['vref_v']:.5f}", f"{row['d_mv']:+.3f}", f"{steps[row['code']]:.3f}" if row["code"] < CODE_MAX else "",
                  f"{row['ends_mv']:+.3f}", f"{row['tc_ppm']:.2f}", f"{row['slope_room_uv']:+.1f}", f"{row['slope_warm_uv']:+.1f}"]
                 for row in rows]
        text += ["### Characterisation", "",
                 f"Every code at {corner.name} without mismatch, on the netlist named above.", ""]
        text += table(["Code", "VREF at 27 °C (V)", "d (mV)", "Step to the next code (mV)", "V(70 °C) - V(0 °C) (mV)",
                       "Box TC (ppm/°C)", "dVREF/dT at 27 °C (µV/°C)", "dVREF/dT at 70 °C (µV/°C)"], lines)
    if fitted:
        design = trim.DESIGN_MAP
        text += ["The map fitted to these codes and the map that the trim uses:", ""]
        text += table(["Map", "slope_mv", "offset_codes", "target_mv"],
                      [["fitted", f"{fitted.slope_mv:g}", f"{fitted.offset_codes:g}", f"{fitted.target_mv:g}"],
                       ["DESIGN_MAP", f"{design.slope_mv:g}", f"{design.offset_codes:g}", f"{design.target_mv:g}"]])

    # runs
    lines = []
    for run in runs:
        reading_mv, temperature_c = errors[run.bench]
        shift, spread_figures = shifts.get(run.bench), spreads.get(run.bench)
        if run.failure:
            lines.append([run.bench, signed(reading_mv), signed(temperature_c), "failed", "", "", "", "", "", ""])
            continue
        clipped = [number for number, figures, _ in run.sample_rows if figures["clipped"]]
        lines.append([run.bench, signed(reading_mv), signed(temperature_c),
                      len(shift.moved) if shift else "not compared", sample_list(shift.far) if shift else "",
                      sample_list(shift.wrong_way) if shift else "", sample_list(clipped),
                      estimate_text(spread_figures["mean"], digits=2), estimate_text(spread_figures["sigma"], digits=2),
                      estimate_text(spread_figures["mean_2sigma"], digits=2)])
    text += ["## Runs at the stated errors", "",
             "A positive temperature error puts the part above both set points. Codes moved counts the samples whose "
             "code differs from the error-free run. A clipped sample asked for more than half a code past 0 or past 15 "
             "and was given the end code. TC figures are the box TC after trim from 0 to 70 °C in ppm/°C, with 95 % "
             "intervals as in the mismatch record.", ""]
    text += table(["Bench", "Reading error (mV)", "Temperature error (°C)", "Codes moved", "Moved more than one code",
                   "Moved against the error", "Clipped", "Mean TC", "Sigma", "Mean + 2 sigma"], lines)
    moved_lines = [[bench, ", ".join(f"{number} ({old} to {new})" for number, old, new in shift.moved) or "none"]
                   for bench, shift in shifts.items() if bench != base.bench]
    text += ["Samples whose code moved, with the code without and with the error:", ""]
    text += table(["Bench", "Samples"], moved_lines or [["none", "no run was compared"]])

    # samples
    if not base.failure:
        header = ["Sample", "d without error (mV)"] + [run.bench for run in runs]
        lines = []
        for index, (number, figures, _) in enumerate(base.sample_rows):
            cells = [number, f"{figures['d_code8_mv']:+.3f}"]
            for run in runs:
                if run.failure:
                    cells.append("failed")
                    continue
                found = run.sample_rows[index][1]
                cells.append(f"{found['code']}, {found['tc_ppm']:.2f}" + (", clipped" if found["clipped"] else ""))
            lines.append(cells)
        text += ["## Samples", "", "Each cell holds the code and the box TC after trim (ppm/°C).", ""]
        text += table(header, lines)

    return runs_section(text, runs, "Corner", failures)


def trim_tolerance(samples, record, command, report, cores=SIMULATORS):
    corner = sim.corners(ROOT / LIMITS)[TYPICAL]
    limits = {row.name: row for row in load_rows(LIMITS, "locked")}
    if "tc_trimmed" not in limits or limits["tc_trimmed"].maximum is None:
        raise RecordError(f"{LIMITS} has no row tc_trimmed with a max")

    # benches and their errors
    project = {entry.get("name"): entry for entry in sim.load_toml(ROOT / PROJECT).get("bench", [])}
    if TRIM_BENCH not in project:
        raise RecordError(f"{PROJECT} has no bench {TRIM_BENCH}")
    errors = {TRIM_BENCH: bench_errors(project[TRIM_BENCH].get("command"))}
    if errors[TRIM_BENCH] != (0.0, 0.0):
        raise RecordError(f"the {TRIM_BENCH} bench of {PROJECT} carries tester errors")
    for entry in sim.load_toml(ROOT / TOLERANCE_CONFIG).get("bench", []):
        name = entry.get("name", "")
        if not is_trim(name) or name in errors:
            raise RecordError(f"{TOLERANCE_CONFIG}: bench {name!r} is not a new trim_NAME bench")
        errors[name] = bench_errors(entry.get("command"))
        if errors[name] == (0.0, 0.0):
            raise RecordError(f"{TOLERANCE_CONFIG}: bench {name} carries no tester error")
    if len(errors) < 2:
        raise RecordError(f"{TOLERANCE_CONFIG} adds no trim bench with tester errors")

    # the runs, then the characterisation on the error-free run's netlist
    runs = [Run(TOLERANCE_CONFIG, bench, TYPICAL, BUILD / f"tolerance.{TYPICAL}.{bench}", samples, conditions=corner,
                names=TOLERANCE_FIGURES) for bench in errors]
    revision_before = tree_state()
    report(f"{len(runs)} runs of {samples} samples at {TYPICAL}, {cores} at a time, on {revision_before.describe()}")
    runs = run_all(runs, cores, report)
    rows, characterisation_failure, netlist = None, None, None
    try:
        netlist = run_netlist(runs[0])
        rows = characterise_netlist(netlist, corner, BUILD / "tolerance.characterise", report)
    except (RecordError, sim.SimulationError, trim.MeasurementError, OSError) as failure:
        characterisation_failure = str(failure)
    revision_after = tree_state()
    if revision_after != revision_before:
        raise RecordError(f"the inputs changed while the runs went on (from {revision_before.describe()} "
                          f"to {revision_after.describe()}), so no record is written")

    shown = netlist.relative_to(ROOT) if netlist else None
    text, failures = tolerance_record(command, samples, corner, runs, errors, rows, characterisation_failure, shown,
                                      revision_before, revision_after, limits["tc_trimmed"].maximum)
    write_record(record, text, report)
    for failure in failures:
        report(f"failure: {failure}")
    return 1 if failures else 0


def write_record(path, text, report):
    path = Path(path)
    path = path if path.is_absolute() else ROOT / path
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    report(f"wrote {path}")


def check_cores(parser, cores):
    if cores < 1 or cores > (os.cpu_count() or 1):
        parser.error(f"--cores must be from 1 to the {os.cpu_count()} cores of this machine")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    defaults = {"crossings": (CROSSING_SAMPLES, CROSSINGS_RECORD), "mismatch": (MISMATCH_SAMPLES, MISMATCH_RECORD),
                "trim-tolerance": (TOLERANCE_SAMPLES, TOLERANCE_RECORD)}
    parser = argparse.ArgumentParser(prog="python3 -m nair.records", description="Write a crossing, mismatch or trim-tolerance record of nair.")
    parser.add_argument("record_kind", choices=tuple(defaults))
    parser.add_argument("--samples", type=int, help="mismatch samples (default: " +
                        ", ".join(f"{samples} for {kind}" for kind, (samples, _) in defaults.items()) + ")")
    parser.add_argument("--record", type=Path, help="where to write the record (default: " +
                        ", ".join(str(path) for _, path in defaults.values()) + ")")
    parser.add_argument("--cores", type=int, default=SIMULATORS,
                        help=f"simulator processes at once, one thread each (default: {SIMULATORS})")
    args = parser.parse_args(argv)
    full, default = defaults[args.record_kind]
    samples = full if args.samples is None else args.samples
    record = args.record or default
    report = lambda text: progress(args.record_kind, text)

    # A short trial must not replace the committed record.
    if samples < 2:
        parser.error("--samples must be at least 2")
    check_cores(parser, args.cores)
    if samples != full and (ROOT / record).resolve() == (ROOT / default).resolve():
        parser.error(f"{default} holds the run with {full} samples; give --record for a trial with {samples}")

    command = shlex.join(["python3", "-m", "nair.records", *argv])

    # end on SIGTERM through the same path as an interrupt, so the runs in flight are stopped
    signal.signal(signal.SIGTERM, lambda *_: sys.exit(128 + signal.SIGTERM))
    try:
        if args.record_kind == "crossings":
            return crossings(samples, record, command, report, args.cores)
        if args.record_kind == "trim-tolerance":
            return trim_tolerance(samples, record, command, report, args.cores)
        return mismatch(samples, record, command, report, args.cores)
    except (RecordError, sim.SimulationError, OSError) as failure:
        report(f"failed, {failure}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
