* ---------------------------------------------------------------------------
* regulation_offset.spice  EA offset of 8 mV, worst error at 100 uA
* ---------------------------------------------------------------------------

*> bench   regulation
*> expect  error_pct     1.313  1%
*> expect  vg_margin_mv  149.2  1%
*> expect  vg_headroom_mv  154.8  1%
*> expect  error_noload_pct  1.330  1%

* Hand calculation
*   The loop of regulation_droop with 8 mV in series with VREF, so the output
*   starts 16 mV high and the droop of 2 Ohm x Ipass brings it down.
*   at the pin      VOUT = (0.608 V - Iload) / (0.5 S + 1 / 60k)
*   at 100 uA       1.21576 V                                       = 1.313%
*   at 10 mA        1.19596 V                                       = 0.337%
*   worst           100 uA                                          = 1.313%
*   pass at 10 mA   Ipass = 10 mA + 1.19596 V / 60k                 = 10.0199 mA
*   gate            VG = 1.0 V - 10.0199 mA / 25 mS                 = 0.59920 V
*   margin          VG - F1 - 0.1 V = 0.59920 - 0.35 - 0.1          = 149.2 mV
*   pass at 100 uA  Ipass = 100 uA + 1.21576 V / 60k                = 120.263 uA
*   gate            VG = 1.0 V - 120.263 uA / 25 mS                 = 0.99519 V
*   headroom        PA - 0.1 V - VG = 1.25 - 0.1 - 0.99519          = 154.8 mV
*   no load         VOUT = 0.608 V / (0.5 S + 1 / 60k) = 1.21596 V  = +1.330%
* A bench that read the error at 10 mA alone would give 0.337%.

.subckt yelcap_bias VIN VSS EN VBP VBN
Rbp  VBP  VSS  1meg
Rbn  VBN  VSS  1meg
.ends yelcap_bias

* Supervisor released, VG left to the EA
.subckt yelcap_supervisor VIN VSS EN VG POR_N
Rpor  POR_N  VIN  1meg
.ends yelcap_supervisor

.subckt yelcap_ea VIN VSS VBP VBN VREF VFB VOUT VG
Vrest    rest     VSS   1.0
Vmirror  PA       VSS   1.25
Vfold    F1       VSS   0.35
Voffset  shifted  VREF  8m
Eamp     VG       rest  VFB  shifted  40
.ends yelcap_ea

.subckt yelcap_pass VIN VG VOUT VSS
Vrest  rest  VSS   1.0
Vmirror  PA    VSS   1.25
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
