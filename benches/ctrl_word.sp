Yelcap register word bench
* ---------------------------------------------------------------------------
* ctrl_word.sp  Register alone: reset, a word shifted, latched, read back
* ---------------------------------------------------------------------------

.option num_threads=1

* The register from its supply, VDD at the run's VIN
Vsupply vdd 0 {vdd}
Xdut le por_n range rst_n sck sdi sdo trim0 trim1 trim2 trim3 trim4 0 vdd yelcap_ctrl

* Pins behind 1 kOhm with 2 ns edges. RST_N is released at 0.4 us. SCK
* runs at 10 MHz from 0.5 us for fourteen rising edges: word 101101 (code
* 22, high range) on the first six, a latch inside LE on the seventh, word
* 010010 (code 9, standard range) on the next six, which shift the first
* word out on SDO, and a latch on the last.
Vrst  rst_src 0 pwl(0 0 0.4u 0 0.402u {vdd})
Vsck  sck_src 0 pulse(0 {vdd} 0.5u 2n 2n 48n 100n 14)
Vsdi  sdi_src 0 pwl(0 0 0.46u 0 0.462u {vdd} 0.56u {vdd} 0.562u 0 0.66u 0 0.662u {vdd}
+                   0.86u {vdd} 0.862u 0 0.96u 0 0.962u {vdd} 1.16u {vdd} 1.162u 0
+                   1.26u 0 1.262u {vdd} 1.36u {vdd} 1.362u 0 1.56u 0 1.562u {vdd}
+                   1.66u {vdd} 1.662u 0)
Vle   le_src  0 pwl(0 0 1.07u 0 1.072u {vdd} 1.145u {vdd} 1.147u 0
+                   1.77u 0 1.772u {vdd} 1.845u {vdd} 1.847u 0)
Rrst  rst_src rst_n 1k
Rsck  sck_src sck   1k
Rsdi  sdi_src sdi   1k
Rle   le_src  le    1k

* Power-on reset held inactive
Rpor  vdd     por_n 1k

* Outputs into the core's pin loads: the divider's tap gates and the
* segment's switch, a few fF each, and SDO into the next register's SDI
Ctrim0 trim0 0 20f
Ctrim1 trim1 0 20f
Ctrim2 trim2 0 20f
Ctrim3 trim3 0 20f
Ctrim4 trim4 0 20f
Crange range 0 20f
Csdo   sdo   0 50f
.csparam supply={vdd}

.control
* Steps of up to 10 ns between edges, with the truncation error held tight
* (trtol 1) so that the steps shorten where the flops switch: at the
* default trtol, even with steps of up to 2 ns, the extracted flops missed
* bits at tt.
option trtol=1
tran 1n 2.1u 0 10n

* Outputs TRIM4 to TRIM0 and RANGE in reset, just before the second latch
* and after it, each within 10% of the supply of its level
compose expected values 1 0 0 0 0 0  1 0 1 1 0 1  0 1 0 0 1 0
let wrong = 0
let position = 0
foreach at_time 0.35e-6 1.75e-6 2.05e-6
  foreach node trim4 trim3 trim2 trim1 trim0 range
    let level = -1e9
    meas tran level find v($node) at=$at_time
    if level < -1e8
      echo "$node not read at $at_time s"
      quit
    end
    if expected[position] = 1
      let wrong = wrong + (level lt 0.9 * supply)
    else
      let wrong = wrong + (level gt 0.1 * supply)
    end
    let position = position + 1
  end
end

* SDO high in reset
meas tran sdo_reset find v(sdo) at=0.35e-6
let wrong = wrong + (sdo_reset lt 0.9 * supply)

* The first word read back on SDO, 10 ns before each edge of the second
compose sent values 1 0 1 1 0 1
let edge = 0
set word = ""
while edge < 6
  let at_time = 1.19e-6 + edge * 100e-9
  let sdo_level = -1e9
  meas tran sdo_level find v(sdo) at=$&at_time
  if sdo_level < -1e8
    echo "SDO not read at $&at_time s"
    quit
  end
  let level = sdo_level gt supply / 2
  set word = "$word$&level"
  if level ne sent[edge]
    let wrong = wrong + 1
  end
  let edge = edge + 1
end
echo "SDO read back $word, expected 101101"
let wrong_bits = wrong
print wrong_bits
.endc

.end
