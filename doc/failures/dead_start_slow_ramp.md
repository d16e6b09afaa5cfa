# Dead after a slow supply ramp

## Symptom
A ramp of AVDD that takes 1 ms or longer left the released macro dead at ss_cold. On the
extracted layout of commit c780074 a 3 ms ramp left VREF at 36.7 mV and VREF2 at 14.6 mV, with
the supply drawing under 1 nA. On its schematic at ss_cold VREF ended at 17.6 mV and VREF2 at
13.4 mV after a 3 ms ramp, and at 18.9 mV and 14.7 mV after a 10 ms ramp. At tt the 3 ms ramp
started the extracted core only between 0.5 ms and 1 ms after the ramp ended.

The start from the dead state failed too. With arm clamped to AVSS through the power-up and let
go at 20 us (the dead_start bench), the extracted core was still dead 1.3 ms after the release
at ss_cold (VREF 36.5 mV, VREF2 26.8 mV) and at tt (VREF 40.9 mV, VREF2 18.7 mV). The 10 us and
1 us ramps, the drop-outs and the restart all started, because each of them couples arm up
through xca or leaves charge on the gate lines.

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
disarmed. At tt the dead-state bench showed the same loop from the other side: the chain lifted
arm to 0.59 V, the kick took pgate near its working level and the kick node to 0.51 V, xd pulled
arm down before the cascoded legs carried their current, and the core fell back into the slow
ramp's dead state with arm parked near 0.3 V.

The chain could not re-arm a dead core either. As the third diode of the chain, xl3 lost current
as arm rose, from 0.2 nA with arm at 0 V to about 6 pA at 0.36 V at ss_cold, while xd on the
kick node sank more.

## Fix
The start-up became level-sensitive, with two changes that add no device.

- xd senses wgate, the diode of the cascoded branch xm3, instead of the kick node, and grows
  from 1/4 um to 8/2 um. It carries 0.8 to 0.9 of xm3's current at the same gate voltage (a
  4/2 um device, at xm3's W/L, gave only 0.45), so it beats the chain above 0.25 nA of branch
  current at ss_cold and 15 nA at ff_hot, against 39 to 61 nA in the working state. In a dead
  core the cascodes are off, wgate stays below about 0.12 V and xd sinks at most 7 pA, so arm
  stays up and the start-up keeps acting.
- xl3, the last device of the chain, has its gate on vss instead of on arm. It then sources
  the chain's current into arm until arm is near 1 V. The chain's current after the disarm is
  unchanged (0.205 nA at ss_cold, 13.75 nA at ff_hot).

In the layout wgate already reached the start-up's NMOS row, where xnd takes it, and xl3's gate
takes the AVSS track of the start-up's PMOS row, so no track was added and the area stayed at
39,954 um2.

## Runs
Schematic at ss_cold, released circuits of commit c780074 against the mended start-up. ngspice
ran copies of the start-up bench with the start-up's and the core's gate lines saved.

| Run | Commit c780074 | Level-sensitive start-up |
|---|---|---|
| 3 ms ramp, VREF and VREF2 2 ms after the ramp | 17.6 mV, 13.4 mV | 1.0642 V, 0.46836 V |
| 10 ms ramp, VREF and VREF2 2 ms after the ramp | 18.9 mV, 14.7 mV | 1.0642 V, 0.46836 V |
| arm held at 0 V through a 10 us ramp and released at 1 ms, VREF at the end | 18.6 mV at 11 ms | 1.0642 V at 4 ms |

Extracted layout at ss_cold, the drawn start-up of commit 3904507 (`signoff sim signoff/nair.toml
BENCH --corner ss_cold`): the 3 ms ramp ends with VREF at 1.0671 V and VREF2 at 0.47007 V, both
within 1 % 0.5 ms after the ramp, and the start-up draws 0.205 nA after the disarm. From the
dead state arm rises at about 1 V/ms on the chain's current (0.21 pF), crosses 0.64 V 0.705 ms
after the release, and VREF and VREF2 are within 1 % of their final values 1.04 ms and 1.24 ms
after it, inside the bench's 1.5 ms.
