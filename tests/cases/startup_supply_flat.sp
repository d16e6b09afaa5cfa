* nair_core in the form of the flat extracted netlist, a few devices
.subckt nair_core AVDD AVSS VREF VREF_S VREF2 VREF2_S TRIM0 TRIM1 TRIM2 TRIM3
X0 VREF2 xtapbuffer_mir AVSS AVSS sg13_hv_nmos w=2u l=20u
X15 pcas xstartup_arm AVSS AVSS sg13_hv_nmos w=1u l=2u
X83 xstartup_arm kick AVSS AVSS sg13_hv_nmos w=1u l=4u
X98 AVDD xstartup_arm AVDD AVDD sg13_hv_pmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=4u
X162 AVDD xstartup_l1 xstartup_l1 AVDD sg13_hv_pmos w=0.5u l=40u
X199 xstartup_kx pcas pgate AVDD sg13_hv_pmos w=1u l=2u
X300 pgate pgate AVDD AVDD sg13_hv_pmos
+ w=2u l=20u
Cw40 AVDD xstartup_arm 1.3123e-14
.ends nair_core
