# Yelcap

Yelcap is a capless low-dropout regulator for the SKY130 process. It holds a
1.2 V accelerator core rail within 3% from a 1.62 to 1.98 V input, for loads
from 100 uA to 10 mA, with only 100 pF of on-chip MIM decoupling, from -40 to
105 C. The loop is a PMOS-input folded-cascode error amplifier (EA) driving a
pfet_01v8 pass device, compensated by pole splitting with a Miller capacitor
across the pass device and a res_high_po nulling resistor in series with it.
The 0.6 V reference comes from outside the IP.

Two modes are set by a small serial register, yelcap_ctrl. A 5-bit trim moves
the output over about 3% each way in steps of 0.19%, and a high range doubles
the pass device for loads from 200 uA to 20 mA. The register resets to the
untrimmed standard part (TRIM = 16, RANGE = 0), which is what the
specification's rows judge.

A supervisor inside the IP, yelcap_supervisor, holds the register in reset
while VIN ramps up and after a brownout, so the part needs no power-up
sequence and RST_N may be tied high. The EN pin turns the regulator off:
with EN low the bias generator's start-up is cut and its lines pulled to the
rails, a small PMOS holds the pass gates at VIN, and the output discharges
through the divider, while the register keeps its word.

```
       VIN ─────────┬──────────────┬──────────────────────┐
              ┌─────┴─────┐  ┌─────┴──────┐     ┌─────────┴──────┐
              │ yelcap_   │VBP│ yelcap_ea │ VG  │ yelcap_pass    │
              │ bias      ├──►│ folded    ├────►│ 720 um, Cc, Rz ├──┬── VOUT ── core
              │ beta-mult.│VBN│ cascode,  │     │ yelcap_segment │  │   (100 pF MIM)
              │ + start-up├──►│ boost     │◄─┬──┤ 720 um, switch │  │
              └─────┬─────┘  └──┬──────┬──┘  │  └───────▲───────┘  │
                    │      VREF─┘  VFB │     └──────────┼──────────┤
                    │                  └─── yelcap_div ◄┼──────────┘
                    │                        ▲          │
                    │              TRIM[4:0] │          │ RANGE
                    │                  ┌─────┴──────────┴─┐
                    │  RST_N SCK SDI ─►│ yelcap_ctrl      ├──► SDO
                    │             LE ─►│ sky130_fd_sc_hd  │
                    │                  └────────┬─────────┘
       VSS ─────────┴───────────────────────────┴────────────────────

       VIN ──────┬─────────────────────────────────────────────
            ┌────┴──────────────┐
       EN ─►│ yelcap_supervisor ├── VG ──► pass gates held at VIN with EN low
            │ VIN detector with ├── POR_N ─► yelcap_ctrl, reset with RST_N
            │ hysteresis, EN's  │
            │ complement        │  EN ───► yelcap_bias: start-up cut,
            └────┬──────────────┘          VBP to VIN, VBN to VSS
       VSS ──────┴─────────────────────────────────────────────
```

## 1. Results

The table below is spec/table.md of `signoff run signoff/yelcap.toml`, run
by .ci/run on a clean clone of commit 11d6ca3 on 2026-12-26, with the
verdict SIGNOFF PASS: every row is met (its Least and Greatest columns are
left out here). Every analog row simulates the extracted yelcap_ea,
yelcap_pass, yelcap_segment and yelcap_div, with their wiring capacitance,
together with the schematic bias generator and supervisor with their wire
loads, at the five locked corners, with 50 fixed-seed mismatch samples at
slow_cold (and for the reset release also at fast_hot) where the row asks
for them. The sign-off words those statuses "on the schematic" because the
bias generator and the supervisor are not drawn. The whole-IP rows (the
first two and those that begin with "Whole IP") add the register extracted
from the stock OpenROAD flow's routed layout, with its cells' junctions and
its wiring capacitance, and load every word through it; the last two are
the power bench's, with RST_N tied high. The reset rows from "Reset
release" to "VG pull-up" run the supervisor alone, and the EN rows the core
with EN switched. The register's own rows
come from the flow bench (the kit's stock flow and OpenSTA at the slow and
fast Liberty), the reset test (Icarus on the flow's gate-level netlist) and
the logic bench (the RTL in Icarus around the model fitted at tt); these
are run once, and their "Where" reads tt. Rows that begin with "High range"
run with RANGE = 1 and the loads doubled; the others run in the standard
range at code 16, as the register resets. "Where" gives the corner and,
where the row sets them, the load and the trim code. The core's benches put
the 0.5 Ohm strap allowance between the core and the VOUT pin, where the
divider senses, so its drop lies inside the loop; the whole-IP bench puts
it outside the IP's pin and so still carries it (0.42% at 10 mA).

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Whole regulator, ramp then load steps, settled error | at most 3 | 0.55575 | % | tt | met on the schematic |
| Whole regulator, ramp then load steps, settled error, every corner | at most 3 | 0.63768 | % | fast_hot | met on the schematic |
| Output error before trim, 100 uA to 10 mA | at most 3 | 0.22139 | % | fast_hot | met on the schematic |
| Output error before trim, 100 uA to 10 mA, mismatch | at most 3 | 0.89404 | % | slow_cold sample 24 | met on the schematic |
| Dropout at 10 mA, VIN - VOUT where VOUT is 2% below its 1.8 V value | at most 300 | 160.27 | mV | slow_hot | met on the schematic |
| Loop phase margin at 100 uA, 1 mA and 10 mA | at least 45 | 74.043 | deg | fast_hot iload=100u | met on the schematic |
| Loop phase margin at 100 uA, 1 mA and 10 mA, mismatch | at least 45 | 88.992 | deg | slow_cold iload=100u sample 4 | met on the schematic |
| Loop phase margin at 10 mA (stretch) | at least 55 | 104.79 | deg | slow_cold iload=10m | met on the schematic (stretch) |
| Nulling resistor over 1/gm of the pass device at 100 uA and 105 C | at least 1 | 4.8003 |  | fast_cold temp=105 | met |
| Undershoot for a 0.1 to 10 mA step with a 1 us edge | at most 150 | 97.305 | mV | slow_hot | met on the schematic |
| Supply rejection at 10 kHz and 10 mA | at least 36 | 42.568 | dB | slow_cold | met on the schematic |
| Supply rejection at 100 kHz and 10 mA (stretch) | at least 20 | 22.959 | dB | slow_cold | met on the schematic (stretch) |
| Output within 2% after a 10 us input ramp, from the start of the ramp | at most 20 | 9.8295 | us | slow_cold iload=10m | met on the schematic |
| Quiescent current with no load | at most 120 | 114.47 | uA | tt | met on the schematic |
| Bias current within 5% of final, from the zero-current state | at most 5 | 1.287 | us | slow_hot | met on the schematic |
| Model load-step undershoot against the extracted transistors | at most 20 | 7.581 | % | slow_cold | met on the schematic |
| Register bench around the model, failed checks | at most 0 | 0 |  | tt | met on the schematic |
| Register outputs unknown during or after reset | at most 0 | 0 |  | tt | met |
| Register through the kit's OpenROAD flow, routing and antenna violations | at most 0 | 0 |  | tt | met |
| Register worst setup and hold slack at the slow corner, 5% derate | at least 0 | 0.8908 | ns | tt | met |
| Register worst setup and hold slack at the fast corner, 5% derate | at least 0 | 0.2105 | ns | tt | met |
| Pass gate above the EA output floor at 10 mA | at least 100 | 118.33 | mV | slow_cold | met on the schematic |
| Pass gate below the EA output ceiling at 100 uA | at least 100 | 156.04 | mV | fast_hot | met on the schematic |
| Model load-step undershoot, 0.1 to 10 mA with a 1 us edge | at most 150 | 91.12 | mV | slow_hot | met on the schematic |
| Model supply rejection at 10 kHz and 10 mA, distance from the transistors' | at most 3 | 1.203 | dB | fast_cold | met on the schematic |
| Model output's move from code 16 to code 0 at 1 mA, distance from the transistors' | at most 20 | 0.6954 | % | slow_cold | met on the schematic |
| Model output's move from code 16 to code 31 at 1 mA, distance from the transistors' | at most 20 | 0.7265 | % | slow_cold | met on the schematic |
| Model high-range undershoot, 0.2 to 20 mA with a 1 us edge, distance from the transistors' | at most 20 | 12.61 | % | slow_hot | met on the schematic |
| Pass gate above the EA output floor at 10 mA, mismatch | at least 100 | 103.46 | mV | slow_cold sample 28 | met on the schematic |
| Loop phase margin with no load and at 10 uA | at least 45 | 50.657 | deg | fast_hot iload=0 | met on the schematic |
| Loop phase margin at the VFB break, trim codes 0 and 31, 100 uA | at least 45 | 85.913 | deg | fast_cold code=0 iload=100u | met on the schematic |
| Register's routed netlist and layout from the flow bench equal those that the other benches simulate | at least 1 | 1 |  | tt | met |
| Register slew and capacitance violations at the slow corner | at most 0 | 0 |  | tt | met |
| Register slew and capacitance violations at the fast corner | at most 0 | 0 |  | tt | met |
| Register outputs known but off their reset or loaded value | at most 0 | 0 |  | tt | met |
| Whole IP, output fall with TRIM = 0 loaded through the register | at least 2.8 | 2.9724 | % | slow_hot | met on the schematic |
| Whole IP, bits read back wrong on SDO | at most 0 | 0 |  | tt | met on the schematic |
| Whole IP, register outputs at the core's pins off their level after a latch | at most 0 | 0 |  | tt | met on the schematic |
| Whole IP, high range loaded through the register, settled error at 20 mA | at most 3 | 1.0545 | % | fast_hot | met on the schematic |
| Trim range each way from code 16, 1 mA | at least 2.8 | 2.957 | % | slow_hot | met on the schematic |
| Smallest trim step, of 1.2 V | at least 0.05 | 0.1805 | % | slow_hot | met on the schematic |
| Largest trim step, of 1.2 V | at most 0.3 | 0.2046 | % | fast_cold | met on the schematic |
| Output error after a trim at 27 C and 1.8 V, 100 uA to 10 mA | at most 0.5 | 0.2214 | % | fast_hot | met on the schematic |
| High range, output error after the standard range's trim at 27 C and 1.8 V, 200 uA to 20 mA | at most 0.5 | 0.2218 | % | fast_hot | met on the schematic |
| Output error after a trim at 27 C and 1.8 V, 100 uA to 10 mA, mismatch | at most 0.5 | 0.1812 | % | slow_cold sample 35 | met on the schematic |
| Output excursion when the range changes at 10 mA, either way | at most 150 | 44.758 | mV | slow_cold | met on the schematic |
| Output back within 3% after a range change at 10 mA | at most 20 | 0.49658 | us | slow_cold | met on the schematic |
| High range, output error before trim, 200 uA to 20 mA | at most 3 | 0.22179 | % | fast_hot range=1 | met on the schematic |
| High range, output error before trim, mismatch | at most 3 | 0.89593 | % | slow_cold range=1 sample 24 | met on the schematic |
| High range, dropout at 20 mA | at most 300 | 168.41 | mV | slow_hot range=1 | met on the schematic |
| High range, loop phase margin at 200 uA, 2 mA and 20 mA | at least 45 | 81.962 | deg | fast_hot iload=200u range=1 | met on the schematic |
| High range, loop phase margin at 200 uA, mismatch | at least 45 | 94.118 | deg | slow_cold iload=200u range=1 sample 22 | met on the schematic |
| High range, loop phase margin with no load and at 10 uA | at least 45 | 48.69 | deg | fast_hot iload=0 range=1 | met on the schematic |
| High range, nulling resistor over 1/gm of both segments at 200 uA and 105 C | at least 1 | 8.212 |  | slow_cold range=1 temp=105 | met |
| High range, undershoot for a 0.2 to 20 mA step with a 1 us edge | at most 150 | 123.81 | mV | slow_hot range=1 | met on the schematic |
| High range, supply rejection at 10 kHz and 20 mA | at least 36 | 42.293 | dB | slow_cold range=1 | met on the schematic |
| High range, output within 2% after a 10 us input ramp | at most 20 | 9.8764 | us | slow_cold iload=20m range=1 | met on the schematic |
| High range, pass gate above the EA output floor at 20 mA | at least 100 | 107.94 | mV | slow_cold range=1 | met on the schematic |
| High range, pass gate below the EA output ceiling at 200 uA | at least 100 | 141.37 | mV | fast_hot range=1 | met on the schematic |
| High range, highest output during the start-up from a 10 us input ramp | at most 1.26 | 1.2247 | V | fast_hot iload=20m range=1 | met on the schematic |
| High range, quiescent current with no load | at most 200 | 114.48 | uA | tt range=1 | met on the schematic |
| Reset release, VIN from 0 to 1.98 V in 50 us and back | at least 0.9, at most 1.55 | 1.3695 | V | slow_cold | met on the schematic |
| Reset release, VIN from 0 to 1.98 V in 50 us, mismatch | at least 0.9, at most 1.55 | 1.3781 | V | slow_cold sample 22 | met on the schematic |
| Reset release less reset entry, same ramp | at least 50 | 262.85 | mV | fast_cold | met on the schematic |
| Reset release on a 1 ms ramp, distance from the 50 us ramp's | at most 50 | 20.37 | mV | slow_cold | met on the schematic |
| Falls of POR_N below VIN / 2 at 1.62 V through a step to 1.98 V and back in 1 us and 50 mV of 1 MHz ripple | at most 0 | 0 |  | tt | met on the schematic |
| Supervisor input current, the larger with EN high and with EN low | at most 1 | 0.64167 | uA | tt | met on the schematic |
| VG pull-up's off leakage with EN high | at most 100 | 0.0038637 | nA | fast_hot | met on the schematic |
| Input current with EN low, output shut down | at most 3 | 0.64246 | uA | tt | met on the schematic |
| Output within 2% of its final value after EN rises | at most 20 | 2.4655 | us | slow_cold iload=10m | met on the schematic |
| Highest output during the start-up from EN | at most 1.26 | 1.1995 | V | slow_hot iload=100u | met on the schematic |
| Highest output during the start-up from a 10 us input ramp | at most 1.26 | 1.2223 | V | fast_hot iload=10m | met on the schematic |
| Output under 0.12 V after EN falls, 100 uA load | at most 20 | 2.3847 | us | slow_hot iload=100u | met on the schematic |
| Whole IP, POR_N at the register's pin low until VIN reaches 0.9 V and high from 1.55 V, margin | at least 0 | 138.41 | mV | slow_cold | met on the schematic |
| Whole IP, control levels and SDO bits off the reset word after a brownout to 0.5 V, RST_N high | at most 0 | 0 |  | tt | met on the schematic |

The same CI run signs off the drawn cells, the routed register and the
crossings:

| Configuration | Rows | Worst | Where | Verdict |
|---|---|---|---|---|
| signoff/yelcap_ea.toml | DRC, LVS, extraction; EA unity-gain frequency into Cc, VOUT held, biased by the generator's schematic, at least 2 MHz | 3.17 MHz | slow_hot | SIGNOFF PASS |
| signoff/yelcap_pass.toml | DRC, LVS, extraction; gate-node capacitance at 10 mA with wiring, at most 3 pF; the Cc plate fault caught by LVS | 1.006 pF | fast_cold | SIGNOFF PASS |
| signoff/yelcap_segment.toml | DRC, LVS, extraction; range switch and segment gate time constant, segment joined, at 100 uA and 10 mA, at most 1 ns | 0.344 ns | slow_hot, 100 uA | SIGNOFF PASS |
| signoff/yelcap_div.toml | DRC, LVS, extraction; VFB pole of the divider and tap tree into the EA's 0.16 pF at codes 0, 16 and 31, at least 19 MHz | 89.2 MHz | slow_hot, code 16 | SIGNOFF PASS |
| signoff/yelcap_ctrl.toml | DRC, LVS, extraction of the flow's layout (1,914.5 um2, 471.9 fF of wiring); the register alone, extracted, loading a word, latching it and reading it back on SDO, bits wrong, at most 0 | 0 | all five corners | SIGNOFF PASS |
| signoff/yelcap_crossings.toml | output error, VG margin and headroom, phase margin with both probes, nulling, bias start-up, the supervisor's reset release and hysteresis, at eight crossings of process, supply and temperature | see doc/crossings.rst | | SIGNOFF PASS |

The same run caught the four planted faults of yelcap.toml: the start-up
injector cut from VBP (row bias_startup, no start at any corner), the EA
tail strapped on 4 of its 16 fingers, which takes the model's own
undershoot to 176 mV at slow_hot (row model_own_undershoot), the
register's shadow loading on every SCK edge, for which the logic bench
counts 246 failed checks of 1,833 (row logic_bench), and the register's
POR_N tied to VIN in the top level, after which the power bench finds 12
control levels and SDO bits off the reset word at every corner (row
por_brownout). It took 20 min 57 s on 8 cores, with 7,506 s of CPU time
in its tools, within the 30 minutes and 10,500 s that CI is to keep; the
sign-off of yelcap.toml took 709 s for its rows and 264 s for its faults.
Its slowest bench was the whole-IP function bench, 228 s at fast_cold,
and the power bench took 98 s at most (from its run folders' file times,
with the other benches running beside it). The run of commit 4ecf9b8, the
same but for the model's segment gate capacitance and the bias bench's EN
resistor, took 19 min 21 s and 6,838 s. The transient benches
and the loop with no load at the crossings (`make crossings`, outside CI)
and their figures are in doc/crossings.rst; the function bench was run
there again with the register extracted from its routed layout, and reads
every word back right at the eight crossings. What is not built yet, and
every row not yet met, stands in `signoff/pending`, which CI prints.

## 2. Pins and register

The top level, `spice/yelcap.spice`, has ten pins. EN and the register's
pins swing between VSS and VIN.

| Pin | Direction | Function |
| --- | --- | --- |
| VIN | supply | 1.62 to 1.98 V; the pass devices' source, the EA's and the register's supply |
| VOUT | output | regulated 1.2 V rail, with the 100 pF MIM decoupling beside it |
| VREF | input | 0.6 V reference, into an lvt PMOS gate (no DC current) |
| VSS | ground | ground and substrate |
| EN | input | enable, active high; low turns the regulator off and discharges VOUT, and the register keeps its word; no pull of its own, so drive it or tie it to VIN |
| RST_N | input | asynchronous reset, active low, to TRIM = 16 and RANGE = 0; may be tied high, since the on-chip power-on reset sets the same word while VIN ramps and after a brownout |
| SCK | input | serial clock, up to 10 MHz, data taken on the rising edge |
| SDI | input | serial data, most significant bit first |
| LE | input | latch enable: a rising SCK edge with LE high copies the word to the analog blocks |
| SDO | output | serial data out for a chain, launched on the falling edge of SCK |

A word is loaded with six rising SCK edges with LE low and latched by a
seventh with LE high, so the analog blocks never see a partial word. No
power-up sequence is needed: the supervisor's POR_N, a second asynchronous
reset of the register beside RST_N, holds the register in reset until VIN
has risen through 1.12 to 1.37 V (five corners), and resets it again when
VIN falls 263 to 308 mV below that. The datasheet's section on the
power-on reset and enable gives the thresholds, the enable's timing and the
shutdown current at the five corners.

| Bits | Name | Reset | Function |
| --- | --- | --- | --- |
| 5:1 | TRIM[4:0] | 10000 | divider tap, 32 codes of about 0.19%; 16 is the untrimmed ratio of 2, 0 the lowest output |
| 0 | RANGE | 0 | 0: 100 uA to 10 mA; 1: 200 uA to 20 mA, with the second pass segment joined |

The stock flow closes SCK at 10 MHz at the kit's slow and fast Liberty
corners with a 5% derate: the worst slack is 0.90 ns at slow and 0.21 ns
at fast (hold, inside the register), and at the pins SDI needs at most
1.15 ns of setup and 0.12 ns of hold, LE 2.10 ns of setup and none of hold,
while SDO changes 0.83 to 2.64 ns after the falling edge (flow bench of the
CI run below; the datasheet's register timing gives each corner).

## 3. Blocks

The six analog leaves are xschem schematics and form `yelcap_core`
(`spice/yelcap_core.spice`, hand-written). The register is SystemVerilog,
placed and routed on the kit's sky130_fd_sc_hd cells by the kit's stock
OpenROAD flow (`make flow`, flow/flow.tcl with flow/config.mk and
flow/yelcap_ctrl.sdc), whose routed netlist (OpenROAD's write_cdl over the
kit's CDL masters) is the register's schematic and whose GDS is its layout.
Every analog leaf but the bias generator and the supervisor is also drawn.

The divider takes its top from VSENSE, a line of its own that lands on the
VOUT pin, so the loop holds the pin and the output straps lie inside it. The
top level ties VSENSE to VOUT; the core's benches put the 0.5 Ohm strap
allowance between the core's VOUT and the pin, where VSENSE joins.

| Cell | Ports | Contents |
| --- | --- | --- |
| yelcap | VIN VOUT VREF VSS EN RST_N SCK SDI LE SDO | top level: yelcap_core and yelcap_ctrl |
| yelcap_core | VIN VOUT VSENSE VREF VSS EN POR_N TRIM0 to TRIM4 RANGE | the six analog leaves |
| yelcap_bias | VIN VSS EN VBP VBN | beta-multiplier current generator (res_high_po Rs) with start-up; with EN low the start-up is cut and switches hold VBP at VIN and VBN at VSS |
| yelcap_supervisor | VIN VSS EN VG POR_N | VIN divided by 23 res_high_po units against one nfet_01v8 threshold, with hysteresis, driving POR_N through a CMOS output on VIN; EN's complement; a 1/0.35 um PMOS holding VG at VIN with EN low; written by `xschem/yelcap_supervisor.tcl` |
| yelcap_ea | VIN VSS VBP VBN VREF VFB VOUT VG | lvt PMOS-input folded cascode with a transient boost sensing VOUT |
| yelcap_pass | VIN VG VOUT VSS | pfet_01v8 pass device, 720 um at L = 0.18 um in 72 fingers, Cc (cap_mim_m3_1) and Rz (res_high_po) |
| yelcap_segment | VIN VG VOUT VSS RANGE | second 720 um pass device, joined to VG by a transmission gate and held off by a weak pull-up; its gate moves between VIN and VG over about 0.5 us |
| yelcap_div | VIN VOUT VFB VSS TRIM0 to TRIM4 | res_high_po 2:1 string of 60 kOhm with 32 fine units across its middle, a 62-switch lvt tap tree, a 0.66 pF MIM from VOUT to the section, and a standing load of about 36 kOhm; its VOUT is the core's VSENSE; written by `xschem/yelcap_div.tcl` |
| yelcap_ctrl | LE POR_N RANGE RST_N SCK SDI SDO TRIM0 to TRIM4 VSS VDD (VDD on VIN) | `rtl/yelcap_ctrl.sv`, reset by RST_N and POR_N; 59 cells in its routed netlist: 13 flip-flops, 12 multiplexers, 12 buffers (11 of them delay buffers), 3 clock buffers, 3 other gates and 16 taps |

The second pass segment is its own leaf, beside yelcap_pass, so that the
first pass cell's layout, LVS and extraction stand as they were.

With no load the pass device carries the divider's 20 uA and the standing
load's 33 uA (at tt), which keeps the loop's margin with no load at or above
45 degrees in both ranges at the five corners; the datasheet gives the
figures.

### Drawn cells

Each drawn cell is a short Magic Tcl script in layout/ that places the kit's
device procedures, wires them by explicit paths, labels every port on metal
and writes build/gds/CELL.gds. The size is the bounding box of that GDS, and
the area is the figure that the LVS check of the CI run above reports
(CELL.area_um2).

| Cell | Size | Area | Layout |
| --- | --- | --- | --- |
| yelcap_ea | 85.39 x 144.66 um | 12,352 um2 | input pair in common centroid (rows ABBAABBAAB over BAABBAABBA) in an n-well of its own tied to TAIL, a dummy at each row end; tail, mirror load interdigitated in finger pairs, PMOS cascodes, MB1 and MB4 in the VIN well; folding sinks interdigitated with the two boost units at the middle, a dummy at each end |
| yelcap_pass | 116.14 x 57.20 um | 6,643 um2 | 72 fingers in four rows under stacked metal straps (VIN 0.256 Ohm, VOUT 0.259 Ohm at 105 C, printed by the script, at most 0.5 Ohm); Cc with its bottom plate on VOUT; Rz beside the gate bus |
| yelcap_segment | 90.26 x 113.17 um | 10,215 um2 | the pass array of yelcap_pass under the same straps (VIN 0.256 Ohm, VOUT 0.259 Ohm at 105 C), its own gate bus; beside it, in a p-tap ring, the MOS capacitor on JOIN, the lvt switch MTN (4 fingers of 15 um) and the inverters, and in the VIN well the buffer, the pull-up, the pfet switch MTP (8 fingers of 15 um) and the MOS capacitor on JOIN_N; RJ and RJN as four 55 um res_high_po units each in a bank |
| yelcap_div | 275.33 x 98.97 um | 27,248 um2 | fine string of 32 units end to end with a dummy at each end, the tap tree in one row in its own order under it, so that every node of the tree is local; the coarse string in one row as U L L U, section, U L L U with a dummy at each end, then the standing load; the complements of the trim bits; the 0.66 pF MIM beside the spines |

yelcap_bias and yelcap_supervisor are not drawn yet and are simulated from
their schematics with estimated wire loads; they stand in
`signoff/pending`.

The register's layout comes from the kit's stock OpenROAD flow at
$FLOW_HOME (sky130hd): `make flow` runs flow/flow.tcl, which places and
routes rtl/yelcap_ctrl.sv at 30% utilisation with its pins on met2 at the
top and bottom edges, streams the GDS with the kit's own cell GDS, and times
the routed netlist in OpenSTA at the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty corners, each alone with a 5% derate, SCK at
10 MHz. layout/yelcap_ctrl.tcl then writes the flow's GDS again from Magic
with the pin stubs drawn in metal (build/gds/yelcap_ctrl.gds). The register
is 43.8 um square (1,914 um2); signoff/yelcap_ctrl.toml signs it off
alone (DRC, LVS, extraction, and a word at transistor level), and the
whole-IP function bench simulates it extracted.

The segment's and divider's own configurations add one row each on the
block alone: the switch and segment gate's time constant with the segment
joined (at most 1 ns, the plan's "well under 1 ns"; 0.344 ns at
slow_hot and 100 uA), and the VFB pole of the divider and tap tree into the
EA's input (at least 19 MHz, the pole before the trim; 89.2 MHz at
slow_hot, code 16).

![yelcap_ea layout](doc/yelcap_ea_layout.png)

![yelcap_pass layout](doc/yelcap_pass_layout.png)

![yelcap_segment layout](doc/yelcap_segment_layout.png)

![yelcap_div layout](doc/yelcap_div_layout.png)

![yelcap_ctrl layout](doc/yelcap_ctrl_layout.png)

The plots are made by `make plots`, which runs each script under a virtual X
server (Debian's xvfb) so that Magic's `plot pnm` has its colours, and turns
the PNM into PNG with Debian's netpbm.

## 4. Datasheet, model and calculator

The datasheet is [doc/datasheet.rst](doc/datasheet.rst): pins and register,
electrical characteristics over the corners, typical curves, the model's
agreement with the transistors, the calculator's tables, the views and
application notes.

The Verilog-A model is [model/yelcap.va](model/yelcap.va), compiled by
OpenVAF (`make model`, build/model/yelcap.osdi), with
[model/yelcap_cells.spice](model/yelcap_cells.spice) wrapping it under the
cells' names. Its TRIM0 to TRIM4 and RANGE inputs are VIN-level voltages,
decoded with smooth functions: TRIM sets the divider's ratio on a straight
line fitted to the drawn divider's 32 taps, and RANGE joins the second
segment through the switch's time constant. The model bench
(benches/model.tcl) fits it at each corner from block benches of the
extracted EA, pass cell, segment and divider and runs it beside the
transistors. The logic bench (benches/logic.tcl) runs the register's RTL in
Icarus inside ngspice (d_cosim) around the model fitted at tt. The pole calculator is
[calc/poles.tcl](calc/poles.tcl).

## 5. Use

`make sim` netlists the schematics, draws the layouts, runs the register
through the stock flow, compiles the model into build/ and runs every
analog bench at the typical corner, printing the table (4 min 14 s on 8
cores from a fresh clone of commit 5608b4a with an empty HOME, most of it
the builds and the whole-IP function bench). `make layout` runs the
Magic scripts (the register's after `make flow`), `make flow` runs the
register through the stock OpenROAD flow and `make model` compiles the
model. `make test` runs `make check` (the known-answer tests of the bench
measurements, the trim bench, the model bench's gm1 fit, the strap
resistance, the pole calculator,
the register's reset test and its logic bench, and the register's RTL bench
in Icarus) beside the builds of the netlists, the layouts, the register and
the model, then runs `signoff run` whole on each configuration in signoff/,
and prints the open items.

```
make sim
make test
```

These targets are outside CI, and the datasheet records their runs:
`make crossings` runs the transient benches and the loop with no load at the
crossings; `make rejection` and `make stability` fit the model at the five
corners and sweep it (rejection from 1 Hz to 1 GHz at three loads, phase
margin and UGF from 10 uA to 20 mA); `make poles` runs the calculator at tt;
`make curves` and `make model-curves` draw the datasheet curves with
gnuplot, installing Debian's gnuplot-nox when it is missing; `make plots`
redraws the layout plots.

The project needs these tools on the machine: ngspice (with its d_cosim
bridge to Icarus), xschem, Magic, netgen, KLayout, OpenVAF, Yosys, OpenROAD
and OpenSTA, the stock OpenROAD flow under `$FLOW_HOME`, Icarus Verilog, GNU
make, tclsh with tcllib, the SKY130 kit under `$PDK_ROOT`, and `signoff`,
the sign-off command that judges every row of the specification and the
drawn cells. `signoff` ends with one
verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## 6. Layout of the repository

The sources are laid out as follows.

| Path | Contents |
| --- | --- |
| xschem/ | leaf schematics, the scripts that write the divider's and the supervisor's schematics with the procedures that they share (sheet.tcl), and xschemrc |
| spice/ | yelcap_core.spice and yelcap.spice, the levels above the leaves |
| rtl/ | yelcap_ctrl.sv |
| flow/ | the register's stock OpenROAD flow: its configuration, SDC and the script that runs it and OpenSTA at both corners |
| layout/ | Magic Tcl scripts of yelcap_ea, yelcap_pass, yelcap_segment and yelcap_div, their shared drawing and device-row procedures (draw.tcl), the pass array that both pass cells draw (pass_array.tcl), the strap resistance procedures, and yelcap_ctrl.tcl, which writes the flow's GDS again with its pin stubs |
| benches/ | one ngspice deck per bench, the block benches of the drawn cells, the register's word deck (ctrl_word.sp), the shared rail, reference, control and strap models, the function and power benches' register waveforms with their generator (function_pins.tcl), the supervisor's benches (por_ramp.sp, por.sp), the enable bench (enable.sp) and the whole-IP power bench (power.sp), the trim, model and logic command benches with their deck runner, the logic bench's two chained registers (logic_pair.sv), and the reset test (reset.tcl, reset_tb.sv) |
| signoff/ | yelcap.toml, the crossings, the drawn cells' and the routed register's configurations, the locked limits copy, pending |
| model/ | Verilog-A model, its cell wrapper, and the rejection and stability sweeps |
| calc/poles.tcl | pole calculator |
| tests/measures.tcl | known-answer tests of the bench measurements |
| tests/trim.test | known-answer tests of the trim bench on stand-in cells |
| tests/gm1.test | known-answer tests of the model bench's gm1 fit on stand-in amplifiers |
| tests/straps.test | known-answer tests of the strap resistance |
| tests/poles.test | tests of the pole calculator on ideal Miller loops |
| tests/reset.test | tests of the reset test on gate-level netlist cases |
| tests/logic.test | tests of the logic bench on register cases, with fitted cards of tt |
| tests/yelcap_ctrl_tb.sv | self-checking Icarus bench of the register's RTL |
| tests/cases/ | stand-in cells and netlists with hand-calculated answers, one case a file |
| tests/faults/ | planted faults, each a patch that says it is a deliberate test bug |
| doc/ | datasheet with its generated tables and gnuplot scripts, design review table, design failure notes, the crossings, curves and layout plots |
