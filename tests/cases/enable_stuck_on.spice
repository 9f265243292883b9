* ---------------------------------------------------------------------------
* enable_stuck_on.spice  Regulator that ignores EN, must fail
* ---------------------------------------------------------------------------

*> bench   enable
*> expect  shutdown_current_ua  none
*> expect  en_startup_us        none
*> expect  startup_peak_v       none
*> expect  shutdown_entry_us    none
*> log     with EN low
*> log     still above 0.12 V

* The supervisor's stand-in leaves VG to the EA, which holds it at VSS, so
* the output sits at 1.2 V throughout. Its input current with EN low is
* not a shutdown current, there is no start-up to time, and the output
* never falls.

.subckt yelcap_bias VIN VSS EN VBP VBN
Gbias  VIN  VSS  EN  VSS  {20u / 1.8}
Rbp    VBP  VSS  1meg
Rbn    VBN  VSS  1meg
.ends yelcap_bias

.subckt yelcap_supervisor VIN VSS EN VG POR_N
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
