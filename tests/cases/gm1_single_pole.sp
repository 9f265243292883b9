Stand-in amplifier of known transconductance and one pole
* ---------------------------------------------------------------------------
* gm1_single_pole.sp  200 uS behind a pole at 20 MHz
* ---------------------------------------------------------------------------

.option num_threads=1

* Hand calculation
*   node n      1 mS into 1 kOhm, so v(n) = v(vfb) at low frequency
*   pole        1 / (2 pi 1 kOhm 7.9577 pF)                    = 20.000 MHz
*   output      200 uS from v(n) into the held VG node
*   gm1         200 uS x 1, taken at 1 kHz (lag 0.003 deg)     = 200.00 uS
*   ffold       a single pole, so f / tan(lag) = 20 MHz at every point

Vfb  vfb 0 dc 0 ac 1
Gin  0   n   vfb 0  1m
Rn   n   0   1k
Cn   n   0   7.9577p
Gout 0   vg  n   0  200u
Vg   vg  0   dc 0

.control
ac dec 10 100 1g
wrdata ea_fb.dat i(vg) i(vfb)
.endc

.end
