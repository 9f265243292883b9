* ---------------------------------------------------------------------------
* regulation_no_fold.spice  EA without a folding node, no gate margin
* ---------------------------------------------------------------------------

*> bench   regulation
*> expect  error_pct     1.670  1%
*> expect  vg_margin_mv  none
*> expect  vg_headroom_mv  204.8  1%
*> log     vector xdut.xcore.xea.f1 is not available

* The cells of regulation_droop with the EA's folding node renamed, as a
* netlist that lost the name F1 would have it. The error is that of
* regulation_droop, and the bench cannot form the margin. The headroom,
* which does not use F1, is that of regulation_droop.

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
Vfold  fold  VSS   0.35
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
