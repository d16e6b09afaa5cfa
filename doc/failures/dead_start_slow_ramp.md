# Dead after a slow supply ramp

## Symptom
A ramp of AVDD that takes 1 ms or longer left the released macro dead at ss_cold. On the
schematic of commit c780074 at ss_cold, VREF ended at 17.6 mV and VREF2 at 13.4 mV after a 3 ms
ramp, and at 18.9 mV and 14.7 mV after a 10 ms ramp. A start from the dead state failed as well:
with the start-up's arm held at 0 V through a 10 us ramp and released after 1 ms, VREF was still
18.6 mV 10 ms after the release. The 10 us and 1 us ramps, the drop-outs and the restart all
start, because each of them couples arm up through xca or leaves charge on the gate lines.

## Cause
Node waveforms of the 10 ms ramp at ss_cold (schematic, commit c780074):

| AVDD | What happens |
|---|---|
| 0.31 V | xca and the leak chain have lifted arm to 0.2 V |
| 0.9 V | xkc has pulled pcas to 13 mV, so every cascode is on |
| 0.9 to 1.5 V | the pgate kick, xkp and xk in series, holds pgate only 0.2 to 0.6 V below AVDD; the cascoded branch reaches 1 nA at 1.5 V |
| 1.5 V | the kick node has risen to 0.46 V at that current, and xd, gated at the kick node, pulls arm to 1 mV by 1.56 V |
| 1.56 to 3.0 V | pcas follows AVDD through xpd, because its sink xnd hangs on wgate, which hangs on the branch that pcas has turned off; the branch current decays to 11 pA |
| 3.0 V | pgate 0.45 V and pcas 0.56 V below AVDD, kick node 0.42 V, vraw near 0 V |

The disarm sensed the kick node, which sits at about 0.45 V while the cascodes are off and the
branch carries a leakage-level current. That is a dead state in which the start-up stays
disarmed. The chain could not re-arm it either: as the third diode of the chain, xl3 lost
current as arm rose, from 0.2 nA with arm at 0 V to about 6 pA at 0.36 V, while xd on the kick
node sank more. From the dead state with arm released at 0 V, arm took 3 ms to reach 0.45 V, the
kick through xkp and xk then moved pgate only 0.55 V, and once the branch reached 0.3 nA the kick
node disarmed the start-up again.

## Fix
The start-up became level-sensitive, with two changes that add no device.

- xd senses wgate, the diode of the cascoded branch xm3, instead of the kick node, and grows
  from 1/4 um to 8/2 um. It carries 0.8 to 0.9 of xm3's current at the same gate voltage (a
  4/2 um device, at xm3's W/L, gave only 0.45), so it beats the chain above 0.25 nA of branch
  current at ss_cold and 15 nA at ff_hot, against 39 to 61 nA in the working state. In a dead
  core the cascodes are off, wgate stays below about 0.12 V and xd sinks at most 7 pA, so arm
  stays up and the start-up keeps acting.
- xl3, the last device of the chain, has its gate on vss instead of on arm. It then sources
  the chain's current into arm until arm is near 1 V, and a dead core is re-armed in about
  0.2 ms at ss_cold. The chain's current after the disarm is unchanged (0.205 nA at ss_cold,
  13.75 nA at ff_hot).

wgate becomes a port of nair_isq and nair_startup. In the layout it already reaches the
start-up's small NMOS row, where xnd takes it, and xl3's gate needs vss in the start-up's PMOS
row.

## Runs
Schematic at ss_cold, released circuits of commit c780074 against the working tree that became
the commit of this note. ngspice ran throwaway decks built from the start-up bench, with the
start-up's arm, the kick node, wgate, pgate, pcas, vbe, vraw and both outputs saved.

| Run | Commit c780074 | Level-sensitive start-up |
|---|---|---|
| 3 ms ramp, VREF and VREF2 2 ms after the ramp | 17.6 mV, 13.4 mV | 1.0642 V, 0.46836 V |
| 10 ms ramp, VREF and VREF2 2 ms after the ramp | 18.9 mV, 14.7 mV | 1.0642 V, 0.46836 V |
| arm held at 0 V through a 10 us ramp and released at 1 ms, VREF at the end | 18.6 mV at 11 ms | 1.0642 V at 4 ms |

In the dead-state run of the new start-up, arm reached 0.4 V 0.22 ms after the release, the
branch reached 90 % of its current at 0.39 ms, VREF was within 1 % at 0.64 ms and VREF2 at
0.84 ms. Every bench of the project's configuration and its crossings passed on the schematic
of the same tree. The figures of every corner and crossing are in the design notes, section
"Start from every supply ramp". The drawn start-up has not been run.
