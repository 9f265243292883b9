* ---------------------------------------------------------------------------
* enable_lag.spice  Output following EN through a 2 us lag
* ---------------------------------------------------------------------------

*> bench   enable
*> param   iload              100u
*> expect  shutdown_current_ua  1.5    1%
*> expect  en_startup_us        7.824  1%
*> expect  startup_peak_v       1.2    0.5%
*> expect  shutdown_entry_us    4.605  1%

* Hand calculation
*   The supervisor's stand-in sets VG = VIN - EN, and the pass cell's drives
*   VOUT through a buffer from a lag of 20 kOhm and 100 pF (tau = 2 us) on
*   1.2 V x (VIN - VG) / VIN, so the output follows EN and nothing else
*   loads the lag. EN rises at 10 us and falls at 40 us.
*   idle current    VIN / 1.2 MOhm in the supervisor, 1.8 V / 1.2 MOhm = 1.5 uA
*   start-up        last entry into 2% of 1.2 V, tau ln(1 / 0.02)    = 7.824 us
*   peak            a first-order rise never passes its final value  = 1.2 V
*   shutdown        1.2 V down to 0.12 V, tau ln(10)                 = 4.605 us
* The bias stand-in draws 20 uA with EN high, so an idle window that ran
* into the start-up would read more. A start-up timed from EN's fall, or
* an entry timed from its rise, would be off by 30 us.

.subckt yelcap_bias VIN VSS EN VBP VBN
Gbias  VIN  VSS  EN  VSS  {20u / 1.8}
Rbp    VBP  VSS  1meg
Rbn    VBN  VSS  1meg
.ends yelcap_bias

.subckt yelcap_supervisor VIN VSS EN VG POR_N
Evg    VG     VSS  VIN  EN  1
Rdraw  VIN    VSS  1.2meg
Rpor   POR_N  VIN  1meg
.ends yelcap_supervisor

.subckt yelcap_ea VIN VSS VBP VBN VREF VFB VOUT VG
Rg  VG  VSS  1meg
.ends yelcap_ea

.subckt yelcap_pass VIN VG VOUT VSS
Btarget  target  VSS  V = 1.2 * (V(VIN) - V(VG)) / V(VIN)
Rlag     target  lag  20k
Clag     lag     VSS  100p
Ebuffer  VOUT    VSS  lag  VSS  1
.ends yelcap_pass

* Second segment, held off
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
.ends yelcap_div
