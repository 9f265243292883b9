* ---------------------------------------------------------------------------
* power_never_released.spice  POR_N held low through the ramp
* ---------------------------------------------------------------------------

*> bench   power
*> expect  hold_margin_mv        none
*> expect  release_first_v       none
*> expect  brownout_wrong        0       0
*> log     POR_N is low at 12.9 us, before the brownout

* Hand calculation
*   The stand-in supervisor never releases, so there is no release to
*   judge and the bench must print no margin. Its register is that of
*   power_clean.spice, so the brownout figure is still 0.

* Never released
.subckt yelcap_supervisor VIN VSS EN VG POR_N
Rpor  POR_N  VSS  1k
.ends yelcap_supervisor

* Complement word before the brownout, reset word after it
.subckt yelcap_ctrl LE POR_N RANGE RST_N SCK SDI SDO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS VIN
Vtrim4  TRIM4  VSS  pwl(0 0 25u 0 25.01u 1.8)
Vtrim3  TRIM3  VSS  pwl(0 1.8 25u 1.8 25.01u 0)
Vtrim2  TRIM2  VSS  pwl(0 1.8 25u 1.8 25.01u 0)
Vtrim1  TRIM1  VSS  pwl(0 1.8 25u 1.8 25.01u 0)
Vtrim0  TRIM0  VSS  pwl(0 1.8 25u 1.8 25.01u 0)
Vrange  RANGE  VSS  pwl(0 1.8 25u 1.8 25.01u 0)
Vsdo    SDO    VSS  pwl(0 0 25.5u 0 25.51u 1.8 26.1u 1.8 26.11u 0)
.ends yelcap_ctrl
.subckt yelcap_bias VIN VSS EN VBP VBN
Rbp  VBP  VSS  1meg
Rbn  VBN  VSS  1meg
.ends yelcap_bias

.subckt yelcap_ea VIN VSS VBP VBN VREF VFB VOUT VG
Rg  VG  VSS  1meg
.ends yelcap_ea

.subckt yelcap_pass VIN VG VOUT VSS
Rout  VOUT  VSS  1meg
.ends yelcap_pass

.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
.ends yelcap_div
