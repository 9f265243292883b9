* ---------------------------------------------------------------------------
* yelcap_core.spice  Yelcap analog core with trim, range and enable
* ---------------------------------------------------------------------------

* TRIM0 to TRIM4, RANGE and EN are static levels at VIN or VSS. Each leaf
* makes its own complements. The divider takes VSENSE, its own line to the
* VOUT pin, so that the loop holds the pin and the output straps lie inside
* it. POR_N is the supervisor's reset for the register, low until VIN has
* risen through its threshold.
.subckt yelcap_core VIN VOUT VSENSE VREF VSS EN POR_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RANGE
Xbias VIN VSS EN VBP VBN                              yelcap_bias
Xsup  VIN VSS EN VG POR_N                             yelcap_supervisor
Xea   VIN VSS VBP VBN VREF VFB VOUT VG                yelcap_ea
Xpass VIN VG VOUT VSS                                 yelcap_pass
Xseg  VIN VG VOUT VSS RANGE                           yelcap_segment
Xdiv  VIN VSENSE VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4  yelcap_div
.ends yelcap_core
