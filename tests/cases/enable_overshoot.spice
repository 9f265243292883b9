* ---------------------------------------------------------------------------
* enable_overshoot.spice  Start-up from EN that overshoots by 50 mV
* ---------------------------------------------------------------------------

*> bench   enable
*> param   iload              100u
*> expect  shutdown_current_ua  1.5    1%
*> expect  en_startup_us        6.137  1%
*> expect  startup_peak_v       1.25   0.2%
*> expect  shutdown_entry_us    1.493  1%

* Hand calculation
*   As in enable_lag, but the output is 1.5 a - 0.5 b of two lags on the
*   same target, a with tau = 1 us and b with tau = 2 us. With
*   x = exp(-t / 2 us) after an edge, the rise is 1.2 V (1 - 1.5 x^2 + 0.5 x)
*   and the fall 1.2 V (1.5 x^2 - 0.5 x).
*   peak            at x = 1/6, 1.2 V x (1 - 1/24 + 1/12)             = 1.25 V
*   first entry     1.176 V at x = 0.3694, t = 1.99 us, then out above 1.224 V
*   last entry      1.2 V x (0.5 x - 1.5 x^2) = 24 mV at x = 0.04648  = 6.137 us
*   shutdown        1.2 V x (1.5 x^2 - 0.5 x) = 0.12 V at x = 0.4740  = 1.493 us
* A bench that kept the first entry would read 1.99 us.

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
Rfast    target  fast  10k
Cfast    fast    VSS   100p
Rslow    target  slow  20k
Cslow    slow    VSS   100p
Bbuffer  VOUT    VSS   V = 1.5 * V(fast) - 0.5 * V(slow)
.ends yelcap_pass

* Second segment, held off
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
.ends yelcap_div
