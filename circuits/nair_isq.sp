* nair ISQ current source

.subckt nair_isq vdd vss kick pgate pcas kb wgate
* pmos mirror, four unit devices a branch (unit: w=1u l=10u, about 12 nA, moderate inversion)
xpa1 ka pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpa2 ka pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpa3 ka pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpa4 ka pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpb1 wa pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpb2 wa pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpb3 wa pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpb4 wa pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpc1 pa pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpc2 pa pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpc3 pa pgate vdd vdd sg13_hv_pmos w=1u l=10u
xpc4 pa pgate vdd vdd sg13_hv_pmos w=1u l=10u

* cascodes, wide so they sit in weak inversion and leave the mirror its V_SD
xca kb pcas ka vdd sg13_hv_pmos w=8u l=2u
xcb wgate pcas wa vdd sg13_hv_pmos w=8u l=2u
xcc pgate pcas pa vdd sg13_hv_pmos w=8u l=2u

* cascode line: a long diode deep in moderate inversion on a sink of a quarter of xm3, so
* pcas sits low enough to leave every mirror unit 100 mV above its V_DSsat at ss, 3.0 V, 0 C
xpd pcas pcas vdd vdd sg13_hv_pmos w=0.5u l=100u
xnd pcas wgate vss vss sg13_hv_nmos w=2.5u l=5u

* moderate-inversion scm, s1 = s2 so that if1/if2 = 3 and if2 is near 9; 160 um2 each, because
* a threshold step between them moves the ISQ current, and VBE with it, without a change of slope
xm2 kick kick mid vss sg13_hv_nmos w=4u l=40u
xm1 mid kick vss vss sg13_hv_nmos w=4u l=40u

* weak-inversion pair, s4/s3 = 15 sets mid near 74 mV. A threshold step of xm3 moves VREF
* twice over after trim, so xm3 gets 200 um2 (0.5 mV) and xm4 keeps the ratio.
xm3 wgate wgate vss vss sg13_hv_nmos w=20u l=10u
xm4 m4d wgate mid vss sg13_hv_nmos w=300u l=10u

* Cascode the weak-inversion drain, which would otherwise follow vdd with pgate. A diode on
* top of the kick branch lifts the cascode gate a V_GS above kick, so m4 keeps its V_DS.
* kb, two gate drops above VSS, also gates the tap's start-up lift.
xm2b kb kb kick vss sg13_hv_nmos w=4u l=2u
xm4c pgate kb m4d vss sg13_hv_nmos w=4u l=2u

* both gate lines decoupled to vdd so that supply steps leave the mirrors alone
xcp pgate vdd cap_cmim w=10u l=10u
xcq pcas vdd cap_cmim w=10u l=10u
.ends nair_isq
