# Operating point stalls or lands on an unsettled state

## Symptom
A plain `op` on the supply-rejection bench failed at typical, or ended on a state with VREF
near 1.12 V and a supply current 45 % above the one that the start-up bench settles to
(ss_cold, and typical when the bench started from the dead state). The PMOS gate line did not
balance its currents in that state: about 10 nA reached the mirror gates, which only a
displacement current can carry.

## Cause
Newton iteration from a zero guess does not converge on the nA nodes of the ISQ loop and the
PTAT stack. ngspice then falls back to its own transient operating point, which stops after
10 us, long before the loop has settled. The fallback is silent apart from a note in the log.

## Fix
Every AC bench and the ripple bench set a power-up `optran` (now `optran 0 0 0 200n 3m 0`, see
the note Power-up transient stops on a time step), so the operating point is
found by a 3 ms power-up transient from the zero state. The start-up bench shows that the
reference settles well within that time at every corner, and the operating points now agree
with the settled transients to 0.1 mV. Powering up also means that only the start-up can
leave the dead state, which the planted fault on the supply-rejection bench relies on.

## Runs
Every figure here is from the schematic with its wire loads, in runs of the supply-rejection
and start-up benches (`signoff sim signoff/nair.toml psrr` and `startup`) made while the
circuits of commit d26d31c were designed. Those runs were not kept.
