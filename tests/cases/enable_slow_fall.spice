* ---------------------------------------------------------------------------
* enable_slow_fall.spice  Output that discharges too slowly, must fail
* ---------------------------------------------------------------------------

*> bench   enable
*> expect  shutdown_current_ua  1.5    1%
*> expect  en_startup_us        7.824  1%
*> expect  startup_peak_v       1.2    0.5%
*> expect  shutdown_entry_us    none
*> log     still above 0.12 V

* The lag of enable_lag charges through 20 kOhm (tau = 2 us) but discharges
* through 400 kOhm (tau = 40 us), so 20 us after EN falls the output is
* still 1.2 V x exp(-0.5) = 0.73 V, and the entry gives no figure.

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
Bcharge  VSS     lag  I = (V(target) - V(lag)) / (V(target) > V(lag) ? 20k : 400k)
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
