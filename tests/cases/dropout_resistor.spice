* ---------------------------------------------------------------------------
* dropout_resistor.spice  Ideal regulator behind a 10 Ohm pass path
* ---------------------------------------------------------------------------

*> bench   dropout
*> expect  dropout_mv  110.2  1%

* Hand calculation
*   The output is 1.2 V while the pass path allows it, and in dropout it is
*   VIN less the drop of everything it feeds across Ron = 10 Ohm. The bench
*   adds 0.5 Ohm at each pin, and both pins are read outside them.
*   output pin at 1.8 V      1.2 V - 0.5 Ohm x 10 mA                 = 1.195 V
*   output pin, 2% point     0.98 x 1.195 V                          = 1.1711 V
*   inside the strap         1.1711 V + 0.5 Ohm x 10 mA              = 1.1761 V
*   input current there      10 mA load + 1.1761 V / 60 kOhm divider = 10.0196 mA
*   dropout                  (0.5 + 10) Ohm x 10.0196 mA
*                            + 0.5 Ohm x 10 mA                       = 110.2 mV
* Without the strap allowance the bench would read 100.2 mV.

.subckt yelcap_bias VIN VSS EN VBP VBN
Rbp  VBP  VSS  1meg
Rbn  VBN  VSS  1meg
.ends yelcap_bias

* Supervisor released, VG left to the EA
.subckt yelcap_supervisor VIN VSS EN VG POR_N
Rpor  POR_N  VIN  1meg
.ends yelcap_supervisor

.subckt yelcap_ea VIN VSS VBP VBN VREF VFB VOUT VG
Rg  VG  VSS  1meg
.ends yelcap_ea

* The output current is drawn again from the far end of Ron
.subckt yelcap_pass VIN VG VOUT VSS
Ron     VIN    drain  10
Fdraw   drain  VSS    Vsense  1
Bhold   held   VSS    V = min(1.2, V(drain))
Vsense  held   VOUT   0
.ends yelcap_pass

* Second segment, held off
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
.ends yelcap_div
