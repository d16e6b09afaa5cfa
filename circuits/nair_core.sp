* nair core

.include nair_startup.sp
.include nair_isq.sp
.include nair_bias.sp
.include nair_ptat.sp
.include nair_buffer.sp
.include nair_tap.sp
.include nair_tap_buffer.sp

.subckt nair_core AVDD AVSS VREF VREF_S VREF2 VREF2_S TRIM0 TRIM1 TRIM2 TRIM3
xstartup AVDD AVSS pgate pcas wgate vraw vtap nair_startup
xisq AVDD AVSS kick pgate pcas kb wgate nair_isq
xbias AVDD AVSS pgate pcas vbe TRIM0 TRIM1 TRIM2 TRIM3 nair_bias
xptat AVDD AVSS pgate pcas vbe vraw nair_ptat
xbuffer AVDD AVSS pgate vraw VREF VREF_S nair_buffer
xtap AVDD AVSS pcas vraw vtap kb VREF nair_tap
xtapbuffer AVDD AVSS pgate vtap VREF2 VREF2_S nair_tap_buffer
.ends nair_core
