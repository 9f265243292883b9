* ---------------------------------------------------------------------------
* power_glitch.spice  POR_N high for a moment at 0.6 V, released at 1.4 V
* ---------------------------------------------------------------------------

*> bench   power
*> expect  release_first_v       0.6     0.005
*> expect  release_last_v        1.4     0.005
*> expect  hold_margin_mv        -300    5
*> expect  latched_wrong_levels  6       0
*> expect  reset_wrong_levels    0       0
*> expect  sdo_wrong_bits        0       0
*> expect  brownout_wrong        6       0

* Hand calculation
*   The stand-in supervisor's POR_N follows VIN between 0.6 and 0.7 V,
*   falls, and follows it again from 1.4 V. The first rise is at 0.6 V and
*   the last at 1.4 V:
*   margin     min(0.6 - 0.9, 1.55 - 1.4) = min(-300, 150) mV     = -300 mV
*   A bench that took only the last rise would read +150 mV.
*   The stand-in register never takes the loaded word: it holds 100000
*   throughout, so all six levels are wrong before the dip and none after,
*   and SDO reads 100000. A bench that judged only the levels after the
*   dip would pass a register that never loaded the complement.

* High between 0.6 and 0.7 V, and above 1.4 V
.subckt yelcap_supervisor VIN VSS EN VG POR_N
Bpor  POR_N  VSS  V = (V(VIN, VSS) > 0.6 && V(VIN, VSS) < 0.7) || V(VIN, VSS) > 1.4 ? V(VIN, VSS) : 0
.ends yelcap_supervisor

* Reset word throughout
.subckt yelcap_ctrl LE POR_N RANGE RST_N SCK SDI SDO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS VIN
Vtrim4  TRIM4  VSS  1.8
Vtrim3  TRIM3  VSS  0
Vtrim2  TRIM2  VSS  0
Vtrim1  TRIM1  VSS  0
Vtrim0  TRIM0  VSS  0
Vrange  RANGE  VSS  0
Vsdo    SDO    VSS  pwl(0 1.8 26.1u 1.8 26.11u 0)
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
