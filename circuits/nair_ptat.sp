* nair PTAT stack

* Six self-cascode cells from vbe up to vraw. Each cell gets half a unit leg (about 6 nA) into
* its upper device. The lower device of cell k carries the legs of cells k to 6, so its width
* falls with k to keep K near 20 in every cell. The top cell's lower device sets the sum of
* ln K, and with it the flattest trim code.
.subckt nair_ptat vdd vss pgate pcas vbe vraw
* half-unit legs, long so the stack current stays small against the npn trim leg, and 80 um2
* so that a leg's current error moves the flattest code by well under one code
xp1 c1 pgate vdd vdd sg13_hv_pmos w=2u l=40u
xp2 c2 pgate vdd vdd sg13_hv_pmos w=2u l=40u
xp3 c3 pgate vdd vdd sg13_hv_pmos w=2u l=40u
xp4 c4 pgate vdd vdd sg13_hv_pmos w=2u l=40u
xp5 c5 pgate vdd vdd sg13_hv_pmos w=2u l=40u
xp6 c6 pgate vdd vdd sg13_hv_pmos w=2u l=40u

* leg cascodes at the unit current density
xc1 g1 pcas c1 vdd sg13_hv_pmos w=1u l=2u
xc2 g2 pcas c2 vdd sg13_hv_pmos w=1u l=2u
xc3 g3 pcas c3 vdd sg13_hv_pmos w=1u l=2u
xc4 g4 pcas c4 vdd sg13_hv_pmos w=1u l=2u
xc5 g5 pcas c5 vdd sg13_hv_pmos w=1u l=2u
xc6 g6 pcas c6 vdd sg13_hv_pmos w=1u l=2u

* Every device is at least 100 um2, because the threshold mismatch of all twelve adds straight
* into VREF and trim does not remove it (7 mV um for sg13_hv_nmos, 0.7 mV at 100 um2).
* cell 1, lower carries 6 legs
xl1 n1 g1 vbe vss sg13_hv_nmos w=21u l=20u
xu1 g1 g1 n1 vss sg13_hv_nmos w=23u l=5u

* cell 2, 5 legs
xl2 n2 g2 n1 vss sg13_hv_nmos w=17.6u l=20u
xu2 g2 g2 n2 vss sg13_hv_nmos w=23u l=5u

* cell 3, 4 legs
xl3 n3 g3 n2 vss sg13_hv_nmos w=14u l=20u
xu3 g3 g3 n3 vss sg13_hv_nmos w=23u l=5u

* cell 4, 3 legs
xl4 n4 g4 n3 vss sg13_hv_nmos w=10.4u l=20u
xu4 g4 g4 n4 vss sg13_hv_nmos w=23u l=5u

* cell 5, 2 legs
xl5 n5 g5 n4 vss sg13_hv_nmos w=7u l=20u
xu5 g5 g5 n5 vss sg13_hv_nmos w=23u l=5u

* cell 6, 1 leg
xl6 vraw g6 n5 vss sg13_hv_nmos w=4.2u l=20u
xu6 g6 g6 vraw vss sg13_hv_nmos w=23u l=5u

* Hold vraw down at start-up. The follower's input gate couples it to the tail, which the kick
* drives up, and the legs run several times their current for some microseconds after the kick.
* The start-up clears vraw while armed, so every start charges vraw from 0 V at the top leg's
* current, and this capacitor sets that time (about 200 us at ss_cold). 0.5 pF holds vraw under
* its final value at every corner and crossing with the gentler kick of pgate; the release-1
* stack, without the clearing, needed 1 pF (9.7 % overshoot with 0.5 pF at ss_cold_bcs).
xcr vraw vss cap_cmim w=17.7u l=17.7u
.ends nair_ptat
