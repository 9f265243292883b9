* ---------------------------------------------------------------------------
* function_offset.spice  Rail 12 mV high behind 2 Ohm, worst at 100 uA
* ---------------------------------------------------------------------------

*> bench   function
*> expect  error_pct  0.9783  1%

* Hand calculation
*   Rp is the stand-in pass cell's 1.5 Ohm and the bench's 0.5 Ohm strap at VOUT.
*   The rail of function_droop set 12 mV high, so the droop across
*   Rp = 2 Ohm brings it toward 1.2 V as the load rises.
*   Rl = 1.2k || 60k = 1176.5 Ohm.
*   1 mA window     1.212 V x Rl / (Rl + Rp)                        = 1.20994 V
*   10 mA window    (1.212 V - Rp x 9 mA) x Rl / (Rl + Rp)          = 1.19197 V
*   100 uA window   (1.212 V / Rp + 1.08 V / 1.2k) / (1/Rp + 1/Rl)  = 1.21174 V
*   errors          in window order                       0.829%, 0.669%, 0.978%
*   worst           100 uA window                                   = 0.978%
* A bench that kept only the 10 mA window would read 0.669%, one that
* dropped the 100 uA window 0.829%.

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
Vset   set  VSS   1.212
Rpass  set  VOUT  1.5
.ends yelcap_pass

* Register held at its reset word, SDO low
.subckt yelcap_ctrl LE POR_N RANGE RST_N SCK SDI SDO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS VIN
Rtrim0  TRIM0  VSS  1k
Rtrim1  TRIM1  VSS  1k
Rtrim2  TRIM2  VSS  1k
Rtrim3  TRIM3  VSS  1k
Rtrim4  TRIM4  VIN  1k
Rrange  RANGE  VSS  1k
Rsdo    SDO    VSS  1k
.ends yelcap_ctrl

* Second segment, held off
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
.ends yelcap_div
