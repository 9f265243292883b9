* ---------------------------------------------------------------------------
* rail.inc  Core rail, reference, control pins and strap allowance
* ---------------------------------------------------------------------------

* Core decoupling, 100 pF as kit MIM units
.subckt core_decap VOUT VSS
XCdec VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55
.ends core_decap

* Reference, 0.6 V behind its source impedance
.subckt ref_source VREF VSS
Vref  ref_int VSS 0.6
Rref  ref_int VREF 2k
Cref  VREF VSS 2p
.ends ref_source

* Trim code and range as the register holds them: static levels at VIN or
* VSS behind 10 kOhm
.subckt core_controls VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RANGE code=16 range=0
Elevel0 level0 VSS VIN VSS {floor(code / 1)  - 2 * floor(code / 2)}
Elevel1 level1 VSS VIN VSS {floor(code / 2)  - 2 * floor(code / 4)}
Elevel2 level2 VSS VIN VSS {floor(code / 4)  - 2 * floor(code / 8)}
Elevel3 level3 VSS VIN VSS {floor(code / 8)  - 2 * floor(code / 16)}
Elevel4 level4 VSS VIN VSS {floor(code / 16) - 2 * floor(code / 32)}
Elevelr levelr VSS VIN VSS {range}
Rtrim0  level0 TRIM0 10k
Rtrim1  level1 TRIM1 10k
Rtrim2  level2 TRIM2 10k
Rtrim3  level3 TRIM3 10k
Rtrim4  level4 TRIM4 10k
Rrange  levelr RANGE 10k
.ends core_controls

* Analog core behind the strap allowance of its layout, 0.5 Ohm at VIN and
* at VOUT, sensed at the pin, with its trim and range pins held. EN comes
* through the same 10 kOhm as the other control pins, and POR_N carries the
* register's input pin.
.subckt regulator VIN VOUT VREF VSS EN code=16 range=0
Rstrap_in  VIN vin_core 0.5
Rstrap_out vout_core VOUT 0.5
Ren        EN en 10k
Cpor       por_n VSS 5f
Xcore      vin_core vout_core VOUT VREF VSS en por_n trim0 trim1 trim2 trim3 trim4 range yelcap_core
Xcontrols  VIN VSS trim0 trim1 trim2 trim3 trim4 range core_controls code={code} range={range}
.ends regulator
