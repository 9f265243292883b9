* ---------------------------------------------------------------------------
* por_steady.spice  Released through the line test, known currents
* ---------------------------------------------------------------------------

*> bench   por
*> expect  line_falls       0      0
*> expect  current_high_ua  1.02   1%
*> expect  current_low_ua   1.5    1%
*> expect  current_ua       1.5    1%
*> expect  vg_leakage_na    20     1%

* Hand calculation
*   The stand-in is a Schmitt trigger on VIN (release 1.2 V, reset entry
*   1.05 V), so at 1.62 V it stays released through the step to 1.98 V and
*   the ripple down to 1.57 V: no fall.
*   At the 1.8 V supply it draws 1.8 V / 1.8 MOhm = 1 uA from VIN, with
*   20 nA more into VG while EN is high, and 0.5 uA more while EN is low.
*   With EN low it also pulls VG toward VIN through 50 kOhm, against the
*   bench's 100 kOhm to 0.9 V: VG = 1.5 V and 6 uA leave through VG, which
*   the bench takes out.
*   EN high     1 uA + 20 nA                                   = 1.02 uA
*   EN low      1 uA + 0.5 uA                                  = 1.5 uA
*   larger                                                     = 1.5 uA
*   VG leakage  with EN high                                   = 20 nA

.subckt yelcap_supervisor VIN VSS EN VG POR_N
Bset    set    VSS  v = (v(VIN) > 1.2 || (v(VIN) > 1.05 && v(state) > 0.5)) ? 1 : 0
Rstate  set    state  1k
Cstate  state  VSS  1p
Bout    POR_N  VSS  v = v(state) * v(VIN)
Rdraw   VIN    VSS  1.8meg
Bextra  VIN    VSS  i = v(EN) < 0.9 ? 0.5u : 0
Bleak   VIN    VG   i = v(EN) < 0.9 ? (v(VIN) - v(VG)) / 50k : 20n
.ends yelcap_supervisor
