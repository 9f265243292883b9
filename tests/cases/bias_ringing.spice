* ---------------------------------------------------------------------------
* bias_ringing.spice  Generator overshooting its final value by 16%
* ---------------------------------------------------------------------------

*> bench   bias
*> expect  start_us  2.645  1%

* Hand calculation
*   NS follows 1/6 of VIN through R = 2 kOhm and L = 1 mH into Cs = 250 pF,
*   so it settles at 0.3 V at 1.8 V, the value of the operating point.
*   natural         wn = 1 / sqrt(L Cs)                             = 2 Mrad/s
*   damping         zeta = R/2 x sqrt(Cs / L)                       = 0.5
*   decay, ringing  a = zeta wn = 1 /us, wd = wn sqrt(1 - zeta^2)   = 1.732 Mrad/s
*   held            NS / 0.3 V = 1 - exp(-a t) (cos wd t + a/wd sin wd t)
*   overshoot       exp(-pi zeta / sqrt(1 - zeta^2)) at pi/wd = 1.814 us = 16.3%
*   5% band         enters at 1.131 us, leaves at 1.302 us, and enters again
*                   at 2.645 us. The undershoot at 2 pi/wd = 3.628 us is
*                   2.7%, inside the band.
*   last entry                                                      = 2.645 us
* A bench that took the first entry would read 1.131 us. The ramped case is
* left to bias_lag, so its figure is not checked here.

.subckt yelcap_bias VIN VSS EN VBP VBN
Etarget  target  VSS     VIN  VSS  {1/6}
Rdamp    target  coil    2k
Lring    coil    NS      1m
Cs       NS      VSS     250p
Rbp      VBP     VSS     1meg
Rbn      VBN     VSS     1meg
.ends yelcap_bias

* Supervisor released, VG left to the EA
.subckt yelcap_supervisor VIN VSS EN VG POR_N
Rpor  POR_N  VIN  1meg
.ends yelcap_supervisor

.subckt yelcap_ea VIN VSS VBP VBN VREF VFB VOUT VG
Rg  VG  VSS  1meg
.ends yelcap_ea

.subckt yelcap_pass VIN VG VOUT VSS
Rpass  VIN  VOUT  1meg
.ends yelcap_pass

* Second segment, held off
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
.ends yelcap_div
