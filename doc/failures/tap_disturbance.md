# VREF2's supply disturbance in the drawn macro

## Symptom
On the first drawing of the tap, VREF2 moved by 3.42 mV pk-pk under the 100 mV square wave on
AVDD at 25 MHz at ss_cold (2.45 mV at tt, 1.35 mV at ff_hot), against 0.12 to 0.21 mV on the
schematic with its wire loads and against the plan's budget of 2 mV. Its supply rejection at
100 Hz was 50.0 dB at ss_cold and 48.7 dB at the crossing ss_cold_bcs, against the plan's
budget of 50 dB. The project's rows (10 mV and 40 dB) were met.

## Cause
Wiring capacitance that the schematic does not have, from nets that move with the supply into
the tap's high-impedance nodes vtap and g1 (the upper diode of the tap's self-cascode cell).
The extracted netlist of the first drawing (`make netlist` at commit b0180ad) holds 48.7 fF
from pcas to g1, where their tracks run side by side in the channel of the tap's PMOS rows;
21.8 fF and 11.3 fF from the start-up's arm and l2 to vtap, along neighbouring Metal4
columns; and 3.3 fF and 2.6 fF from AVDD to g1 and vtap. pcas and arm follow AVDD by design.

## Fix
Three layout attempts, each DRC and LVS clean, each judged on its own extracted netlist with
`signoff sim` at one corner:

| Attempt | Change | VREF2 at 25 MHz, ss_cold | at tt | at ff_hot | PSR2 at ss_cold_bcs | VREF2 start-up error at 1 ms, ss_cold | Area |
|---|---|---|---|---|---|---|---|
| first drawing | | 3.42 mV | 2.45 mV | 1.35 mV | 48.7 dB | 0.26 % | 39,538 um2 |
| 1 | the Metal4 columns of vtap and g1 moved to the end beside n4, a AVSS column in each of their old places; vtap's track in the start-up's channel between vraw and AVSS | 2.49 mV | 1.84 mV | 1.09 mV | 51.3 dB | 0.39 % | 39,538 um2 |
| 2 | as 1, but each column between AVSS columns; in the tap's PMOS channel g1 on the lowest track under a AVSS track and the tail's track off AVDD; the tap's NMOS channel reordered (divider and cell nodes together above AVSS, vtap outside) | 1.51 mV | 1.16 mV | not run | 55.6 dB | 2.66 % | 39,621 um2 |
| 3 | attempt 1 with the NMOS channel of attempt 2 | 2.50 mV | not run | not run | 51.3 dB | 0.45 % | 39,538 um2 |

Attempt 2 meets both budgets but misses the locked start-up row of VREF2 (1 % at 1 ms) at
ss_cold: VREF2 is still 2.66 % low 1 ms after the ramp. Its cause was not traced. It is not the
pcas-to-g1 coupling that attempt 2 removes: a what-if run on a copy of attempt 1's extracted
netlist at ss_cold, with that capacitance (20.2 fF in attempt 1) set to 1 aF, moves VREF2's
start-up error at 1 ms only from 0.39 % to 0.49 %. The next suspects, not run, are the
capacitance that attempt 2's shields add to g1 and vtap and the charge that the tap's leg must
deliver into them. Attempt 3 shows that the NMOS channel's order adds nothing. Attempt 1 keeps
every row and is the layout of commit 6a820db.

## Result
Attempt 1 meets the supply-rejection budget (51.3 dB at ss_cold_bcs). The disturbance budget of
2 mV stays missed at ss_cold (2.49 mV) and is on the list of open items. In attempt 1's
extracted netlist the couplings from arm and l2 into vtap are gone, pcas to g1 is down to 20.2
fF, and g1 and vtap carry 39 fF and 25 fF to AVSS. The same what-if on the ripple bench at
ss_cold, with pcas to g1 set to 1 aF, gives 2.05 mV: that coupling is a fifth of what is left,
and the rest is spread over smaller ones. Attempt 2 shows that wiring alone can meet the
budget; doing so without losing VREF2's start-up needs the tap's hold-down and start-up charge
to be sized as one (C_vtap V_vtap + C_g1 V_g1 against the leg's least current), a change of the
circuit that belongs with the work on supply events.

## Runs
All on signoff's extracted netlist with selft=0 on every npn13G2 (`make netlist`), each with
`signoff sim ... --corner C -j 1`: the ripple bench of signoff/nair.toml at ss_cold, tt and
ff_hot, the supply-rejection bench of records/crossings.toml at ss_cold_bcs, the start-up bench
of signoff/nair.toml at ss_cold, and `signoff run signoff/nair_core.toml` for DRC, LVS and
area. The first drawing's figures are from the release-2 run (tree of commit df9eac3) and the
crossing record at commit 4c493ce. Attempts 2 and 3 were not committed; their runs were made on
working copies of commit b0180ad and were not kept. The what-if copies were run with ngspice
directly on copies of signoff's run folders of the start-up and ripple benches, with
SPICE_USERINIT_DIR set to the run's spice folder. The start-up figures of the attempts come
from the start-up bench as it was before its step was held to 0.2 us (design failure note
"Start-up stopped by the step control").
