Crossed corners
===============

The locked corners pair slow devices and high passives with the low supply and cold, and
fast devices and low passives with the high supply and hot. Each block's shortest
bench ran once, outside CI, at four crossings that the specification's ranges allow. The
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
load, with the extracted pair. Schematic sampler, run with the droop line of `make crossed` on
commit 8ecf70d (the design of the CI run of 89f9883).

.. list-table::
   :header-rows: 1

   * - Corner
     - Droop at 0.7 V / 1.5 V (mV)
     - Pedestal at 0.7 V / 1.5 V (mV)
     - Tracking error (mV)
   * - ss_cold_typical_rc
     - 0.152 / 0.083
     - 1.21 / 0.82
     - 0.001
   * - ff_hot_low_supply
     - 0.325 / 0.132
     - 1.35 / 1.65
     - 0.004
   * - ss_cold_low_rc
     - 0.169 / 0.093
     - 1.35 / 0.91
     - 0.001
   * - ff_hot_high_rc
     - 0.276 / 0.067
     - 1.14 / 1.53
     - 0.003

Every corner holds the specification's 0.8 mV. At ff_hot_low_supply the first run, before
the calibration switch became a T-switch and before the slices' inputs were isolated, gave a
droop of 3.8 mV at 1.5 V. HOLD fell towards tap 128 through the calibration switch, whose
pfet saw its gate only 0.12 V above its source when the supply is 1.62 V and HOLD holds
1.5 V, so at 125 C it leaked about 3 nA. The case is kept as the row droop_low_supply in
signoff/sirocco.toml, with its own corner (Design failures, Sampler).

Comparator slice and model
--------------------------

The model bench (benches/slice_blocks.py) with two mismatch samples at each corner, run
with the model line of `make crossed` on commit 8ecf70d. The trimmed offsets are the worst of
the 23 comparators, the drawn pair included; DNL, INL and SNDR come from the model on each
sample's block parameters.

.. list-table::
   :header-rows: 1

   * - Corner
     - Raw offset (mV)
     - Trimmed at 0.7 / 1.1 / 1.5 V (mV)
     - Trim step at 1.1 V (mV)
     - Trim range (mV)
     - DNL / INL (LSB)
     - SNDR (dB)
   * - ss_cold_typical_rc
     - 6.11 to 6.73
     - 0.72 / 0.33 / 1.48
     - 0.37
     - 9.3
     - 0.52 / 0.57
     - 47.8 to 47.9
   * - ff_hot_low_supply
     - 6.12 to 7.32
     - 0.62 / 0.53 / **4.23**
     - 0.54
     - 14.3
     - 0.87 / **1.18**
     - 46.3 to 46.4
   * - ss_cold_low_rc
     - 6.11 to 6.73
     - 0.99 / 0.38 / 1.80
     - 0.38
     - 9.5
     - 0.55 / 0.64
     - 47.6 to 47.9
   * - ff_hot_high_rc
     - 6.51 to 7.52
     - 2.08 / 0.68 / 1.17
     - 0.57
     - 15.3
     - 0.66 / 0.60
     - 46.9 to 47.3

No slice or drawn comparator trims to either end of its code. The trim range is the drawn
pair's (listed as pair_trim_range). At ff_hot_low_supply the schematic slices trimmed at
1.1 V are up to 4.2 mV off at 1.5 V while the drawn pair stays within 1.7 mV, and the
model's INL there reaches 1.18 LSB against 1 LSB (sample 1) with a DNL of 0.83 and 0.87 LSB.
This case is the project's rows dnl_low_supply and inl_low_supply, which miss in the CI run
of 89f9883 and are listed in signoff/pending with their attempts. The tracking time
constant at 0.9 V is 136 to 181 ns at the two slow corners (listed as tracking_tau). Every
other figure holds its row or the plan's budget.

Drawn pair
----------

The pair bench (benches/slice_pair.py) on the extracted pair, two mismatch samples at each
corner, run on commit 8ecf70d with a scratch configuration of the same corners as
benches/crossed_pair.toml, which the pair line of `make crossed` now runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim codes
     - Trimmed offset at tap 128 (mV)
     - At 0.7 / 1.5 V (mV)
   * - ss_cold_typical_rc
     - 21 to 93
     - 0.13 to 0.18
     - 0.55 / -0.85
   * - ff_hot_low_supply
     - 39 to 87
     - 0.27 to 0.37
     - 1.65 / -1.64
   * - ss_cold_low_rc
     - 22 to 93
     - 0.18
     - 0.65 / -0.65
   * - ff_hot_high_rc
     - 37 to 83
     - 0.22 to 0.32
     - 3.65 / -1.05

Every run meets the specification's 1.2 mV at tap 128.

Not run
-------

The whole converter (convert), the ladder's settling runs and the drift bench were not run at
these corners. The controller has no process corner.
