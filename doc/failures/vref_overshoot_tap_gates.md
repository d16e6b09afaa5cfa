# VREF lifted by the tap's gate charge

## Symptom
With vtap cleared at every start, VREF rose 1.42 % above its settled value in the startup
bench at tt (1.63 % after the 1 us ramp, 1.35 % in the drop-out bench), against about 0.3 %
before the clearing. On the schematic after the third drop-out return vraw peaked at 1.0723 V
at 3868 us, 14.7 mV above its settled 1.0576 V, after it had already reached its level.

## Cause
The divider's upper device xml (16/6 um) and the replica's xra (8/6 um) are gated at vraw.
When the tap charged late, from about 3810 to 3880 us, their sources vd and rx rose under
gates that vraw already held at its level, and the gate charge they returned lifted vraw,
which the buffer passed to VREF. A tap that settles while vraw is still rising hides the same
charge in vraw's own rise.

## Fix
The lift on g1 (design failure note "VREF2 settled late from an empty tap") lets the tap
follow vraw up, so vd and rx rise with it. After the same return vraw now rises monotonically
to its level, and VREF's overshoot is below 1e-5 % at tt in the startup, fastramp and
drop-out benches, and at most 0.35 % at any corner of any supply-event bench.

## Runs
`signoff sim signoff/nair.toml` startup, fastramp and dropout at tt on the schematic, and the
node waveforms of the drop-out bench at tt from ngspice on a copy of that run's deck, before
and after the lift. Not kept.

The figures above are from the schematic without vtap's hold-down. The final circuit, with the
0.3 pF hold-down restored, is measured on the extracted layout in the release run that the
README names.
