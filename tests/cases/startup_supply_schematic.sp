* nair_core in the form of the schematic, blocks as instances
.subckt nair_startup vdd vss pgate pcas kick
xl1 vdd l1 l1 vdd sg13_hv_pmos w=0.5u l=40u
xd arm kick vss vss sg13_hv_nmos w=1u l=4u
.ends nair_startup
.subckt nair_isq vdd vss kick pgate pcas
xm1 pgate pgate vdd vdd sg13_hv_pmos w=2u l=20u
.ends nair_isq
.subckt nair_core AVDD AVSS VREF VREF_S VREF2 VREF2_S TRIM0 TRIM1 TRIM2 TRIM3
xstartup AVDD AVSS pgate pcas kick nair_startup
xisq AVDD AVSS kick pgate pcas nair_isq
.ends nair_core
