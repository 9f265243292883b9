* ---------------------------------------------------------------------------
* regulation_droop.spice  Finite loop gain, worst error at 10 mA
* ---------------------------------------------------------------------------

*> bench   regulation
*> expect  error_pct     1.670  1%
*> expect  vg_margin_mv  149.2  1%
*> expect  vg_headroom_mv  204.8  1%

* Hand calculation
*   The EA drives VG = 1.0 V + 40 (VFB - VREF) and the pass gives
*   Ipass = 25 mS x (1.0 V - VG), so the loop holds
*   Ipass = 1 S x (0.6 V - VOUT/2) = Iload + VOUT / 60k.
*   The divider senses the pin, so the strap allowance lies in the loop:
*   at the pin      VOUT = (0.6 V - Iload) / (0.5 S + 1 / 60k)
*   at 100 uA       1.19976 V                                       = 0.020%
*   at 10 mA        1.17996 V                                       = 1.670%
*   worst           10 mA                                           = 1.670%
*   A divider on the core's side of the strap would give 2.087%.
*   pass at 10 mA   Ipass = 10 mA + 1.17996 V / 60k                 = 10.0197 mA
*   gate            VG = 1.0 V - 10.0197 mA / 25 mS                 = 0.59921 V
*   margin          VG - F1 - 0.1 V = 0.59921 - 0.35 - 0.1          = 149.2 mV
*   pass at 100 uA  Ipass = 100 uA + 1.19976 V / 60k                = 119.996 uA
*   gate            VG = 1.0 V - 119.996 uA / 25 mS                 = 0.99520 V
*   headroom        PA - 0.1 V - VG = 1.3 - 0.1 - 0.99520           = 204.8 mV
* The margin read at 100 uA would be 545.2 mV.

.subckt yelcap_bias VIN VSS EN VBP VBN
Rbp  VBP  VSS  1meg
Rbn  VBN  VSS  1meg
.ends yelcap_bias

* Supervisor released, VG left to the EA
.subckt yelcap_supervisor VIN VSS EN VG POR_N
Rpor  POR_N  VIN  1meg
.ends yelcap_supervisor

.subckt yelcap_ea VIN VSS VBP VBN VREF VFB VOUT VG
Vrest  rest  VSS   1.0
Vmirror  PA    VSS   1.3
Vfold  F1    VSS   0.35
Eamp   VG    rest  VFB  VREF  40
.ends yelcap_ea

.subckt yelcap_pass VIN VG VOUT VSS
Vrest  rest  VSS   1.0
Gm2    VIN   VOUT  rest  VG  25m
.ends yelcap_pass

* Second segment, held off
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
.ends yelcap_div
