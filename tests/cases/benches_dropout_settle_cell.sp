* Stand-in nair_core for VREF2's error 0.5 ms after each return of the drop-out bench
* VREF2 is off its level by err1, err2 and err3 from 10 us before to just past each read
* (2.021 ms, 2.723 ms and 4.226 ms) and at its level elsewhere; VREF stays at its level.
.subckt nair_core AVDD AVSS VREF VREF_S VREF2 VREF2_S TRIM0 TRIM1 TRIM2 TRIM3
rdraw AVDD AVSS 3.3meg
vshape2 shape2 AVSS pwl(0 1 2.010m 1 2.011m {1+err1} 2.0215m {1+err1} 2.0218m 1 2.712m 1 2.713m {1+err2}
+ 2.7233m {1+err2} 2.7236m 1 4.215m 1 4.216m {1+err3} 4.2265m {1+err3} 4.2268m 1)
bvref VREF AVSS v={level}*u(v(AVDD)-1.5)
bvref2 VREF2 AVSS v={level2}*v(shape2)*u(v(AVDD)-1.5)
.ends nair_core
