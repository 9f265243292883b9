* ---------------------------------------------------------------------------
* dropout_off_target.spice  Pass path that regulates to 1.0 V
* ---------------------------------------------------------------------------

*> bench   dropout
*> expect  dropout_mv  none

* The output sits at 1.0 V, outside 3% of 1.2 V at 1.8 V in, so the bench must
* print no dropout figure even though the 2% point is still found.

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

* The output current is drawn again from the far end of Ron
.subckt yelcap_pass VIN VG VOUT VSS
Ron     VIN    drain  10
Fdraw   drain  VSS    Vsense  1
Bhold   held   VSS    V = min(1.0, V(drain))
Vsense  held   VOUT   0
.ends yelcap_pass

* Second segment, held off
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
.ends yelcap_div
