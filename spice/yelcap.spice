* ---------------------------------------------------------------------------
* yelcap.spice  Yelcap regulator top level with its register
* ---------------------------------------------------------------------------

.include yelcap_core.spice

* EN must be driven, or tied to VIN where the regulator is always on. RST_N
* may be tied high, since the supervisor resets the register through POR_N.
.subckt yelcap VIN VOUT VREF VSS EN RST_N SCK SDI LE SDO
Xcore VIN VOUT VOUT VREF VSS EN POR_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RANGE  yelcap_core
* The register in the port order of the flow's routed netlist, its VDD on VIN
Xctrl LE POR_N RANGE RST_N SCK SDI SDO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS VIN  yelcap_ctrl
.ends yelcap
