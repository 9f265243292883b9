.. ---------------------------------------------------------------------------
.. design_review.rst  Design review findings and their fixes
.. ---------------------------------------------------------------------------

=============================
Yelcap design review findings
=============================

1. Scope
========

The plan of Yelcap was reviewed before any design work by reviewers who had
no part in it and read only the requirements and the plan. They worked by hand
calculation and small numerical models of the plan's own equations, and no
circuit was simulated at that stage. A second reading of the plan and the
specification added one case later. Each case below held for the plan, was
fixed there or in the circuit, and is covered by the row, fault or run named in
the last column. No limit was eased for any of them.

2. Findings
===========

The table lists each failing case with its severity, its fix and what covers it.
Figures in R1 to R12 come from schematic runs before the layout; those in S1
and in the tables below come from the CI run named in the README, which
simulates the extracted yelcap_ea and yelcap_pass, or from the layout script
where it says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - UGF budgeted at tt falls to about 0.75 MHz at slow_hot, where the loop
       gain at 10 kHz is too low for 36 dB of supply rejection.
     - serious
     - UGF set at slow_hot. gm1 follows 1/Rs of the beta multiplier, and Cc
       was cut to 7.4 pF, which gives 1.3 MHz at slow_hot and 1.6 MHz at tt
       with 1 mA of load.
     - rows psrr_10k and phase_margin at all five corners
   * - R2
     - A 20/1 lvt pair at 10 uA a side runs near gm/Id of 10, so gm1 is about
       105 uS and UGF, rejection and undershoot all fall short.
     - serious
     - Pair of 100/1 a side in ten fingers with a 27 uA tail, gm1 of
       194 uS at tt.
     - model bench, whose fitted cards give gm1 at each corner, measured
       on the EA alone (194.75 uS at tt in the CI run of commit c728358)
   * - R3
     - From 100 uA the pass device is in weak inversion, and the first decade
       of a 1 us load step outruns the loop. The plan's equations gave 150 to
       170 mV of undershoot at slow_hot.
     - serious
     - Transient boost in yelcap_ea. Two of the seven units of the mirror-side
       folding sink take their gate through a 37 kOhm res_high_po from VBN and
       a 0.46 pF MIM from VOUT. A fast droop starves the mirror and pulls VG
       down. No DC current flows in the resistor, so the boost moves no DC
       figure. Sized with the loadstep bench at slow_hot, with the loop row
       rechecked at 100 uA.
     - rows undershoot and phase_margin at all five corners
   * - R4
     - A bias bench that reads the time to 95% of the final current passes a
       generator that never starts, and a step on VIN at t = 0 can start a dead
       one.
     - serious
     - The bias bench holds VIN by .ic, starts the generator's gates in the
       zero-current state with uic, reads the last entry into the 5% band and
       prints nothing unless the final current is within 20% of the
       operating point's. A second case ramps VIN from 0 V.
     - row bias_startup and fault startup_open
   * - R5
     - The pass gate sat on the EA output floor at slow_cold and 10 mA, where
       the output cascode leaves saturation and gain collapses.
     - serious
     - Pass width set from the 0.15 um device's own thresholds, and the
       folding nodes held near 0.13 V at slow_cold by the VCN bias.
     - project row vg_margin (at least 100 mV) at all five corners
   * - R6
     - At no load the pass device carries 5 uA, 1/gm2 rises above Rz and the
       zero moves into the right half plane.
     - minor
     - Divider of 60 kOhm at 20 uA. The quiescent bench prints no figure
       unless VOUT stays within 2% over its averaging window.
     - row iq
   * - R7
     - The offset budget used the wrong matching constant for pfet_01v8_lvt.
     - minor
     - Pair at 100 um2 a side, folding sinks at 56 um2, mirror loads at
       160 um2, divider units 1.41 um wide.
     - row output_error_mismatch at slow_cold, 50 samples
   * - R8
     - The headroom table used a Vsg below the lvt pair's own threshold, which
       left no room for a tail cascode.
     - minor
     - One tail device with no cascode, and no cascode in the bias core.
     - rows function and output_error at slow_cold; the crossing runs
   * - R9
     - The pass device was budgeted with long-channel thresholds and
       oversized at 2,000 to 3,000 um.
     - minor
     - First 600 um at L = 0.15 um, the least width that kept the VG margin
       at slow_cold. The headroom row then showed the gate above the EA's
       ceiling at fast_hot and 100 uA (failure note 8), and the device is now
       720 um at L = 0.18 um, which meets both the floor and the ceiling.
     - rows dropout and undershoot, project rows vg_margin and vg_headroom
   * - R10
     - Dropout judged on a capacitance-only extraction never sees strap
       resistance, and a source resistance in the bench hides the drop.
     - minor
     - The dropout bench reads VIN at the pin and puts 0.5 Ohm in series at
       VIN and at VOUT, the strap allowance. The pass cell's layout script
       computes the resistance of its VIN and VOUT straps from its own
       geometry at 105 C and fails above 0.5 Ohm; it prints 0.256 and
       0.259 Ohm.
     - row dropout on the extracted cells; the strap tests in `make test`;
       the layout build
   * - R11
     - CI time was quoted for 8 cores only.
     - minor
     - Transients of 80 us or less (the whole-IP function bench runs 70 us),
       one function run a corner, mismatch only on the regulation, loop and
       trim benches.
     - the CI log's total time
   * - R12
     - A current-sink load cannot start from 0 V.
     - minor
     - Resistive load through every ramp, current steps only once the output
       is up.
     - rows function and startup_settle
   * - S1
     - The undershoot row judges the schematic, and the analog configurations
       each hold one drawn cell, so the extracted amplifier and pass array are
       never stepped together. Layout capacitance on VG and on the boost node
       could lift the shipped undershoot above 150 mV unseen.
     - serious
     - Both cells are drawn, and the main configuration lists each with its
       layout, so every locked row, the mismatch rows among them, simulates
       the extracted yelcap_ea and yelcap_pass together with their wiring
       capacitance; the bias generator and the divider stay schematic. A
       missing layout fails the run. Undershoot there is 107.6 mV at
       slow_hot, against 102.5 mV on the schematic.
     - row undershoot at all five corners on the extracted cells

3. Second review: layout, model, calculator and crossings
=========================================================

A second reading of the plan, covering the design as built, the crossings,
the second loop probe, the layout, the model, the calculator and the datasheet,
gave the findings R13 to R22. The reviewer read the files and worked by hand
calculation and a small numerical model, and simulated no circuit. The model,
the calculator and the datasheet were built afterwards, and each finding on
them is answered by the part named in its last column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The input pair's bulk is its tail, but the floorplan put it in the VIN
       n-well, which LVS refuses; tying it to VIN would cost about 60 mV of
       tail headroom at slow_cold. MB1 and MB4 stood in the NMOS row.
     - serious
     - The pair and its end dummies sit in an n-well of their own, tapped to
       TAIL and spaced from the VIN well, in common centroid (ABBA over
       BAAB). MB1 and MB4 sit in the VIN well.
     - LVS of yelcap_ea (yelcap_ea.toml); rows function and
       output_error_mismatch at slow_cold on the extracted cells
   * - R14
     - The model bench listed only the EA and the pass cell, so it had no
       bias generator or divider to build the transistor load step from.
     - serious
     - The model bench lists all four leaves (EA and pass extracted, bias
       and divider schematic) and includes the top level, so its EA benches
       run on the real generator and its transistor load step is the whole
       regulator.
     - row model_undershoot at all five corners
   * - R15
     - The only layout fault was a swapped gate, which the sign-off covers in
       general, and the strap resistance had no test and left out contacts,
       vias and the rise of metal resistance at 105 C.
     - serious
     - Layout fault: Cc drawn with its bottom plate on the Rz side. The strap
       resistance counts squares of each metal, stacked metals in parallel,
       contacts and vias, each at 105 C from the kit's temperature
       coefficients, and has known-answer tests: a strap of known squares and
       vias, two straps in both orders, a missing layer that must fail.
     - the fault cc_plate_swap in yelcap_pass.toml, which LVS catches;
       tests/straps.test in `make test`
   * - R16
     - The model's rejection curves had no return node for R1 and C1 and no
       output conductance in the pass device.
     - serious
     - The EA's short-circuit current from VIN gives the share of VIN that
       R1 returns and C1's part on VIN; gds is fitted at 10 mA from the pass
       cell's AC; the model bench prints the rejection at 10 and 100 kHz
       beside the transistors'.
     - project row model_psrr_10k, within 3 dB of the transistors at all
       five corners
   * - R17
     - The calculator's tests had no zero, and at 100 uA p2 and the zero lie
       close together, where a two-pole, one-zero fit is arbitrary.
     - serious
     - Tests with a left- and a right-half-plane zero (Rz above and below
       1/gm2) and a near doublet; the calculator says where the expressions
       are out of range, and judges no ratio there.
     - tests/poles.test in `make test`; `make poles` in the datasheet
   * - R18
     - Cc and Rz read from the netlist are typical at every corner.
     - minor
     - Cc, Rz and the channel-off Cgd are fitted at each corner to the
       admittance from VOUT into VG of the extracted pass cell, 10 kHz to
       100 MHz.
     - the model bench at all five corners
   * - R19
     - One AC point of the pass gate leaves the model's undershoot up to 20%
       wrong.
     - minor
     - Pass AC at 100 uA, 1 mA and 10 mA; the gate capacitances are overlap
       plus a channel part that follows the forward inversion charge,
       solved from the two ends of the step.
     - row model_undershoot
   * - R20
     - The EA block row ignored the boost's Miller capacitance, and the pass
       block row was a DC figure that a capacitance-only extraction cannot
       move.
     - minor
     - The EA row is its unity-gain frequency into Cc alone with VOUT held,
       so the boost is idle (at least 2 MHz; 2.45 MHz at slow_hot). The pass
       row is the capacitance at the gate node at 10 mA with the wiring (at
       most 3 pF; 1.006 pF at fast_cold).
     - rows ea_ugf in yelcap_ea.toml and gate_capacitance in
       yelcap_pass.toml, on the extracted cells
   * - R21
     - CI time: the mismatch and the second probe double the AC work.
     - minor
     - The crossings run in CI on the short DC and AC benches only; the
       transient benches run at the crossings by `make crossings`, outside CI,
       with their figures recorded in the crossings note. The model fault
       strands 12 of the 16 tail fingers on VIN, a 4 times cut.
     - yelcap_crossings.toml in CI and its time in the CI log; the crossings
       note; the fault ea_tail_cut in yelcap.toml, caught by
       model_own_undershoot
   * - R22
     - Mismatch drawn on merged fingers would be 2.6 to 4.5 times too wide.
     - minor
     - The extracted netlists were read: Magic writes every finger as its own
       device, 71 PMOS and 22 NMOS in yelcap_ea (dummies among them, their
       terminals shorted) and 72 PMOS in yelcap_pass.
     - build/extracted/yelcap_ea.spice and yelcap_pass.spice, written by
       `signoff extract`

4. Repairs when the corners were closed
=======================================

Five repairs came before the layout, from the plan's closing of the corners.
Each has the row, test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 32 28

   * - Id
     - Case
     - Repair
     - Covered by
   * - C1
     - The boost path from VOUT through the EA forms a second loop that the
       probe at VFB does not break.
     - The loop bench breaks the loop at VFB and at the EA output, between
       the EA's VG and the pass gate, which also opens the boost loop. Both
       margins are printed, and the row takes the worse.
     - row phase_margin; measure cases loop_boost_fb_worse and
       loop_boost_vg_worse (the two probes in both orders)
   * - C2
     - At fast_hot and 100 uA the EA ran at the top of its output swing.
     - Project row vg_headroom, the pass gate at least 100 mV below the EA's
       ceiling at 100 uA; the regulation bench prints the error with no load.
       The row first missed (-51 mV) and was mended at its cause (failure
       note 8).
     - project row vg_headroom at all five corners and at the crossings
   * - C3
     - No crossing of process, supply and temperature was gated.
     - yelcap_crossings.toml: eight crossings with the short benches' rows
       at the specification's limits, in CI; `make crossings` runs the
       transient benches there once.
     - yelcap_crossings.toml in CI; the crossings note for the transients
   * - C4
     - The nulling bench could print a figure from a failed 100 uA search.
     - An explicit check: no figure unless the search lands on 100 uA.
     - measure case nulling_weak_pass
   * - C5
     - The dropout bench saw no strap resistance.
     - 0.5 Ohm in series at VIN and at VOUT, the strap allowance.
     - row dropout; measure case dropout_resistor

5. Third review: trim, load range and register
==============================================

The plan for the trimmed output, the programmable load range and the register
that sets them was read by one reviewer who had no part in it, with hand
calculation and a small two-node model of the loop, and no circuit simulated.
The findings R23 to R31 are answered below. Figures come from the CI run of
commit 9490293 named in the README, on the extracted yelcap_ea and
yelcap_pass with the schematic bias generator, divider and second segment,
unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - Scaling the bias by cutting Rs raises the EA's currents 4 to 6 times,
       collapses the VG window and takes the high range's Iq past 200 uA.
     - serious
     - The generator is untouched and the EA's currents are kept (a factor
       k of 1), so no current density moves. The high range doubles only the
       pass device, through yelcap_segment. The VG margin at 20 mA is
       106.9 mV at slow_cold, the headroom at 200 uA 141.7 mV at fast_hot,
       and the high range's Iq 113.8 uA at tt.
     - rows high_vg_margin, high_vg_headroom, high_output_error at the five
       corners and high_iq at tt
   * - R24
     - A high range of three times moves every pole: the unity-gain
       frequency rises, the Rz C1 pole falls toward it, and the no-load
       margin falls to 16 to 22 deg.
     - serious
     - The high range is 200 uA to 20 mA with the pass device doubled and
       Cc, Rz and gm1 kept, so the unity-gain frequency and the zero do not
       move; the Rz C1 pole falls with the doubled gate. No-load and 10 uA
       rows run in both ranges. The high range's margin is at least 82.3 deg
       at 200 uA (fast_hot) and 49.0 deg with no load (fast_hot), and its
       undershoot at most 122.8 mV (slow_hot).
     - rows high_phase_margin (both probes, 200 uA, 2 mA, 20 mA),
       high_phase_margin_light, phase_margin_light, high_undershoot, at the
       five corners; high_phase_margin_mismatch at 200 uA
   * - R25
     - The modes' benches, grown as first planned, took CI to 40 minutes or
       more.
     - serious
     - The whole-IP function bench stays at 70 us with two register loads;
       codes 0 and 31 are judged by the trim bench; the high range's
       mismatch runs only the error and the 200 uA margin; the crossings of
       the new rows stay outside CI. .ci/run prints its total time and the
       tools' CPU time.
     - the CI log of each landing
   * - R26
     - The VFB pole left out the divider's own Thevenin resistance, so a
       5 kOhm, 0.3 pF mux halved it.
     - minor
     - A tree of 62 nfet_01v8_lvt switches 2 um wide and a 0.66 pF MIM from
       VOUT to the top of the section, which keeps the pole well above the
       67 MHz of the untrimmed divider (failure note 14; the 160 MHz first
       given there was wrong, see R44: the drawn divider's pole is 89 MHz or
       more). The VFB break at codes 0 and 31 reads at least 85.9 deg
       (fast_cold, code 0).
     - row phase_margin_code_ends (VFB break, codes 0 and 31, slow_cold and
       fast_cold)
   * - R27
     - Reset cleared the shift register only, so a latch with no shift
       after reset loaded code 0.
     - minor
     - RST_N sets the shift and the shadow register to TRIM = 16, RANGE = 0.
     - the RTL bench tests/yelcap_ctrl_tb.sv in `make test` (latch with no
       shift after reset); the logic bench (row logic_bench), which latches
       with nothing shifted after reset and checks code 16 on both
       registers' pins and the model's output; its test case
       shift-reset-zero in tests/logic.test, a register whose shift
       register resets to zero, which the bench catches there
   * - R28
     - SDO changed on the edge that the next register of a chain samples.
     - minor
     - SDO comes from a flip-flop on the falling edge of SCK, reset to the
       reset word's first bit.
     - the RTL bench, which chains two registers with SCK 25 ns early and
       late; the logic bench (row logic_bench), which chains two registers
       with the second SCK 20 ns late, checks both SDOs before and after
       every rising edge against its reference, and loads a twelve-bit word
       through the chain; its test case sdo-rising in tests/logic.test, a
       register with SDO on the rising edge, which fails there on SDO2 and
       on the second register's word; the function bench and the
       register's word bench (signoff/yelcap_ctrl.toml) read SDO back at
       transistor level; rows flow_slack_slow and flow_slack_fast, with
       SDO's output delay and hold in flow/yelcap_ctrl.sdc
   * - R29
     - The cells' Liberty stops at 1.95 V and 100 C.
     - minor
     - The register's function at 1.98 V and 105 C is shown at transistor
       level: SDO reads back with no wrong bit and the output falls 2.97 to
       3.00% at code 0 at all five corners.
     - rows function_readback and function_trim_fall at fast_cold and
       fast_hot
   * - R30
     - The flow bench would judge its own netlist, not the one simulated.
     - minor
     - The flow bench runs the stock flow again in its own folder and
       prints flow.netlist_same, 1 when its routed netlist equals the one
       that ``make flow`` left in build/flow for the other benches; the
       function bench simulates that netlist's layout, extracted.
     - project row flow_netlist; rows flow_violations, flow_slack_slow and
       flow_slack_fast
   * - R31
     - With 31 fine units code 16 sits half a step off the ratio of 2.
     - minor
     - Exactly 32 fine units, code 16 on the centre tap.
     - a design run of the trim bench put code 16 within 2.3 uV of the
       untrimmed divider at tt (schematic cells, run not kept); rows
       trim_range, trim_step_least and trim_step_most

6. Review of the signed-off design
==================================

The design that met every row of the specification was read as at a design
review, and no circuit was simulated for it. The findings R32 to R38 are
answered below, with figures from the same CI run unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - With no load the loop's margin was never judged; at fast_hot p2
       falls under the unity-gain frequency.
     - serious
     - Measured first: 32.9 deg at tt and 30.8 deg at fast_hot with no load.
       The divider carries a standing load of 33 uA at tt, so the pass device
       carries about 53 uA with no load; Iq is 113.8 uA at tt (failure
       note 12). The margin with no load is now at least 51.1 deg, and
       49.0 deg in the high range, both at fast_hot, so the loop needs no
       minimum load to stay stable.
     - rows phase_margin_light and high_phase_margin_light at the five
       corners; the datasheet's minimum load
   * - R33
     - The calculator called its expressions in range at 10 mA, where p2 lay
       far above the Rz C1 pole and the boost's corner.
     - serious
     - The calculator takes the boost's corner as an input (fboost, 0 for
       none) and reports the expressions out of range where p2 or the zero
       lies above a third of the Rz C1 pole or above the boost's corner.
       doc/poles.rst was regenerated: out of range at all three loads.
     - tests third-pole and boost-corner in tests/poles.test
   * - R34
     - The EA block row was biased by ideal 2.4 uA sources.
     - minor
     - The EA block bench takes its bias from the generator's schematic
       netlist as a fixture. The row reads 3.17 MHz at slow_hot, against
       2.45 MHz with the ideal sources.
     - row ea_ugf in yelcap_ea.toml
   * - R35
     - Only the dropout bench carried the strap allowance.
     - minor
     - Every bench that judges VOUT drives the core through 0.5 Ohm at VIN
       and at VOUT (the regulator wrapper in benches/rail.inc): function,
       regulation, loadstep, psrr, startup, quiescent, dropout, trim and
       range_change. The settled error at 10 mA now carries 0.42% of strap
       drop: the untrimmed output error is at most 0.64% (fast_hot) and
       1.74% in the mismatch samples.
     - rows function, output_error, undershoot, psrr_10k, startup_settle;
       the measure cases, whose answers include the strap
   * - R36
     - The VG margin was judged at the nominal corners only.
     - minor
     - A project row with the 50 samples at slow_cold. The least is
       104.7 mV, in sample 11.
     - row vg_margin_mismatch
   * - R37
     - Three sizing notes were wrong: Cc's, Rz's and the bias mirror's area.
     - minor
     - Corrected in yelcap_pass.sch (Cc kept under the first estimate by the
       slow_hot UGF and the boost's Miller capacitance; zero 2.5 to 2.8 times
       the UGF) and yelcap_bias.sch (64 um2).
     - the schematics
   * - R38
     - Stale documents, a crossings note with no commit, no CI time in the
       log, and "(stretch)" printed twice.
     - minor
     - Section 3 above corrected; the crossings note names the commit of
       its run; .ci/run prints its total and CPU time; the characteristics
       generator appends "(stretch)" only where the row's words lack it.
     - the documents and the CI log

7. Review of the modes as built
===============================

The trimmed divider, the second segment and the register, as landed with
every row met and only the EA and first pass cell drawn, were read again as
at a design review, with small decks on the kit and the README's two
commands tried on a fresh clone. The findings R39 to R47 are answered
below, R46 and R47 with the register placed and routed by the kit's stock
OpenROAD flow. Figures come from the CI run named in the README, with the
segment and divider drawn and extracted, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R39
     - The whole-IP bench loaded 000000 and 100000 only, so TRIM0 to TRIM3
       and RANGE were never driven high through the register, and a stuck
       or swapped output passed every whole-IP row.
     - serious
     - The function bench loads four words through the register at
       transistor level: code 0, code 13 with RANGE = 0 (011010), code 16
       in the high range (100001) and the nominal word, then shifts the last
       one out with no latch. 1 us after each latch it reads the six outputs
       at the core's pins, each within 10% of VIN or VSS (24 levels), and it
       reads every word back on SDO (30 bits), so ones and zeros pass all
       six stages. It judges the output at 20 mA in the high range (at most
       1.05%, fast_hot). The run ends at 82 us, and the locked rows keep
       their windows at code 16 in the standard range.
     - rows function_readback, function_outputs, function_high,
       function_trim_fall, function and function_typical at the five
       corners; measure case function_trim_readback
   * - R40
     - With RST_N high while VIN ramps the flip-flops power up unknown, and
       the datasheet offered loading a word as an alternative.
     - serious
     - The README's pin table and the datasheet's pins and application
       notes say that RST_N must be held low until VIN has reached 1.62 V,
       and the alternative is gone. The function bench holds RST_N low
       through the 10 us ramp and releases it at 11 us.
     - the function bench's ramp; the datasheet
   * - R41
     - The trimmed error was judged in the standard range only, while the
       strap allowance drops 10 mV at 20 mA in the high range.
     - minor
     - A project row, high_trimmed_error, first read 0.59 to 0.67%. A
       target between both ranges balanced them at 0.53% each, so the
       standard range failed too (attempt 1, failure note 20). The divider
       now senses the output on its own line at the VOUT pin (VSENSE), so
       the straps lie inside the loop, and the trim aims at 1.2 V (attempt
       2). The high range's trimmed error is then at most 0.222%, the
       standard range's 0.221% and 0.172% in the mismatch samples.
     - rows high_trimmed_error, trimmed_error and trimmed_error_mismatch;
       tests high-range-trimmed, low-range-trimmed and sample-trimmed in
       tests/trim.test
   * - R42
     - The quiescent current was published at tt alone.
     - minor
     - The datasheet's application notes give it at the five corners in
       both ranges from a named run.
     - the datasheet
   * - R43
     - The loop bench's gm1 fixture hung on the loop's VIN, VREF and VOUT,
       adding its boost capacitor to VOUT and its input gate to VREF.
     - minor
     - The fixture got its own supply, reference, VOUT, VFB and VG nodes,
       with supply, VOUT, VFB and VG held at the loop's operating point, and
       the margins moved by less than 0.5 deg. It has since left the loop
       bench, whose decks now hold the regulator alone; gm1 comes from the
       model bench's fit on the EA alone (design failure notes, 'DC points
       that start cold').
     - rows phase_margin, phase_margin_light and the high range's margins
   * - R44
     - Three notes disagreed with the circuit: the range switch's timing,
       MCN's inversion and the VFB pole.
     - minor
     - Checked with the extracted segment alone, VG held, at tt, slow_hot
       and fast_cold: JOIN crosses half the supply 0.24 to 0.46 us after
       RANGE, the segment's gate reaches VG over about 0.5 us and returns to
       VIN over 0.45 to 0.96 us. MCN's source and drain are on VSS, so it is
       inverted once JOIN passes Vtn. The divider bench on the drawn
       divider, into the EA's 0.16 pF, puts the VFB pole at 89 MHz or more
       (slow_hot, code 16). The schematics, README and datasheet say so.
     - the schematics and datasheet; row vfb_pole of yelcap_div.toml
   * - R45
     - `make sim` stopped on a fresh clone, since it did not build the
       layouts that every row needs.
     - serious
     - `make sim` builds the netlists, layouts, model and register first.
       The README's two commands were run on a fresh clone with an empty
       HOME before this landing.
     - `make sim` and `make test` on a fresh clone
   * - R46
     - The function bench set 1 fF on every node (cshunt), the analog
       core's included, to stand in for the register's missing junction
       areas, and the register's latches were made to work by simulator
       settings.
     - minor
     - The register's transistors now come from its routed layout: the
       stock flow's GDS, written again with its pin stubs, is extracted by
       the sign-off with the junctions of every cell and the wiring
       capacitance, and matched by LVS against the flow's routed netlist
       (yelcap_ctrl in signoff/yelcap.toml and signoff/yelcap_ctrl.toml).
       cshunt is gone from the function bench, which keeps the tight
       truncation error (trtol 1) of failure note 16 and bounds its steps
       at 50 ns (failure notes 28 and 29). At the five corners SDO reads
       every word back right, the outputs sit at their levels after every
       latch, and
       the output falls 2.97 to 3.00% at code 0 (2.9724% at slow_hot,
       3.0016% at fast_cold). The function bench at the eight crossings
       of `make crossings` (outside CI, run on commit dc4e9fa) also reads
       every word back right with the extracted register, with settled
       errors of 0.542 to 0.659% (doc/crossings.rst).
     - rows function_readback, function_outputs, function_trim_fall,
       function_high, function and function_typical at the five corners;
       row word_wrong_bits of signoff/yelcap_ctrl.toml (the register alone,
       extracted, at the five corners)
   * - R47
     - The register's SPICE was written by a netlister of the project's
       own, while the flow's own step writes the routed netlist that the
       plan wants simulated.
     - minor
     - flow/flow.tcl takes the stock flow's routed netlist (6_final.cdl,
       OpenROAD's write_cdl over the kit's CDL masters), making only its
       escaped names plain, as build/flow/yelcap_ctrl.spice, the register's
       schematic for LVS and for every bench. The netlister, the project's
       Yosys script and their tests are removed.
     - project row flow_netlist (the flow bench's routed netlist equals
       make's); LVS of yelcap_ctrl; the function rows

8. Review of the signed-off specification and the plan beyond it
================================================================

The landing that signed off the whole specification, and the plan of the
power-on reset, the enable and the macro, were read again as at a design
review; R48 to R55 are its findings. R48 to R53 and R55 are answered below
with the supervisor, the bias generator's enable, the register's POR_N and
the EN pin built. R54, on the stacked decap, is answered with the decap
when the macro is drawn. Unless a row says otherwise, figures come from
`signoff sim signoff/yelcap.toml` at the five corners on commit 1dafa3b
(2026-12-26), with the extracted EA, pass cell, segment and divider, the
schematic bias generator and supervisor with their wire loads, and in the
power bench the register extracted from its routed layout.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R48
     - Design failure note 29 said that no operating point converges by
       plain Newton even from its own solution and put the cause in the
       kit's models, while ngspice's HSPICE mode starts every DC point
       cold.
     - minor
     - Note 29 is corrected, with a trace on the regulation deck at tt: a
       cold operating point took 717 iterations with gmin stepping, a
       .nodeset of VG alone 759, and a .nodeset of all 245 nodes closed by
       plain Newton in 7. The datasheet's application notes tell an
       integrator that every DC point starts cold with this kit in ngspice
       and that gmin stepping there is expected. noopiter and itl2 stay as
       a speed-up. The supervisor's slow ramp is a 1 ms transient, since a
       DC sweep of VIN shows no hysteresis when every point starts cold.
     - design failure note 29; the datasheet; row por_slow_ramp
   * - R49
     - The model's load-step agreement had worn down to 15% at slow_cold
       in the standard range and 18.45% at fast_hot in the high range,
       against 20%.
     - minor
     - Three attempts toward the plan's 10% (design failure note 32): the
       segment's own gate charge and a mobility reduction in the EKV
       current brought the worst figures to 7.58% (slow_cold) in the
       standard range and 12.61% (slow_hot) in the high range, with the
       segment's gate capacitance corrected; weighting the current fit at
       the step's two ends made them worse and was reverted. The 10% goal stays unmet in the high range at slow_hot,
       as the project's own item model-agreement-goal in signoff/pending;
       the limit stays 20%.
     - rows model_undershoot and model_high_undershoot at the five corners
   * - R50
     - A read-back after a ramp from 0 V cannot prove a power-on reset:
       the extracted register powers up in the reset word at some corners
       with no reset at all.
     - serious
     - The power bench (benches/power.sp, 27 us) ramps VIN in 10 us with
       RST_N held high through 1 kOhm, loads and latches the complement of
       the reset word (TRIM = 01111, RANGE = 1) at 11 us, dips VIN to
       0.5 V for 10 us with 1 us edges, and then checks the six control
       pins at the core and every SDO bit against the reset word. POR_N at
       the register's pin is judged through the ramp: it stays below
       VIN / 2 up to 0.9 V and is high from 1.55 V on with at least
       138 mV to spare (slow_cold), and no level or bit is wrong after the
       brownout at any corner. With the register's POR_N tied to VIN
       (tests/faults/por_tied_high.patch) the bench counts 12 wrong at
       every corner in the CI run named in the README (6 levels and 6 SDO
       bits at slow_cold in a run of the fault by hand).
     - rows por_hold and por_brownout; the planted POR fault
   * - R51
     - The first plan put the power-on rows in the function bench, the
       slowest, and took CI past its budget.
     - serious
     - The power-on rows and their fault run in the short power bench
       (27 us of whole IP at 100 uA), at most 98 s a corner in the CI run
       of commit 11d6ca3; the function bench keeps its length and its
       RST_N pulse. That CI run took 20 min 57 s on 8 cores and 7,506 s of
       CPU time, within the 30 minutes and 10,500 CPU seconds of the
       budget.
     - the CI time in the README
   * - R52
     - por_line named a line step and a line bench that did not exist.
     - minor
     - The line step (1.62 to 1.98 V and back in 1 us) and 50 mV of
       1 MHz ripple on 1.62 V are applied to the supervisor alone
       (benches/por.sp); POR_N does not fall at any corner.
     - row por_line
   * - R53
     - A stack of device thresholds does not fit the release window at
       every corner.
     - minor
     - VIN is divided by a res_high_po string (12 of 23 equal units to
       the tap) against one nfet_01v8 threshold, MD, with hysteresis from
       a switch that shorts two units once released. The release lies at
       1.12 to 1.37 V over the five corners, at 1.09 to 1.39 V over the
       eight crossings of process and resistors (signoff/yelcap_crossings.toml),
       and at 1.111 to 1.378 V in 50 samples at each of slow_cold and
       fast_hot, inside 0.9 to 1.55 V; the hysteresis is 263 to 308 mV.
     - rows por_rise, por_rise_mismatch and por_hysteresis; crossing rows
       por_rise and por_hysteresis
   * - R55
     - gm1 comes from the model bench's fit alone, and that fit had no
       known-answer case.
     - minor
     - The fit is its own procedure (fit_transconductance in
       benches/decks.tcl), and tests/gm1.test runs it on stand-in
       amplifiers of known gm in tests/cases: a single-pole amplifier, an
       inverted one and one with no phase lag, the last two refused; a
       missing, empty or garbled data file is refused too (seven tests).
     - tests/gm1.test in make check
   * - S2
     - The datasheet said rejection falls to about 0 dB to 50 MHz and that
       the part needs no minimum load.
     - minor
     - At 10 mA it falls below 0 dB near 50 MHz; the undershoot figures hold
       for steps from 100 uA.
     - no row
