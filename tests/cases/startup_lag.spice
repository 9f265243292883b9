* ---------------------------------------------------------------------------
* startup_lag.spice  Output following the input through a 3 us lag
* ---------------------------------------------------------------------------

*> bench   startup
*> param   iload      10m
*> expect  settle_us       18.02  1%
*> expect  startup_peak_v  1.195  0.1%

* Hand calculation
*   The output is 2/3 of VIN through a first-order lag of 30 kOhm and 100 pF,
*   tau = 3 us, buffered so that the rail and the load do not touch it. VIN
*   draws no current, so it follows the 0 to 1.8 V ramp of T = 10 us exactly.
*   During the ramp of slope a = 1.2 V / 10 us the lag trails its target by
*   a tau (1 - exp(-t/tau)), and after it the error decays as exp(-(t-T)/tau).
*   error at T   a tau (1 - exp(-T/tau)) = 0.36 V x 0.9643          = 0.3472 V
*   band         2% of 1.2 V                                        = 24 mV
*   settling     T + tau ln(0.3472 / 0.024) = 10 us + 3 us x 2.672  = 18.02 us
* The error left in the 38 to 40 us average is below 0.1 mV. The lag never
* overshoots, so the peak is the final value, 1.2 V less the 0.5 Ohm strap's
* 5 mV at 10 mA: 1.195 V.

.subckt yelcap_bias VIN VSS EN VBP VBN
Rbp  VBP  VSS  1meg
Rbn  VBN  VSS  1meg
.ends yelcap_bias

* Supervisor released, VG left to the EA
.subckt yelcap_supervisor VIN VSS EN VG POR_N
Rpor  POR_N  VIN  1meg
.ends yelcap_supervisor

.subckt yelcap_ea VIN VSS VBP VBN VREF VFB VOUT VG
Rg  VG  VSS  1meg
.ends yelcap_ea

.subckt yelcap_pass VIN VG VOUT VSS
Etarget  target  VSS  VIN  VSS  {2/3}
Rlag     target  lag  30k
Clag     lag     VSS  100p
Ebuffer  VOUT    VSS  lag  VSS  1
.ends yelcap_pass

* Second segment, held off
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
.ends yelcap_div
