* ---------------------------------------------------------------------------
* loadstep_no_pass.spice  Stand-ins without a pass cell, must fail
* ---------------------------------------------------------------------------

*> bench   loadstep
*> expect  undershoot_mv  none
*> log     unknown subckt

* The cells of loadstep_recovery without yelcap_pass. ngspice stops on the
* unknown subcircuit, so the bench prints no undershoot.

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

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
.ends yelcap_div
