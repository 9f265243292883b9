* ---------------------------------------------------------------------------
* nulling_weak_pass.spice  Pass that never reaches 100 uA, must fail
* ---------------------------------------------------------------------------

*> bench   nulling
*> expect  rz_gm  none
*> log     no gate voltage in the sweep carries the lightest load

* The pass of nulling_square_law at a tenth of its strength, so it carries
* 0.25 mA/V2 x (1.0 V - 0.4 V)^2 = 90 uA at the end of the sweep and the
* bench finds no gate voltage for 100 uA.

.subckt yelcap_pass VIN VG VOUT VSS
Bdrain  VIN  VOUT  I = 0.25m * pow(max(V(VIN, VG) - 0.4, 0), 2)
Rz      VG   mid   4k
Cc      mid  VOUT  8p
.ends yelcap_pass

* Second segment, held off
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment
