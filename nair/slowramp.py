# Start-up from a 3 ms supply ramp

import argparse
import sys
from pathlib import Path

from nair import sim
from nair.trim import setting

DECK = sim.ROOT / "benches/slowramp.sp"
FIGURES = ("vref_v", "vref2_v", "idd_ua", "startup_na", "error_pct", "error2_pct", "error_500us_pct", "error2_500us_pct",
           "overshoot_pct", "overshoot2_pct", "vref2_peak_v")


def progress(text):
    print(f"slowramp: {text}", file=sys.stderr, flush=True)


def deck(bench, header, netlist, vdd):
    """The bench deck filled in with the models, the cells and the supply."""
    if not bench.startswith("nair "):
        raise sim.SimulationError("the bench deck has lost its title line")
    body, end = bench.rsplit(".end", 1) if ".end" in bench else (bench, "x")
    if end.strip():
        raise sim.SimulationError("the bench deck does not end with .end")
    if "{vdd}" not in body:
        raise sim.SimulationError("the bench deck does not take its supply from {vdd}")
    return "\n".join([body.replace("{vdd}", f"{vdd:g}").rstrip(), "", header, netlist, ".end", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nair.slowramp",
                                     description="Ramp AVDD from 0 V in 3 ms and print the figures of the start, with the start-up's own current.")
    parser.add_argument("--header", help="models, corner and seed (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="the cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="working folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--deck", default=str(DECK), help="the bench deck")
    args = parser.parse_args(argv)

    try:
        header = Path(setting(args.header, "SIGNOFF_HEADER")).read_text()
        netlist = sim.startup_supply(sim.inline_includes(setting(args.netlist, "SIGNOFF_NETLIST")))
        folder, vdd = setting(args.dir, "SIGNOFF_DIR"), float(setting(args.vdd, "SIGNOFF_VDD"))
        text = deck(Path(args.deck).read_text(), header, netlist, vdd)
        progress(f"ramping AVDD to {vdd:g} V in 3 ms")
        log = sim.run_deck(text, folder, "slowramp")
        values = sim.printed_values(log, FIGURES)
    except (sim.SimulationError, OSError, ValueError) as failure:
        progress(f"failed, {failure}")
        return 1

    for name in FIGURES:
        print(f"{name} = {values[name]:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
