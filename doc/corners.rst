Crossed corners
===============

The locked corners pair slow devices and high passives with the low supply and cold, and
fast devices and low passives with the high supply and hot. We ran each block's shortest
bench once, outside CI, at four crossings that the specification's ranges allow. The
corners are defined in benches/crossed.toml and the runs are `make crossed`. The locked
corners stay as they are.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_typical_rc
     - ss
     - 1.62 V
     - -40 C
     - typical
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 125 C
     - typical
   * - ss_cold_low_rc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_high_rc
     - ff
     - 1.98 V
     - 125 C
     - high

Sampler and drivers
-------------------

The droop deck (benches/droop.sp) holds the sampler, the drivers and the whole core as
load, with the extracted pair. Schematic sampler, run with `make crossed` on commit 9f11312
(the design of the CI run of b42d95e).

.. list-table::
   :header-rows: 1

   * - Corner
     - Droop at 0.7 V / 1.5 V (mV)
     - Pedestal at 0.7 V / 1.5 V (mV)
     - Tracking error (mV)
   * - ss_cold_typical_rc
     - 0.152 / 0.083
     - 1.22 / 0.82
     - 0.001
   * - ff_hot_low_supply
     - 0.325 / 0.139
     - 1.35 / 1.65
     - 0.004
   * - ss_cold_low_rc
     - 0.169 / 0.092
     - 1.35 / 0.92
     - 0.001
   * - ff_hot_high_rc
     - 0.275 / 0.067
     - 1.14 / 1.53
     - 0.003

At ff_hot_low_supply the droop at 1.5 V was 3.8 mV against the specification's 0.8 mV.
HOLD fell towards tap 128 through the calibration switch, whose pfet saw its gate only
0.12 V above its source when the supply is 1.62 V and HOLD holds 1.5 V, so at 125 C it
leaked about 3 nA. The case is kept as the row droop_low_supply in signoff/sirocco.toml,
with its own corner. The calibration switch is now a T-switch (doc/failures.rst), and the
table above shows 0.33 and 0.14 mV there. The first run, before the T-switch and the
slices' isolated inputs, gave 0.40 and 3.80 mV.

Comparator slice
----------------

The model bench (benches/slice_blocks.py), two mismatch samples at each corner, run with
`signoff sim benches/crossed.toml model --samples 2`.

.. list-table::
   :header-rows: 1

   * - Corner
     - Raw offset (mV)
     - Trimmed at 0.7 / 1.1 / 1.5 V (mV)
     - Trim step at 1.1 V (mV)
     - Trim range (mV)
   * - ss_cold_typical_rc
     - 6.35 to 6.65
     - 0.63 / 0.63 / 0.82
     - 0.37
     - 21.6
   * - ff_hot_low_supply
     - 7.35 to 7.65
     - 0.68 / 0.68 / **3.13**
     - 0.54
     - 32.8
   * - ss_cold_low_rc
     - 6.65
     - 0.53 / 0.48 / 0.68
     - 0.38
     - 22.0
   * - ff_hot_high_rc
     - 6.44 to 7.05
     - 0.73 / 0.58 / 0.92
     - 0.57
     - 34.8

Every slice trims with no code at either end. At ff_hot_low_supply a slice trimmed at
1.1 V is 2.8 to 3.1 mV off at 1.5 V, against the plan's 1.0 mV at every input level: the
fast, hot input pair with only 0.12 V between the input and the supply leaves the tail
and the pair little headroom, and the offset moves with level. This case is listed in
signoff/pending and is carried into the model through the offsets at 0.7, 1.1 and 1.5 V.

Not run
-------

The whole converter (convert), the ladder's settling runs and the drawn pair's bench were
not run at these corners. The controller has no process corner.
