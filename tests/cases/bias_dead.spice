* ---------------------------------------------------------------------------
* bias_dead.spice  Self-biased generator without start-up, must fail
* ---------------------------------------------------------------------------

*> bench   bias
*> expect  start_us       none
*> expect  start_ramp_us  none
*> log     held case ends at 0 V across Rs, design 0.3 V
*> log     ramped case ends at 0 V across Rs, design 0.3 V

* The branch current into Rs is 30 uA x min(1, 2 u^2), with u = VBN / 0.55 V
* and VBN mirrored from NS as 0.55 V x NS / 0.3 V, so u = NS / 0.3 V.
* Its states are u = 0 and u = 1, both stable, and u = 0.5 between them.
* The .nodeset of VBN = 0.55 V takes the operating point to the running
* state, NS = 0.3 V, while the transient starts from zero current and stays
* there in both cases. The 20% rule then withholds both figures.

.subckt yelcap_bias VIN VSS EN VBP VBN
Bbranch  VSS  NS   I = 30u * min(1, 2 * (V(VBN) / 0.55) * (V(VBN) / 0.55))
Rs       NS   VSS  10k
Cs       NS   VSS  100p
Gmirror  VSS  VBN  NS   VSS  {1u / 0.3}
Rbn      VBN  VSS  550k
Rbp      VBP  VSS  1meg
.ends yelcap_bias

* Supervisor released, VG left to the EA
.subckt yelcap_supervisor VIN VSS EN VG POR_N
Rpor  POR_N  VIN  1meg
.ends yelcap_supervisor

.subckt yelcap_ea VIN VSS VBP VBN VREF VFB VOUT VG
Rg  VG  VSS  1meg
.ends yelcap_ea

.subckt yelcap_pass VIN VG VOUT VSS
Rpass  VIN  VOUT  1meg
.ends yelcap_pass

* Second segment, held off
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
.ends yelcap_div
