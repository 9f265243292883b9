* ---------------------------------------------------------------------------
* por_ramp_schmitt.spice  Release at 1.2 V and reset entry at 1.05 V
* ---------------------------------------------------------------------------

*> bench   por_ramp
*> expect  rise_v         1.2    0.002
*> expect  fall_v         1.05   0.002
*> expect  hysteresis_mv  150    2
*> expect  slow_ramp_mv   0      1

* Hand calculation
*   The stand-in is a Schmitt trigger on VIN with no delay of its own
*   beyond a 1 ns state lag. It draws no current, so VIN is the source's
*   ramp exactly.
*   release      POR_N steps to VIN as VIN rises through 1.2 V      = 1.2 V
*   reset entry  POR_N drops as VIN falls through 1.05 V            = 1.05 V
*   hysteresis   1.2 V - 1.05 V                                     = 150 mV
*   1 ms ramp    the same 1.2 V, so the distance is                 = 0 mV
* The 1 ns lag moves each crossing by 40 mV/us x 0.7 ns, under 0.1 mV.

.subckt yelcap_supervisor VIN VSS EN VG POR_N
Bset    set    VSS  v = (v(VIN) > 1.2 || (v(VIN) > 1.05 && v(state) > 0.5)) ? 1 : 0
Rstate  set    state  1k
Cstate  state  VSS  1p
Bout    POR_N  VSS  v = v(state) * v(VIN)
.ends yelcap_supervisor
