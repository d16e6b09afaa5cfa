* nair core

* Wire loads of the tap are estimates until it is drawn: 0.1 fF per um of a minimum-width
* Metal2 line, times the route length of each net.
.include nair_startup.sp
.include nair_isq.sp
.include nair_bias.sp
.include nair_ptat.sp
.include nair_buffer.sp
.include nair_tap.sp
.include nair_tap_buffer.sp

.subckt nair_core VDD VSS VREF VREF_S VREF2 VREF2_S TRIM0 TRIM1 TRIM2 TRIM3
xstartup VDD VSS pgate pcas kick nair_startup
xisq VDD VSS kick pgate pcas nair_isq
xbias VDD VSS pgate pcas vbe TRIM0 TRIM1 TRIM2 TRIM3 nair_bias
xptat VDD VSS pgate pcas vbe vraw nair_ptat
xbuffer VDD VSS pgate vraw VREF VREF_S nair_buffer
xtap VDD VSS pcas vraw vtap nair_tap
xtapbuffer VDD VSS pgate vtap VREF2 VREF2_S nair_tap_buffer

* estimated wire loads of the tap (route length in um)
cw_vraw vraw VSS 20f
cw_vtap vtap VSS 10f
cw_vref2 VREF2 VSS 10f
.ends nair_core
