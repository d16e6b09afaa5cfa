# Start-up from a 3 ms supply ramp

import sys
from pathlib import Path

from nair import sim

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
    parser = sim.command_parser("python3 -m nair.slowramp",
                                "Ramp AVDD from 0 V in 3 ms and print the figures of the start, with the start-up's own current.")
    parser.add_argument("--deck", default=str(DECK), help="the bench deck")
    args = parser.parse_args(argv)
    return sim.run_command_bench(args, "slowramp", FIGURES, sim.startup_supply,
                                 lambda header, netlist, vdd: deck(Path(args.deck).read_text(), header, netlist, vdd), progress,
                                 lambda vdd: f"ramping AVDD to {vdd:g} V in 3 ms")


if __name__ == "__main__":
    sys.exit(main())
