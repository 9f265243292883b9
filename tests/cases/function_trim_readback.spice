* ---------------------------------------------------------------------------
* function_trim_readback.spice  Code 0 between the loads, SDO and pin slips
* ---------------------------------------------------------------------------

*> bench   function
*> expect  trim_fall_pct        2.994  1%
*> expect  sdo_wrong_bits       9      0
*> expect  output_wrong_levels  9      0
*> expect  error_pct            0.6160 1%
*> expect  high_error_pct       1.0325 1%

* Hand calculation
*   The EA is a gain of 1000 from VREF - VFB to VG, and the pass cell puts
*   VG on the core's VOUT, so the IP's VOUT = 600 / (1 + 1000 k) with
*   k = VFB / VOUT.
*   Code 16          k = 30k / 60k = 0.5             VOUT = 1.197605 V
*   Code 0           TRIM4 low puts 470k across the upper 30k,
*                    k = 30k / (30k + 28.2k) = 0.515464,  VOUT = 1.161746 V
*   The 0.5 Ohm strap drops both by the same ratio at 1 mA, so
*   fall             (1.197605 - 1.161746) / 1.197605              = 2.994%
*   Code 16 windows, with the strap at VOUT:
*   1 mA             1.197605 x 1200 / 1200.5 = 1.197106 V          = 0.241%
*   10 mA            (1.197605 - 0.5 x 9 mA) / (1 + 0.5 / 1200)
*                    = 1.192608 V                                   = 0.616%
*   100 uA           1.197605 - 0.5 x (1.1976 - 1.08) / 1200
*                    = 1.197556 V                                   = 0.204%
*   worst            10 mA window                                   = 0.616%
*   20 mA, high      (1.197605 - 0.5 x 19 mA) / (1 + 0.5 / 1200)
*                    = 1.187610 V                                   = 1.0325%
* A bench that took the code-0 window into the error would read 3.2%.
*
* SDO is high until 20.1 us, low until 27.25 us, high until 33.2 us and
* low after. The bench samples it 10 ns before the shifting edges at
* 20.05, 27.05, 33.05, 50.05 and 51.05 us plus 0.1 k us, expecting
* 100000 000000 011010 100001 100000, and reads 100000 000111 110000
* 000000 000000: 0 + 3 + 3 + 2 + 1 = 9 bits wrong. Sampled 10 ns after each
* edge, the 27.25 us edge would read high too and give 10; a bench that
* read only the first two loads would give 3.
*
* The register's pins are read 1 us after each latch, at 21.7, 28.7, 34.7
* and 51.7 us, against 000000 011010 100001 100000 (TRIM4 to TRIM0, then
* RANGE). TRIM4 is low from 20.7 to 27.7 us and high otherwise, TRIM1 sits
* at 0.4 V and the others at VSS: TRIM4, TRIM3, TRIM2 and TRIM0 are wrong
* at the second latch and RANGE at the third (5), and TRIM1 at all four,
* since 0.4 V is more than 10% of the supply from VSS (4), so 9 in all. A
* bench that took half the supply as its threshold would read TRIM1 right
* and give 5.

.subckt yelcap_bias VIN VSS EN VBP VBN
Rbp  VBP  VSS  1meg
Rbn  VBN  VSS  1meg
.ends yelcap_bias

* Supervisor released, VG left to the EA
.subckt yelcap_supervisor VIN VSS EN VG POR_N
Rpor  POR_N  VIN  1meg
.ends yelcap_supervisor

.subckt yelcap_ea VIN VSS VBP VBN VREF VFB VOUT VG
Eamp  VG  VSS  VREF  VFB  1000
.ends yelcap_ea

.subckt yelcap_pass VIN VG VOUT VSS
Eset  VOUT  VSS  VG  VSS  1
.ends yelcap_pass

* Second segment, held off
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment

* Code 0 (TRIM4 low) closes a switch that puts 470k across the upper half
.subckt yelcap_div VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Rtop  VOUT  VFB  30k
Rbot  VFB   VSS  30k
Rx    VOUT  x    470k
Scode x     VFB  VSS  TRIM4  low_code
.model low_code sw vt=-0.9 vh=0 ron=1m roff=1e15
.ends yelcap_div

* Register that loads code 0 at the first latch and code 16 at the second,
* with SDO and TRIM1 as described above, in the port order of the flow's
* routed netlist (VIN on its VDD)
.subckt yelcap_ctrl LE POR_N RANGE RST_N SCK SDI SDO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS VIN
Vtrim4  TRIM4  VSS  pwl(0 1.8 20.702u 1.8 20.704u 0 27.702u 0 27.704u 1.8)
Vsdo    SDO    VSS  pwl(0 1.8 20.1u 1.8 20.102u 0 27.25u 0 27.252u 1.8 33.2u 1.8 33.202u 0)
Vtrim1  TRIM1  VSS  0.4
Rtrim0  TRIM0  VSS  1k
Rtrim2  TRIM2  VSS  1k
Rtrim3  TRIM3  VSS  1k
Rrange  RANGE  VSS  1k
.ends yelcap_ctrl
