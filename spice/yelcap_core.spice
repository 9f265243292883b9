* ---------------------------------------------------------------------------
* yelcap_core.spice  Yelcap analog core with trim and range inputs
* ---------------------------------------------------------------------------

* TRIM0 to TRIM4 and RANGE are static levels at VIN or VSS. Each leaf makes
* its own complements. The divider takes VSENSE, its own line to the VOUT
* pin, so that the loop holds the pin and the output straps lie inside it.
.subckt yelcap_core VIN VOUT VSENSE VREF VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RANGE
Xbias VIN VSS VBP VBN                                 yelcap_bias
Xea   VIN VSS VBP VBN VREF VFB VOUT VG                yelcap_ea
Xpass VIN VG VOUT VSS                                 yelcap_pass
Xseg  VIN VG VOUT VSS RANGE                           yelcap_segment
Xdiv  VIN VSENSE VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4  yelcap_div
.ends yelcap_core
