.. ---------------------------------------------------------------------------
.. crossings.rst  The regulator at the crossings of process, supply and heat
.. ---------------------------------------------------------------------------

=======================
Yelcap at the crossings
=======================

1. The crossings
================

The five locked corners tie each process corner to one input voltage and one
temperature. The crossings pair them the other way, where a corner is worst
for another reason: slow transistors at the high input, fast transistors at the
low input hot and cold, the skewed corners, and the passives at the opposite
end from the transistors. All eight are in `signoff/yelcap_crossings.toml`.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - VIN (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_high_cold
     - ss
     - 1.98
     - -40
     - high
   * - ss_high_hot
     - ss
     - 1.98
     - 105
     - high
   * - ff_low_cold
     - ff
     - 1.62
     - -40
     - low
   * - ff_low_hot
     - ff
     - 1.62
     - 105
     - low
   * - sf_low_hot
     - sf
     - 1.62
     - 105
     - typical
   * - fs_high_cold
     - fs
     - 1.98
     - -40
     - typical
   * - ss_low_hot_rc_low
     - ss
     - 1.62
     - 105
     - low
   * - ff_high_cold_rc_high
     - ff
     - 1.98
     - -40
     - high

Every figure below simulates the extracted yelcap_ea and yelcap_pass, with
their wiring capacitance, and the schematic bias generator and divider.

2. Short benches, in CI
=======================

CI runs the regulation, loop, nulling and bias benches at the eight crossings
with the specification's limits (`signoff run signoff/yelcap_crossings.toml`).
The run of 2026-12-25 on commit dc6aff9, whose cells and benches commit
5f2a8f6 recorded, ended in SIGNOFF PASS, in 54 s. That design had no trim,
no second segment, no standing load and no strap allowance in the benches
other than dropout; every landing since reruns these rows in CI, and the
README gives the latest verdict.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - Output error, 100 uA to 10 mA
     - at most 3%
     - 0.243%
     - ff_low_hot
   * - Pass gate above the EA output floor at 10 mA
     - at least 100 mV
     - 208.8 mV
     - ff_low_cold
   * - Pass gate below the EA output ceiling at 100 uA
     - at least 100 mV
     - 169.9 mV
     - ff_low_hot
   * - Phase margin at 100 uA, 1 mA and 10 mA, worse of the two probes
     - at least 45 deg
     - 66.3 deg
     - ss_low_hot_rc_low, 100 uA
   * - Nulling resistor over 1/gm of the pass device, 100 uA, 105 C
     - at least 1
     - 4.82
     - ff_low_cold, at 105 C
   * - Bias start-up from the zero-current state
     - at most 5 us
     - 1.33 us
     - sf_low_hot

3. Transient benches, outside CI
================================

`make crossings` runs the function, loadstep and startup benches once at the
same eight crossings (`signoff sim`, no mismatch). It is kept out of CI for
time. The run of 2026-12-25 on commit dc6aff9, the same design as above,
gave the figures below. It has not been rerun since the trim, the load range
and the standing load were added.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Function, settled error (%)
     - Undershoot, 0.1 to 10 mA in 1 us (mV)
     - Start-up to 2%, 100 uA (us)
     - Start-up to 2%, 10 mA (us)
   * - ss_high_cold
     - 0.126
     - 64.4
     - 8.19
     - 8.31
   * - ss_high_hot
     - 0.136
     - 105.0
     - 7.11
     - 7.23
   * - ff_low_cold
     - 0.146
     - 52.5
     - 8.90
     - 8.95
   * - ff_low_hot
     - 0.243
     - 87.3
     - 7.67
     - 8.05
   * - sf_low_hot
     - 0.146
     - 97.3
     - 8.61
     - 8.71
   * - fs_high_cold
     - 0.132
     - 58.1
     - 7.62
     - 7.70
   * - ss_low_hot_rc_low
     - 0.138
     - 86.5
     - 8.16
     - 8.33
   * - ff_high_cold_rc_high
     - 0.136
     - 61.7
     - 7.73
     - 7.83

Every figure is within the specification's limits (3%, 150 mV and 20 us).
The worst undershoot, 105.0 mV at ss_high_hot, lies 2.6 mV under that of the
locked slow_hot corner on the same cells (107.6 mV).
