Crossed corners
===============

The locked corners pair slow devices and high passives with the low supply and cold, and
fast devices and low passives with the high supply and hot. Each block's shortest bench
ran once, outside CI, at four crossings that the specification's ranges allow, and the droop
deck at two more. The corners are defined in benches/crossed.toml and the runs are
`make crossed`. The locked corners stay as they are.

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
   * - tt_hot_low_supply (droop deck only)
     - tt
     - 1.62 V
     - 125 C
     - typical
   * - ss_hot_low_supply (droop deck only)
     - ss
     - 1.62 V
     - 125 C
     - typical

Sampler and drivers
-------------------

The droop deck (benches/droop.sp) holds the sampler, the drivers and the whole core as
load, with the extracted pair. Its second conversion moves VIN to the other end of the range
0.2 us after the sample. Schematic sampler, run with the droop line of `make crossed` on
commit 84df3a4, which adds two corners at 1.62 V and 125 C for this deck alone
(tt_hot_low_supply and ss_hot_low_supply).

.. list-table::
   :header-rows: 1

   * - Corner
     - Droop at 0.7 V / 1.5 V (mV)
     - With VIN moved, from 0.7 V / 1.5 V (mV)
     - Pedestal at 0.7 V / 1.5 V (mV)
     - Tracking error (mV)
   * - ss_cold_typical_rc
     - 0.151 / 0.081
     - 0.150 / 0.082
     - 1.21 / 0.52
     - 0.001
   * - ff_hot_low_supply
     - 0.257 / 0.106
     - 0.165 / 0.203
     - 1.38 / 1.38
     - 0.003
   * - ss_cold_low_rc
     - 0.168 / 0.091
     - 0.168 / 0.091
     - 1.35 / 0.57
     - 0.001
   * - ff_hot_high_rc
     - 0.215 / 0.007
     - 0.215 / 0.006
     - 0.96 / 1.19
     - 0.002
   * - tt_hot_low_supply
     - 0.257 / 0.108
     - 0.245 / 0.125
     - 1.35 / 1.20
     - 0.003
   * - ss_hot_low_supply
     - 0.257 / 0.107
     - 0.257 / 0.111
     - 1.32 / 1.06
     - 0.003

Every corner holds the specification's 0.8 mV, with VIN still and with VIN moved. Two
failures at ff_hot_low_supply are kept as rows of their own in signoff/sirocco.toml, with
that corner (Design failures, Sampler):

- The first run, before the calibration switch became a T-switch, gave a droop of 3.8 mV at
  1.5 V. HOLD fell towards tap 128 through the calibration switch, whose pfet saw its gate
  only 0.12 V above its source at 1.62 V and 1.5 V on HOLD (row droop_low_supply).
- With VIN moved after the sample, the sampling switch's 0.15 um pfet, off with the same
  0.12 V, moved HOLD by 13.9 mV (from 0.7 V) and 12.4 mV (from 1.5 V) towards VIN by the fine
  decision. Its channel is now 0.18 um (row droop_moved_input, also at ff_hot). The same
  leakage acted in calibration with VIN at 1.5 V, which the convert run of rows
  trimmed_offset_low_supply and convert_low_supply covers.

Comparator slice and model
--------------------------

The model bench (benches/slice_blocks.py) with two mismatch samples at each corner, run
with the model line of `make crossed` on commit 84df3a4. The trimmed offsets are the worst of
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
     - 0.88 / 0.38 / 1.58
     - 0.37
     - 9.3
     - 0.44 / 0.47
     - 47.9 to 48.0
   * - ff_hot_low_supply
     - 6.14 to 7.13
     - 0.64 / 0.53 / **4.17**
     - 0.54
     - 14.4
     - 0.87 / **1.21**
     - 46.6
   * - ss_cold_low_rc
     - 5.91 to 6.73
     - 1.11 / 0.38 / 1.78
     - 0.38
     - 9.5
     - 0.48 / 0.44
     - 47.7 to 47.9
   * - ff_hot_high_rc
     - 6.53 to 7.33
     - 2.06 / 0.63 / 1.19
     - 0.57
     - 15.4
     - 0.77 / 0.68
     - 46.6 to 47.2

No slice or drawn comparator trims to either end of its code. The trim range is the drawn
pair's (listed as pair_trim_range). At ff_hot_low_supply the schematic slices trimmed at
1.1 V are up to 4.2 mV off at 1.5 V while the drawn pair stays within 2.5 mV, and the
model's INL there reaches 1.21 LSB against 1 LSB (sample 1), with a DNL of 0.79 and 0.87 LSB
on these two samples. This case is the project's rows dnl_low_supply and inl_low_supply,
listed in signoff/pending with their attempts. The tracking time constant at 0.9 V is 133 to
177 ns at the two slow corners (listed as tracking_tau). Every other figure holds its row or
the plan's budget, except the pedestal's change with level (listed as pedestal_change).

Drawn pair
----------

The pair bench (benches/slice_pair.py) on the extracted pair, two mismatch samples at each
corner, run with the pair line of `make crossed` on commit 84df3a4.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim codes
     - Trimmed offset at tap 128 (mV)
     - At 0.7 / 1.5 V (mV)
   * - ss_cold_typical_rc
     - 22 to 94
     - 0.18 to 0.23
     - 0.85 / -1.25
   * - ff_hot_low_supply
     - 40 to 89
     - 0.17
     - 2.15 / -2.45
   * - ss_cold_low_rc
     - 23 to 94
     - 0.18 to 0.23
     - 0.85 / -1.75
   * - ff_hot_high_rc
     - 39 to 84
     - 0.42 to 0.52
     - 4.05 / -1.75

Every run meets the specification's 1.2 mV at tap 128.

Not run
-------

The whole converter runs in CI at ff_hot_low_supply alone, calibrated with VIN at 1.5 V (bench
convert_top). It, the ladder's settling runs and the drift bench were not run at the other
crossed corners. The controller has no process corner.
