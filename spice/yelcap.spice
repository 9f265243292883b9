* ---------------------------------------------------------------------------
* yelcap.spice  Yelcap regulator top level with its register
* ---------------------------------------------------------------------------

.include yelcap_core.spice

.subckt yelcap VIN VOUT VREF VSS RST_N SCK SDI LE SDO
Xcore VIN VOUT VOUT VREF VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RANGE  yelcap_core
* The register in the port order of the flow's routed netlist, its VDD on VIN
Xctrl LE RANGE RST_N SCK SDI SDO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS VIN  yelcap_ctrl
.ends yelcap
