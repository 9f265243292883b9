* ---------------------------------------------------------------------------
* range_change_off_target.spice  Output 5% low before the edges, no figure
* ---------------------------------------------------------------------------

*> bench   range_change
*> expect  excursion_mv       none
*> expect  excursion_up_mv    none
*> expect  recover_us         none
*> log     before the range is raised, outside 3% of 1.2 V

* The pass cell holds 1.16 V behind 1.5 Ohm, so the output sits at 1.14 V
* with the bench's 10 mA, 5% low, before either edge.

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
Vset   set  VSS   1.16
Rpass  set  VOUT  1.5
.ends yelcap_pass

.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
.ends yelcap_div
