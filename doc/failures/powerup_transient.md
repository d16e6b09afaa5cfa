# Power-up transient stops on a time step

## Symptom
After the ISQ core and the stack legs were lengthened, the psrr, stability and ripple
benches stopped at ss_cold and at the crossings with "Transient op failed, timestep too
small". The start-up bench, a plain transient, ran.

## Cause
The benches find their operating point with a 3 ms power-up transient (`optran`), which
stepped at 1 us. The supply steps to its full value at once, and the new long devices load
the gate lines so heavily that the solver could not follow that first edge at 1 us steps.

## Fix
The power-up transient steps at 200 ns (`optran 0 0 0 200n 3m 0`). At ss_cold 100 ns, 200 ns,
300 ns and 500 ns steps all gave VREF within 0.1 uV of one another.

## Runs
The figures are from the schematic with its wire loads, in runs of the psrr, stability and
ripple benches (`signoff sim signoff/nair.toml BENCH --corner ss_cold`) made while the
circuits of commit 4132992 were sized. Those runs were not kept.
