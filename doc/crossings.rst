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

Every figure below simulates the extracted yelcap_ea, yelcap_pass,
yelcap_segment and yelcap_div, with their wiring capacitance, and the
schematic bias generator.

2. Short benches, in CI
=======================

CI runs the regulation, loop, nulling and bias benches at the eight crossings
with the specification's limits, and the supervisor's ramp with the
project's reset rows (`signoff run signoff/yelcap_crossings.toml`).
The figures below come from its run by .ci/run on a clean clone of commit
11d6ca3 on 2026-12-26, which ended in SIGNOFF PASS with its rows run in
46 s (the run of 36e70c8 gave the same figures but for the bias
start-up, 1.33 us there: failure note 29). The cells are
the extracted yelcap_ea, yelcap_pass, yelcap_segment and yelcap_div with the
schematic bias generator and supervisor, and the divider senses the output
at the pin, behind the 0.5 Ohm strap allowance.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - Output error, 100 uA to 10 mA
     - at most 3%
     - 0.242%
     - ff_low_hot
   * - Pass gate above the EA output floor at 10 mA
     - at least 100 mV
     - 202.2 mV
     - ff_low_cold
   * - Pass gate below the EA output ceiling at 100 uA
     - at least 100 mV
     - 189.1 mV
     - ff_low_hot
   * - Phase margin at 100 uA, 1 mA and 10 mA, worse of the two probes
     - at least 45 deg
     - 72.4 deg
     - ss_low_hot_rc_low, 100 uA
   * - Nulling resistor over 1/gm of the pass device, 100 uA, 105 C
     - at least 1
     - 4.82
     - ff_low_cold, at 105 C
   * - Bias start-up from the zero-current state
     - at most 5 us
     - 1.34 us
     - sf_low_hot
   * - Reset release, VIN from 0 to 1.98 V in 50 us and back
     - 0.9 to 1.55 V
     - 1.390 V (least 1.094 V)
     - fs_high_cold
   * - Reset release less reset entry, same ramp
     - at least 50 mV
     - 262.9 mV
     - ff_low_cold

3. Transient benches, outside CI
================================

`make crossings` runs the function, loadstep and startup benches once at the
same eight crossings (`signoff sim`, no mismatch), with the register at
transistor level in the function bench. It is kept out of CI for time. The
figures below come from its run of 2026-12-26 on commit 878b234 with the
Makefile's crossings target mended (it had written a second [spice] table
once the configuration gained its own). The cells are the extracted
yelcap_ea, yelcap_pass, yelcap_segment and yelcap_div with the schematic
bias generator. The function bench loads every word of the modes through
the register: the settled error is that of its windows at code 16 in the
standard range, and the high range's is at 20 mA.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Function, settled error (%)
     - High range at 20 mA (%)
     - Fall at code 0 (%)
     - SDO bits wrong
     - Outputs off their level
     - Undershoot, 0.1 to 10 mA in 1 us (mV)
     - Start-up to 2%, 100 uA (us)
     - Start-up to 2%, 10 mA (us)
   * - ss_high_cold
     - 0.542
     - 0.959
     - 3.00
     - 0
     - 0
     - 57.5
     - 8.21
     - 8.33
   * - ss_high_hot
     - 0.550
     - 0.967
     - 2.97
     - 0
     - 0
     - 94.5
     - 7.12
     - 7.26
   * - ff_low_cold
     - 0.563
     - 0.980
     - 3.00
     - 0
     - 0
     - 46.1
     - 8.90
     - 8.96
   * - ff_low_hot
     - 0.659
     - 1.076
     - 2.97
     - 0
     - 0
     - 77.4
     - 7.69
     - 8.10
   * - sf_low_hot
     - 0.561
     - 0.978
     - 2.97
     - 0
     - 0
     - 87.0
     - 8.61
     - 8.74
   * - fs_high_cold
     - 0.549
     - 0.966
     - 3.00
     - 0
     - 0
     - 51.5
     - 7.63
     - 7.71
   * - ss_low_hot_rc_low
     - 0.554
     - 0.971
     - 2.99
     - 0
     - 0
     - 77.7
     - 8.16
     - 8.37
   * - ff_high_cold_rc_high
     - 0.553
     - 0.970
     - 2.99
     - 0
     - 0
     - 54.8
     - 7.74
     - 7.85

Every figure is within the specification's limits (3%, 150 mV and 20 us) and
the project's (a fall of at least 2.8%, no wrong bit and no output off its
level). The whole-IP bench puts the strap allowance outside the IP's pin,
so its settled error carries the 0.42% strap drop at 10 mA, and the worst
is 0.659%.

The table above has the register as the gate-level netlist of its
synthesis on the kit's cell netlists, with 1 fF on every node. With the
register extracted from the stock flow's routed layout and no added
capacitance, the function bench alone was run again at the eight crossings
on commit dc4e9fa (``signoff sim build/crossings/transient.toml function``
with the crossings of `make crossings`, ``-j 8``, the first of that
target's runs), on the same cells:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Function, settled error (%)
     - High range at 20 mA (%)
     - Fall at code 0 (%)
     - SDO bits wrong
     - Outputs off their level
   * - ss_high_cold
     - 0.542
     - 0.959
     - 3.00
     - 0
     - 0
   * - ss_high_hot
     - 0.550
     - 0.967
     - 2.97
     - 0
     - 0
   * - ff_low_cold
     - 0.563
     - 0.980
     - 3.00
     - 0
     - 0
   * - ff_low_hot
     - 0.659
     - 1.076
     - 2.97
     - 0
     - 0
   * - sf_low_hot
     - 0.561
     - 0.978
     - 2.97
     - 0
     - 0
   * - fs_high_cold
     - 0.549
     - 0.966
     - 3.00
     - 0
     - 0
   * - ss_low_hot_rc_low
     - 0.554
     - 0.971
     - 2.99
     - 0
     - 0
   * - ff_high_cold_rc_high
     - 0.553
     - 0.970
     - 2.99
     - 0
     - 0

Every word reads back right and every output sits at its level at the
eight crossings, and the figures agree with the earlier run's to within
0.001 points of error.

4. Loop with no load, outside CI
================================

The same run of `make crossings` breaks the loop with no load and at 10 uA,
in both ranges, at the eight crossings. The table gives the worse margin of
the VFB and VG breaks, in degrees.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Standard, no load
     - Standard, 10 uA
     - High range, no load
     - High range, 10 uA
   * - ss_high_cold
     - 63.9
     - 68.8
     - 60.8
     - 65.7
   * - ss_high_hot
     - 53.0
     - 57.6
     - 51.6
     - 55.9
   * - ff_low_cold
     - 63.3
     - 67.0
     - 60.1
     - 63.7
   * - ff_low_hot
     - 51.1
     - 54.6
     - 48.9
     - 52.1
   * - sf_low_hot
     - 52.7
     - 56.9
     - 50.9
     - 54.8
   * - fs_high_cold
     - 62.3
     - 66.6
     - 58.7
     - 62.9
   * - ss_low_hot_rc_low
     - 49.6
     - 53.0
     - 47.5
     - 50.6
   * - ff_high_cold_rc_high
     - 65.6
     - 70.6
     - 62.3
     - 67.2

The least is 47.5 deg, in the high range with no load at ss_low_hot_rc_low,
where the low resistor and capacitor corner puts the unity-gain frequency
high (gm1 follows 1/Rs, and Cc is low). Every crossing holds the 45 deg of
the project's rows.
