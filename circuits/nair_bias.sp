* nair npn bias and trim

* I(code) = I0 + code*Ilsb with I0 = 2 units and Ilsb = 1 unit. With the stack's 3 units the
* lsb is 0.2 of the npn current at code 0, enough reach for the HBT corners and mismatch
.subckt nair_bias vdd vss pgate pcas vbe t0 t1 t2 t3
* main leg, two unit devices (unit: w=1u l=10u, about 12 nA)
xp0_1 nb pgate vdd vdd sg13_hv_pmos w=1u l=10u
xp0_2 nb pgate vdd vdd sg13_hv_pmos w=1u l=10u

* trim inverters, minimum size, static once the pins sit at a rail
xin0 tn0 t0 vss vss sg13_hv_nmos w=1u l=1u
xip0 tn0 t0 vdd vdd sg13_hv_pmos w=1u l=1u
xin1 tn1 t1 vss vss sg13_hv_nmos w=1u l=1u
xip1 tn1 t1 vdd vdd sg13_hv_pmos w=1u l=1u
xin2 tn2 t2 vss vss sg13_hv_nmos w=1u l=1u
xip2 tn2 t2 vdd vdd sg13_hv_pmos w=1u l=1u
xin3 tn3 t3 vss vss sg13_hv_nmos w=1u l=1u
xip3 tn3 t3 vdd vdd sg13_hv_pmos w=1u l=1u

* trim legs, 1 2 4 8 units
* The switches act on the leg's gate line, so no node of a leg that is off can float:
* a pass device joins the line to pgate, and a pull-up holds it at vdd otherwise. Both carry
* no DC current, so they are short.
xg0 lg0 tn0 pgate vdd sg13_hv_pmos w=1u l=0.5u
xu0 lg0 t0 vdd vdd sg13_hv_pmos w=1u l=0.5u
xp1_1 nb lg0 vdd vdd sg13_hv_pmos w=1u l=10u

xg1 lg1 tn1 pgate vdd sg13_hv_pmos w=1u l=0.5u
xu1 lg1 t1 vdd vdd sg13_hv_pmos w=1u l=0.5u
xp2_1 nb lg1 vdd vdd sg13_hv_pmos w=1u l=10u
xp2_2 nb lg1 vdd vdd sg13_hv_pmos w=1u l=10u

xg2 lg2 tn2 pgate vdd sg13_hv_pmos w=1u l=0.5u
xu2 lg2 t2 vdd vdd sg13_hv_pmos w=1u l=0.5u
xp3_1 nb lg2 vdd vdd sg13_hv_pmos w=1u l=10u
xp3_2 nb lg2 vdd vdd sg13_hv_pmos w=1u l=10u
xp3_3 nb lg2 vdd vdd sg13_hv_pmos w=1u l=10u
xp3_4 nb lg2 vdd vdd sg13_hv_pmos w=1u l=10u

xg3 lg3 tn3 pgate vdd sg13_hv_pmos w=1u l=0.5u
xu3 lg3 t3 vdd vdd sg13_hv_pmos w=1u l=0.5u
xp4_1 nb lg3 vdd vdd sg13_hv_pmos w=1u l=10u
xp4_2 nb lg3 vdd vdd sg13_hv_pmos w=1u l=10u
xp4_3 nb lg3 vdd vdd sg13_hv_pmos w=1u l=10u
xp4_4 nb lg3 vdd vdd sg13_hv_pmos w=1u l=10u
xp4_5 nb lg3 vdd vdd sg13_hv_pmos w=1u l=10u
xp4_6 nb lg3 vdd vdd sg13_hv_pmos w=1u l=10u
xp4_7 nb lg3 vdd vdd sg13_hv_pmos w=1u l=10u
xp4_8 nb lg3 vdd vdd sg13_hv_pmos w=1u l=10u

* one cascode for every leg, sized for code 15 at the unit current density
xcn vbe pcas nb vdd sg13_hv_pmos w=24u l=2u

* eight diode-connected npn13G2, one mismatch draw each
* selft=0 because the heating at about 20 nA a device is far below 1 mK, and the kit's
* self-heating stalls at zero current
xq1 vbe vbe vss vss npn13G2 Nx=1 selft=0
xq2 vbe vbe vss vss npn13G2 Nx=1 selft=0
xq3 vbe vbe vss vss npn13G2 Nx=1 selft=0
xq4 vbe vbe vss vss npn13G2 Nx=1 selft=0
xq5 vbe vbe vss vss npn13G2 Nx=1 selft=0
xq6 vbe vbe vss vss npn13G2 Nx=1 selft=0
xq7 vbe vbe vss vss npn13G2 Nx=1 selft=0
xq8 vbe vbe vss vss npn13G2 Nx=1 selft=0
.ends nair_bias
