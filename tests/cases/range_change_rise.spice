* ---------------------------------------------------------------------------
* range_change_rise.spice  Larger excursion on lowering the range
* ---------------------------------------------------------------------------

*> bench   range_change
*> expect  excursion_up_mv    15.0    1%
*> expect  excursion_down_mv  30.0    1%
*> expect  excursion_mv       30.0    1%
*> expect  recover_up_us      0       0.001
*> expect  recover_down_us    0.9867  1%
*> expect  recover_us         0.9867  1%

* Hand calculation
*   The cells of range_change_dip with the two edges exchanged: 10 mA pushed
*   in at 10.1 us, 20 mA pulled at 55.1 us, each falling to 0 in 1.9 us.
*   raise           rise 1.5 Ohm x 10 mA, inside the band            = 15.0 mV, 0 us
*   lower           dip 1.5 Ohm x 20 mA                              = 30.0 mV
*   back            57 us - 1.9 us x 10.667 / 20 = 55.9867 us, 0.9867 us after the edge
* The worse excursion and recovery now come from the lowering edge.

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

.subckt yelcap_pass VIN VG VOUT VSS
Vset   set  VSS   1.2
Rpass  set  VOUT  1.5
.ends yelcap_pass

* Stand-in for the segment's switching, timed to the bench's edges
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Ipull  VOUT  VSS  pwl(0 0 10u 0 10.1u -10m 12u 0 55u 0 55.1u 20m 57u 0)
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
.ends yelcap_div
