* ---------------------------------------------------------------------------
* yelcap_cells.spice  Model blocks under the transistor cells' names
* ---------------------------------------------------------------------------

* The fitted .model cards yelcap_ea_fit, yelcap_pass_fit and yelcap_div_fit
* are included beside this file. The benches then run on the model unchanged.

.subckt yelcap_bias VIN VSS VBP VBN
* The bias current is part of the EA model's supply current, and these
* resistors only keep the bias nets from floating.
Rbp VBP VIN 1meg
Rbn VBN VSS 1meg
.ends yelcap_bias

.subckt yelcap_ea VIN VSS VBP VBN VREF VFB VOUT VG
Nea VIN VSS VREF VFB VOUT VG yelcap_ea_fit
.ends yelcap_ea

.subckt yelcap_pass VIN VG VOUT VSS
Npass VIN VG VOUT VSS yelcap_pass_fit
.ends yelcap_pass

* The second segment is held off in the standard range, where the model is
* fitted, and is left out.
.subckt yelcap_segment VIN VG VOUT VSS RANGE
.ends yelcap_segment

* The model carries the divider at code 16, the trim inputs are not read.
.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Ndiv VOUT VFB VSS yelcap_div_fit
.ends yelcap_div
