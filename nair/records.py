# What the records share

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

from nair import sim
from nair.trim import CODE_MAX

ROOT = sim.ROOT
LIMITS = Path("signoff/nair.limits.toml")
PROJECT = Path("signoff/nair.toml")
BUILD = Path("build/signoff")
INPUTS = ("circuits/", "benches/", "nair/", "signoff/", "records/")

TRIM_BENCH = "trim"
TRIM_FIGURES = ("code", "d_code8_mv", "vref_untrimmed_v", "tc_untrimmed_ppm", "vref_v", "tc_ppm")
TAP_TRIM_FIGURES = ("vref2_v", "tc2_ppm")
RECORD_FIGURES = (*TRIM_FIGURES, *TAP_TRIM_FIGURES)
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


def tc_figures(values):
    return {"mean": mean_estimate(values), "sigma": sigma_estimate(values), "mean_2sigma": mean_plus_two_sigma(values)}


# trim codes

def trim_code(value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise RecordError(f"trim code {value!r} is not a number") from None
    if not (math.isfinite(number) and number == int(number) and 0 <= number <= CODE_MAX):
        raise RecordError(f"trim code {value!r} is not an integer from 0 to {CODE_MAX}")
    return int(number)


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


def record_corners(crossings, names=None):
    """The locked corners, then the crossings of a configuration such as the crossing record's, or those named."""
    locked = sim.corners(ROOT / LIMITS)
    found = sim.corners(ROOT / crossings)
    shared = sorted(set(locked) & set(found))
    if shared:
        raise RecordError(f"{', '.join(shared)} is both a locked corner and a crossing")
    corners = {**locked, **found}
    unknown = [name for name in names or [] if name not in corners]
    if unknown:
        raise RecordError(f"no corner or crossing named {', '.join(unknown)}")
    return {name: corners[name] for name in names} if names else corners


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


def runs_section(text, runs, where, failures):
    """Close a record with its table of runs and its failures."""
    text = text + ["## Runs", "", "Per sample is the time of the run times its cores over its samples.", ""]
    text += run_table(runs, ("Bench", where))
    text += failure_lines(failures)
    return "\n".join(text), failures


def write_record(path, text, failures, report):
    """Write a record and report its failures. The exit status is 1 when there are any."""
    path = Path(path)
    path = path if path.is_absolute() else ROOT / path
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    report(f"wrote {path}")
    for failure in failures:
        report(f"failure: {failure}")
    return 1 if failures else 0


# command line

def check_cores(parser, cores):
    if cores < 1 or cores > (os.cpu_count() or 1):
        parser.error(f"--cores must be from 1 to the {os.cpu_count()} cores of this machine")


def run_record(write, report):
    """Write a record, and report the reason when it can't be written."""
    # end on SIGTERM through the same path as an interrupt, so the runs in flight are stopped
    signal.signal(signal.SIGTERM, lambda *_: sys.exit(128 + signal.SIGTERM))
    try:
        return write()
    except (RecordError, sim.SimulationError, OSError) as failure:
        report(f"failed, {failure}")
        return 1


def record_command(argv, kind, description, write, full, default):
    """Read the command line of a record over mismatch samples, then run write(samples, record, command, report, cores)."""
    argv = sys.argv[1:] if argv is None else argv
    module = f"nair.{kind.replace('-', '_')}"
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}", description=description)
    parser.add_argument("--samples", type=int, default=full, help=f"mismatch samples (default: {full})")
    parser.add_argument("--record", type=Path, default=default, help=f"where to write the record (default: {default})")
    parser.add_argument("--cores", type=int, default=SIMULATORS,
                        help=f"simulator processes at once, one thread each (default: {SIMULATORS})")
    args = parser.parse_args(argv)
    report = lambda text: progress(kind, text)

    # A short trial must not replace the committed record.
    if args.samples < 2:
        parser.error("--samples must be at least 2")
    check_cores(parser, args.cores)
    if args.samples != full and (ROOT / args.record).resolve() == (ROOT / default).resolve():
        parser.error(f"{default} holds the run with {full} samples; give --record for a trial with {args.samples}")

    command = shlex.join(["python3", "-m", module, *argv])
    return run_record(lambda: write(args.samples, args.record, command, report, args.cores), report)
