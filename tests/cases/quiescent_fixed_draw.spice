* ---------------------------------------------------------------------------
* quiescent_fixed_draw.spice  Cells drawing fixed currents from VIN
* ---------------------------------------------------------------------------

*> bench   quiescent
*> expect  iq_ua  80  1%

* Hand calculation
*   bias            current source                                  = 15 uA
*   EA              current source                                  = 40 uA
*   pass            its own current source                          = 5 uA
*   divider         1.2 V / 60 kOhm, drawn from VIN by the pass     = 20 uA
*   total                                                           = 80 uA
* Leaving out the divider would read 60 uA, and a sign error -80 uA.

.subckt yelcap_bias VIN VSS EN VBP VBN
Ibias  VIN  VSS  15u
Rbp    VBP  VSS  1meg
Rbn    VBN  VSS  1meg
.ends yelcap_bias

* Supervisor released, VG left to the EA
.subckt yelcap_supervisor VIN VSS EN VG POR_N
Rpor  POR_N  VIN  1meg
.ends yelcap_supervisor

.subckt yelcap_ea VIN VSS VBP VBN VREF VFB VOUT VG
Iea  VIN  VSS  40u
Rg   VG   VSS  1meg
.ends yelcap_ea

* The output current is drawn again from VIN
.subckt yelcap_pass VIN VG VOUT VSS
Iown    VIN   VSS   5u
Fdraw   VIN   VSS   Vsense  1
Bhold   held  VSS   V = min(1.2, V(VIN))
Vsense  held  VOUT  0
.ends yelcap_pass

* Second segment, held off
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
.ends yelcap_div
