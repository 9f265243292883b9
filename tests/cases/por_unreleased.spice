* ---------------------------------------------------------------------------
* por_unreleased.spice  Release at 1.7 V, above the test level, must fail
* ---------------------------------------------------------------------------

*> bench   por
*> expect  line_falls  none
*> log     POR_N is not released at 1.62 V before the step

* Hand calculation
*   The stand-in releases only above 1.7 V, so at 1.62 V POR_N is still
*   low and a count of falls would say nothing; the bench withholds it.

.subckt yelcap_supervisor VIN VSS EN VG POR_N
Bset    set    VSS  v = (v(VIN) > 1.7 || (v(VIN) > 1.55 && v(state) > 0.5)) ? 1 : 0
Rstate  set    state  1k
Cstate  state  VSS  1p
Bout    POR_N  VSS  v = v(state) * v(VIN)
.ends yelcap_supervisor
