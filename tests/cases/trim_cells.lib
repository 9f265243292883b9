* ---------------------------------------------------------------------------
* trim_cells.lib  Stand-in core cells for the trim bench's tests
* ---------------------------------------------------------------------------

* The EA, of gain 1000 about 1.2 V, and the pass cell, with 120 Ohm in its
* output, close a loop that holds VFB near VREF. The divider's ratio sets
*   T = 1.2 V x (1 + offset + step(code) + 0.01 /V x (VIN - 1.8 V) + tempco x (T - 27 C))
* with step(code) = 0.0019 (code - 16) - 0.001 [code >= 8] + 0.0015 [code >= 24]
*                   + 0.001
* so the step from code 7 to 8 is near 0.09%, that from 23 to 24 near 0.34%,
* and every other near 0.19%. With the bench's 0.5 Ohm strap inside the
* loop, the output at the pin at a load I is
*   (1.2 V + 600 V - 120.5 Ohm x I) x T / (T + 600 V)
* which falls by about 2.4 mV from no load to 10 mA. offset and tempco are
* parameters of the test.

.subckt yelcap_bias VIN VSS EN VBP VBN
Rbp  VBP  VSS  1meg
Rbn  VBN  VSS  1meg
.ends yelcap_bias

* The supervisor's POR_N held at VIN; its VG pull-up is left out
.subckt yelcap_supervisor VIN VSS EN VG POR_N
Rpor  POR_N  VIN  1meg
.ends yelcap_supervisor

.subckt yelcap_ea VIN VSS VBP VBN VREF VFB VOUT VG
Bamp  VG  VSS  V = 2 * V(VREF) + 1000 * (V(VREF) - V(VFB))
.ends yelcap_ea

.subckt yelcap_pass VIN VG VOUT VSS
Eset  drive  VSS  VG  VSS  1
Rout  drive  VOUT  120
.ends yelcap_pass

.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Bcode  code  VSS  V = (V(TRIM0) > V(VIN) / 2 ? 1 : 0) + (V(TRIM1) > V(VIN) / 2 ? 2 : 0)
+                  + (V(TRIM2) > V(VIN) / 2 ? 4 : 0) + (V(TRIM3) > V(VIN) / 2 ? 8 : 0)
+                  + (V(TRIM4) > V(VIN) / 2 ? 16 : 0)
Rcode  code  VSS  1g
Btarget target VSS V = 1.2 * (1 + {offset} + 0.0019 * (V(code) - 16)
+                  - (V(code) > 7.5 ? 0.001 : 0) + (V(code) > 23.5 ? 0.0015 : 0) + 0.001
+                  + 0.01 * (V(VIN) - 1.8) + {tempco} * (temper - 27))
Rtarget target VSS 1g
Bfb    VFB   VSS  V = V(VOUT) * 0.6 / V(target)
.ends yelcap_div
