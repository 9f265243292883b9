* ---------------------------------------------------------------------------
* por_overvoltage.spice  POR_N low while VIN is above 1.9 V
* ---------------------------------------------------------------------------

*> bench   por
*> expect  line_falls  1  0

* Hand calculation
*   The stand-in releases at 1.2 V but pulls POR_N low whenever VIN is
*   above 1.9 V. The step to 1.98 V crosses 1.9 V once going up, one fall,
*   and POR_N comes back on the way down. The ripple stays below 1.9 V and
*   the final 1.8 V supply comes after the counted window.

.subckt yelcap_supervisor VIN VSS EN VG POR_N
Bset    set    VSS  v = (v(VIN) > 1.2 || (v(VIN) > 1.05 && v(state) > 0.5)) ? 1 : 0
Rstate  set    state  1k
Cstate  state  VSS  1p
Bout    POR_N  VSS  v = v(VIN) < 1.9 ? v(state) * v(VIN) : 0
.ends yelcap_supervisor
