* ---------------------------------------------------------------------------
* range_change_dip.spice  Dip on raising the range, rise on lowering it
* ---------------------------------------------------------------------------

*> bench   range_change
*> expect  excursion_up_mv    30.0    1%
*> expect  excursion_down_mv  15.0    1%
*> expect  excursion_mv       30.0    1%
*> expect  recover_up_us      0.9867  1%
*> expect  recover_down_us    0       0.001
*> expect  recover_us         0.9867  1%

* Hand calculation
*   The core's output is 1.2 V behind Rp = 1.5 Ohm, and the bench's 10 mA
*   flows through it and the 0.5 Ohm strap: VOUT = 1.2 - 2 Ohm x 10 mA = 1.180 V.
*   The second segment's stand-in pulls 20 mA from the core's output at
*   10.1 us, falling linearly to 0 at 12 us, and pushes 10 mA in at 55.1 us,
*   falling to 0 at 57 us. The 100 pF rail behind 2 Ohm settles in 0.2 ns.
*   raise           dip 1.5 Ohm x 20 mA                              = 30.0 mV
*   lower           rise 1.5 Ohm x 10 mA                             = 15.0 mV
*   3% band         1.164 V, left while the pull exceeds 16 mV / 1.5 Ohm = 10.667 mA
*   back            12 us - 1.9 us x 10.667 / 20 = 10.9867 us, 0.9867 us after the edge
*   lower           1.195 V stays inside the band                    = 0 us
* A bench that took the worse excursion from the lowering edge would read
* 15 mV, and one that timed the recovery from its first entry into the
* band, 0.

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
Ipull  VOUT  VSS  pwl(0 0 10u 0 10.1u 20m 12u 0 55u 0 55.1u -10m 57u 0)
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
.ends yelcap_div
