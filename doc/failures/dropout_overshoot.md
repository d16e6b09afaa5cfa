# VREF rose a quarter above its level after a drop-out

## Symptom
With the drop-out bench on the schematic of commit bfe68c0, every return of the supply lifted
both outputs far above the level that they held before the first drop-out:

| Corner | VREF | VREF2 |
|---|---|---|
| tt | +28.7 % | +22.2 % |
| ss_cold | +26.2 % | +18.3 % |
| ff_hot | +31.4 % | +27.3 % |

The brown-out bench showed the same on the return from its dip to 1.2 V (VREF +11.5 % and VREF2
+8.1 % at ss_cold, +4.8 % and +2.9 % at tt), and nothing on the return from 1.5 V.

## Cause
Nothing empties the stack top while the supply is away. Every path from vraw to AVSS is a
weak-inversion NMOS whose gate falls with the supply, so vraw's 1 pF still held 0.79 V after
20 us at 0 V and 0.77 V after 1 ms (node waveforms of the tt run). On the return, xca lifts arm
and the kick pulls pgate and pcas low as in a cold start, and every leg runs several times its
current for some 30 us. From 0 V that surge leaves vraw under its flat level, which is what xcr
was sized for. From 0.79 V it carried vraw to 1.36 to 1.38 V, and the follower passed that to
VREF. VREF2 had a second cause of its own: while pgate was kicked, the tap follower's tail rose
with the supply and coupled vtap from its held 0.36 V up to 0.52 V through the input device's
gate, and the follower drove VREF2 after it.

## Fix
The start-up clears vraw and vtap while it is armed (xdr and xdt, one long NMOS each from the node
to AVSS, gated by arm). Every start then begins from empty nodes, as the cold start does. arm sits
near 1 mV in operation, so the two devices leak far under a picoampere there. On the schematic
at commit 3aff840 the drop-out overshoot fell to 1.35 % (VREF) and 0.42 % (VREF2) at tt, 0.31 and
0.01 % at ss_cold and zero at ff_hot, and the brown-out's to 0.56 % and 0.01 % at ss_cold.

Clearing vtap has a cost: the tap then restarts from 0 V on the replica's current alone, and at
ss_cold VREF2 was 6.3 % off 1 ms after the 10 us ramp. The tap's lift (design failure note "VREF2
settled late from an empty tap") closes that. Two further changes followed from the same
clearing: the pgate kick waits for pcas (design failure note "Both outputs rose while pcas was
held at AVDD"), and vraw's hold-down is halved to 0.5 pF, since every start now charges vraw from
0 V and the clearing, not the capacitor, keeps the kick from carrying it past its level.

## Runs
`signoff sim signoff/nair.toml dropout --corner C --schematic` and the same for brownout, at
commits bfe68c0 (with the new benches) and 3aff840. The node waveforms come from copies of those
run folders with a wrdata line, run with ngspice directly.
