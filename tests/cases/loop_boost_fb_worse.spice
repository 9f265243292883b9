* ---------------------------------------------------------------------------
* loop_boost_fb_worse.spice  Boost loop that only the VG break opens, VFB worse
* ---------------------------------------------------------------------------

*> bench   loop
*> expect  pm_deg       42.14   2
*> expect  pm_fb_deg    42.14   2
*> expect  pm_vg_deg    48.90   2
*> expect  ugf_mhz      0.9477  3%
*> expect  ugf_vg_mhz   0.7605  3%
*> expect  gain_10k_db  47.35   0.5

* Expected figures
*   The cells of loop_pole_at_vg with a boost path in the EA: VOUT through
*   the high-pass Cb = 1 pF, Rb = 159.155 kOhm (corner 1 MHz) drives gb into
*   VG. With Z1 = R1 || C1, ZL = Rout || CL || both Cb branches (the gm1
*   fixture carries its own), Hb = s Cb Rb / (1 + s Cb Rb), beta = 1/2:
*   at VFB       Tfb = beta gm1 Z1 gm2 ZL / (1 + gb Hb Z1 gm2 ZL)
*   at VG        Tvg = (beta gm1 + gb Hb) Z1 gm2 ZL
*   The VFB break leaves the boost loop closed, the VG break opens both.
*   The figures are these expressions evaluated on a fine frequency grid,
*   with the phase unwrapped from 10 Hz.
*   gb = -30 uS (Gb reversed), positive feedback through the boost, whose
*   own loop gain stays below 0.59
*   VFB break    UGF 0.9477 MHz, PM 42.14 deg, 47.35 dB at 10 kHz
*   VG break     UGF 0.7605 MHz, PM 48.90 deg
*   worst        VFB break                                         = 42.14 deg
* A bench that read the VG break alone would give 48.9 deg.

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
Cb     VOUT  sense 1p
Rb     sense VSS   159.155k
Gb     VG    VSS   sense VSS   30u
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
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
.ends yelcap_div
