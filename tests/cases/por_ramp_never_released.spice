* ---------------------------------------------------------------------------
* por_ramp_never_released.spice  POR_N held low, must fail
* ---------------------------------------------------------------------------

*> bench   por_ramp
*> expect  rise_v         none
*> expect  hysteresis_mv  none
*> expect  slow_ramp_mv   none
*> log     POR_N never rises above VIN / 2

* Hand calculation
*   POR_N is tied to VSS through 1 kOhm, so it never crosses VIN / 2 and
*   the bench has no release to report.

.subckt yelcap_supervisor VIN VSS EN VG POR_N
Rpor  POR_N  VSS  1k
.ends yelcap_supervisor
