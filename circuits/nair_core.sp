* nair core

* Wire loads are estimates for a floorplan of about 150 um by 200 um: 0.1 fF per um of a
* minimum-width Metal2 line (area and fringe to substrate), times the route length of each net.
.include nair_startup.sp
.include nair_isq.sp
.include nair_bias.sp
.include nair_ptat.sp
.include nair_buffer.sp

.subckt nair_core VDD VSS VREF VREF_S TRIM0 TRIM1 TRIM2 TRIM3
xstartup VDD VSS pgate pcas kick nair_startup
xisq VDD VSS kick pgate pcas nair_isq
xbias VDD VSS pgate pcas vbe TRIM0 TRIM1 TRIM2 TRIM3 nair_bias
xptat VDD VSS pgate pcas vbe vraw nair_ptat
xbuffer VDD VSS pgate vraw VREF VREF_S nair_buffer

* estimated wire loads (route length in um)
cw_pgate pgate VSS 40f
cw_pcas pcas VSS 40f
cw_kick kick VSS 5f
cw_vbe vbe VSS 15f
cw_vraw vraw VSS 10f
cw_vref VREF VSS 10f
.ends nair_core
