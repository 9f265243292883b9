* ---------------------------------------------------------------------------
* por_ramp_glitch.spice  POR_N pulses high from 0.7 to 0.75 V
* ---------------------------------------------------------------------------

*> bench   por_ramp
*> expect  rise_v         0.7    0.002

* Hand calculation
*   POR_N is low at VIN = 0.5 V, then high while VIN is between 0.7 and
*   0.75 V, and high again from 1.2 V. The first rise after 0.5 V is the
*   release that the register sees, so the figure is 0.7 V, not 1.2 V.

.subckt yelcap_supervisor VIN VSS EN VG POR_N
Bset    set    VSS  v = ((v(VIN) > 0.7 && v(VIN) < 0.75) || v(VIN) > 1.2 || (v(VIN) > 1.05 && v(state) > 0.5)) ? 1 : 0
Rstate  set    state  1k
Cstate  state  VSS  1p
Bout    POR_N  VSS  v = v(state) * v(VIN)
.ends yelcap_supervisor
