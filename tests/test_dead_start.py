# Tests of the start from the dead state
import sys
import tomllib
from pathlib import Path

import pytest

from nair import dead_start, sim

CASES = Path(__file__).parent / "cases"
CELL = (CASES / "dead_start_cell.sp").read_text()
LEVEL = 1.06
LEVEL2 = 0.47


def say(text):
    print(f"test_dead_start: {text}", file=sys.stderr)


def run(tmp_path, capsys, cell=CELL, **changes):
    parameters = {"level": LEVEL, "level2": LEVEL2, "peak": 0.03, "dev_a": -0.004, "dev_b": 0.007, "peak2": 0.05, "dev2_a": 0.006,
                  "dev2_b": -0.002, **changes}
    (tmp_path / "cell.sp").write_text(cell)
    (tmp_path / "header.sp").write_text("* no models\n.temp 27\n" + "".join(f".param {name}={value}\n" for name, value in parameters.items()))
    say(f"dead start on the stand-in with {changes}")
    status = dead_start.main(["--header", str(tmp_path / "header.sp"), "--netlist", str(tmp_path / "cell.sp"),
                              "--dir", str(tmp_path / "run"), "--vdd", "3.0"])
    printed = capsys.readouterr().out
    return status, dict((name, float(value)) for name, value in (line.split(" = ") for line in printed.splitlines()))


def test_stand_in_fits_the_bench_times():
    # the stand-in's events sit around the budget's time, 1.52 ms
    assert dead_start.HOLD_S == pytest.approx(20e-6)
    assert dead_start.BUDGET_S == pytest.approx(1.25 * (0.21e-12 * 0.64 / 0.2e-9 + 0.54e-3), abs=1e-4)
    assert 1.51e-3 < dead_start.HOLD_S + dead_start.BUDGET_S < 1.59e-3
    assert dead_start.STOP_S - dead_start.SETTLED_S > 1.66e-3


@pytest.mark.parametrize("deviations", [(-0.004, 0.007, 0.006, -0.002), (-0.007, 0.004, 0.002, -0.006)])
def test_known_cell(tmp_path, capsys, deviations):
    dev_a, dev_b, dev2_a, dev2_b = deviations
    status, values = run(tmp_path, capsys, dev_a=dev_a, dev_b=dev_b, dev2_a=dev2_a, dev2_b=dev2_b)
    print(values)
    assert status == 0
    assert set(values) == set(dead_start.FIGURES)

    # held levels at the end of the hold, before the stand-in moves them
    assert values["arm_held_v"] == pytest.approx(3.0 * 100 / 300e6, rel=1e-3)
    assert values["pgate_dead_v"] == pytest.approx(0.49, abs=1e-6)
    assert values["pcas_dead_v"] == pytest.approx(0.57, abs=1e-6)
    assert values["kick_dead_v"] == pytest.approx(0.45, abs=1e-6)
    assert values["budget_ms"] == pytest.approx(1.5, rel=1e-6)

    # the larger deviation after the budget's time counts, of either sign; the dip before does not
    assert values["vref_v"] == pytest.approx(LEVEL, rel=1e-6)
    assert values["vref2_v"] == pytest.approx(LEVEL2, rel=1e-6)
    assert values["error_pct"] == pytest.approx(100 * max(abs(dev_a), abs(dev_b)), rel=1e-4)
    assert values["error2_pct"] == pytest.approx(100 * max(abs(dev2_a), abs(dev2_b)), rel=1e-4)

    # peaks after the release; the jump during the hold does not count
    assert values["overshoot_pct"] == pytest.approx(3.0, rel=1e-4)
    assert values["overshoot2_pct"] == pytest.approx(5.0, rel=1e-4)
    assert values["vref2_peak_v"] == pytest.approx(LEVEL2 * 1.05, rel=1e-6)

    # the chain once let go, 3 V over 600 Mohm, and the supply with it
    assert values["startup_na"] == pytest.approx(5.0, rel=1e-4)
    assert values["idd_ua"] == pytest.approx(1.005, rel=1e-5)


def test_dead_vref2_fails(tmp_path, capsys):
    status, values = run(tmp_path, capsys, level2=0)
    assert status == 1 and not values


@pytest.mark.parametrize("change", [("xstartup_arm", "xstartup_armed"), ("vkick kick", "vkick kicked"),
                                    ("X1 AVDD xstartup_l1", "X1 VDD xstartup_l1")])
def test_cell_without_a_net_fails(tmp_path, capsys, change):
    assert change[0] in CELL
    status, values = run(tmp_path, capsys, cell=CELL.replace(*change))
    assert status == 1 and not values


def test_missing_netlist_fails(tmp_path, capsys):
    status = dead_start.main(["--header", str(tmp_path / "header.sp"), "--netlist", str(tmp_path / "none.sp"),
                              "--dir", str(tmp_path / "run"), "--vdd", "3.0"])
    assert status == 1


# the released start-up at ss_cold

def judged(values, corner):
    """Names of the dead_start rows of the configuration that the figures miss at a corner."""
    rows = tomllib.loads((sim.ROOT / "signoff/nair.toml").read_text())["spec"]
    missed = []
    for row in rows:
        bench, name = row["figure"].split(".")
        if bench != "dead_start" or corner not in row.get("corners", [corner]):
            continue
        value = values[name]
        if value < row.get("min", -float("inf")) or value > row.get("max", float("inf")):
            missed.append(row["name"])
    return missed


def test_released_start_up_fails_at_ss_cold():
    # dead_start.log of signoff sim signoff/nair.toml dead_start --corner ss_cold on the extracted
    # layout of the released start-up: the core is held dead, let go, and stays dead
    log = (CASES / "dead_start_released_ss_cold.log").read_text()
    values = sim.printed_values(log, dead_start.FIGURES)
    assert values["vref_v"] < 0.1 and values["vref2_v"] < 0.1
    missed = judged(values, "ss_cold")
    say(f"rows missed by the released start-up at ss_cold: {missed}")
    assert {"dead_start_vref", "dead_start_vref2", "dead_start_idd"} <= set(missed)

    # it did start from the dead state
    assert not {"dead_start_hold", "dead_start_pgate", "dead_start_pcas", "dead_start_kick"} & set(missed)


def test_judge_sees_a_good_start():
    values = {"arm_held_v": 1e-6, "pgate_dead_v": 0.25, "pcas_dead_v": 0.44, "kick_dead_v": 0.13, "budget_ms": 1.5, "vref_v": 1.06,
              "vref2_v": 0.47, "error_pct": 0.5, "error2_pct": 0.9, "overshoot_pct": 0.1, "overshoot2_pct": 0.1, "vref2_peak_v": 0.48,
              "startup_na": 3.4, "idd_ua": 0.78}
    assert judged(values, "ss_cold") == []
    assert judged({**values, "error2_pct": 1.1}, "ss_cold") == ["dead_start_error2"]
    assert judged({**values, "kick_dead_v": 0.69}, "ff_hot") == ["dead_start_kick"]
    assert judged({**values, "vref_v": 1.01, "pgate_dead_v": 0.70}, "tt") == ["dead_start_vref", "dead_start_pgate"]


@pytest.mark.parametrize("change", [("vref_v = ", "vref_v = nan\nvref_v = "), ("vref2_v = ", "vref2 = ")])
def test_garbled_log_fails(change):
    log = (CASES / "dead_start_released_ss_cold.log").read_text()
    assert change[0] in log
    with pytest.raises(sim.SimulationError):
        sim.printed_values(log.replace(*change, 1), dead_start.FIGURES)
