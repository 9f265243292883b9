* ---------------------------------------------------------------------------
* por_ramp_never_falls.spice  Released at 1.2 V, never reset again
* ---------------------------------------------------------------------------

*> bench   por_ramp
*> expect  rise_v         1.2    0.002
*> expect  hysteresis_mv  none
*> log     POR_N never falls below VIN / 2 on the way down

* Hand calculation
*   The latch sets at 1.2 V and never clears, so POR_N stays at VIN on the
*   way down and the margin to VIN / 2 only shrinks toward 0 V with VIN.
*   There is no reset entry, so no hysteresis figure.

.subckt yelcap_supervisor VIN VSS EN VG POR_N
Bset    set    VSS  v = (v(VIN) > 1.2 || v(state) > 0.5) ? 1 : 0
Rstate  set    state  1k
Cstate  state  VSS  1p
Bout    POR_N  VSS  v = v(state) * v(VIN)
.ends yelcap_supervisor
