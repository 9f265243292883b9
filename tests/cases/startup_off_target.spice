* ---------------------------------------------------------------------------
* startup_off_target.spice  Output settling at 1.0 V, must fail
* ---------------------------------------------------------------------------

*> bench   startup
*> expect  settle_us  none
*> log     outside 3% of 1.2 V

* The lag of startup_lag with the target at 5/9 of VIN, so the output
* settles at 1.0 V and the bench gives no settling time.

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
Etarget  target  VSS  VIN  VSS  {5/9}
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
