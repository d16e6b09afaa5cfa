* nair PTAT stack

* Six self-cascode cells from vbe up to vraw. Each cell gets half a unit leg (about 6 nA) into
* its upper device. The lower device of cell k carries the legs of cells k to 6, so its width
* falls with k to keep K near 25 in every cell. The top cell's lower device sets the sum of
* ln K, and with it the flattest trim code (code 5 at typical).
.subckt nair_ptat vdd vss pgate vbe vraw
* half-unit legs, long so the stack current stays small against the npn trim leg
xp1 g1 pgate vdd vdd sg13_hv_pmos w=1u l=20u
xp2 g2 pgate vdd vdd sg13_hv_pmos w=1u l=20u
xp3 g3 pgate vdd vdd sg13_hv_pmos w=1u l=20u
xp4 g4 pgate vdd vdd sg13_hv_pmos w=1u l=20u
xp5 g5 pgate vdd vdd sg13_hv_pmos w=1u l=20u
xp6 g6 pgate vdd vdd sg13_hv_pmos w=1u l=20u

* cell 1, lower carries 6 legs
* upper devices 20/5 um: weak inversion at 6 nA, and 100 um2 keeps their threshold mismatch near 0.7 mV (one sigma)
xl1 n1 g1 vbe vss sg13_hv_nmos w=5.25u l=5u
xu1 g1 g1 n1 vss sg13_hv_nmos w=20u l=5u

* cell 2, 5 legs
xl2 n2 g2 n1 vss sg13_hv_nmos w=4.4u l=5u
xu2 g2 g2 n2 vss sg13_hv_nmos w=20u l=5u

* cell 3, 4 legs
xl3 n3 g3 n2 vss sg13_hv_nmos w=3.5u l=5u
xu3 g3 g3 n3 vss sg13_hv_nmos w=20u l=5u

* cell 4, 3 legs
xl4 n4 g4 n3 vss sg13_hv_nmos w=2.6u l=5u
xu4 g4 g4 n4 vss sg13_hv_nmos w=20u l=5u

* cell 5, 2 legs
xl5 n5 g5 n4 vss sg13_hv_nmos w=1.75u l=5u
xu5 g5 g5 n5 vss sg13_hv_nmos w=20u l=5u

* cell 6, 1 leg
xl6 vraw g6 n5 vss sg13_hv_nmos w=1.4u l=5u
xu6 g6 g6 vraw vss sg13_hv_nmos w=20u l=5u
.ends nair_ptat
