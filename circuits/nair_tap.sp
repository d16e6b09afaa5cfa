* nair tap core

* The divider pair and its replica are gated at vraw, the flat top of the main stack, not at vbe.
* At vbe/(n+1), about 0.25 V, an sg13_hv_nmos carries 4 pA per square at tt and 0.3 pA at
* ss_cold, so a tap that settles within 1 ms would need thousands of squares. At vraw/(n+1)
* the pair carries a few nA per square, and VREF2 keeps 1/(n+1) of VREF's trim.
.subckt nair_tap vdd vss pcas vraw vtap kb vref
* Replica diode, six units. The leg's current over the replica's sets the divider's density,
* and VREF2's slope follows its log, so each side averages six units of the shared array.
xrm1 rm rp vdd vdd sg13_hv_pmos w=1u l=10u
xrm2 rm rp vdd vdd sg13_hv_pmos w=1u l=10u
xrm3 rm rp vdd vdd sg13_hv_pmos w=1u l=10u
xrm4 rm rp vdd vdd sg13_hv_pmos w=1u l=10u
xrm5 rm rp vdd vdd sg13_hv_pmos w=1u l=10u
xrm6 rm rp vdd vdd sg13_hv_pmos w=1u l=10u
xrc rp pcas rm vdd sg13_hv_pmos w=3u l=2u

* replica pair, half the divider's width, so the divider runs at half the replica's density
* and its upper device sits just below saturation
xra rp vraw rx vss sg13_hv_nmos w=8u l=6u
xrb rx rx vss vss sg13_hv_nmos w=8u l=6u

* leg into the cell's upper diode, six units, so the divider carries the replica's current
xm1 m1 rp vdd vdd sg13_hv_pmos w=1u l=10u
xm2 m1 rp vdd vdd sg13_hv_pmos w=1u l=10u
xm3 m1 rp vdd vdd sg13_hv_pmos w=1u l=10u
xm4 m1 rp vdd vdd sg13_hv_pmos w=1u l=10u
xm5 m1 rp vdd vdd sg13_hv_pmos w=1u l=10u
xm6 m1 rp vdd vdd sg13_hv_pmos w=1u l=10u
xc1 g1 pcas m1 vdd sg13_hv_pmos w=3u l=2u

* divider pair, equal devices, 96 um2 each for 0.7 mV of threshold mismatch
xmd vd vd vss vss sg13_hv_nmos w=16u l=6u
xml n1 vraw vd vss sg13_hv_nmos w=16u l=6u

* One self-cascode cell in moderate inversion. The divider drifts with n, which rises with
* temperature by an amount that moves with the process, and this cell's step moves the same
* way at these current densities, so the residual slope stays within 5 uV/K at every corner
* and crossing. 54u over 24u sets that residual. L = 3u keeps 0.5 pF on g1, which its leg
* charges within the 1 ms start-up at ss_cold.
xl1 vtap g1 n1 vss sg13_hv_nmos w=24u l=3u
xu1 g1 g1 vtap vss sg13_hv_nmos w=54u l=3u

* Lift g1 at start-up. The leg's 1 nA at ss_cold needs some 400 us for g1's gate charge, so a
* follower from VREF, gated at the ISQ's kb two NMOS gate drops up, carries g1 to within 0.2 V
* of its level. Its drain on VREF keeps g1 below vraw while the stack rises, so the cell can't
* run ahead of its divider. Once g1 has settled, kb is only 0.34 to 0.58 V above it with the
* source 1 V up, and L = 4u holds the leak under a picoampere (VREF2 0.02 mV up at ss_cold).
xlift vref kb g1 vss sg13_hv_nmos w=1u l=4u

* Hold vtap against the supply's steps, which the drawn wiring couples into g1 and vtap. Without
* it a brown-out to 1.2 V lifted VREF2 6.8 % at ss_cold on the extracted layout; 0.3 pF holds that
* to 2.5 % at tt and leaves VREF2 within 1 % 0.5 ms after the ramp at ss_cold, where 0.6 pF did not.
xch vtap vss cap_cmim w=14u l=14u
.ends nair_tap
