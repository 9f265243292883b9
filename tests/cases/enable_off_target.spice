* ---------------------------------------------------------------------------
* enable_off_target.spice  Output settling at 1.0 V, must fail
* ---------------------------------------------------------------------------

*> bench   enable
*> expect  shutdown_current_ua  1.5  1%
*> expect  en_startup_us        none
*> expect  startup_peak_v       none
*> expect  shutdown_entry_us    none
*> log     outside 3% of 1.2 V

* The lag of enable_lag with its target at 1.0 V, so the start-up, its
* peak and the shutdown entry give no figure. The idle current is still
* measured, 1.8 V / 1.2 MOhm.

.subckt yelcap_bias VIN VSS EN VBP VBN
Gbias  VIN  VSS  EN  VSS  {20u / 1.8}
Rbp    VBP  VSS  1meg
Rbn    VBN  VSS  1meg
.ends yelcap_bias

.subckt yelcap_supervisor VIN VSS EN VG POR_N
Evg    VG     VSS  VIN  EN  1
Rdraw  VIN    VSS  1.2meg
Rpor   POR_N  VIN  1meg
.ends yelcap_supervisor

.subckt yelcap_ea VIN VSS VBP VBN VREF VFB VOUT VG
Rg  VG  VSS  1meg
.ends yelcap_ea

.subckt yelcap_pass VIN VG VOUT VSS
Btarget  target  VSS  V = 1.0 * (V(VIN) - V(VG)) / V(VIN)
Rlag     target  lag  20k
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
