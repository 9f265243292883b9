* ---------------------------------------------------------------------------
* psrr_lead.spice  Supply ripple through a lead network at 10 mA
* ---------------------------------------------------------------------------

*> bench   psrr
*> expect  psrr_10k_db   37.01  0.2
*> expect  psrr_100k_db  20.04  0.2

* Hand calculation
*   Ripple on VIN reaches VOUT through R1 = 99 kOhm, bypassed by C1 = 160 pF,
*   over R2 = 1 kOhm, and a unity buffer onto the 1.2 V output.
*   H(s) = R2 / (R1 + R2) x (1 + s/wz) / (1 + s/wp)
*   low frequency   R2 / (R1 + R2) = 0.01                           = 40 dB
*   zero            fz = 1 / (2 pi R1 C1)                           = 10.05 kHz
*   pole            fp = fz (R1 + R2) / R2                          = 1.005 MHz
*   at 10 kHz       0.01 x |1 + j 0.9953| / |1 + j 0.009953|        = 37.01 dB
*   at 100 kHz      0.01 x |1 + j 9.953| / |1 + j 0.09953|          = 20.04 dB
* Twice the ripple would read 30.99 and 14.02 dB, and the inverse ratio
* -37.01 and -20.04 dB.

* Operating point
*   The network takes 18 uA from VIN and holds its middle at 18.0 mV, so
*   Vset = 1.182 V puts VOUT at 1.2 V at any load.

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
R1       VIN     ripple  99k
C1       VIN     ripple  160p
R2       ripple  VSS     1k
Vset     set     VSS     1.182
Ebuffer  VOUT    set     ripple  VSS  1
.ends yelcap_pass

* Second segment, held off
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
.ends yelcap_div
