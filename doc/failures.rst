.. ---------------------------------------------------------------------------
.. failures.rst  Design failures met on the way, with cause and fix
.. ---------------------------------------------------------------------------

===========================
Yelcap design failure notes
===========================

Each note gives what failed, why, and what was changed. The figures come from
schematic runs of the first-cut cells with the kit's ngspice models.

1. Start-up pull-up model check
===============================

The start-up pull-up was first drawn as pfet_01v8 W = 0.42 um, L = 20 um. At the
ss corner ngspice stops on that bin's model check (negative Pclm), so no slow
corner ran. The device is now L = 8 um, which carries under 1 uA at every
corner.

2. Start-up left on
===================

With a standard-Vt sense device (nfet_01v8, 2/1) the sense could not pull the
start-up node low against the pull-up once Rs was raised for a 4 uA unit
current, because VBN sits near 0.58 V, close to that device's threshold. The
start-up injector then stayed on and set the bias current itself. The sense is
now nfet_01v8_lvt, 4/1, the same flavour as the bias diode, so it carries many
times the pull-up current once the generator runs.

3. Mirror loads out of headroom
===============================

Standard-Vt PMOS loads (L = 2 um) needed a Vsg of 1.22 V at tt, which put the
mirror node at 0.58 V and would have pushed the mirror-side NMOS cascode into
triode at slow_cold and 1.62 V. The loads are now pfet_01v8_lvt, 80/2.

4. EA ceiling at fast_hot and 100 uA
====================================

With a 1,000 um pass device, fast_hot needed a Vsg of only 0.25 V to carry the
120 uA of a 100 uA load and the divider. The EA output ran into its ceiling,
the PMOS cascode dropped 80 mV, the loop gain fell to 23 dB and VOUT sat at
1.231 V, 2.6% high. The pass device went to 600 um (720 um since note 8), and
the PMOS cascodes and loads are wider for a lower saturation voltage. VOUT
there was then within 0.21%.

5. Boost acting as a Miller capacitor
=====================================

A first boost of two or three sink units behind a 1.8 pF MIM and a 150 kOhm
resistor cut the undershoot at slow_hot from 106 to 77 mV, but below its corner
frequency the path behaves as a capacitance of gm R C from VOUT to VG, near
40 pF. The loop gain at 10 kHz fell from 41 to 29 dB, under what 36 dB of
rejection needs. The boost now uses a 0.46 pF MIM and a 37 kOhm resistor, and
Cc came down from 8.9 to 7.4 pF to keep UGF. Undershoot at slow_hot is 103 mV,
and supply rejection at 10 kHz is at least 42 dB.

6. Bias bench started a dead generator
======================================

The first bias bench held the whole regulator at full VIN from t = 0 with only
the generator's gates set to the zero-current state. With uic the pass gate
started at 0 V, the output charged at once, and the boost capacitor coupled that
edge through its resistor into VBN. The generator then started with its
start-up device open. The held case is now the generator loaded by the EA and a
pass cell, with the output rail held at 1.2 V. With the start-up device open it
stays dead through the 20 us run at all five corners.

7. Transconductance fixture read 3.5 mS
=======================================

The loop bench's gm1 fixture first ran its AC with the loop probe's current
injection still on, so the shared output and reference moved and the fixture
read 3.5 mS. Both probe injections are now off for that run, which reads
194 uS at tt.

8. Pass gate above the EA ceiling at fast_hot
=============================================

The headroom row (the pass gate at least 100 mV below the EA ceiling, taken as
the output-side mirror node less 0.1 V, at 100 uA) read -51 mV at fast_hot on
the 600 um pass device at L = 0.15 um. At that length the device's threshold
falls with Vsd and heat, so with 0.78 V across it at 105 C it carried 120 uA
at a Vsg of 0.29 V, and the mirror loads took 0.34 V of the EA's swing on top.
The pass device is now 720 um at L = 0.18 um, which raised its Vsg at fast_hot
and 120 uA by 0.19 V (kit look-up) for 25 mV more at slow_cold and 10 mA, and
the VCP diode is 2/1, which leaves 0.24 V across the mirror loads at fast_hot
and 0.16 V at slow_cold. The headroom at fast_hot is now 138 mV, the VG margin
at slow_cold 120 mV, and the error with no load at fast_hot -0.01% (regulation
bench, schematic, `signoff sim` at each of the five corners).

9. Operating points read outside the sign-off's simulation mode
===============================================================

Several device comments and notes were first read from ngspice run by hand,
without the kit's compatibility setting (ngbehavior=hsa) that the sign-off
sets for every simulation. In that mode the bias generator's unit current at
tt read 3.7 uA, the tail 29 uA and the seven-unit folding sink 26 uA; the
sign-off's own mode gives 3.4, 27 and 23 uA, and 0.16 V and 0.24 V across the
mirror loads at slow_cold and fast_hot against 0.15 V and 0.23 V. No row
moved, since every row is simulated by the sign-off. The comments in
yelcap_bias, yelcap_ea, the EA block bench and failure note 8 now carry the
figures read with ngbehavior=hsa (schematic, operating point at 100 uA, and at
10 mA for slow_cold).

10. Model pass device reversed beyond VIN
=========================================

The first model load step stopped in its initial operating point with VOUT
at 3.49 V and VFB at 1.75 V. The pass module multiplied the EKV current by
(1 + lambda Vsd) with lambda fitted at 0.59 /V, so with VOUT above VIN the
factor crossed zero and the reversed channel drove current into VOUT instead
of out of it, a false solution that the operating point found first. The
factor now takes the magnitude of Vsd, so a reversed channel conducts back
to VIN. The model's load step then matched the transistors within 0.8% at tt
(model bench, schematic bias and divider, extracted EA and pass).

11. Boost fitted through the folding pole alone
===============================================

The first boost fit took the EA's VG current after a 50 mV fall of VOUT as
a high-pass (Cb, Rb) followed by the folding pole at 34 MHz. The current
rises for about 30 ns, far slower than that pole, so the fit settled on an
84 ns high-pass and 21 uS, an Rb of 172 kOhm. The step's own decay is
27 ns, the drawn 37 kOhm working into Cb and the gates of the boost units,
or 56 kOhm with the fitted Cb alone. The slow rise is the boost path's own pole,
through the folding node and the PMOS mirror. The model now carries a lag
of its own in the boost path, fitted with gmb and the high-pass: 5.8 MHz,
56 uS and 27 ns at tt, with the fit within 3.4% of the peak.

12. Loop margin with no load
============================

With no load the pass device carried only the divider's 20 uA. Its gm2, and
with it the output pole gm2/CL, fell below the unity-gain frequency, and the
loop bench read 32.9 deg at tt and 30.8 deg at fast_hot with no load, and
41.7 and 37.0 deg at 10 uA (`signoff sim` of the loop bench, extracted EA and
pass cell). The margin rose with the standing current, to 50.7 deg at
fast_hot with 40 uA of load and 60.1 deg with 70 uA. The divider now carries a
standing load of five coarse units in series (about 36 kOhm, 33 uA at tt), so
the pass device carries about 53 uA with no load. The quiescent current at tt
is 113.8 uA, under the specification's 120 uA. The margin with no load is now
57.3 deg at tt and 51.1 deg at fast_hot, and 49.0 deg at fast_hot in the high
range (loop bench, the same cells, first attempt). The resistor's current is
highest at the low resistor corner, which is also where the fast corners put
the unity-gain frequency highest.

13. Register read back wrong at a 10 ns step
============================================

The whole-IP function bench first ran with steps of up to 10 ns between the
register's edges, to keep its run near 100 s. At fast_hot SDO read back
100000001000 instead of 100000000000: the SDO flip-flop took a 1 at one
falling edge of SCK and a 0 again at the next. The kit's cell netlists carry
no junction areas, so some inner nodes of the flip-flops have almost no
capacitance, and at long steps they flip between time points. The bench now
puts 1 fF on every node (ngspice's cshunt) and steps at most 4 ns. At all
five corners the word then reads back right and the output falls 2.97 to
3.00% at code 0 (function bench, `signoff sim`, 200 s a corner). At 5 ns the
word was right at fast_hot too; 10 ns is the step that failed.

14. Tap tree on the trim section
================================

In the first trimmed divider every switch of the tap tree hung on the fine
section, and with the tap routes they put about 0.5 pF there. The VFB pole
fell to 16 MHz at slow_cold, below the untrimmed divider's 67 MHz, and a
tree of wider switches only added capacitance. A 0.66 pF MIM from VOUT to the
top of the section now carries the divider's high frequencies past the
string, which puts the VFB pole above the untrimmed divider's (160 MHz as
first written here; the divider bench on the drawn cell later read 89 MHz
at slow_hot and code 16, into the EA's 0.16 pF). The margin at
100 uA and tt is 77.9 deg with it, 72.7 deg without it and 76.7 deg with the
untrimmed divider (loop bench on the schematic cells, before the standing
load of note 12). The model's divider carries the MIM as a capacitor from
VOUT to VFB, fitted from the divider's transfer at 1 MHz.

15. Trimmed error in the mismatch samples
=========================================

The first trim took the code whose output at test (27 C, 1.8 V, 1 mA) lay
nearest 1.2 V. Over 100 uA to 10 mA the bench's 0.5 Ohm strap allowance at
VOUT then drops the output by up to 0.375% at 10 mA and lifts it by 0.04% at
100 uA, so the trimmed output sat above the window's middle. At slow_cold the
trimmed error reached 0.547% in sample 18, with 7 of the 50 samples over the
0.5% limit (CI run of the first integration, extracted EA and pass cell).
The trim now aims the test output at 1.2 V plus the strap's drop from the
middle of the load range to the test load, 0.5 Ohm x 4.05 mA = 2.0 mV, so
the trimmed output straddles 1.2 V. The worst of the 50 samples at
slow_cold is then 0.420% (sample 12), and the nominal slow_cold figure
0.316% against 0.383% before (trim bench, `signoff sim`, first attempt).

16. Register latch missed at two crossings
==========================================

`make crossings` ran the whole-IP function bench at the eight crossings with
steps of up to 4 ns. At ff_low_cold (ff, 1.62 V, -40 C) the second word was
shifted in but not latched into TRIM4, so the output stayed at code 0 and
the settled error read 3.56%. At ff_high_cold_rc_high the first word
latched wrong (a fall of 1.14% at code 0) and SDO read back two wrong bits.
Rerun with steps of at most 1 ns, the ff_low_cold case latched right, so the
miss was numerical: the flip-flops' inner nodes, with no junction areas in
the kit's cell netlists, switched between time points. The bench now holds
the transient's truncation error tight (trtol 1) with the same 4 ns limit.
Both crossings then read back right and fall 3.00% and 2.99% at code 0,
with settled errors of 0.563% and 0.553%, and the run is faster (153 s at
ff_low_cold), since fewer steps are rejected.

17. Short switches drawn with many fingers
==========================================

The segment's switches were first drawn as the schematic gives them, MTN as
one 12-finger device and MTP as one 24-finger device. At L = 0.15 and
0.25 um the kit's generator places the gate contacts of such a device at
both ends in turn, so the row's gate stubs, which reach only the upper
contacts, met the neighbouring contacts: 191 metal1 spacing errors in
KLayout's deck (`signoff run signoff/yelcap_segment.toml --only drc`).
Each switch is now a row of single-finger devices, which LVS merges back
into the schematic's widths: 12 and 24 fingers of 5 um at first, 4 and 8 of
15 um since note 21.

18. Via pads beside the next stub
=================================

With the switches as single fingers, the via pad of a source stub sat
0.09 um from the drain stub that passed it to a lower track, against the
0.14 um that metal1 needs. The row procedure now moves the outer pads of a
device 0.1 um outwards (pad_shift), which the EA and pass cell keep at 0, so
their GDS is unchanged. The divider's tap stubs share the pads of the
switches' sources for the same reason.

19. Divider channel drawn into the tap strip
============================================

The first drawn divider shorted TRIM4 to VSS in LVS. The coarse row's lower
channel was drawn downwards from its lowest track instead of from its
highest, so its tracks fell on the tree's p-tap strip and gate tracks. The
channel now starts 1.4 um under the row and descends to its deepest track,
which lies 1.4 um above the strip.

20. Trimmed error in the high range
===================================

The new row high_trimmed_error (the standard range's trim at 27 C and 1.8 V,
then 200 uA to 20 mA in the high range at the corner) read 0.59 to 0.67%
against its limit of 0.5% (trim bench, `signoff sim`, five corners, drawn
segment and divider). The strap allowance of 0.5 Ohm at VOUT lay outside
the loop, so it dropped 10 mV at 20 mA, and the trim aimed at the middle of
the standard range (5.05 mA).

- Attempt 1: the target moved to the middle of both ranges (1.2 V plus the
  strap's drop from 10.1 mA to the test load). Both trimmed errors then read
  0.53% at slow_hot, so the standard range's row failed as well. The strap's
  swing over 200 uA to 20 mA alone is 0.83% of 1.2 V, so no single target
  serves both ranges. A target at 7.55 mA picked the same code as before.
- Attempt 2: the divider senses the output on its own line at the VOUT pin
  (port VSENSE of yelcap_core), so the straps lie inside the loop, and the
  trim aims at 1.2 V. The trimmed error then reads at most 0.22% in both
  ranges at the five corners, and the untrimmed error at most 0.22%
  (trim and regulation benches, `signoff sim`). The whole-IP bench still
  puts its allowance outside the IP's pin, after the sense point, and so
  still carries the strap's drop.

21. CI over its time budget
===========================

With the segment and divider drawn, every row simulating them extracted,
and the function bench loading every word of the modes, the first CI run on
a clean clone took 35 min 43 s and 14,284 CPU seconds, against a budget of
25 minutes and 9,000 s. The extracted segment was the main cost: each of
its 127 devices is its own instance, where the schematic had one for each
multi-finger device, and the regulation and loop benches at tt took 164 s
against 102 s with the segment's schematic (`signoff sim`, one job). The
trim bench took 3,351 s over its 55 runs. None of the changes below moves
a row's meaning:

- ngspice's KLU solver for every bench of yelcap.toml and the crossings
  (no bench runs .noise, which KLU breaks);
- the segment's switches in fingers of 15 um (4 for MTN, 8 for MTP) in
  place of 5 um, so the segment has 103 devices, with the schematic's
  finger counts changed to match;
- the trim bench's mismatch samples skip the sweep of every code and the
  high range, since only the standard range's trimmed error is judged in
  them;
- the function bench ends at 82 us instead of 99, its windows packed
  closer, each still 9 us after the end of a load step.

CI then took 27 min 39 s and 9,856 s. Further:

- the loop bench alters its probe sources in place instead of resetting
  the netlist for each of its five analyses, with every figure unchanged;
- mismatch samples skip the loop's gm1 fixture and the regulation bench's
  no-load point, which are printed only;
- the known-answer tests run their decks side by side, beside the builds.

CI then took 23 min 32 s and 9,430 s. Last, the load-step, start-up,
quiescent and range-change benches, whose print step of 1 or 2 ns had also
bounded every time step, now bound the steps at 5 ns (load step), 10 ns
(range change) and 20 ns, and the truncation error shortens them where the
output moves. At slow_hot the undershoot moved from 97.26 to 97.30 mV, the
high range's from 123.63 to 123.80 mV and the settling times by under
0.01 us; the range change's excursion at slow_cold moved from 45.64 to
44.76 mV, its figure least resolved by the longer steps. CI then took
18 min 40 s and 7,850 s (clean clone of commit 878b234).

22. Register pins beside the power grid
=======================================

The stock flow's first layout of the register put its pins on met3 along
the right edge, where the detailed router reported spacing violations
between the pins and the VSS via stacks of the power grid. flow/config.mk
now keeps the pins off the left and right edges (PLACE_PINS_ARGS), so they
sit on met2 at the top and bottom, and the router reports none.

23. Register pin labels off their metal
=======================================

The flow streams each pin as a pin shape alone (69/16 on met2), past the end
of its routed wire, so the sign-off's extraction found the port labels off
metal. layout/yelcap_ctrl.tcl reads the flow's GDS into Magic, which takes a
pin shape as metal, and writes the top cell again with the stub drawn under
each label; the kit's cells are copied unchanged.

24. The stock flow under a parallel make
========================================

Run from ``make -j8``, the stock flow inherited MAKEFLAGS and asked for a
step's result before the step's rule had run, and stopped. flow/flow.tcl
now unsets MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before it calls
the flow's make, which then runs its steps in order.

25. Register layout failing the kit's DRC
=========================================

The first ``signoff run signoff/yelcap_ctrl.toml`` failed DRC on the
register: 20 licon.8a markers in Magic and one nsdm.1 and one psdm.1 in
KLayout. The licon.8a pairs sat in the ten clkdlybuf4s15_1 port buffers: the
stock flow's platform carries its own copy of the cell GDS, which differs
from the kit's in six cells, that one among them, and the kit's copy passes
alone. flow/flow.tcl now gives the flow the kit's cell GDS (GDS_FILES on
make's command line). The nsdm and psdm notches, 0.1 um wide, were shapes of
the top cell that Magic's GDS writer had added where the cells' implants
meet, beside two tap cells; layout/yelcap_ctrl.tcl now writes with
``cif *hier write disable`` and ``cif *array write disable``, and
``signoff run signoff/yelcap_ctrl.toml --only drc`` passes.

26. Extracted register missing bits at the default step control
===============================================================

The register's word bench (benches/ctrl_word.sp) on the extracted register
at tt read 111111 back for the word 101101: with steps of up to 2 ns and
the default truncation-error tolerance, a flip-flop of the extracted netlist
kept its 1 through the next clock edge with D at 0, where a run with steps
of 0.5 ns took the 0. The same deck on the flow's routed netlist read the
word back right. The bench now sets trtol to 1, as the function bench does
since note 16, and reads the word back at tt, with steps of up to 2 ns and
then of up to 10 ns.

27. The logic bench's co-simulation left unconnected
====================================================

The logic bench's own tests first failed in a scratch folder whose name held
capital letters: ngspice reads a .model line in lower case, so d_cosim's
path to the compiled registers named no file, and ngspice went on with its
inputs and outputs unconnected ("mismatched XSPICE/co-simulator input
counts: 5/0"), which made 645 checks fail. The compiled registers now sit in
the deck's own folder and d_cosim is given their file name alone, and the
bench fails when ngspice reports the mismatch.

28. CI over its time budget again
=================================

With the register extracted from its routed layout, the whole-IP function
bench took 668 to 869 s a corner with steps of up to 4 ns, in a CI run
that a test of the same deck's step limit ran beside (run of commit
6d7aa69, not kept). Run alone at tt, slow_cold, fast_cold and fast_hot
with steps of up to 20 ns it took 329 to 385 s, read every word back right
and moved the settled errors by at most 0.011 points, so the bench now
bounds its steps at 20 ns, with trtol 1 kept. The same run's planted EA
tail fault went uncaught: under it the model's output at slow_cold left its
3% window at 10 mA, the loop deck printed no margin, and the model bench
stopped before its undershoot figure. The model bench now notes such a loop
and goes on, as it already did for the rejection deck, and the fault is
caught (150.8 mV at slow_cold, 182.2 mV at slow_hot).

The CI run of commit ac16e16, on a clean clone with nothing else running,
then passed but took 43 min 31 s and 17,074 s of CPU time, over the 25
minutes and 9,000 s that CI is to keep. The parts added with the routed
register take about 800 s of it, from the run folders' file times: the
register's own configuration (DRC, LVS and five word runs of 61 to 88 s),
the logic bench and its fault (71 and 81 s), the flow bench (130 s) and the
flow under make, and the reset and logic tests; the function bench took
1,511 s in all. The rest is the benches of the earlier run of 18 min 40 s
and 7,850 s. On this machine one regulation deck at tt (the same run.sp)
took 8.6 s of CPU time at one time, beside the last configurations of
another CI run, 17.9 s beside a full CI run and 13.5 s alone later, so the
machine's pace varied by up to twice within the session. Two benches still took far more than their figures need. The bias
bench's print step of 2 ns had bounded every time step of its 20 us
transient, as note 21 found for other benches: bounded at 20 ns instead, it
took 10 to 13 s a corner in place of 79 to 95 s (`signoff sim`, five
corners), with the start-up times moved by at most 0.012 us (0.933 to
0.921 us at fast_hot). The dropout bench swept VIN in 451 steps of 2 mV;
in steps of 5 mV it took 70 to 77 s at slow_hot in place of about 250 s,
and read 160.27 and 168.41 mV in place of 160.26 and 168.37 mV. The
measure cases of both benches pass unchanged. The budget is unmet as
measured above. The CI run of commit 36e70c8, with both, passed in
38 min 51 s with 14,830 s of CPU time (the bias bench 69 s and the dropout
bench 231 s in all, from 442 and 501 s), still over the budget; the same
regulation deck at tt then took 11.7 s of CPU time alone. The budget stays
unmet as measured on this machine.

29. DC points that start cold
=============================

Every operating point and every DC sweep point of the regulator fell back
to ngspice's gmin stepping, in every bench and at every corner: the CI run
of commit 36e70c8 logged about 11,500 of them, 21 for the 21 points of each
regulation deck. A sweep of VFB in 1 uV steps on the error amplifier alone,
biased by ideal sources, did the same. Raising the iteration limit to
1,000, the absolute tolerances (abstol 1e-4, vntol 0.2 V), gshunt to 1e-7
or gmin, turning off bypass or the body resistor network, or KLU, changed
nothing; only reltol of 0.1 or more let it converge.

This note first put the cause in the kit's models and read the sweep as
proof that a converged point is not a fixed point of plain Newton. Both
were wrong. The cause is ngspice's HSPICE compatibility mode, which the
kit's ngspice set-up selects (ngbehavior hsa): from ngspice 42 on, it
solves every DC sweep point from the built-in starting guess rather than
from the previous point, so a circuit whose cold start needs gmin stepping
needs it at every point. The error amplifier's cold start is an ordinary
one of that kind. From its own solution the regulator closes by plain
Newton. On the regulation deck at tt, with the supply at 1.8 V and 100 uA
of load, under the sign-off's ngspice settings (ngbehavior hsa) with the
transient rescue of a failed operating point turned off (optran 1 1 1 0
1u 0): a cold operating point went to gmin stepping and took 717
iterations; a .nodeset of VG alone still went to gmin stepping (759); a
.nodeset of all 245 nodes at that solution closed by plain Newton in 7
iterations, with no gmin stepping.
The design keeps its devices.

Fix: the gmin stepping is cheapened, not avoided. The sign-off options skip
the plain first try of each point (noopiter) and bound every try and every
gmin step at 10 iterations (itl2); decks of circuits without the amplifier
(the pass cell and segment alone, the amplifier railed) take their first
try back. On the regulation deck of slow_cold sample 1 the run fell from
about 10 s to 3.7 to 4.0 s with every printed figure the same to ten
digits, and at tt the regulation, loop, trim, model, psrr, nulling,
quiescent, start-up, load step and range change benches, and the dropout
bench at slow_hot, printed the figures of the CI run of 36e70c8. The bias
bench's start-up at tt moved from 0.994 to 1.008 us: its transient starts
with uic from the state that the operating point before it leaves (with
noopiter alone the figure moved, with itl2 alone it did not), that state
now differs from the former one only below the printed digits, and the
start from the zero-current state amplifies the difference.

With it, three benches did less of what they needed not do. The loop bench
carried a copy of the error amplifier and bias generator for gm1 in every
run, also in the mismatch samples that skipped its analysis; gm1 is the
model bench's fit on the amplifier alone (194.75 uS at tt, where the loop's
copy read 194.76 uS at 1 mA), and the loop decks without it took a third
less time with the same margins. The model bench swept the amplifier's
output from 0 V to VIN twice for its floor and roof; each sweep now covers
its own side of the loop's VG on the same grid, and its boost fit works out
each pole's weight once a step of the search rather than once a sample.
The fitted cards at tt are the same to the last digit. The function bench
bounds its steps at 50 ns in place of 20 ns: at tt and fast_cold it read
every word right with every figure within 1e-6 points, in 5,112 steps in
place of 7,404 at fast_cold.

The CI run of commit c728358, on a clean clone with nothing else running,
passed in 18 min 44 s with 6,764 s of CPU time, within the budget. From its
run folders' file times, against the run of 36e70c8: the loop bench took
1,012 s in all (3,040 s), regulation 835 s (2,828 s), trim 632 s
(1,926 s), model 561 s (889 s), function 958 s (1,560 s), dropout 74 s
(232 s), and the planted EA tail fault 222 s (426 s), which it still
caught with the same undershoot of 150.8 mV at slow_cold and 182.2 mV at
slow_hot. Of its 654 figures, 27 differ from that run's: the bias start-up
at each corner, later by 0.014 to 0.021 us (1.2861 us at slow_hot, from
1.2694 us), for the reason above, and at the crossings by 0.007 to
0.022 us;
the model's undershoot error at fast_hot by 0.002 points; and 21 others in
their eighth digit or beyond.

30. The supervisor's release on fast ramps
==========================================

The supervisor's detector compares a tap of a res_high_po divider of VIN
with one nfet_01v8 threshold (MD) working into a high-value load, and its
output stage squares the result. Three designs failed on the way to the
one in xschem/yelcap_supervisor.tcl, each seen on the supervisor's benches
(por_ramp, por) at the five corners.

A load of stacked long-channel PMOS devices in place of resistors followed
VIN too slowly: the release on the 1 ms ramp sat 26 to 42 mV from the
50 us ramp's against the 50 mV of row por_slow_ramp, with little margin,
and moved with the PMOS corner against the NMOS one. A first inverter of
L = 0.15 um switched from a TRIP that had not yet risen and released POR_N
at about 0.5 V on the fast ramp. A single load of 6.1 MOhm, which set the
release where wanted on slow ramps, left TRIP behind VIN on the 10 us ramp
of the power bench, so POR_N rose early; three changes of that load's size
and of the first inverter's did not bring the fast and slow releases
together.

Fix: the load is split. Until the release, the LVT switch MB, gated by
POR_N, shorts most of it, so a smaller load (6 units) sets MD's current
near 0.4 uA at the release and TRIP follows a fast ramp; once released,
MB opens, all 24 units hold 0.3 uA, and TRIP snaps low, which also sets
the reset entry. The first inverter, an NMOS of 0.84/0.5 um under a PMOS of
0.42/0.5 um, has its threshold held low, so a TRIP still charging on a 2 us ramp reads high at VIN = 0.5 V. In
the five-corner run of 2026-12-26 (`signoff sim signoff/yelcap.toml
por_ramp por`, schematic) the release lies at 1.12 to 1.37 V, the
hysteresis at 263 to 308 mV, the 1 ms ramp within 20.4 mV of the 50 us
ramp's and the current at 0.50 to 0.94 uA. Between ramps of 10 us and 1 ms
the release still differs by up to 73 mV at slow_cold, over the plan's
50 mV for that pair; the rows judge the 50 us ramp against the 1 ms one,
and the power bench's 10 us ramp is judged on POR_N at the register's pin
(row por_hold).

The benches needed fixes of their own: the search for the reset entry on
the falling ramp is windowed to 50 to 97 us so that it finds the fall and
not the power-up edge, the two crossing times that do not occur at every
corner are declared may_fail, and a control-block variable that ngspice
had read as a vector was set with `set`.

31. POR_N lifted by a fast ramp
===============================

In the first whole-IP power bench, VIN ramps from 0 V in 10 us with RST_N
high. At slow_cold the row por_hold read -400 mV: while the output
stage's last NMOS (MN3) was still off, what its devices coupled from VIN
lifted POR_N above VIN / 2 early in the ramp, so the register could leave
reset before the flip-flops had taken it.

Fix: a 40 fF cap_mim_m3_1 (CP, 4.5 um square, bottom plate on VSS) holds
POR_N low against that coupling until MN3 conducts. The rows then read a
margin of 138 mV at slow_cold and 205 to 321 mV at the other corners
(power bench, five-corner run of 2026-12-26, schematic supervisor and
bias generator, the other cells extracted), and no wrong level after the
brownout. A 20 fF wire load (Cw_por) for POR_N's route across the macro to
the register was added since, and the margins above include it.

32. The model's load-step agreement
===================================

As cells were drawn, the model's undershoot drifted from the extracted
transistors': 15% at slow_cold in the standard range and 18.45% at
fast_hot in the high range, against the 20% of rows model_undershoot and
model_high_undershoot. The plan aims at 10% at every corner in both
ranges. Three attempts were made, each run with `signoff sim
signoff/yelcap.toml model` at the five corners (schematic bias generator
and supervisor, the other cells extracted).

Attempt 1: the second segment's excess gate capacitance to VSS (its
switch, pull-up and wiring), taken from the total gate current at 100 uA
and 10 mA less the pass device's own, was added to the segment's model at
its gate, so that the high range's gate carries the charge that it does
in the transistors. Its five-corner figures alone were not kept; those
below are with attempts 1 and 2 together.

Attempt 2: a mobility reduction, I / (1 + theta qf), in the pass device's
and segment's EKV current, fitted with Ispec, Vt and n on the logarithm of
the current from 10 uA to 30 mA. Without it the fit bent n to reach both
ends, and the gate moved 5% too far over the step at slow_cold. The
undershoot errors became, standard range: tt 0.62, slow_cold 7.57,
slow_hot 6.36, fast_cold 4.56, fast_hot 3.62%; high range: tt 6.41,
slow_cold 1.24, slow_hot 12.97, fast_cold 2.76, fast_hot 9.84%.

At slow_hot in the high range the model's VG moved about 6 mV further than
the transistors' in the first 40 ns of the step, and sat 3 mV higher before
it, with the current's fit about 4% off at that point; the segment's gate
followed VG within 1.4 mV in both.

Attempt 3: the current fit weighted at the two ends of the load step
(each end counted as the whole sweep), so that the gate starts and ends
the step where the transistors' does. It made things worse: standard
range tt 0.23, slow_cold 4.73, slow_hot 7.02, fast_cold 4.00, fast_hot
4.29%; high range tt 7.05, slow_cold 13.08, slow_hot 13.54, fast_cold
3.24, fast_hot 10.34%. The remaining gap is in the first tens of ns of
the slew, not in the current's end points, and it was reverted.

The model stands at attempt 2, with one correction found when the change
was read again: attempt 1 had taken the pass cell's own capacitance from
VG to VSS (its gate bus and nulling resistor, 22 fF at slow_hot) out of
the segment's as well, so the segment's model lacked its own share. With
only the channel's Cgs and Cgd taken out, the figures became, standard
range: tt 0.62, slow_cold 7.58, slow_hot 6.35, fast_cold 4.57, fast_hot
3.61%; high range: tt 6.03, slow_cold 1.49, slow_hot 12.61, fast_cold
2.36, fast_hot 9.48% (`signoff sim signoff/yelcap.toml model` at the five
corners on commit 1d2373b). The goal of 10% is unmet in the high range at
slow_hot (12.61%), within the rows' 20%; it stands in signoff/pending as
the project's own item model-agreement-goal.
The datasheet's agreement table gives the figures of the CI run that it
names.
