* ---------------------------------------------------------------------------
* function_no_divider.spice  Stand-ins without a divider cell, must fail
* ---------------------------------------------------------------------------

*> bench   function
*> expect  error_pct  none
*> log     unknown subckt

* The cells of function_droop without yelcap_div. ngspice stops on the
* unknown subcircuit, so the bench prints no error.
* The bench has no rule against an output off target, which it reports as
* the large error that it is, so only a run that stops leaves no figure.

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

* Register held at its reset word, SDO low
.subckt yelcap_ctrl LE POR_N RANGE RST_N SCK SDI SDO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS VIN
Rtrim0  TRIM0  VSS  1k
Rtrim1  TRIM1  VSS  1k
Rtrim2  TRIM2  VSS  1k
Rtrim3  TRIM3  VSS  1k
Rtrim4  TRIM4  VIN  1k
Rrange  RANGE  VSS  1k
Rsdo    SDO    VSS  1k
.ends yelcap_ctrl

* Second segment, held off
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment
