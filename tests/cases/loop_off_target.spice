* ---------------------------------------------------------------------------
* loop_off_target.spice  Loop regulating to 1.8 V, must fail
* ---------------------------------------------------------------------------

*> bench   loop
*> expect  pm_deg   none
*> expect  ugf_mhz  none
*> log     the output is outside 3% of its nominal value at this code

* The cells of loop_pole_at_vg with a 3:1 divider, so the loop holds VFB
* near 0.6 V with VOUT near 1.8 V. The bench stops after its operating point.
*   EA and pass   gm1 R1 gm2 = 100 uS x 2 MOhm x 12.5 mS           = 2.5 A/V
*   node sum      VOUT (1/800 + 1/60k)
*                   = 2.52 mA - 1 mA - 2.5 A/V x (VOUT/3 - 0.6 V)
*   output        VOUT = 1.5015 V / 0.8346                         = 1.799 V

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
Gm1    VSS   VG    VFB   VREF  100u
R1     VG    rest  2meg
C1     VG    VSS   80p
.ends yelcap_ea

.subckt yelcap_pass VIN VG VOUT VSS
Vrest  rest  VSS   1.0
Ibias  VIN   VOUT  2.52m
Gm2    VIN   VOUT  rest  VG  12.5m
R2     VOUT  VSS   800
.ends yelcap_pass

* Second segment, held off
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  40k
Rbot  VFB   VSS  20k
.ends yelcap_div
