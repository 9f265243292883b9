* ---------------------------------------------------------------------------
* por_ramp_fast_late.spice  Release 39.6 mV late on the 50 us ramp
* ---------------------------------------------------------------------------

*> bench   por_ramp
*> expect  rise_v         1.2396    0.001
*> expect  slow_rise_v    1.20198   0.001
*> expect  hysteresis_mv  189.6     1.5
*> expect  slow_ramp_mv   37.62     1

* Hand calculation
*   As por_ramp_fast_early.spice with the differentiator's voltage added
*   to the 1.2 V threshold, so the 1 ms ramp releases earlier than the
*   50 us one and the distance keeps its sign.
*   50 us ramp   1.2 V + 39.6 mV                                   = 1.2396 V
*   1 ms ramp    1.2 V + 1.98 mV                                   = 1.20198 V
*   distance     1.2396 V - 1.20198 V                              = 37.62 mV
*   hysteresis   1.2396 V - 1.05 V                                 = 189.6 mV

.subckt yelcap_supervisor VIN VSS EN VG POR_N
Csense  VIN    sense  1p
Rsense  sense  VSS    1meg
Bset    set    VSS  v = (v(VIN) > 1.2 + v(sense) || (v(VIN) > 1.05 && v(state) > 0.5)) ? 1 : 0
Rstate  set    state  1k
Cstate  state  VSS  1p
Bout    POR_N  VSS  v = v(state) * v(VIN)
.ends yelcap_supervisor
