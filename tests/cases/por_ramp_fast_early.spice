* ---------------------------------------------------------------------------
* por_ramp_fast_early.spice  Release 39.6 mV early on the 50 us ramp
* ---------------------------------------------------------------------------

*> bench   por_ramp
*> expect  rise_v         1.1604    0.001
*> expect  slow_rise_v    1.19802   0.001
*> expect  hysteresis_mv  110.4     1.5
*> expect  slow_ramp_mv   37.62     1

* Hand calculation
*   The stand-in's threshold is 1.2 V less the voltage of an RC
*   differentiator on VIN, 1 pF into 1 MOhm (tau = 1 us), which settles at
*   tau x dVIN/dt within a few us of each ramp's start. Reset entry is at
*   1.05 V flat.
*   50 us ramp   1.98 V / 50 us x 1 us      = 39.6 mV, release 1.2 - 0.0396  = 1.1604 V
*   1 ms ramp    1.98 V / 1 ms x 1 us       = 1.98 mV, release 1.2 - 0.00198 = 1.19802 V
*   distance     1.19802 V - 1.1604 V                                       = 37.62 mV
*   hysteresis   1.1604 V - 1.05 V                                          = 110.4 mV
* The differentiator draws 39.6 nA from VIN, 20 nV across the 0.5 Ohm.

.subckt yelcap_supervisor VIN VSS EN VG POR_N
Csense  VIN    sense  1p
Rsense  sense  VSS    1meg
Bset    set    VSS  v = (v(VIN) > 1.2 - v(sense) || (v(VIN) > 1.05 && v(state) > 0.5)) ? 1 : 0
Rstate  set    state  1k
Cstate  state  VSS  1p
Bout    POR_N  VSS  v = v(state) * v(VIN)
.ends yelcap_supervisor
