* ---------------------------------------------------------------------------
* yelcap_cells.spice  Model blocks under the transistor cells' names
* ---------------------------------------------------------------------------

* The fitted .model cards yelcap_ea_fit, yelcap_pass_fit, yelcap_seg_fit
* and yelcap_div_fit are included beside this file. The benches then run on the model unchanged.

.subckt yelcap_bias VIN VSS EN VBP VBN
* The bias current is part of the EA model's supply current, and these
* resistors only keep the bias nets from floating.
Rbp VBP VIN 1meg
Rbn VBN VSS 1meg
.ends yelcap_bias

* The model regulates whatever EN holds, and its POR_N reads released.
.subckt yelcap_supervisor VIN VSS EN VG POR_N
Rpor POR_N VIN 1meg
.ends yelcap_supervisor

.subckt yelcap_ea VIN VSS VBP VBN VREF VFB VOUT VG
Nea VIN VSS VREF VFB VOUT VG yelcap_ea_fit
.ends yelcap_ea

.subckt yelcap_pass VIN VG VOUT VSS
Npass VIN VG VOUT VSS yelcap_pass_fit
.ends yelcap_pass

* RANGE and TRIM0 to TRIM4 are read as levels against half of VIN.
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Nseg VIN VG VOUT VSS RANGE yelcap_seg_fit
.ends yelcap_segment

.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Ndiv VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 yelcap_div_fit
.ends yelcap_div
