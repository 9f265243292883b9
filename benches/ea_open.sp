Yelcap EA open-loop bench
* ---------------------------------------------------------------------------
* ea_open.sp  EA unity-gain frequency into Cc, VOUT held
* ---------------------------------------------------------------------------

.option num_threads=1

* Supply and held output
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 0.5
Vout    vout 0 1.2
Vref    vref 0 0.6
Vfb     vfb 0 dc 0.6 ac 1

* Bias from the generator's schematic netlist, written as a plain
* subcircuit by make, since the generator is not a cell of this sign-off
.include ../build/xschem/yelcap_bias.fixture.spice
Ren     vin en 10k
Xbias   vin 0 en vbp vbn yelcap_bias

* EA loaded by Cc alone, five MIM units to ground
Xea vin 0 vbp vbn vref vfb vout vg yelcap_ea
XCc vg 0 sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=5 m=5

* VG is held at 1.0 V through 1 MH, which is a short at DC and leaves the
* EA output open above the 60 Hz resonance with Cc.
Lhold vg vg_hold 1meg
Vhold vg_hold 0 1.0

.control
ac dec 40 10 1g
let gain_db = vdb(vg) - vdb(vfb)

* A failed meas leaves its vector as it was, so it is preset and checked.
let ugf = -1
meas ac ugf when gain_db=0 fall=1
if ugf < 0
  echo "the EA gain does not cross 0 dB"
  quit
end
let ugf_mhz = ugf / 1e6
print ugf_mhz
.endc

.end
