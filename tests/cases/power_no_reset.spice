* ---------------------------------------------------------------------------
* power_no_reset.spice  Word kept through the dip, early release
* ---------------------------------------------------------------------------

*> bench   power
*> expect  release_first_v       0.7     0.005
*> expect  release_last_v        0.7     0.005
*> expect  hold_margin_mv        -200    5
*> expect  latched_wrong_levels  0       0
*> expect  reset_wrong_levels    6       0
*> expect  sdo_wrong_bits        6       0
*> expect  brownout_wrong        12      0

* Hand calculation
*   The stand-in supervisor releases at 0.7 V, below the 0.9 V floor:
*   margin     min(0.7 - 0.9, 1.55 - 0.7)                     = -200 mV
*   The stand-in register keeps 011111 through the dip, as a register with
*   no power-on reset would, so all six levels are wrong against 100000
*   after it. Its SDO is low until 26.1 us and high after, as the kept
*   word 011111 shifts out, so the samples read 011111 and all six bits
*   are wrong. 0 + 6 + 6 = 12.

* Released above 0.7 V
.subckt yelcap_supervisor VIN VSS EN VG POR_N
Bpor  POR_N  VSS  V = V(VIN, VSS) > 0.7 ? V(VIN, VSS) : 0
.ends yelcap_supervisor

* Complement word throughout
.subckt yelcap_ctrl LE POR_N RANGE RST_N SCK SDI SDO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS VIN
Vtrim4  TRIM4  VSS  0
Vtrim3  TRIM3  VSS  1.8
Vtrim2  TRIM2  VSS  1.8
Vtrim1  TRIM1  VSS  1.8
Vtrim0  TRIM0  VSS  1.8
Vrange  RANGE  VSS  1.8
Vsdo    SDO    VSS  pwl(0 0 26.1u 0 26.11u 1.8)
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
