# Start from the dead state

import sys

from nair import sim
from nair.trim import CODE_READ, code_levels

# The start-up is held off through the power-up by arm clamped to AVSS, so the core settles
# without its working current, with pgate and pcas near AVDD and the kick node low. The state
# is deeper than the one a slow ramp leaves (kick node 0.10 V against 0.45 V at ss_cold),
# because the start-up never acts before the release. Holding pcas alone would leave pgate with
# its working charge, and the core would restart from that charge whatever the start-up does.
HOLD_S = 20e-6

# Re-arm budget. From the dead state only the leak chain lifts arm, so the start-up acts once
# the chain has charged arm to an NMOS threshold, and the core then needs its own start:
#   arm 0.21 pF on the extracted layout (arm rose 0.47 V in 0.48 ms on the chain's 0.205 nA at ss_cold)
#   V_TN 0.64 V (a 1/2 um sg13_hv_nmos at ss_cold, at 100 nA per square)
#   chain 0.2 nA at ss_cold
#   start 0.54 ms, from arm at the threshold to VREF2 within 1 % at ss_cold (extracted layout)
# which gives 0.67 + 0.54 = 1.21 ms. Both outputs must hold within 1 % from 1.5 ms after the
# release: a quarter is added for the spread of the chain's current and of the threshold, and
# the chain's current falls a little as arm rises (the re-arm measured 0.705 ms at ss_cold).
ARM_FARADS = 0.21e-12
THRESHOLD_V = 0.64
CHAIN_AMPS = 0.2e-9
START_S = 0.54e-3
REARM_S = ARM_FARADS * THRESHOLD_V / CHAIN_AMPS
MARGIN = 1.25
BUDGET_S = round(MARGIN * (REARM_S + START_S), 4)
SETTLED_S = 0.2e-3
STOP_S = HOLD_S + BUDGET_S + 2 * SETTLED_S
# largest step; 0.2 us gave figures within 0.5 % of these at tt and ss_cold on the extracted layout
STEP_S = 1e-6

FIGURES = ("arm_held_v", "pgate_dead_v", "pcas_dead_v", "kick_dead_v", "budget_ms", "vref_v", "vref2_v", "error_pct",
           "error2_pct", "overshoot_pct", "overshoot2_pct", "vref2_peak_v", "startup_na", "idd_ua")


def progress(text):
    print(f"dead_start: {text}", file=sys.stderr, flush=True)


def worst_error(high, low, level):
    """Percent of the larger excursion above or below the level."""
    return f"100*(({high}-{level})+({level}-{low})+abs(({high}-{level})-({level}-{low})))/(2*{level})"


def deck(header, netlist, vdd, step=STEP_S, points=False):
    """The deck on a netlist whose start-up supply is already a port of nair_core.

    With points, ngspice also prints VREF at every time point, to measure the steps.
    """
    arm = sim.startup_net(netlist, "arm")
    pgate, pcas, kick = (sim.core_net(netlist, net) for net in ("pgate", "pcas", "kick"))
    release = HOLD_S + 0.1e-6
    read = HOLD_S + BUDGET_S
    settled = STOP_S - SETTLED_S
    return "\n".join([
        "* nair_core start from the dead state",
        header,
        netlist,
        f"vsupply vdd 0 {vdd:g}",
        *(f"vtrim{bit} trim{bit} 0 {level:g}" for bit, level in enumerate(code_levels(CODE_READ, vdd))),
        f"xdut vdd 0 vref vref vref2 vref2 trim0 trim1 trim2 trim3 {sim.STARTUP_PORT} nair_core",
        f"vstartup vdd {sim.STARTUP_PORT} 0",
        "cload vref 0 2p",
        "cload2 vref2 0 2p",
        "",
        "* clamp arm to AVSS from the power-up on, then let go",
        f"vhold hold 0 pwl(0 1 {HOLD_S:g} 1 {release:g} 0)",
        f"sarm {arm} 0 hold 0 clamp",
        ".model clamp sw vt=0.5 vh=0.1 ron=100 roff=1e15",
        "",
        ".control",
        "set num_threads=1",
        "* reach the dead state by a power-up transient with the start-up held off",
        sim.POWERUP,
        f"tran 1u {STOP_S:g} 0 {step:g}",
        *(["print v(vref)"] if points else []),
        "",
        "* dead levels at the end of the hold",
        f"meas tran arm_held find v({arm}) at={0.9 * HOLD_S:g}",
        f"meas tran vdd_held find v(vdd) at={0.9 * HOLD_S:g}",
        f"meas tran pgate_held find v({pgate}) at={0.9 * HOLD_S:g}",
        f"meas tran pcas_held find v({pcas}) at={0.9 * HOLD_S:g}",
        f"meas tran kick_held find v({kick}) at={0.9 * HOLD_S:g}",
        "let arm_held_v = arm_held",
        "let pgate_dead_v = vdd_held-pgate_held",
        "let pcas_dead_v = vdd_held-pcas_held",
        "let kick_dead_v = kick_held",
        "",
        "* settled window at the end; ngspice cuts a window short at the end of a run without a word,",
        "* so a read just before the stop fails a run that ends early",
        f"meas tran vref_end find v(vref) at={STOP_S - 1e-9:g}",
        f"meas tran vref_avg avg v(vref) from={settled:g} to={STOP_S:g}",
        f"meas tran vref2_avg avg v(vref2) from={settled:g} to={STOP_S:g}",
        f"meas tran idd_avg avg i(vsupply) from={settled:g} to={STOP_S:g}",
        f"meas tran startup_avg avg i(vstartup) from={settled:g} to={STOP_S:g}",
        "",
        "* both outputs from the budget's time to the end",
        f"meas tran vref_high max v(vref) from={read:g} to={STOP_S:g}",
        f"meas tran vref_low min v(vref) from={read:g} to={STOP_S:g}",
        f"meas tran vref2_high max v(vref2) from={read:g} to={STOP_S:g}",
        f"meas tran vref2_low min v(vref2) from={read:g} to={STOP_S:g}",
        "",
        "* highest level of each output from the release to the end",
        f"meas tran vref_peak max v(vref) from={HOLD_S:g} to={STOP_S:g}",
        f"meas tran vref2_peak max v(vref2) from={HOLD_S:g} to={STOP_S:g}",
        f"let budget_ms = {1e3 * BUDGET_S:.6g}",
        "let vref_v = vref_avg",
        "let vref2_v = vref2_avg",
        f"let error_pct = {worst_error('vref_high', 'vref_low', 'vref_v')}",
        f"let error2_pct = {worst_error('vref2_high', 'vref2_low', 'vref2_v')}",
        "let overshoot_pct = 100*(vref_peak-vref_v)/vref_v",
        "let overshoot2_pct = 100*(vref2_peak-vref2_v)/vref2_v",
        "let vref2_peak_v = vref2_peak",
        "let startup_na = 1e9*startup_avg",
        "let idd_ua = -1e6*idd_avg",
        f"print {' '.join(FIGURES)}",
        ".endc",
        ".end",
        ""])


def main(argv=None):
    parser = sim.command_parser("python3 -m nair.dead_start", "Power nair_core up with the start-up held off, let it go, and print its figures.")
    args = parser.parse_args(argv)
    return sim.run_command_bench(args, "dead_start", FIGURES, sim.startup_supply, deck, progress,
                                 lambda vdd: f"holding arm at AVSS through the power-up to {vdd:g} V, letting go at {HOLD_S * 1e6:g} us, "
                                             f"both outputs within 1 % from {BUDGET_S * 1e3:.3g} ms after")


if __name__ == "__main__":
    sys.exit(main())
