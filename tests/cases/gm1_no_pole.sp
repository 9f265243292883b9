Stand-in amplifier with no pole
* ---------------------------------------------------------------------------
* gm1_no_pole.sp  200 uS with no phase lag up to 1 GHz
* ---------------------------------------------------------------------------

.option num_threads=1

* The stand-in of gm1_single_pole.sp without its capacitor. Its lag stays
* at zero, so there is no folding pole to fit, and the fit must say so
* rather than return one.

Vfb  vfb 0 dc 0 ac 1
Gin  0   n   vfb 0  1m
Rn   n   0   1k
Gout 0   vg  n   0  200u
Vg   vg  0   dc 0

.control
ac dec 10 100 1g
wrdata ea_fb.dat i(vg) i(vfb)
.endc

.end
