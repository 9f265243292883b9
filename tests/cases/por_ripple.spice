* ---------------------------------------------------------------------------
* por_ripple.spice  Reset entry at 1.58 V, tripped by every ripple trough
* ---------------------------------------------------------------------------

*> bench   por
*> expect  line_falls       5      0
*> expect  current_high_ua  1.7    1%
*> expect  current_low_ua   1.0    1%
*> expect  current_ua       1.7    1%

* Hand calculation
*   Release at 1.60 V and reset entry at 1.58 V: released at 1.62 V, no
*   fall through the step to 1.98 V and back. The ripple swings VIN from
*   1.57 to 1.67 V for five periods; each trough drops POR_N and each
*   crest releases it again.
*   falls       one a trough                                   = 5
*   EN high     1.8 V / 1.8 MOhm + 0.7 uA                       = 1.7 uA
*   EN low      1.8 V / 1.8 MOhm                                = 1.0 uA
*   larger, here with EN high                                  = 1.7 uA

.subckt yelcap_supervisor VIN VSS EN VG POR_N
Bset    set    VSS  v = (v(VIN) > 1.60 || (v(VIN) > 1.58 && v(state) > 0.5)) ? 1 : 0
Rstate  set    state  1k
Cstate  state  VSS  1p
Bout    POR_N  VSS  v = v(state) * v(VIN)
Rdraw   VIN    VSS  1.8meg
Bextra  VIN    VSS  i = v(EN) > 0.9 ? 0.7u : 0
.ends yelcap_supervisor
