* nair ISQ current source

.subckt nair_isq vdd vss kick pgate
* pmos mirror, four unit devices a branch (unit: w=1u l=10u, about 12 nA, moderate inversion)
xpa1 kick pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpa2 kick pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpa3 kick pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpa4 kick pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpb1 wgate pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpb2 wgate pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpb3 wgate pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpb4 wgate pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpc1 pgate pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpc2 pgate pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpc3 pgate pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpc4 pgate pgate vdd vdd sg13_hv_pmos w=1u l=10u

* moderate-inversion scm, s1 = s2 so that if1/if2 = 3 and if2 is near 9
xm2 kick kick mid vss sg13_hv_nmos w=1u l=10u
xm1 mid kick vss vss sg13_hv_nmos w=1u l=10u

* weak-inversion pair, s4/s3 = 15 sets mid near 74 mV
xm3 wgate wgate vss vss sg13_hv_nmos w=4u l=2u
xm4 pgate wgate mid vss sg13_hv_nmos w=60u l=2u

* pgate decoupled to vdd so that supply steps leave vsg alone
xcp pgate vdd cap_cmim w=10u l=10u
.ends nair_isq
