# Fake runs and cases of the records

import shutil
from pathlib import Path

from nair import records
from nair.crossings import CROSSINGS_CONFIG
from nair.records import Run

CASES = Path(__file__).parent / "cases"
LOCKED = ["tt", "ss_cold", "ff_hot"]
TYPICAL = records.sim.Corner("tt", "tt", 3.3, 27.0)


def copy_case(name, tmp_path):
    """A case folder with the netlist that signoff would have written beside it."""
    out = tmp_path / name
    shutil.copytree(CASES / name, out)
    (out / "netlists").mkdir()
    (out / "netlists/nair_core.schematic.spice").write_text("* stand-in netlist\n")
    return out


def fake_tree():
    return records.Tree("abc1234", (), "0123456789ab")


def deck(bench, corner, figures, statuses=None, failure=None):
    return Run(CROSSINGS_CONFIG, bench, corner, Path(f"build/signoff/crossings.{corner}.{bench}"), returncode=0,
               figures=figures, statuses=statuses or {}, netlist="Schematic of nair_core", digests={"n.spice": "aa"}, failure=failure)


def trim_run(out, corner="tt", samples=3, returncode=1, conditions=TYPICAL):
    run = Run(records.PROJECT, "trim", corner, out, samples, returncode=returncode, conditions=conditions,
              stdout=(CASES / "records_trim_signoff.txt").read_text())
    return records.analyse(run)


def tap_sample(number, code, vref2_v, tc2_ppm):
    return (number, {"code": code, "d_code8_mv": 0.0, "vref_untrimmed_v": 1.08, "tc_untrimmed_ppm": 20.0, "vref_v": 1.08,
                     "tc_ppm": 14.0, "vref2_v": vref2_v, "tc2_ppm": tc2_ppm,
                     "vref2_untrimmed_v": 0.471, "tc2_untrimmed_ppm": 22.0}, None)
