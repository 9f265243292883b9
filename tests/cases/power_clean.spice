* ---------------------------------------------------------------------------
* power_clean.spice  Release at 1.2 V and the reset word after the dip
* ---------------------------------------------------------------------------

*> bench   power
*> expect  release_first_v       1.2     0.005
*> expect  release_last_v        1.2     0.005
*> expect  hold_margin_mv        300     5
*> expect  latched_wrong_levels  0       0
*> expect  reset_wrong_levels    0       0
*> expect  sdo_wrong_bits        0       0
*> expect  brownout_wrong        0       0

* Hand calculation
*   The stand-in supervisor puts VIN on POR_N once VIN passes 1.2 V, and
*   the stand-ins draw microamps, so VIN at the pin follows the 0 to 1.8 V
*   ramp of 10 us within a microvolt. POR_N rises once, at 1.2 V.
*   margin     min(1.2 - 0.9, 1.55 - 1.2) = min(300, 350) mV     = 300 mV
*   The stand-in register holds 011111 (TRIM4 to TRIM0, RANGE) until 25 us
*   and 100000 after it, and SDO is high from 25.5 to 26.1 us, so the
*   samples at 26.04 us and 0.1 us apart read 100000. Nothing is wrong.

* Released above 1.2 V
.subckt yelcap_supervisor VIN VSS EN VG POR_N
Bpor  POR_N  VSS  V = V(VIN, VSS) > 1.2 ? V(VIN, VSS) : 0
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
