* ---------------------------------------------------------------------------
* loadstep_recovery.spice  Rail held behind R parallel L
* ---------------------------------------------------------------------------

*> bench   loadstep
*> expect  undershoot_mv  67.53  2%

* Hand calculation
*   The output sits at 1.2 V behind R = 10 Ohm in parallel with L = 10 uH,
*   so it starts at 1.2 V exactly and recovers with tau = L / R = 1 us.
*   A current ramp of slope s into R || L gives a droop of
*   s L (1 - exp(-t/tau)), the deepest at the end of the edge.
*   slope        s = (10 mA - 0.1 mA) / 1 us                       = 9.9 mA/us
*   droop        s L (1 - exp(-1)) = 99 mV x 0.6321                = 62.58 mV
*   strap        0.5 Ohm at VOUT x (10 mA - 0.1 mA)                = 4.95 mV
*   undershoot   62.58 mV + 4.95 mV                                = 67.53 mV
* The 60 kOhm divider and the 100 pF rail (10 Ohm x 100 pF = 1 ns) move this
* by less than 0.1%. A bench that read the droop at the end of its window
* would find almost nothing, and one that read the full R x step 99 mV.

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
Vset   set  VSS   1.2
Rpass  set  VOUT  10
Lpass  set  VOUT  10u
.ends yelcap_pass

* Second segment, held off
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
.ends yelcap_div
