* ---------------------------------------------------------------------------
* loop_pole_at_vg.spice  Two-pole loop, dominant pole at VG
* ---------------------------------------------------------------------------

*> bench   loop
*> expect  pm_deg       66.08   2
*> expect  ugf_mhz      0.8969  3%
*> expect  gain_10k_db  39.80   0.5

* Hand calculation
*   rail         CL = 55 x 2 fF/um2 x (30 um + 0.15 um)^2          = 99.99 pF
*   output       Rout = 800 || 60k                                 = 789.5 Ohm
*   pole at VG   f1 = 1 / (2 pi x 2 MOhm x 80 pF)                  = 994.7 Hz
*   pole at VOUT f2 = 1 / (2 pi x Rout x CL)                       = 2.016 MHz
*   DC gain      A0 = 1/2 x gm1 R1 x gm2 Rout = 1/2 x 200 x 9.868  = 986.8
*   crossing     f where (1 + (f/f1)^2) (1 + (f/f2)^2) = A0^2      = 0.8969 MHz
*   phases       atan(f/f1), atan(f/f2) in deg                     = 89.94, 23.98
*   margin       PM = 180 - 89.94 - 23.98                          = 66.08 deg
*   at 10 kHz    A0 / |(1 + j 10k/f1) (1 + j 10k/f2)|              = 39.80 dB
* Twice the loop gain would read 1.555 MHz and 52.4 deg, half of it 0.478 MHz
* and 76.8 deg.

* Operating point
*   VFB = VREF = 0.6 V leaves VG at its 1.0 V rest, where the pass gives its
*   standing 2.52 mA = 1 mA load + 1.2 V / Rout, so VOUT is 1.2 V exactly.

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
