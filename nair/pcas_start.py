# Start from the cascode line held at AVDD

import sys

from nair import sim
from nair.trim import CODE_READ, code_levels

NET = "pcas"
CELL = "nair_core"
HOLD_S = 20e-6
READ_S = 1e-3
SETTLED_FROM_S = 1.5e-3
STOP_S = 2e-3
FIGURES = ("pcas_held_v", "vdd_v", "hold_pct", "vref_at_1ms", "vref_v", "error_pct", "overshoot_pct", "vref2_at_1ms", "vref2_v",
           "error2_pct", "overshoot2_pct", "idd_ua")


def progress(text):
    print(f"pcas_start: {text}", file=sys.stderr, flush=True)


def deck(header, netlist, vdd):
    return "\n".join([
        "* nair_core start from pcas held at vdd",
        header,
        netlist,
        f"vsupply vdd 0 {vdd:g}",
        *(f"vtrim{bit} trim{bit} 0 {level:g}" for bit, level in enumerate(code_levels(CODE_READ, vdd))),
        f"xdut vdd 0 vref vref vref2 vref2 trim0 trim1 trim2 trim3 {NET} {CELL}",
        "cload vref 0 2p",
        "cload2 vref2 0 2p",
        "",
        "* hold pcas at vdd from the operating point on, then let go",
        f"vhold hold 0 pwl(0 1 {HOLD_S:g} 1 {HOLD_S + 0.1e-6:g} 0)",
        f"shold {NET} vdd hold 0 clamp",
        ".model clamp sw vt=0.5 vh=0.1 ron=100 roff=1e15",
        "",
        ".control",
        "set num_threads=1",
        "* reach the held state by a power-up transient, as the other benches do",
        sim.POWERUP,
        f"tran 0.1u {STOP_S:g}",
        f"meas tran pcas_held_v find v({NET}) at={0.9 * HOLD_S:g}",
        f"meas tran vdd_v find v(vdd) at={0.9 * HOLD_S:g}",
        f"meas tran vref_at_1ms find v(vref) at={HOLD_S + READ_S:g}",
        f"meas tran vref_avg avg v(vref) from={SETTLED_FROM_S:g} to={STOP_S:g}",
        f"meas tran vref2_at_1ms find v(vref2) at={HOLD_S + READ_S:g}",
        f"meas tran vref2_avg avg v(vref2) from={SETTLED_FROM_S:g} to={STOP_S:g}",
        f"meas tran idd_avg avg i(vsupply) from={SETTLED_FROM_S:g} to={STOP_S:g}",
        "* highest level of each output from the release of pcas to the end",
        f"meas tran vref_peak max v(vref) from={HOLD_S:g} to={STOP_S:g}",
        f"meas tran vref2_peak max v(vref2) from={HOLD_S:g} to={STOP_S:g}",
        "let vref_v = vref_avg",
        "let hold_pct = 100*(vdd_v-pcas_held_v)/vdd_v",
        "let error_pct = 100*abs(vref_at_1ms-vref_v)/vref_v",
        "let vref2_v = vref2_avg",
        "let error2_pct = 100*abs(vref2_at_1ms-vref2_v)/vref2_v",
        "let overshoot_pct = 100*(vref_peak-vref_v)/vref_v",
        "let overshoot2_pct = 100*(vref2_peak-vref2_v)/vref2_v",
        "let idd_ua = -1e6*idd_avg",
        "print vref_v hold_pct error_pct overshoot_pct vref2_v error2_pct overshoot2_pct idd_ua",
        ".endc",
        ".end",
        ""])


def main(argv=None):
    parser = sim.command_parser("python3 -m nair.pcas_start", "Start nair_core with pcas held at AVDD for 20 us, and print its figures.")
    args = parser.parse_args(argv)
    return sim.run_command_bench(args, "pcas_start", FIGURES, lambda text: sim.with_port(text, NET), deck, progress,
                                 lambda vdd: f"holding {NET} at {vdd:g} V for {HOLD_S * 1e6:g} us")


if __name__ == "__main__":
    sys.exit(main())
