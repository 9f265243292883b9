# Yelcap

Yelcap is a capless low-dropout regulator for the SKY130 process. It holds a
1.2 V accelerator core rail within 3% from a 1.62 to 1.98 V input, for loads
from 100 uA to 10 mA, with only 100 pF of on-chip MIM decoupling, from -40 to
105 C. The loop is a PMOS-input folded-cascode error amplifier (EA) driving a
pfet_01v8 pass device, compensated by pole splitting with a Miller capacitor
across the pass device and a res_high_po nulling resistor in series with it.
The 0.6 V reference comes from outside the IP.

```
          VIN ─────────┬──────────────┬───────────────────┐
                       │              │                   │
                 ┌─────┴─────┐  ┌─────┴──────┐     ┌──────┴──────┐
                 │ yelcap_   │VBP│ yelcap_ea │ VG  │ yelcap_pass │
                 │ bias      ├──►│ folded    ├────►│ pfet_01v8   │
                 │ beta-mult.│VBN│ cascode,  │     │ array       ├──┬── VOUT ── core
                 │ + start-up├──►│ boost     │◄─┬──┤ Cc + Rz     │  │   (100 pF MIM,
                 └─────┬─────┘  └──┬──────┬──┘  │  └──────┬──────┘  │    100u..10mA)
                       │      VREF─┘  VFB │     └─────────┼─────────┤
                       │                  └──────── yelcap_div ◄────┘
          VSS ─────────┴──────────────────────────────────┴──────────
```

## 1. Results

The table below is spec/table.md of `signoff run signoff/yelcap.toml`, run by
.ci/run on a clean clone on 2026-12-25 on the design of this commit, with the
verdict SIGNOFF PASS. Every row simulates the extracted yelcap_ea and yelcap_pass, with their
wiring capacitance, together with the schematic bias generator and divider,
at the five locked corners, with 50 fixed-seed mismatch samples at slow_cold
where the row asks for them. Dropout and undershoot, which the specification
states on the extracted core, are among them.

| Row | Limit | Worst | Unit | Where | Cells | Status |
|---|---|---|---|---|---|---|
| Whole regulator, ramp then load steps, settled error | at most 3 | 0.139 | % | tt | extracted EA and pass | met |
| The same, every corner | at most 3 | 0.223 | % | fast_hot | extracted EA and pass | met |
| Output error before trim, 100 uA to 10 mA | at most 3 | 0.223 | % | fast_hot | extracted EA and pass | met |
| Output error before trim, mismatch | at most 3 | 1.185 | % | slow_cold sample 16 | extracted EA and pass | met |
| Dropout at 10 mA, with 0.5 Ohm at each pin | at most 300 | 161.6 | mV | slow_hot | extracted EA and pass | met |
| Loop phase margin at 100 uA, 1 mA and 10 mA, worse of two probes | at least 45 | 67.1 | deg | fast_hot, 100 uA | extracted EA and pass | met |
| Loop phase margin, mismatch | at least 45 | 84.6 | deg | slow_cold, 100 uA, sample 22 | extracted EA and pass | met |
| Loop phase margin at 10 mA (stretch) | at least 55 | 103.8 | deg | slow_cold | extracted EA and pass | met |
| Nulling resistor over 1/gm of the pass device, 100 uA, 105 C | at least 1 | 4.80 | | fast_cold at 105 C | extracted EA and pass | met |
| Undershoot, 0.1 to 10 mA step with a 1 us edge | at most 150 | 107.6 | mV | slow_hot | extracted EA and pass | met |
| Supply rejection at 10 kHz and 10 mA | at least 36 | 42.5 | dB | slow_cold | extracted EA and pass | met |
| Supply rejection at 100 kHz and 10 mA (stretch) | at least 20 | 22.8 | dB | slow_cold | extracted EA and pass | met |
| Output within 2% after a 10 us input ramp | at most 20 | 9.81 | us | slow_cold, 10 mA | extracted EA and pass | met |
| Quiescent current with no load | at most 120 | 80.8 | uA | tt | extracted EA and pass | met |
| Bias start-up from the zero-current state | at most 5 | 1.27 | us | slow_hot | extracted EA and pass | met |
| Pass gate above the EA output floor at 10 mA (project row) | at least 100 | 124.4 | mV | slow_cold | extracted EA and pass | met |
| Pass gate below the EA output ceiling at 100 uA (project row) | at least 100 | 137.2 | mV | fast_hot | extracted EA and pass | met |
| Model load-step undershoot against the extracted transistors | at most 20 | 8.04 | % | slow_cold | model against extracted EA and pass | met |
| Model's own load-step undershoot (project row) | at most 150 | 101.3 | mV | slow_hot | model | met |
| Model's rejection at 10 kHz and 10 mA, distance from the transistors' (project row) | at most 3 | 0.282 | dB | fast_hot | model against extracted EA and pass | met |

The same CI run signs off the drawn cells and the crossings:

| Configuration | Rows | Worst | Where | Verdict |
|---|---|---|---|---|
| signoff/yelcap_ea.toml | DRC, LVS, extraction; EA unity-gain frequency into Cc, VOUT held, at least 2 MHz | 2.45 MHz | slow_hot | SIGNOFF PASS |
| signoff/yelcap_pass.toml | DRC, LVS, extraction; gate-node capacitance at 10 mA with wiring, at most 3 pF; the Cc plate fault caught by LVS | 1.006 pF | fast_cold | SIGNOFF PASS |
| signoff/yelcap_crossings.toml | output error, VG margin and headroom, phase margin with both probes, nulling, bias start-up, at eight crossings of process, supply and temperature | see doc/crossings.rst | | SIGNOFF PASS |

The same run caught both planted circuit faults: the start-up injector cut
from VBP (row bias_startup) and the EA tail strapped on 4 of its 16 fingers,
which takes the model's own undershoot to 181.1 mV at slow_hot (row
model_own_undershoot). The transient benches at the crossings
(`make crossings`, outside CI) and their figures are in doc/crossings.rst.
What is not built yet, and every row not yet met, stands in
`signoff/pending`, which CI prints.

## 2. Blocks

The four leaf cells are xschem schematics, and the top level is hand-written
SPICE. The error amplifier and the pass cell are also drawn.

| Cell | Ports | Contents |
| --- | --- | --- |
| yelcap | VIN VOUT VREF VSS | top level, `spice/yelcap.spice` |
| yelcap_bias | VIN VSS VBP VBN | beta-multiplier current generator (res_high_po Rs) with start-up |
| yelcap_ea | VIN VSS VBP VBN VREF VFB VOUT VG | lvt PMOS-input folded cascode with a transient boost sensing VOUT |
| yelcap_pass | VIN VG VOUT VSS | pfet_01v8 pass device, 720 um at L = 0.18 um in 72 fingers, Cc (cap_mim_m3_1) and Rz (res_high_po) |
| yelcap_div | VOUT VFB VSS | res_high_po 2:1 divider, 60 kOhm in all, with dummies |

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

![yelcap_ea layout](doc/yelcap_ea_layout.png)

![yelcap_pass layout](doc/yelcap_pass_layout.png)

The plots are made by `make plots`, which runs each script under a virtual X
server (Debian's xvfb) so that Magic's `plot pnm` has its colours, and turns
the PNM into PNG with Debian's netpbm.

## 3. Datasheet, model and calculator

The datasheet is [doc/datasheet.rst](doc/datasheet.rst): pins, electrical
characteristics over the corners, typical curves, the model's agreement with
the transistors, the calculator's tables, the views and application notes.

The Verilog-A model is [model/yelcap.va](model/yelcap.va), compiled by
OpenVAF (`make model`, build/model/yelcap.osdi), with
[model/yelcap_cells.spice](model/yelcap_cells.spice) wrapping it under the
cells' names. The model bench (benches/model.tcl) fits it at each corner
from block benches of the extracted EA and pass cell and runs it beside the
transistors. The pole calculator is [calc/poles.tcl](calc/poles.tcl).

## 4. Use

`make sim` netlists the schematics into build/ and runs every bench at the
typical corner, printing the table. `make layout` runs the Magic scripts and
`make model` compiles the model. `make test` runs `make check` (the
known-answer tests of the bench measurements, the strap resistance and the
pole calculator), builds the netlists, the layouts and the model, then runs
`signoff run` whole on each configuration in signoff/, and prints the open
items.

```
make sim
make test
```

These targets are outside CI, and the datasheet records their runs:
`make crossings` runs the transient benches at the crossings;
`make rejection` and `make stability` fit the model at the five corners and
sweep it (rejection from 1 Hz to 1 GHz at three loads, phase margin and UGF
from 10 uA to 20 mA); `make poles` runs the calculator at tt;
`make curves` and `make model-curves` draw the datasheet curves with
gnuplot, installing Debian's gnuplot-nox when it is missing; `make plots`
redraws the layout plots.

The project needs these tools on the machine: ngspice, xschem, Magic, netgen,
KLayout, OpenVAF, GNU make, tclsh with tcllib, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the
specification and the drawn cells. `signoff` ends with one verdict line, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## 5. Layout of the repository

The sources are laid out as follows.

| Path | Contents |
| --- | --- |
| xschem/ | leaf schematics and xschemrc |
| spice/yelcap.spice | top level |
| layout/ | Magic Tcl scripts of yelcap_ea and yelcap_pass, and the strap resistance procedures |
| benches/ | one ngspice deck per bench, the EA and pass block benches, the shared rail and reference models, and the model bench with its deck runner |
| signoff/ | yelcap.toml, the crossings and the drawn cells' configurations, the locked limits copy, pending |
| model/ | Verilog-A model, its cell wrapper, and the rejection and stability sweeps |
| calc/poles.tcl | pole calculator |
| tests/measures.tcl | known-answer tests of the bench measurements |
| tests/straps.test | known-answer tests of the strap resistance |
| tests/poles.test | tests of the pole calculator on ideal Miller loops |
| tests/cases/ | stand-in cells with hand-calculated answers, one case a file |
| tests/faults/ | planted faults, each a patch that says it is a deliberate test bug |
| doc/ | datasheet with its generated tables and gnuplot scripts, design review table, design failure notes, the crossings, curves and layout plots |
