* ---------------------------------------------------------------------------
* startup_overshoot.spice  Start-up that overshoots by 50 mV
* ---------------------------------------------------------------------------

*> bench   startup
*> param   iload           100u
*> expect  settle_us       16.08  1%
*> expect  startup_peak_v  1.25   0.2%

* Hand calculation
*   The stand-in's target steps to 1.2 V once VIN passes 1.79 V, which the
*   0 to 1.8 V ramp of 10 us reaches at 9.944 us. The output is
*   1.5 a - 0.5 b of two lags on that target, a with tau = 1 us and b with
*   tau = 2 us, buffered. With x = exp(-t / 2 us) after the step the output
*   is 1.2 V (1 - 1.5 x^2 + 0.5 x). At 100 uA the 0.5 Ohm strap drops
*   only 50 uV.
*   peak          at x = 1/6, 1.2 V x (1 - 1/24 + 1/12)              = 1.25 V
*   last entry    1.2 V x (0.5 x - 1.5 x^2) = 24 mV at x = 0.04648
*                 9.944 us + 6.137 us                                 = 16.08 us
* A bench that took the peak only after the settling would read 1.2 V.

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
Btarget  target  VSS   V = V(VIN) > 1.79 ? 1.2 : 0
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
