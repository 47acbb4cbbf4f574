Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the
plan, and who worked concrete cases through it by hand. A second reading of the plan added
two cases (K1 and K2). Nothing in this table was found by simulation, but each finding
names the run or test that covers it now, or says that it comes later.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 28 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A switch tail makes the pair's I/gm follow the input, so a MOS-capacitor trim set at
       1.1 V is worth about a quarter of its value at 0.7 V and nearly twice it at 1.5 V
       (ss_cold). A 10 mV raw offset trimmed at tap 128 is then about 8 mV off at both
       ends, with missing codes.
     - The tail is a current source whose gate swings between VSSA and VB, with VB from a
       resistor-fed diode. The trim is specified at tap 128 with its step within 10% from
       0.7 V to 1.5 V.
     - The model bench's block run (benches/slice_blocks.py) prints the trim step and the
       trimmed offsets at 0.7, 1.1 and 1.5 V. The dnl row comes with the model.
   * - R2
     - serious
     - Calibration strobed 23 comparators and the coarse step 15, so every coarse threshold
       sat 14 to 22 mV low, beyond the 12.5 mV overlap, and codes near 218 went missing.
     - Every strobe fires all 23 comparators. The eight that are not on a coarse tap compare
       against tap 128 and are ignored.
     - The convert bench prints overlap_margin_lsb. Coarse thresholds in the model bench
       come with the model.
   * - R3
     - serious
     - The kick on HOLD and on each reference node cancel only at the calibration level. At
       0.848 V the kick charge falls by 1.4 fC and the 47.5 LSB input reads 45.
     - The current-limited tail keeps the kick charge nearly constant, and each reference
       node carries about C_HOLD / 23 during the decision.
     - The convert inputs at 47.5 and 224.5 LSB. The kick-against-level block run comes
       with the model.
   * - R4
     - serious
     - A configuration of kind models runs no DRC or LVS, so a planted layout fault could
       never be caught, and faults aimed at convert would rerun its long runs.
     - The drawn slice pair gets its own configuration of kind analog. The faults are
       swapped trim weights (dnl), an oversized calibration switch (droop), a miswired
       crossover in the pair (LVS) and an unsigned window start (logic bench).
     - Not built yet. The pair and the four faults stand in signoff/pending.
   * - R5
     - moderate
     - At ss_cold the reference nodes that move to a new window still carry 0.8 to 1.5 mV
       of error 0.5 us later.
     - The fine strobe is at fall 2, 1.5 us after the window changes, so droop spans 2.5 us.
     - convert at tt and at ss_cold. The ss_cold run still reads one input 2 LSB off, but a
       run at tt with a four times stiffer string gave the same codes, so the cause is not
       yet known. Open, and listed in signoff/pending.
   * - R6
     - moderate
     - The first threshold budget summed to 1.6 LSB, left no DNL margin and left static
       errors out of the SNDR estimate.
     - The budget was reallocated to DNL 0.64 LSB, INL 0.9 LSB and an SNDR estimate of
       46.4 dB.
     - Rows dnl, inl and sndr, which come with the model.
   * - R7
     - moderate
     - Ladder units 0.69 um wide give 0.86 mV sigma at tap 128 against 0.5 mV.
     - Units are 1.41 um wide.
     - analog/ladder.spice uses 1.41 um. The ladder tap-error block run comes with the
       model.
   * - R8
     - moderate
     - A convert run at fixed 1 ns steps takes about 35 CPU minutes, and CI 37 to 54.
     - The convert deck sets its maximum step and reltol, faults go on short benches and CI
       aims at 40 minutes.
     - The CPU time of each convert run is printed in its log. One run at ss_cold took
       26.6 CPU minutes, over the 10-minute budget, about 3 of them in ngspice's subcircuit
       expansion (see the README).
   * - R9
     - moderate
     - ngspice gives a delivering source a negative current, so a plain v*i sum reads about
       -11 uW and passes any maximum. A signed droop is negative at one input end.
     - Power is -avg(v i) over whole conversions, and droop_mv is the size of the change.
     - tests/test_measure.py checks the power sum with a resistor of known power and with a
       sinking source. The droop deck prints an absolute value.
   * - R10
     - moderate
     - Calibration zeroes each comparator against the real tap 128, but a bracket centred on
       1.1 V counts the tap's own error as offset.
     - The readout bracket is measured from v(T128) of the same run.
     - Row trimmed_offset (benches/convert.py).
   * - R11
     - moderate
     - Six trim bits give the range and step only with less than 10% spread between corners,
       and a comparator beyond the range ends at a code end unreported.
     - Seven bits, 18 calibration cycles and a TRIM_SAT output.
     - Row calibration_cycles and the trim_sat line of convert.
   * - R12
     - moderate
     - With the input near 0.7 V through reset, HOLD starts 0.4 V from tap 128 and the first
       trial leaves up to 0.64 mV of error.
     - Reset holds CAL high, TRACK low and the references on tap 128.
     - convert at ss_cold, whose first input is near the bottom of the range.
   * - R13
     - minor
     - Verilator loads reset values only when a clock edge finds reset low, so a reset that
       ends before the first edge leaves CAL low.
     - Benches hold RST_N low across two or more rising edges and release it between edges.
     - The convert bench holds RST_N low across three edges. The Icarus reset test comes
       with the logic bench.
   * - K1
     - serious
     - When the input crosses a coarse boundary, 16 slices change their fine decision
       together. A slice's HOLD-side drain falls further when it reads 1, so the charge
       kicked back into HOLD depends on the decisions, and 1 fF of gate-drain capacitance
       with 0.4 V between the drains moves HOLD by 3.2 mV.
     - Neutralise the input pair, measure the HOLD kick against the number of ones at
       every corner, and carry it in the model.
     - Still open. A block run of one slice at tt gave 0.17 to 0.19 fC of
       decision-dependent charge a slice (about 1.4 mV on HOLD for 16 slices). Matched
       neutralisers (w=4, l=0.15) brought it under 0.006 fC but cost about 10% in decision
       time, energy and trim step, so they wait for the model's DNL run. Listed in
       signoff/pending.
   * - K2
     - moderate
     - End inputs at 1.5 and 254.5 LSB cannot show an error towards the nearer end, because
       the output clips at 0 and 255 within 1 LSB of the ideal code.
     - The end inputs are 3.5 and 252.5 LSB (ideal codes 3 and 252), so a 2 LSB error in
       either direction is visible.
     - benches/convert.py and tests/test_measure.py.
