* ---------------------------------------------------------------------------
* loop_pole_at_vout.spice  Two-pole loop at 10 mA, dominant pole at VOUT
* ---------------------------------------------------------------------------

*> bench   loop
*> param   iload        10m
*> expect  pm_deg       47.86   2
*> expect  ugf_mhz      5.857   3%
*> expect  gain_10k_db  44.10   0.5

* Hand calculation
*   rail         CL = 55 x 2 fF/um2 x (30 um + 0.15 um)^2          = 99.99 pF
*   feedback     k = (30k || 30k) / (30k + 30k || 30k)             = 1/3
*   output       Rout = 120k || (30k + 30k || 30k)                 = 32.73 kOhm
*   pole at VOUT f2 = 1 / (2 pi x Rout x CL)                       = 48.63 kHz
*   pole at VG   f1 = 1 / (2 pi x 250 kOhm x 0.1 pF)               = 6.366 MHz
*   DC gain      A0 = k x gm1 R1 x gm2 Rout = 1/3 x 15 x 32.73     = 163.6
*   crossing     f where (1 + (f/f1)^2) (1 + (f/f2)^2) = A0^2      = 5.857 MHz
*   phases       atan(f/f1), atan(f/f2) in deg                     = 42.61, 89.52
*   margin       PM = 180 - 42.61 - 89.52                          = 47.86 deg
*   at 10 kHz    A0 / |(1 + j 10k/f1) (1 + j 10k/f2)|              = 44.10 dB
* Twice the loop gain would read 9.114 MHz and 35.2 deg, half of it 3.489 MHz
* and 62.1 deg.

* The EA input resistance Rin loads the probe, so a loop gain taken from the
* voltage injection alone reads high here, while both injections together
* give the return ratio above. Rin rests at 0.6 V and carries no DC current.

* Operating point
*   VFB = VREF = 0.6 V leaves VG at its 1.0 V rest, where the pass gives its
*   standing 10.03 mA = 10 mA load + 1.2 V / 120k + 1.2 V / 60k, so VOUT is
*   1.2 V exactly.

.subckt yelcap_bias VIN VSS EN VBP VBN
Rbp  VBP  VSS  1meg
Rbn  VBN  VSS  1meg
.ends yelcap_bias

* Supervisor released, VG left to the EA
.subckt yelcap_supervisor VIN VSS EN VG POR_N
Rpor  POR_N  VIN  1meg
.ends yelcap_supervisor

.subckt yelcap_ea VIN VSS VBP VBN VREF VFB VOUT VG
Vrest  rest   VSS   1.0
Vmid   mid    VSS   0.6
Rin    VFB    mid   30k
Gm1    VSS    VG    VFB   VREF  60u
R1     VG     rest  250k
C1     VG     VSS   0.1p
.ends yelcap_ea

.subckt yelcap_pass VIN VG VOUT VSS
Vrest  rest  VSS   1.0
Ibias  VIN   VOUT  10.03m
Gm2    VIN   VOUT  rest  VG  1m
R2     VOUT  VSS   120k
.ends yelcap_pass

* Second segment, held off
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
.ends yelcap_div
