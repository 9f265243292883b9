* ---------------------------------------------------------------------------
* bias_lag.spice  Generator current following VIN with a 1 us lag
* ---------------------------------------------------------------------------

*> bench   bias
*> expect  start_us       2.996  1%
*> expect  start_ramp_us  10.69  1%

* Hand calculation
*   The branch current is 30 uA per 1.8 V of VIN, driven into Rs = 10 kOhm
*   with Cs = 100 pF across it. NS settles at 0.3 V at 1.8 V, the value of
*   the operating point, with tau = Rs Cs = 1 us.
*   held            NS = 0.3 V x (1 - exp(-t/tau)) from the .ic of 0 V,
*                   within 5% at tau ln 20                          = 2.996 us
*   ramped          NS trails its ramp of T = 10 us by tau/T = 10% of final,
*                   then decays as exp(-(t - T)/tau), 5% at T + tau ln 2
*                                                                   = 10.69 us
* A 10% band would read 2.303 us for the held case. NS rises without
* overshoot, so the first entry is also the last, and bias_ringing tells
* them apart.

.subckt yelcap_bias VIN VSS EN VBP VBN
Gbranch  VSS  NS   VIN  VSS  {30u / 1.8}
Rs       NS   VSS  10k
Cs       NS   VSS  100p
Rbp      VBP  VSS  1meg
Rbn      VBN  VSS  1meg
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
