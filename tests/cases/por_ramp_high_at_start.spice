* ---------------------------------------------------------------------------
* por_ramp_high_at_start.spice  POR_N follows VIN from 0 V, must fail
* ---------------------------------------------------------------------------

*> bench   por_ramp
*> expect  rise_v         0.5    0
*> expect  hysteresis_mv  none
*> expect  slow_ramp_mv   none
*> log     POR_N is above VIN / 2 at VIN = 0.5 V

* Hand calculation
*   POR_N is VIN through 1 kOhm, so at VIN = 0.5 V it is 0.5 V, above
*   VIN / 2. The bench reports the release as 0.5 V, below any floor, and
*   judges neither the hysteresis nor the 1 ms ramp.

.subckt yelcap_supervisor VIN VSS EN VG POR_N
Rpor  VIN  POR_N  1k
.ends yelcap_supervisor
