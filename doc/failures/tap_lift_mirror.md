# A start-up aid through a PMOS mirror kept running

## Symptom
An aid that sensed vtap with an NMOS (1/2 um, gate on kick, source on vtap) and fed its
current into g1 through a PMOS mirror (a 1/8 um diode into a 2/1 um output, ratio 16) brought
VREF2 within 0.22 % at 0.5 ms at ss_cold, but VREF2 rose to 1.06 V during the ramp (127 %
above its level at ss_cold, 162 % at tt, 275 % after the 1 us ramp at ss_cold), and the
settled VREF2 stood 0.26 mV high at ss_cold.

## Cause
The mirror's diode node has no current of its own once the sense device turns off, so it
recovers towards AVDD only by the diode's own falling current, which decays as 1/t. The node
was still creeping 3 ms after the ramp (2.38 V at 10 us, 2.65 V at 3 ms, with AVDD at 3 V), and
the output device, short and with 2 V across it, kept feeding g1 far beyond the sensed current.
Before vraw has risen nothing sinks vtap, so g1 and vtap rode up to about 1.6 V and 1.06 V.

## Fix
The aid was given up. An aid must be switched by a device whose own gate voltage turns it
off, not by a mirror whose memory sets the current. The lift that is kept (design failure
note "VREF2 settled late from an empty tap") is a single follower.

## Runs
The startup bench at ss_cold and tt and the fastramp bench at ss_cold, with ngspice on copies
of the signoff run folders' decks with the circuits swapped. Not kept.
