.. ---------------------------------------------------------------------------
.. datasheet.rst  Yelcap capless LDO datasheet
.. ---------------------------------------------------------------------------

====================================================
Yelcap: capless 1.2 V low-dropout regulator, SKY130
====================================================

1. Description
==============

Yelcap is a low-dropout regulator for an accelerator core rail on the SKY130
process. It holds 1.2 V within 3% from a 1.62 to 1.98 V input for loads from
100 uA to 10 mA, from -40 to 105 C, with only 100 pF of on-chip MIM
decoupling at the output. The 0.6 V reference comes from outside the IP.

The loop is a PMOS-input folded-cascode error amplifier (EA) driving a
pfet_01v8 pass device. It is compensated by pole splitting: a 7.3 pF MIM
Miller capacitor across the pass device, in series with a 4.2 kOhm
res_high_po nulling resistor that sits above 1/gm of the pass device at
100 uA and 105 C, so the zero stays in the left half plane. A transient boost
in the EA senses VOUT through a high-pass and pulls the pass gate down on a
fast droop. A beta-multiplier generator with its own start-up biases the EA,
and a res_high_po 2:1 divider closes the loop. The divider also carries a
standing load, so the loop keeps its margin with no load.

A six-bit serial register sets two modes. The trim moves the divider's tap
over 32 codes of about 0.19%, about 3% each way, and the high range joins a
second pass device of the same size for loads from 200 uA to 20 mA. The
register resets to the untrimmed standard part, code 16 in the standard
range.

A supervisor inside the IP holds the register in reset while VIN ramps up
and after a brownout, so the part needs no power-up sequence and RST_N may
be tied high. The EN pin turns the regulator off: with EN low the bias
generator's start-up is cut and its lines are pulled to the rails, a small
PMOS holds the pass devices' gate at VIN, and the divider and standing load
discharge the output, while the register keeps its word.

2. Features
===========

The figures below are the worst over the five corners, on the extracted EA,
pass cell, second segment and divider with the schematic bias generator
and supervisor, from the CI run named in section 5.

- 1.2 V from 1.62 to 1.98 V, 100 uA to 10 mA in the standard range and
  200 uA to 20 mA in the high range, -40 to 105 C
- Output error within 0.22% untrimmed at the five corners and 1.24% in 50
  mismatch samples, in either range, with 0.5 Ohm of strap allowance at
  each pin inside the loop
- 5-bit trim of at least 2.96% each way in steps of 0.18 to 0.20%; after a
  trim at 27 C the error stays within 0.23% at the corners in either range
  and 0.18% in the mismatch samples
- At most 98 mV of undershoot for a 0.1 to 10 mA step in 1 us on 100 pF
  (124 mV for 0.2 to 20 mA in the high range)
- Phase margin of at least 74.0 degrees at 100 uA, 1 mA and 10 mA, and at
  least 48.7 degrees with no load in either range
- At least 42.2 dB of supply rejection at 10 kHz and full load
- 114 uA quiescent current at the typical corner
- Dropout of 160 mV at 10 mA and 168 mV at 20 mA at the slow hot corner
- Range change under load with at most 45 mV of excursion at 10 mA
- Serial register with SDO for a chain, reset to the untrimmed standard part
- Power-on reset inside the IP, releasing at 1.12 to 1.37 V with at least
  263 mV of hysteresis (1.11 to 1.38 V in 50 mismatch samples at each of
  slow_cold and fast_hot); no power-up sequence
- EN pin: at most 1.8 uA with EN low (0.64 uA at tt), the output within 2%
  at most 2.5 us after EN rises and below 0.12 V at most 2.4 us after it
  falls
- Views: xschem schematics, SPICE netlists, Magic layout scripts with
  extracted netlists for every analog leaf but the bias generator and the
  supervisor,
  SystemVerilog RTL with its routed layout and netlists from the kit's
  stock OpenROAD flow, a Verilog-A model fitted at each corner with the
  trim and range inputs, and a pole calculator

3. Pins and register
====================

The top level, spice/yelcap.spice, has ten pins. EN and the register's
pins swing between VSS and VIN.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - VIN
     - supply
     - Input, 1.62 to 1.98 V. The pass device's source, the EA's supply and
       the register's supply.
   * - VOUT
     - output
     - Regulated 1.2 V rail. Needs the 100 pF MIM decoupling beside it.
   * - VREF
     - input
     - 0.6 V reference, into the gate of an lvt PMOS (no DC current).
   * - VSS
     - ground
     - Ground and substrate.
   * - EN
     - input
     - Enable, active high. Low turns the regulator off and discharges
       VOUT; the register keeps its word. It has no pull of its own: drive
       it, or tie it to VIN where the part is always on.
   * - RST_N
     - input
     - Asynchronous reset, active low. Sets TRIM = 16 and RANGE = 0. May be
       tied high: the power-on reset inside the IP sets the same word while
       VIN ramps up and after a brownout.
   * - SCK
     - input
     - Serial clock, up to 10 MHz. Data are taken on its rising edge.
   * - SDI
     - input
     - Serial data, most significant bit first.
   * - LE
     - input
     - Latch enable. A rising SCK edge with LE high copies the shift
       register into the register that drives the analog blocks.
   * - SDO
     - output
     - Serial data out for a chain, launched on the falling edge of SCK.

The register holds six bits. A word is loaded with six rising SCK edges
with LE low, most significant bit first, and then latched by one rising
edge with LE high, so the analog blocks see only whole words.

.. list-table::
   :header-rows: 1
   :widths: 10 16 12 62

   * - Bits
     - Name
     - Reset
     - Function
   * - 5:1
     - TRIM[4:0]
     - 10000
     - Divider tap, 32 codes of about 0.19% each. Code 16 is the untrimmed
       ratio of 2, code 0 the lowest output and code 31 the highest.
   * - 0
     - RANGE
     - 0
     - 0 for the standard range (100 uA to 10 mA), 1 for the high range
       (200 uA to 20 mA), which joins the second pass segment.

3.1 Register timing
-------------------

The register's timing comes from the kit's stock OpenROAD flow
(flow/flow.tcl, the flow bench of signoff/yelcap.toml, in the CI run of
section 5): OpenSTA on the routed netlist with its extracted wiring, at the
kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, each
alone, with a 5% derate and the constraints of flow/yelcap_ctrl.sdc: SCK at
10 MHz with 0.5 ns of setup and 0.1 ns of hold uncertainty, SDI and LE
changed 40 to 60 ns after a rising edge of SCK, and SDO into a next register
that needs 10 ns before and after its rising edge. The kit's Liberty ends at
1.60 V and 1.95 V, so 1.62 V and 1.98 V are shown at transistor level
instead: the whole-IP function bench and the register's word bench
(signoff/yelcap_ctrl.toml) load and read back words at all five corners.

The figures below are worked from the flow bench's slack figures and the
SDC's delays, uncertainties included. A setup time at SDI or LE is the 40 ns
from the latest change to the next rising edge less the setup slack, and a
hold time the 40 ns from the rising edge to the earliest change less the
hold slack; a negative hold time means that the pin may change that long
before the edge. SDO changes after the falling edge of SCK: by 39.5 ns less
its setup slack at most, and no sooner than its hold slack less 39.9 ns.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Parameter
     - Slow
     - Fast
     - Flow bench figure
   * - SDI setup before the rising edge of SCK
     - 1.15 ns
     - 0.82 ns
     - sdi_setup_CORNER_ns
   * - SDI hold after the rising edge
     - 0.04 ns
     - 0.12 ns
     - sdi_hold_CORNER_ns
   * - LE setup before the rising edge
     - 2.10 ns
     - 1.06 ns
     - le_setup_CORNER_ns
   * - LE hold after the rising edge
     - -0.58 ns
     - -0.14 ns
     - le_hold_CORNER_ns
   * - SDO valid after the falling edge of SCK, at most
     - 2.64 ns
     - 1.03 ns
     - sdo_setup_CORNER_ns
   * - SDO held after the falling edge, at least
     - 2.04 ns
     - 0.83 ns
     - sdo_hold_CORNER_ns
   * - Worst setup and hold slack inside the register
     - 0.90 ns (hold)
     - 0.21 ns (hold)
     - slack_CORNER_ns

SCK may run at up to 10 MHz, the period that the flow closes, and may stop
in either level between words. Change SDI and LE on the falling edge of SCK,
as the next register of a chain sees SDO change. RST_N is asynchronous: it
may be asserted at any time, and is released while SCK is idle, at least one
SCK period before the first rising edge (the SDC takes it as a false path).
TRIM and RANGE are static controls of the analog core; the core settles on
a new word within microseconds (section 10). The supervisor's POR_N is a
second asynchronous reset of the register, combined with RST_N (the SDC
takes it as a false path too).

3.2 Power-on reset and enable
-----------------------------

The supervisor (yelcap_supervisor) compares VIN, divided by a res_high_po
string, with one nfet_01v8 threshold, and holds POR_N low until VIN has
risen through V_rise; POR_N falls again when VIN falls through V_fall. No
sequence is needed at power-up: the register takes its reset word while
VIN ramps, with RST_N high or low, and the loop starts from the bias
generator's start-up. EN may be tied to VIN, so that it rises with VIN (the
power and function benches), or be raised later (the enable bench).

The figures below are on the schematic supervisor and bias generator with
their wire loads, the other analog leaves extracted, from `signoff sim
signoff/yelcap.toml por_ramp por enable power --corner
tt,slow_cold,slow_hot,fast_cold,fast_hot` on commit 1dafa3b (2026-12-26),
the same benches and rows as the CI run of section 5. V_rise and V_fall come
from a ramp of VIN from 0 to 1.98 V in 50 us and back, the slow ramp from
0 to 1.98 V in 1 ms; POR_N at the register's pin from the power bench's
10 us ramp at the corner's supply, with the register extracted. The enable
bench runs the core at the corner's supply with EN switched through 10 kOhm
with a 10 ns edge, loaded by a resistor that draws 100 uA (12 kOhm) or
10 mA at 1.2 V; the shutdown current is read with the 12 kOhm load.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - V_rise, 50 us ramp (V)
     - 1.247
     - 1.370
     - 1.177
     - 1.310
     - 1.122
   * - V_fall (V)
     - 0.966
     - 1.080
     - 0.869
     - 1.047
     - 0.853
   * - Hysteresis (mV)
     - 281
     - 289
     - 308
     - 263
     - 269
   * - V_rise, 1 ms ramp (V)
     - 1.234
     - 1.349
     - 1.162
     - 1.297
     - 1.112
   * - POR_N release at the register, 10 us ramp (V)
     - 1.285
     - 1.412
     - 1.221
     - 1.344
     - 1.156
   * - Supervisor current, EN high or low (uA)
     - 0.64
     - 0.54
     - 0.50
     - 0.82
     - 0.94
   * - Shutdown current, EN low, 12 kOhm load (uA)
     - 0.64
     - 0.54
     - 0.52
     - 0.83
     - 1.77
   * - Start-up from EN to 2%, 100 uA (us)
     - 1.36
     - 2.27
     - 1.73
     - 1.06
     - 0.93
   * - Start-up from EN to 2%, 10 mA (us)
     - 1.53
     - 2.47
     - 1.99
     - 1.16
     - 1.08
   * - Shutdown entry to 0.12 V, 100 uA (us)
     - 2.02
     - 2.35
     - 2.38
     - 1.67
     - 1.74

In 50 mismatch samples at each of slow_cold and fast_hot, V_rise lies at
1.111 to 1.378 V. The start-up from EN peaks at 1.1995 V at most, and that
from the specification's 10 us VIN ramp at 1.2223 V (1.2247 V in the high
range), under the 1.26 V of rows en_startup_peak, startup_peak and
high_startup_peak. POR_N did not fall for a VIN step from 1.62 to 1.98 V and
back in 1 us, nor for 50 mV of 1 MHz ripple on 1.62 V (row por_line). A
brownout to 0.5 V for 10 us brings every control output and every SDO bit
back to the reset word at every corner (row por_brownout). Between VIN
ramps of 10 us and 1 ms, V_rise moves by up to 73 mV at slow_cold (design
failure note 30); the rows judge the 50 us ramp against the 1 ms one, within
50 mV.

4. Block diagram
================

The analog leaves form yelcap_core, which takes the trim code and the range
as static levels, and the register sets them.

::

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

The supervisor and the enable sit beside the loop:

::

          VIN ──────┬─────────────────────────────────────────────
               ┌────┴──────────────┐
          EN ─►│ yelcap_supervisor ├── VG ──► pass gates held at VIN with EN low
               │ VIN detector with ├── POR_N ─► yelcap_ctrl, reset with RST_N
               │ hysteresis, EN's  │
               │ complement        │  EN ───► yelcap_bias: start-up cut,
               └────┬──────────────┘          VBP to VIN, VBN to VSS
          VSS ──────┴─────────────────────────────────────────────

.. list-table::
   :header-rows: 1
   :widths: 16 28 56

   * - Cell
     - Ports
     - Contents
   * - yelcap_bias
     - VIN VSS EN VBP VBN
     - Beta-multiplier current generator with a res_high_po source resistor
       and a start-up injector. With EN low the start-up is cut and switches
       hold VBP at VIN and VBN at VSS. Schematic only.
   * - yelcap_supervisor
     - VIN VSS EN VG POR_N
     - VIN divided by 23 res_high_po units against one nfet_01v8 threshold,
       with hysteresis, a split load and a CMOS output on VIN driving POR_N;
       EN's complement; a 1/0.35 um PMOS that holds VG at VIN with EN low.
       Schematic only, written by xschem/yelcap_supervisor.tcl.
   * - yelcap_ea
     - VIN VSS VBP VBN VREF VFB VOUT VG
     - lvt PMOS pair of 100/1 a side, 27 uA tail, folded cascode with a
       mirror load, and the boost (two folding-sink units whose gate is
       high-passed from VOUT). Drawn, 85.39 x 144.66 um.
   * - yelcap_pass
     - VIN VG VOUT VSS
     - pfet_01v8 pass device of 720 um at L = 0.18 um in 72 fingers, Cc as
       five cap_mim_m3_1 units, Rz in res_high_po. Drawn, 116.14 x 57.20 um.
   * - yelcap_segment
     - VIN VG VOUT VSS RANGE
     - Second pass device, a copy of the first, joined to VG by a
       transmission gate and held off by a weak pull-up to VIN. Its gate
       moves between VIN and VG over about 0.5 us, so a range change reaches
       the loop as a slow step. Drawn, 90.26 x 113.17 um.
   * - yelcap_div
     - VIN VOUT VFB VSS TRIM0 to TRIM4
     - res_high_po 2:1 string of 60 kOhm with a fine section of 32 equal
       units across its middle, a binary tree of 62 lvt switches from the
       taps to VFB, a 0.66 pF MIM from VOUT to the section, and a standing
       load of about 36 kOhm. Its VOUT is the core's VSENSE, a line of its
       own to the VOUT pin. Drawn, 275.33 x 98.97 um.
   * - yelcap_ctrl
     - LE POR_N RANGE RST_N SCK SDI SDO TRIM0 to TRIM4 VSS VDD (VDD on VIN)
     - SystemVerilog register (rtl/yelcap_ctrl.sv) placed and routed by the
       kit's stock OpenROAD flow on sky130_fd_sc_hd: 59 cells (13
       flip-flops, 12 multiplexers, 12 buffers, 11 of them delay buffers,
       3 clock buffers, 3 other gates and 16 taps), 43.8 um square,
       simulated extracted.

5. Electrical characteristics
=============================

The table below lists every row of the sign-off with its minimum, typical
(tt) and maximum over the corners it is judged at. The corners are tt
(1.80 V, 27 C), slow_cold (ss, 1.62 V, -40 C), slow_hot (ss, 1.62 V,
105 C), fast_cold (ff, 1.98 V, -40 C) and fast_hot (ff, 1.98 V, 105 C),
with the kit's high resistor and capacitor corners at the slow ones and the
low ones at the fast ones. Every figure simulates the extracted yelcap_ea,
yelcap_pass, yelcap_segment and yelcap_div with their wiring capacitance,
together with the schematic bias generator and supervisor with their
estimated wire loads, and the whole-IP rows add the register extracted from the stock flow's
routed layout, with its cells' junctions and its wiring capacitance. The benches feed VIN through 0.5 Ohm and VREF through
2 kOhm, and put the layout's strap allowance of 0.5 Ohm at the VIN and VOUT
pins. The core's benches sense the output at the pin, so the strap's drop
lies inside the loop; the whole-IP bench puts the allowance outside the
IP's pin, so its settled error at 10 mA carries 0.42% of strap drop. The
sign-off's values file marks these runs "schematic" because the bias
generator and the supervisor are not drawn. Every bench ties EN to VIN
through its source resistance, 10 kOhm on the core and 1 kOhm on the whole
IP, except the enable bench, which switches it. The model rows compare the Verilog-A model with the
same cells. Rows marked "high range" run with RANGE = 1 and the loads
doubled.

.. include:: characteristics.rst

6. Typical curves
=================

Each curve names its source and run below it. The transistor curves come
from the curve files that the benches wrote in the CI run of section 5
(build/signoff/yelcap of commit 878b234), drawn by doc/curves.gp with
``make curves``; they are the standard range at code 16. The model curves
come from the model bench and the model sweeps, drawn by doc/model_curves.gp
with ``make model-curves``.

6.1 Load and line regulation
----------------------------

The divider senses the output at the pin, so the 0.5 Ohm strap allowance
at VOUT lies inside the loop, and the output falls by about 1 mV from
100 uA to 10 mA.

.. image:: yelcap_load_regulation.png

.. image:: yelcap_line_regulation.png

6.2 Supply rejection
--------------------

The transistors' rejection at 10 mA at each corner is shown first, then the
model from 1 Hz to 1 GHz at three loads. At 10 mA, above the loop's
bandwidth, rejection falls below 0 dB, lowest near 50 MHz, where ripple on
VIN reaches the output amplified. The transistor curves stop at 10 MHz; the
model's 10 mA curve shows the dip.

.. image:: yelcap_psrr.png

.. image:: yelcap_model_rejection.png

The model curves of this section and the next come from ``make rejection``
and ``make stability`` on commit ec1bdd6, run on 2026-12-25, which
fitted the model at the five corners into build/model/fit and swept it.
Both ran to the end with no failed simulation. From 3 kHz to 3 MHz the
model lies within about 1 dB of the transistors at tt and 10 mA. Below
1 kHz it reads about 4 dB high, because its EA output resistance is fitted
at the 1 mA operating point, where VG sits higher than at 10 mA.

6.3 Phase margin and unity-gain frequency against load
------------------------------------------------------

The stability map runs the model from 10 uA to 20 mA at the five corners,
with the loop broken at VFB and at VG and the worse margin plotted. The
model is the standard range at code 16; the high range and the loads under
10 uA are judged on the transistors by the loop rows of section 5.
From 10 uA to 20 mA the model's margin stays above 56.5 degrees, the least
at 10 uA and fast_hot, since the standing load keeps the pass device at 50 uA
or more.

.. image:: yelcap_stability.png

6.4 Load step
-------------

The first plot is the transistors at each corner with the load current.
The second lays the model (dashed) over the transistors of the model bench
at each corner.

.. image:: yelcap_loadstep.png

.. image:: yelcap_model_loadstep.png

6.5 Start-up
------------

.. image:: yelcap_startup.png

6.6 Layout
----------

The drawn cells, plotted by Magic from the layout scripts (``make plots``).

.. image:: yelcap_ea_layout.png

.. image:: yelcap_pass_layout.png

.. image:: yelcap_segment_layout.png

.. image:: yelcap_div_layout.png

.. image:: yelcap_ctrl_layout.png

The register as the kit's stock OpenROAD flow placed and routed it
(43.8 um square), written again by layout/yelcap_ctrl.tcl.

7. Verilog-A model
==================

model/yelcap.va holds three modules, compiled by OpenVAF into one OSDI
library (``make model``, build/model/yelcap.osdi). model/yelcap_cells.spice
wraps them in subcircuits with the names and ports of the transistor cells,
so every bench runs on the model unchanged.

- yelcap_ea_va: i = Is tanh(gm1 (V(VFB) - V(VREF)) / Is) into VG, with Is
  taken separately for pull-up and pull-down, through the folding pole.
  The output resistance R1 returns the share kin of VIN to VG, C1 is split
  between VSS and VIN, and the output swing ends softly at the fitted floor
  and ceiling. The boost is a high-pass (Cb, Rb) from VOUT with a lag of its
  own, added to the input drive with gain gmb. The supply current includes
  the bias generator.
- yelcap_pass_va: an EKV interpolation with mobility reduction,
  ``I = Ispec (qf^2 - qr^2) / (1 + theta qf) (1 + lambda |Vsd|)`` with
  ``qf,r = ln(1 + exp((Vsg - Vt - {0, n Vsd}) / (2 n UT)))``, which gives gm
  following the load current and the triode region in dropout. The gate
  charge is an overlap part plus a channel part that follows the forward
  charge, and Cc is in series with Rz from VG to VOUT.
- yelcap_div_va: the divider's two resistors, its VFB capacitance, the MIM
  from VOUT to VFB and the standing load, fitted from the divider's DC
  current, its admittance at VFB and its transfer from VOUT. TRIM0 to TRIM4
  are read as levels against half of VIN through a logistic of 50 mV
  width, ``code = sum 2^k / (1 + exp(-(V(TRIMk) - VIN/2) / 50 mV))``, and
  the tap moves along the string, ``ratio = ratio0 + rstep code``, with
  the total resistance kept; ratio0 and rstep are a straight line through
  the ratios of the drawn divider at all 32 codes, fitted at each corner.
- yelcap_segment_va: the second pass segment, with the pass device's EKV
  and gate-charge parameters. RANGE, read against half of VIN in the same
  way, sets a control state that follows it with one time constant, tjoin,
  fitted to the drawn segment's switch drive; once the state passes one
  half, the segment's gate joins VG through the switch's on-resistance,
  ron, fitted from the switch and gate's time constant, and otherwise a
  pull-up holds it at VIN. The model so carries the range change's
  transient. The segment's own gate capacitance to VSS (its switch,
  pull-up and wiring), cgnd, is taken from the drawn segment's gate current
  less the pass device's.

The model has no supervisor and no enable: model/yelcap_cells.spice holds
the register's POR_N released and regulates whatever EN holds.

OpenVAF compiles continuous-time models only (no transition, cross or
timer), so every mode input is decoded with smooth functions of its
voltage, and a register's output drives the model as it drives the
transistors: a VIN-level voltage with real edges.

The model bench (benches/model.tcl, the bench model of signoff/yelcap.toml)
fits every parameter at each corner from block benches of the extracted EA
and pass cell, biased by the schematic generator: EA AC from VFB, from VIN
and into VG with VG held at the loop's 1 mA operating point, a 200 mV input step
for Is, a sweep of VG for the swing, a 50 mV step of VOUT for the boost, the
pass cell's AC with the channel off for Cc and Rz, its DC sweep for the EKV
parameters, its AC at 100 uA, 1 mA and 10 mA for gm2, gds and the gate
capacitances, and the divider and rail. It also fits the
segment (its switch and control delays) and the divider's ratio at all 32
codes. It then runs the load step in both ranges, the output at codes 0, 16
and 31, the loop at three loads and the supply rejection on the model and
on the transistors. The fit prints its residuals, which in the run below were
2.6 to 4.1% of the peak for the boost step and 3.0 to 4.8% rms for the
pass current from 10 uA to 30 mA. The load-step agreement aims at 10% at every corner in both
ranges; after three attempts it stands at most 12.61% in the high range at
slow_hot, within the rows' 20% (design failure note 32).

.. include:: agreement.rst

To simulate with the model in ngspice, load the OSDI library before the
netlist and include the wrapper, the cards of the corner and the top level::

   .include build/model/fit/spec/model/tt/header.spice
   .include model/yelcap_cells.spice
   .include build/model/fit/spec/model/tt/params.spice
   .include spice/yelcap.spice
   Xldo vin vout vref 0 yelcap
   .control
   pre_osdi build/model/yelcap.osdi
   ...
   .endc

The cards are fitted in each corner's own run folder (``make rejection``
leaves them in build/model/fit). The model is continuous-time only and
holds the loop from small signal to the slew of a full load step. It has no
start-up behaviour, noise or mismatch.

8. Pole calculator
==================

calc/poles.tcl evaluates the separated-pole expressions
p1 = 1 / (2 pi gm2 R2 R1 Cc), p2 = gm2 Cc / (2 pi (C1 C2 + Cc (C1 + C2)))
and z = 1 / (2 pi Cc (Rz - 1/gm2)) from an operating-point file of "name
value" lines, fits two poles and a zero to a loop-gain file written by
ngspice's wrdata, and prints both with their ratios::

   tclsh calc/poles.tcl OP_FILE [AC_FILE]

It says where the expressions are out of range: p2 and the zero within a
factor of 3, p1 less than 10 times below p2, or p2 or the zero above a
third of the Rz C1 pole or above the boost's corner, which the OP file gives
as fboost (0 for a loop with no boost). It stops with a message naming any
missing or non-numeric input. ``make poles`` runs the model bench at tt and
the calculator on its operating points (VG as node 1, VOUT as node 2, gm1
referred to VOUT through the divider, Cgd added to Cc, the boost's
high-pass corner as fboost) and the transistors' loop gain at the VFB break,
at the three loads of the phase margin row.

The tables below are the calculator's output. At all three loads the
expressions are out of range. At 10 mA and 1 mA the expressions put p2 at 92
and 21 MHz, above a third of the Rz C1 pole (18.4 and 19.5 MHz) and far above
the boost's corner (5.8 MHz at tt), where the two-pole picture no longer
holds: the fit finds p2 at 19 and 11 MHz. At 100 uA p2 and the zero form a
near doublet. The phase margin rows therefore rest on the broken-loop
simulations, not on the expressions.

.. include:: poles.rst

9. Views
========

Each view is built from source by make.

.. list-table::
   :header-rows: 1
   :widths: 20 36 44

   * - View
     - Where
     - Use
   * - Schematic
     - ``xschem/*.sch`` with ``xschem/xschemrc``
     - Open in xschem with ``xschem --rcfile xschem/xschemrc``. The kit's
       symbols come from $PDK_ROOT. The divider's and the supervisor's
       schematics are written by the Tcl scripts beside them
       (xschem/yelcap_div.tcl, xschem/yelcap_supervisor.tcl).
   * - SPICE netlist
     - ``build/xschem/*.spice`` (``make netlists``), spice/yelcap_core.spice,
       spice/yelcap.spice
     - Include, after the kit's models and the kit's sky130_fd_sc_hd cell
       netlists, the six cell netlists, the register's netlist and the two
       levels above. xschem writes the subcircuit lines commented (``**.subckt``), so
       uncomment them to use a netlist in ngspice alone.
   * - Layout
     - layout/yelcap_ea.tcl, yelcap_pass.tcl, yelcap_segment.tcl and
       yelcap_div.tcl, with the shared procedures of layout/draw.tcl and
       layout/pass_array.tcl (``make layout``, build/gds/)
     - Magic Tcl scripts that place the kit's devices and write GDS with
       every port labelled. The bias generator and the supervisor are not
       drawn. The register's
       layout is the stock flow's (next rows).
   * - Extracted netlist
     - ``signoff extract signoff/yelcap_ea.toml yelcap_ea`` (and the
       configurations of yelcap_pass, yelcap_segment and yelcap_div) writes
       build/extracted/CELL.spice
     - Capacitance-only extraction with every finger its own device. Wire
       resistance is in the strap figures of the layout scripts.
   * - Verilog-A model
     - model/yelcap.va, model/yelcap_cells.spice (``make model``)
     - Load the OSDI library and include the wrapper and the cards of a
       corner, as in section 7.
   * - Pole calculator
     - calc/poles.tcl
     - Section 8.
   * - Register RTL
     - rtl/yelcap_ctrl.sv
     - Synthesisable SystemVerilog, tested by tests/yelcap_ctrl_tb.sv in
       Icarus and, around the model, by the logic bench (benches/logic.tcl).
   * - Register layout and netlists
     - build/flow/yelcap_ctrl.gds, .def, .v (gate level) and .spice
       (routed, over the kit's CDL masters), and build/gds/yelcap_ctrl.gds
       with the pin stubs drawn (``make flow layout``)
     - The kit's stock OpenROAD flow (sky130hd) with flow/config.mk and
       flow/yelcap_ctrl.sdc. VDD is the register's supply (VIN in the top
       level), VSS its ground. The gate-level netlist simulates in Icarus
       on the kit's cell models (the reset test); the SPICE netlist on the
       kit's cell netlists; ``signoff extract signoff/yelcap_ctrl.toml
       yelcap_ctrl`` writes the extracted one.

10. Application notes
=====================

Place the 100 pF of MIM decoupling beside VOUT and keep the strap from the
pass cells to it and from the supply to VIN each below 0.5 Ohm, the
allowance that every bench judging VOUT carries. Each pass cell's straps
are 0.26 Ohm at 105 C. Route the divider's VSENSE on its own line to the
point of the VOUT pin where the rail is delivered: the loop then holds that
point, and the strap's drop lies inside the loop.

Drive VREF from a source of about 2 kOhm or less. The benches use 2 kOhm
with 2 pF. Offset and noise of the reference pass to VOUT times two.

No power-up sequence is needed. The supervisor resets the register while
VIN ramps up and whenever VIN falls below V_fall, so RST_N may be tied high;
a host may still pulse it, at any time, to return to the reset word. After
reset the part is the untrimmed standard range.

EN is a VIN-level input with no pull of its own. Tie it to VIN where the
part is always on. With EN low the regulator draws at most 1.8 uA from VIN
(section 3.2), VOUT falls below 0.12 V within 2.4 us at 100 uA through the
divider and standing load, and the register keeps its word, so a trimmed
part needs no reload after EN returns. The core rail's own load should be
off or idle while EN is low, since nothing holds VOUT up. To trim, measure VOUT
at code 16 with 1 mA of load at 27 C and 1.8 V, estimate the step from codes
0 and 31, and take the code nearest 1.2 V after trying its two neighbours.
The same code serves both ranges: the trimmed error stays within 0.23%
over 100 uA to 10 mA and over 200 uA to 20 mA at every corner, and within
0.18% in the 50 mismatch samples at slow_cold (trim bench, CI run of
section 5).

The range may be changed under load. The switch's drive takes 0.24 to
0.46 us to cross half the supply, the segment's gate then reaches VG over
about 0.5 us and returns to VIN over 0.45 to 0.96 us (a check of the
extracted segment with VG held, at tt, slow_hot and fast_cold), and at
10 mA the output moves by at most 45 mV and is back within 3% in at most
0.50 us.

The loop holds at least 45 degrees of phase margin down to no load in both
ranges at the five corners (50.7 degrees in the standard range and
48.7 in the high range at fast_hot, the worst corner), so the loop needs
no minimum load to stay stable. The undershoot figures hold for steps from
100 uA (200 uA in the high range), and a step from no load undershoots
further. The standing load in the divider costs about 33 uA
of the quiescent current.

The quiescent current with no load rises with the fast corner and with
heat, and the high range adds nothing to it, since the second segment's
switch and its drive draw no static current. The table gives it at the
five corners from the quiescent bench of a `signoff sim
signoff/yelcap.toml` run at the five corners on commit 1dafa3b
(2026-12-26), with the supervisor on (extracted cells but the bias
generator and the supervisor).

.. list-table::
   :header-rows: 1

   * - Corner
     - Standard range (uA)
     - High range (uA)
   * - tt
     - 114.5
     - 114.5
   * - slow_cold
     - 90.3
     - 90.3
   * - slow_hot
     - 103.0
     - 103.0
   * - fast_cold
     - 129.7
     - 129.7
   * - fast_hot
     - 148.4
     - 148.5

The specification's limit of 120 uA is stated at the typical corner, where
the part draws 114.5 uA, of which the supervisor takes 0.64 uA.

Rejection at 10 mA is at least 42 dB at 10 kHz and falls below 0 dB near
50 MHz. Ripple on VIN in that band reaches the core rail amplified, so the
supply of a noisy domain needs its own filtering there.

After a 10 us input ramp the output settles within 2% in at most
9.9 us from the start of the ramp, at the ends of either range.

In ngspice with this kit, every DC operating point and every DC sweep point
starts cold: the kit's set-up selects ngspice's HSPICE compatibility mode
(ngbehavior hsa), which from ngspice 42 on solves each DC point from the
built-in starting guess rather than from the last one. The error
amplifier's cold start needs gmin stepping, so an integrator's ngspice log
will show gmin stepping at every operating point and sweep point of the
regulator; that is expected and the points converge. A .nodeset of every
node at a converged solution closes by plain Newton in a few iterations
(design failure note 29). The sign-off's options (noopiter, and itl2 of
10) make each point cheaper. For the same reason a DC sweep of VIN shows the
supervisor without its hysteresis, since every point starts cold; a
transient ramp shows it.

11. Open items
==============

At the commit of this datasheet signoff/pending, the project's list of
open items, holds three entries:

- ``layout-yelcap_bias``: the bias generator is not drawn yet
- ``layout-yelcap_supervisor``: the supervisor is not drawn yet
- ``model-agreement-goal``: the model's load-step agreement aims at 10%,
  and stands at 12.61% in the high range at slow_hot after three attempts,
  within the rows' 20%

Beyond them, every figure above uses the schematics of the bias generator
and the supervisor with their estimated wire loads, and the benches put
the 100 pF of decoupling beside VOUT as 55 of the kit's MIM units outside
the IP. The whole-IP rows simulate the register extracted
from the stock flow's layout, with the junctions and wiring capacitance of
its cells and routes and no wire resistance. The register's timing rests on
the kit's Liberty at 1.60 and 1.95 V; 1.62 and 1.98 V at -40 and 105 C are
shown at transistor level only. The sign-off's drawn checks run no antenna
or density rules on the analog cells (the flow's own antenna check covers
the register), and the block rows of the drawn cells simulate no mismatch.
No noise figure is given. The curves of section 6 and the crossings note
name the runs that made them.
