Stand-in amplifier that lowers VG as VFB rises
* ---------------------------------------------------------------------------
* gm1_inverted.sp  200 uS of the wrong sign behind a pole at 20 MHz
* ---------------------------------------------------------------------------

.option num_threads=1

* The stand-in of gm1_single_pole.sp with its output source turned round,
* so it draws 200 uS x v(vfb) out of VG. The fit must refuse it: an EA
* wired this way would close the loop with positive feedback.

Vfb  vfb 0 dc 0 ac 1
Gin  0   n   vfb 0  1m
Rn   n   0   1k
Cn   n   0   7.9577p
Gout vg  0   n   0  200u
Vg   vg  0   dc 0

.control
ac dec 10 100 1g
wrdata ea_fb.dat i(vg) i(vfb)
.endc

.end
