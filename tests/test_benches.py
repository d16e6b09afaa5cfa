# Measurements of the bench decks on stand-in cells

import subprocess
import sys
from pathlib import Path

import pytest

from nair import records, sim
from nair.records import RecordError

CASES = Path(__file__).parent / "cases"
BENCHES = records.ROOT / "benches"
VDD = 3.3
LEVEL = 1.0
LEVEL2 = 0.47

# The stand-in cells draw VDD / 3.3 Mohm, less the 10 ohm source's share.
IDD_UA = 1e6 * VDD / (3.3e6 + 10)


def say(text):
    print(f"test_benches: {text}", file=sys.stderr)


def run_bench(tmp_path, bench, cell, parameters, change=None):
    """The committed deck on a stand-in cell at 3.3 V, as ngspice printed it.

    change replaces one line of the deck, such as its analysis, and must match exactly once.
    """
    text = (BENCHES / f"{bench}.sp").read_text()
    assert text.startswith("nair "), f"{bench}.sp has lost its title"
    if change:
        assert text.count(change[0]) == 1, f"{change[0]!r} is not in {bench}.sp exactly once"
        text = text.replace(*change)
    body, end = text.rsplit(".end", 1)
    assert not end.strip(), f"{bench}.sp does not end with .end"
    settings = {"vdd": VDD, **parameters}
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(body + "".join(f".param {name}={value}\n" for name, value in settings.items())
                    + f'.include "{CASES / cell}"\n.end\n')

    # one thread, and no start-up file but this one
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    say(f"{bench} on {cell} with {parameters}" + (" (changed)" if change else ""))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path)},
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=60)
    (tmp_path / f"{bench}.log").write_text(done.stdout)
    assert done.returncode == 0, done.stdout[-2000:]
    assert "Circuit: nair" in done.stdout
    return done.stdout


def figure(text, name):
    """One figure as the crossing record reads it from a run log."""
    values = records.logged_values(text, name)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


def figures(text, names):
    return {name: figure(text, name) for name in names}


def failed(text, name):
    """Whether a figure is printed, but not as a number."""
    with pytest.raises(RecordError, match="not a number"):
        records.logged_values(text, name)
    return True


# drop-outs

DROPOUT_FIGURES = ("vref_before", "vref2_before", "vref_peak1", "vref_peak2", "vref_peak3", "overshoot_pct", "vref2_peak1",
                   "vref2_peak2", "vref2_peak3", "overshoot2_pct", "vref_at_1ms", "error_pct", "vref2_at_1ms", "error2_pct",
                   "vref2_peak_v", "vref_v", "vref2_v", "idd_ua")


@pytest.mark.parametrize("errors", [(0.004, -0.009, 0.002), (-0.009, 0.004, 0.002), (0.002, 0.004, -0.009)])
def test_dropout_error_half_a_millisecond_after_each_return(tmp_path, errors):
    # the largest of the three errors counts, by its size and whatever its sign
    parameters = {"level": LEVEL, "level2": LEVEL2, **{f"err{number}": error for number, error in enumerate(errors, 1)}}
    text = run_bench(tmp_path, "dropout", "benches_dropout_settle_cell.sp", parameters)
    assert sim.first_error(text) is None
    for number, error in enumerate(errors, 1):
        assert figure(text, f"vref2_500us{number}") == pytest.approx(LEVEL2 * (1 + error), rel=1e-6)
    assert figure(text, "error2_500us_pct") == pytest.approx(0.9, abs=1e-4)
    assert figure(text, "error2_pct") == pytest.approx(0.0, abs=1e-6)


def test_dropout_error_half_a_millisecond_after_a_return_needs_the_reads(tmp_path):
    # a run cut short before the last return has no third read
    parameters = {"level": LEVEL, "level2": LEVEL2, "err1": 0.004, "err2": 0.001, "err3": 0.002}
    text = run_bench(tmp_path, "dropout", "benches_dropout_settle_cell.sp", parameters,
                     change=(".tran 1u 4.926m 0 0.2u", ".tran 1u 3.9m 0 0.2u"))
    assert failed(text, "error2_500us_pct")


def dropout(bumps, bumps2, level2=LEVEL2, late=-0.004, late2=0.003, early=0.1, early2=0.08):
    return {"level": LEVEL, "level2": level2, "early": early, "early2": early2, "late": late, "late2": late2,
            **{f"bump{number}": bump for number, bump in enumerate(bumps, 1)},
            **{f"bump2_{number}": bump for number, bump in enumerate(bumps2, 1)}}


@pytest.mark.parametrize("bumps, bumps2", [
    ((0.05, 0.03, 0.01), (0.02, 0.04, 0.06)),
    ((0.01, 0.03, 0.05), (0.06, 0.04, 0.02)),
    ((0.01, 0.05, 0.03), (0.02, 0.06, 0.04)),
])
def test_dropout_known_answers(tmp_path, bumps, bumps2):
    text = run_bench(tmp_path, "dropout", "benches_dropout_cell.sp", dropout(bumps, bumps2))
    assert sim.first_error(text) is None
    found = figures(text, DROPOUT_FIGURES)

    # levels before the first drop-out, past the early bumps
    assert found["vref_before"] == pytest.approx(LEVEL, rel=1e-6)
    assert found["vref2_before"] == pytest.approx(LEVEL2, rel=1e-6)

    # each return has its own peak, and the worst one counts
    for number in (1, 2, 3):
        assert found[f"vref_peak{number}"] == pytest.approx(LEVEL * (1 + bumps[number - 1]), rel=1e-6)
        assert found[f"vref2_peak{number}"] == pytest.approx(LEVEL2 * (1 + bumps2[number - 1]), rel=1e-6)
    assert found["overshoot_pct"] == pytest.approx(100 * max(bumps), rel=1e-4)
    assert found["overshoot2_pct"] == pytest.approx(100 * max(bumps2), rel=1e-4)

    # VREF 0.4 % low and VREF2 0.3 % high 1 ms after the last return
    assert found["vref_at_1ms"] == pytest.approx(LEVEL * 0.996, rel=1e-6)
    assert found["error_pct"] == pytest.approx(0.4, rel=1e-4)
    assert found["vref2_at_1ms"] == pytest.approx(LEVEL2 * 1.003, rel=1e-6)
    assert found["error2_pct"] == pytest.approx(0.3, rel=1e-4)

    # the early bump of VREF2 is its highest level over the run
    assert found["vref2_peak_v"] == pytest.approx(LEVEL2 * 1.08, rel=1e-6)
    assert found["vref_v"] == pytest.approx(LEVEL * 0.996, rel=1e-6)
    assert found["vref2_v"] == pytest.approx(LEVEL2 * 1.003, rel=1e-6)
    assert found["idd_ua"] == pytest.approx(IDD_UA, rel=1e-4)


def test_dropout_dips_below_its_level(tmp_path):
    # Levels below the one before the first drop-out are no overshoot, so the figure reads zero.
    text = run_bench(tmp_path, "dropout", "benches_dropout_cell.sp", dropout((-0.02, -0.02, -0.02), (-0.01, -0.01, -0.01), late=-0.03,
                                                                            late2=-0.03, early=0, early2=0))
    assert figure(text, "vref_peak3") == pytest.approx(LEVEL, rel=1e-6)
    assert figure(text, "overshoot_pct") == pytest.approx(0, abs=1e-6)
    assert figure(text, "error_pct") == pytest.approx(3.0, rel=1e-4)


def test_dropout_with_a_dead_vref2_fails(tmp_path):
    text = run_bench(tmp_path, "dropout", "benches_dropout_cell.sp", dropout((0.05, 0.03, 0.01), (0.02, 0.04, 0.06), level2=0))
    assert failed(text, "overshoot2_pct") and failed(text, "error2_pct")
    assert figure(text, "overshoot_pct") == pytest.approx(5.0, rel=1e-4)


def test_dropout_cut_short_fails(tmp_path):
    # the run ends before the read 1 ms after the last return
    text = run_bench(tmp_path, "dropout", "benches_dropout_cell.sp", dropout((0.05, 0.03, 0.01), (0.02, 0.04, 0.06)),
                     (".tran 1u 4.926m 0 0.2u", ".tran 1u 4.7m 0 0.2u"))
    assert "out of interval" in sim.first_error(text)
    assert failed(text, "error_pct") and failed(text, "error2_pct")
    with pytest.raises(RecordError, match="prints no vref_at_1ms"):
        records.logged_values(text, "vref_at_1ms")


# brown-outs

BROWNOUT_FIGURES = ("vref_before", "vref2_before", "vref_peak1", "vref_peak2", "vref_peak3", "vref_peak4", "overshoot_pct",
                    "shallow_overshoot_pct", "vref2_peak1", "vref2_peak2", "vref2_peak3", "vref2_peak4", "overshoot2_pct",
                    "shallow_overshoot2_pct", "vref_at_1ms", "error_pct", "vref2_at_1ms", "error2_pct", "vref_peak_v", "vref2_peak_v",
                    "vref_v", "vref2_v", "idd_ua")


def brownout(bumps, bumps2, level2=LEVEL2, follow2=0.0, late=0.005, late2=-0.002):
    return {"level": LEVEL, "level2": level2, "follow2": follow2, "late": late, "late2": late2,
            **{f"bump{number}": bump for number, bump in enumerate(bumps, 1)},
            **{f"bump2_{number}": bump for number, bump in enumerate(bumps2, 1)}}


@pytest.mark.parametrize("bumps, bumps2", [((0.04, 0.02, 0.015, 0.03), (0.01, 0.03, 0.05, 0.02)),
                                           ((0.02, 0.04, 0.03, 0.015), (0.03, 0.01, 0.02, 0.05))])
def test_brownout_known_answers(tmp_path, bumps, bumps2):
    # the first bump lies inside the first dip, the second after the second return, and so on
    text = run_bench(tmp_path, "brownout", "benches_brownout_cell.sp", brownout(bumps, bumps2))
    assert sim.first_error(text) is None
    found = figures(text, BROWNOUT_FIGURES)
    assert found["vref_before"] == pytest.approx(LEVEL, rel=1e-6)
    assert found["vref2_before"] == pytest.approx(LEVEL2, rel=1e-6)
    for number in (1, 2, 3, 4):
        assert found[f"vref_peak{number}"] == pytest.approx(LEVEL * (1 + bumps[number - 1]), rel=1e-6)
        assert found[f"vref2_peak{number}"] == pytest.approx(LEVEL2 * (1 + bumps2[number - 1]), rel=1e-6)
    assert found["overshoot_pct"] == pytest.approx(100 * max(bumps[:2]), rel=1e-4)
    assert found["overshoot2_pct"] == pytest.approx(100 * max(bumps2[:2]), rel=1e-4)
    assert found["shallow_overshoot_pct"] == pytest.approx(100 * max(bumps[2:]), rel=1e-4)
    assert found["shallow_overshoot2_pct"] == pytest.approx(100 * max(bumps2[2:]), rel=1e-4)
    assert found["vref_peak_v"] == pytest.approx(LEVEL * (1 + max(bumps)), rel=1e-6)
    assert found["vref2_peak_v"] == pytest.approx(LEVEL2 * (1 + max(bumps2)), rel=1e-6)

    # VREF 0.5 % high and VREF2 0.2 % low 1 ms after the last return
    assert found["error_pct"] == pytest.approx(0.5, rel=1e-4)
    assert found["error2_pct"] == pytest.approx(0.2, rel=1e-4)
    assert found["vref_at_1ms"] == found["vref_v"] == pytest.approx(LEVEL * 1.005, rel=1e-6)
    assert found["vref2_at_1ms"] == found["vref2_v"] == pytest.approx(LEVEL2 * 0.998, rel=1e-6)
    assert found["idd_ua"] == pytest.approx(IDD_UA, rel=1e-4)


def test_brownout_dips_reach_their_depths(tmp_path):
    # VREF2 rises by 0.1 V for each volt that AVDD falls, so the dips to 1.5, 1.2, 1.8 and 2.1 V
    # lift it by 0.18, 0.21, 0.15 and 0.12 V
    text = run_bench(tmp_path, "brownout", "benches_brownout_cell.sp",
                     brownout((0, 0, 0, 0), (0, 0, 0, 0), follow2=0.1, late=0, late2=0))
    found = figures(text, ("vref2_before", "vref2_peak1", "vref2_peak2", "vref2_peak3", "vref2_peak4", "overshoot2_pct",
                           "shallow_overshoot2_pct", "vref2_peak_v"))
    assert found["vref2_before"] == pytest.approx(LEVEL2, abs=1e-5)
    for number, lift in enumerate((0.18, 0.21, 0.15, 0.12), 1):
        assert found[f"vref2_peak{number}"] == pytest.approx(LEVEL2 + lift, abs=1e-5)
    assert found["vref2_peak_v"] == pytest.approx(LEVEL2 + 0.21, abs=1e-5)
    assert found["overshoot2_pct"] == pytest.approx(100 * 0.21 / LEVEL2, rel=1e-4)
    assert found["shallow_overshoot2_pct"] == pytest.approx(100 * 0.15 / LEVEL2, rel=1e-4)


def test_brownout_with_a_dead_vref2_fails(tmp_path):
    text = run_bench(tmp_path, "brownout", "benches_brownout_cell.sp", brownout((0.04, 0.02, 0, 0), (0.01, 0.03, 0, 0), level2=0))
    assert failed(text, "overshoot2_pct") and failed(text, "error2_pct") and failed(text, "shallow_overshoot2_pct")
    assert figure(text, "overshoot_pct") == pytest.approx(4.0, rel=1e-4)


def test_brownout_cut_short_fails(tmp_path):
    text = run_bench(tmp_path, "brownout", "benches_brownout_cell.sp", brownout((0.04, 0.02, 0, 0), (0.01, 0.03, 0, 0)),
                     (".tran 1u 5.008m 0 0.2u", ".tran 1u 4.7m 0 0.2u"))
    assert "out of interval" in sim.first_error(text)
    assert failed(text, "error_pct") and failed(text, "error2_pct")


# restart after 1 ms at 0 V

def restart(bump, bump2, level2=LEVEL2):
    return {"level": LEVEL, "level2": level2, "early": 0.1, "early2": 0.08, "bump": bump, "bump2": bump2, "late": 0.002, "late2": -0.006}


@pytest.mark.parametrize("bump, bump2", [(0.03, 0.015), (0.015, 0.03)])
def test_restart_overshoot_after_the_return(tmp_path, bump, bump2):
    text = run_bench(tmp_path, "restart", "benches_restart_cell.sp", restart(bump, bump2))
    assert sim.first_error(text) is None
    found = figures(text, ("vref_before", "vref_peak", "overshoot_pct", "vref2_before", "vref2_peak", "overshoot2_pct", "vref2_peak_v",
                           "error_pct", "error2_pct", "idd_ua", "idd_ratio"))

    # the early bumps before the drop-out do not count, but VREF2's is its highest level
    assert found["vref_before"] == pytest.approx(LEVEL, rel=1e-6)
    assert found["vref_peak"] == pytest.approx(LEVEL * (1 + bump), rel=1e-6)
    assert found["overshoot_pct"] == pytest.approx(100 * bump, rel=1e-4)
    assert found["vref2_before"] == pytest.approx(LEVEL2, rel=1e-6)
    assert found["vref2_peak"] == pytest.approx(LEVEL2 * (1 + bump2), rel=1e-6)
    assert found["overshoot2_pct"] == pytest.approx(100 * bump2, rel=1e-4)
    assert found["vref2_peak_v"] == pytest.approx(LEVEL2 * 1.08, rel=1e-6)
    assert found["error_pct"] == pytest.approx(0.2, rel=1e-4)
    assert found["error2_pct"] == pytest.approx(0.6, rel=1e-4)
    assert found["idd_ua"] == pytest.approx(IDD_UA, rel=1e-4)
    assert found["idd_ratio"] == pytest.approx(1, rel=1e-6)


def test_restart_with_a_dead_vref2_fails(tmp_path):
    text = run_bench(tmp_path, "restart", "benches_restart_cell.sp", restart(0.03, 0.015, level2=0))
    assert failed(text, "overshoot2_pct") and failed(text, "error2_pct")
    assert figure(text, "overshoot_pct") == pytest.approx(3.0, rel=1e-4)


# start-up from a supply ramp

RAMPS = {"startup": ("0.51m", "1.01m"), "fastramp": ("0.501m", "1.001m")}


def ramp(bench, level2=LEVEL2):
    early, late = RAMPS[bench]
    return {"level": LEVEL, "level2": level2, "read_early": early, "read_late": late, "peak": 0.04, "peak2": 0.025,
            "early": 0.02, "late": 0.005, "early2": 0.008, "late2": 0.003}


@pytest.mark.parametrize("bench", sorted(RAMPS))
def test_ramp_known_answers(tmp_path, bench):
    text = run_bench(tmp_path, bench, "benches_ramp_cell.sp", ramp(bench))
    assert sim.first_error(text) is None
    found = figures(text, ("vref_v", "error_pct", "overshoot_pct", "idd_ua", "vref2_v", "vref2_at_1ms", "error2_pct", "vref2_peak_v",
                           "overshoot2_pct", "vref2_at_500us", "error2_500us_pct"))
    assert found["vref_v"] == pytest.approx(LEVEL, rel=1e-6)
    assert found["error_pct"] == pytest.approx(0.5, rel=1e-4)
    assert found["overshoot_pct"] == pytest.approx(4.0, rel=1e-4)
    assert found["idd_ua"] == pytest.approx(IDD_UA, rel=1e-4)

    # VREF2 peaks 2.5 % high, is 0.8 % low at 0.5 ms and 0.3 % low at 1 ms
    assert found["vref2_v"] == pytest.approx(LEVEL2, rel=1e-6)
    assert found["vref2_peak_v"] == pytest.approx(LEVEL2 * 1.025, rel=1e-6)
    assert found["overshoot2_pct"] == pytest.approx(2.5, rel=1e-4)
    assert found["vref2_at_500us"] == pytest.approx(LEVEL2 * 0.992, rel=1e-6)
    assert found["error2_500us_pct"] == pytest.approx(0.8, rel=1e-4)
    assert found["vref2_at_1ms"] == pytest.approx(LEVEL2 * 0.997, rel=1e-6)
    assert found["error2_pct"] == pytest.approx(0.3, rel=1e-4)


@pytest.mark.parametrize("bench", sorted(RAMPS))
def test_ramp_with_a_dead_vref2_fails(tmp_path, bench):
    text = run_bench(tmp_path, bench, "benches_ramp_cell.sp", ramp(bench, level2=0))
    assert failed(text, "overshoot2_pct") and failed(text, "error2_pct") and failed(text, "error2_500us_pct")
    assert figure(text, "overshoot_pct") == pytest.approx(4.0, rel=1e-4)



# start-up from a 3 ms supply ramp

SLOWRAMP_FIGURES = ("vref_v", "vref2_v", "idd_ua", "startup_na", "vref_at_1ms", "error_pct", "vref2_at_1ms", "error2_pct",
                    "vref_at_500us", "error_500us_pct", "vref2_at_500us", "error2_500us_pct", "overshoot_pct", "overshoot2_pct",
                    "vref2_peak_v")


def slowramp(bumps, bumps2, level2=LEVEL2, early=-0.006, late=0.002, early2=0.009, late2=-0.004, startup_na=7.5):
    return {"level": LEVEL, "level2": level2, "bump1": bumps[0], "bump2": bumps[1], "bump2_1": bumps2[0], "bump2_2": bumps2[1],
            "early": early, "late": late, "early2": early2, "late2": late2, "early_na": 100, "startup_na": startup_na}


@pytest.mark.parametrize("bumps, bumps2", [((0.04, 0.02), (0.01, 0.03)), ((0.02, 0.04), (0.03, 0.01))])
def test_slowramp_known_answers(tmp_path, bumps, bumps2):
    text = run_bench(tmp_path, "slowramp", "benches_slowramp_cell.sp", slowramp(bumps, bumps2))
    assert sim.first_error(text) is None
    found = figures(text, SLOWRAMP_FIGURES)
    assert found["vref_v"] == pytest.approx(LEVEL, rel=1e-6)
    assert found["vref2_v"] == pytest.approx(LEVEL2, rel=1e-6)

    # VREF 0.6 % low 0.5 ms and 0.2 % high 1 ms after the ramp; VREF2 0.9 % high, then 0.4 % low
    assert found["vref_at_500us"] == pytest.approx(LEVEL * 0.994, rel=1e-6)
    assert found["error_500us_pct"] == pytest.approx(0.6, rel=1e-4)
    assert found["vref_at_1ms"] == pytest.approx(LEVEL * 1.002, rel=1e-6)
    assert found["error_pct"] == pytest.approx(0.2, rel=1e-4)
    assert found["vref2_at_500us"] == pytest.approx(LEVEL2 * 1.009, rel=1e-6)
    assert found["error2_500us_pct"] == pytest.approx(0.9, rel=1e-4)
    assert found["vref2_at_1ms"] == pytest.approx(LEVEL2 * 0.996, rel=1e-6)
    assert found["error2_pct"] == pytest.approx(0.4, rel=1e-4)

    # the higher of two bumps counts, in either order
    assert found["overshoot_pct"] == pytest.approx(100 * max(bumps), rel=1e-4)
    assert found["overshoot2_pct"] == pytest.approx(100 * max(bumps2), rel=1e-4)
    assert found["vref2_peak_v"] == pytest.approx(LEVEL2 * (1 + max(bumps2)), rel=1e-6)

    # the start-up's 100 nA before the settled window does not count, and its current is part of the supply's
    assert found["startup_na"] == pytest.approx(7.5, rel=1e-4)
    assert found["idd_ua"] == pytest.approx(IDD_UA + 7.5e-3, rel=1e-5)


def test_slowramp_with_a_dead_vref2_fails(tmp_path):
    text = run_bench(tmp_path, "slowramp", "benches_slowramp_cell.sp", slowramp((0.04, 0.02), (0.01, 0.03), level2=0))
    assert failed(text, "overshoot2_pct") and failed(text, "error2_pct") and failed(text, "error2_500us_pct")
    assert figure(text, "overshoot_pct") == pytest.approx(4.0, rel=1e-4)


def test_slowramp_cut_short_fails(tmp_path):
    # ngspice averages a window cut short by the end of the run without a word, and reads 0 for
    # one wholly past it, so the read at the end of the window must stop such a run
    for stop in ("4.7m", "4.4m"):
        text = run_bench(tmp_path, "slowramp", "benches_slowramp_cell.sp", slowramp((0.04, 0.02), (0.01, 0.03)),
                         (".tran 1u 5m 0 1u", f".tran 1u {stop} 0 1u"))
        assert "out of interval" in sim.first_error(text)
    assert failed(text, "error_pct") and failed(text, "overshoot2_pct")


def test_slowramp_needs_the_start_up_port(tmp_path):
    # a cell without the port can't take the deck's instance
    cell = (CASES / "benches_slowramp_cell.sp").read_text().replace(" TRIM3 startup_avdd\n", " TRIM3\n")
    assert cell != (CASES / "benches_slowramp_cell.sp").read_text()
    (tmp_path / "cell.sp").write_text(cell)
    deck = (BENCHES / "slowramp.sp").read_text()
    body = deck.rsplit(".end", 1)[0]
    parameters = {"vdd": VDD, **slowramp((0.04, 0.02), (0.01, 0.03))}
    (tmp_path / "run.sp").write_text(body + "".join(f".param {name}={value}\n" for name, value in parameters.items())
                                     + f'.include "{tmp_path / "cell.sp"}"\n.end\n')
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path)},
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=60)
    assert sim.first_error(done.stdout) is not None or done.returncode != 0


# ripple

def ripple(tail_from="100u", tail_to="101u", tail=None, tail2=None):
    # VREF: 1 mV pk-pk of ripple on 1.000 V, 1.002 V over 25 to 30 us and 1.0015 V from 35 us
    # VREF2: 1.5 mV pk-pk of ripple on 0.4700 V, 0.4692 V over 25 to 30 us and 0.4699 V from 35 us
    return {"quiet": 1.0, "earlier": 1.002, "settled": 1.0015, "gain": 0.02, "quiet2": 0.47, "earlier2": 0.4692, "settled2": 0.4699,
            "gain2": 0.03, "tail_from": tail_from, "tail_to": tail_to, "tail": tail or 1.0015, "tail2": tail2 or 0.4699}


def test_ripple_known_answers(tmp_path):
    text = run_bench(tmp_path, "ripple", "benches_ripple_cell.sp", ripple())
    assert sim.first_error(text) is None
    found = figures(text, ("vref_mvpp", "shift_mv", "settle_mv", "vref2_mvpp", "shift2_mv", "settle2_mv", "idd_ua"))

    # The quiet supply sits 50 mV low, so each quiet level reads gain x 50 mV low.
    assert found["shift_mv"] == pytest.approx(1.5 + 1.0, abs=2e-3)
    assert found["shift2_mv"] == pytest.approx(-0.1 + 1.5, abs=2e-3)
    assert found["settle_mv"] == pytest.approx(-0.5, abs=2e-3)
    assert found["settle2_mv"] == pytest.approx(0.7, abs=2e-3)

    # pk-pk from the quiet low to the top of the ripple on the highest level
    assert found["vref_mvpp"] == pytest.approx(1003.0 - 999.0, abs=2e-3)
    assert found["vref2_mvpp"] == pytest.approx(471.5 - 467.7, abs=2e-3)
    assert found["idd_ua"] == pytest.approx(IDD_UA, rel=1e-4)
    assert records.logged_values(text, "vref_v")[0] == pytest.approx(1.0015, rel=1e-6)
    assert records.logged_values(text, "vref2_v")[0] == pytest.approx(0.4699, rel=1e-6)


def test_ripple_cut_short_fails(tmp_path):
    # The last windows lie past the end, where ngspice would read zero, so the figures must not be printed.
    text = run_bench(tmp_path, "ripple", "benches_ripple_cell.sp", ripple(), ("tran 0.1n 40u 0 4n", "tran 0.1n 32u 0 4n"))
    assert "vref_end" in sim.first_error(text)
    for name in ("shift_mv", "shift2_mv", "settle_mv", "settle2_mv", "vref_mvpp", "vref2_mvpp", "idd_ua"):
        with pytest.raises(RecordError, match=f"prints no {name}"):
            records.logged_values(text, name)


# the long ripple bench, whose square wave the run sets

LONG = ("square_us", "vref_end", "vref_quiet", "vref2_quiet", "vref_previous", "vref2_previous", "vref_last", "vref2_last", "vref_pp",
        "vref2_pp", "idd_ua")


def test_long_ripple_windows(tmp_path):
    # Each level moves on by 4 mV from 180 to 190 us, so the 20 us before the last read 3 mV below it.
    text = run_bench(tmp_path, "ripple_long", "benches_ripple_cell.sp",
                     {"square": "200u", **ripple("180u", "190u", tail=1.0055, tail2=0.4739)})
    assert sim.first_error(text) is None
    found = {name: records.logged_values(text, name) for name in LONG}
    assert len(found["vref_end"]) == 2 and found["vref_end"][0] == found["vref_end"][1] == pytest.approx(1.0055, abs=1.1e-3)
    found = {name: values[0] for name, values in found.items()}
    assert found["square_us"] == pytest.approx(200, rel=1e-9)
    assert found["vref_quiet"] == pytest.approx(0.999, abs=1e-6)
    assert found["vref2_quiet"] == pytest.approx(0.4685, abs=1e-6)
    assert found["vref_last"] == pytest.approx(1.0055, abs=1e-6)
    assert found["vref2_last"] == pytest.approx(0.4739, abs=1e-6)
    assert found["vref_previous"] == pytest.approx(1.0055 - 0.003, abs=1e-6)
    assert found["vref2_previous"] == pytest.approx(0.4739 - 0.003, abs=1e-6)
    assert found["vref_pp"] == pytest.approx(0.002, abs=1e-6)
    assert found["vref2_pp"] == pytest.approx(0.003, abs=1e-6)
    assert found["idd_ua"] == pytest.approx(IDD_UA, rel=1e-4)


def test_long_ripple_needs_its_length(tmp_path):
    body = (BENCHES / "ripple_long.sp").read_text()
    assert ".param square" not in body
    text = run_bench(tmp_path, "ripple_long", "benches_ripple_cell.sp", {"square": "40u", **ripple()})
    assert records.logged_values(text, "square_us") == [pytest.approx(40, rel=1e-9)]
