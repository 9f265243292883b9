* ---------------------------------------------------------------------------
* psrr_off_target.spice  Output at 1.0 V under 10 mA, must fail
* ---------------------------------------------------------------------------

*> bench   psrr
*> expect  psrr_10k_db   none
*> expect  psrr_100k_db  none
*> log     the output is outside 3% of 1.2 V at full load

* The network of psrr_lead with Vset 200 mV lower, so VOUT sits at 1.0 V
* and the bench stops after its operating point.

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
Vset     set     VSS     0.982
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
