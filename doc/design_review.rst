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

Review of the first landing
---------------------------

The whole converter of the first landing was read as netlists and waveforms and rerun at
tt and ss_cold, and a second reading of the changed plan worked the string and the sampler
through by hand. These findings changed the design as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 28 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - The sampler was a bootstrapped nfet where the specification names a transmission
       gate. The 50 ns tracking budget that led there was wrong, because TRACK is high for
       1 us and 125 ns of time constant is enough.
     - A transmission gate of a 13/0.15 um nfet_01v8_lvt and a 14/0.18 um pfet_01v8, at
       most 51 kOhm at ss_cold (near 0.97 V). The calibration switch's HOLD side is an exact
       copy, in a T-switch that stops its leakage at the fast corner with the low supply, and
       the 0.2 pF input capacitor is gone.
     - A sampler deck with the 23 slices' load (scratch, not committed) at ss_cold:
       1 us after a step from 1.489 V to 0.948 V HOLD is 0.69 mV short, and 1.4 mV after
       one from 0.71 V to 1.0 V. The droop rows, and convert.
   * - V2
     - serious
     - At ss_cold the tap gates (0.42/0.35 nfet with 0.84/0.35 pfet) measured 1.1 to
       8.9 MOhm between 0.85 and 1.0 V, and the reference nodes of slices 0 to 3 were 8 to
       18 mV off their taps at the fine strobe for the 47.5 LSB input, which read 45.
     - Tap switches of a 1/0.15 um nfet_01v8_lvt with a 2/0.15 um pfet_01v8 (0.43 MOhm at
       worst). One boundary input of convert moved to 79.5 LSB (0.948 V).
     - Tap-settling block runs at ss_cold on scratch decks (not committed), windows 4 to 6
       and 9 to 11: 0.27, 0.073, 0.021, 0.039, 0.038 and 0.029 mV at the strobe. Window 4
       misses the 0.1 mV budget, because the reference isolation switch (0.84/0.15 um
       nfet_01v8 with a pfet) measures up to 1.2 MOhm near 0.88 V; an lvt nfet there gave
       0.11 mV, but a wide lvt switch put more level-dependent charge on REF and HIN than
       the trim can follow (doc/failures.rst), so the switch stays as it was. Listed in
       signoff/pending. convert at tt and ss_cold reads the 47.5 LSB input as 47.
   * - V3
     - serious
     - The comparators far from the input decide first, and their decision-dependent kick
       moved the shared HOLD by up to about 2 mV while the comparators at the input were
       still deciding, so codes read one high with few ones in the window and one low with
       many.
     - Matched neutralisers on every input pair (XNH1, XNH2 on the HOLD side, XNR1, XNR2
       on the reference side, 2/0.45 um nfet_01v8_lvt with drain and source on the opposite
       drain) halved the shift but left most of it, because each pair's gate charge follows
       its common source node. Each slice now isolates its own input (HIN) from HOLD for the
       strobe with a copy of its reference switch (0.84/0.15 um nfet_01v8 and pfet_01v8),
       and HIN carries the slice's share of the hold capacitor (92 fF, as REF), so a
       comparator never sees the others' decisions. The sampler has no capacitor of its
       own.
     - A 23-slice block run on scratch decks (not committed) before the isolation: 5.5 mV
       with the landed slice and 3.1 mV with neutralisers (tt) against 0.3 mV; a scratch
       netlist with isolated inputs gave 0.012 mV. The block run was not repeated on the
       final netlists (listed in signoff/pending). convert with the extracted pair reads
       every input within 1 LSB at tt, ss_cold and ff_hot with three samples each, and
       both drawn comparators trim within the range (CI run of 8fbbeb4).
   * - V4
     - serious
     - One convert run took 1,479 s of ngspice CPU at ss_cold against 600 s, and the whole
       sign-off run was far over the time that CI must keep to.
     - The bench's .spiceinit now sets ngbehavior=hsa and ng_nomodcheck (set-up from 270 s
       to 16 s), the readout takes one settling and four bracket steps, the transient uses
       trapezoidal steps with bypass and a 50 ns maximum, and xtrtol=3 undoes ngspice's
       trtol of 1 for circuits with an XSPICE device (see doc/failures.rst).
     - Each convert log prints ngspice's accounting: 907 to 1,086 s with eight runs at once
       in the CI run of 8fbbeb4, against 1,335 to 1,691 s in the CI run of b42d95e, and
       53 min 13 s for the whole .ci/run. Both stay listed in signoff/pending.
   * - V5
     - moderate
     - The slice block bench drove HOLD through an ideal switch.
     - HOLD is driven through the sampler's transmission gate scaled to one slice's share
       (0.57/0.15 um lvt nfet, 0.61/0.18 um pfet), with HOLD read as held. The whole switch
       on a 1/23 share weighed its level-dependent capacitance 23 times and moved the
       trimmed offsets at 0.7 V and 1.5 V by 1 to 3 mV.
     - The model bench (benches/slice_blocks.py) and the drift bench.
   * - V6
     - serious
     - A window change moves the mean of the 23 reference nodes by up to 125 mV on 3.2 pF
       through a string whose Thevenin resistance is near 58 kOhm, 186 ns on its own.
     - Ladder units of about 500 Ohm, 2.85 um wide (about 5 uW), sized together with the
       tap switches of V2.
     - The tap-settling runs of V2, and convert.
   * - V7
     - serious
     - A transmission gate sized for tracking puts a pedestal on HOLD that rises towards
       1.5 V, where calibration at 1.1 V does not see it.
     - Charge dummies in the sampler (9/0.15 um lvt nfet and 2.6/0.5 um pfet, each
       turned on a stage after its own device opens), sizes fitted to a flat pedestal
       from pedestal block runs.
     - The model bench's pedestal at 0.7, 0.9, 1.1, 1.3 and 1.5 V: the change about 1.1 V
       is at most 0.58 mV (ss_cold, 1.5 V) against 0.4 mV, listed in signoff/pending.
   * - V8
     - serious as planned, covered
     - A reference node tied to its tap during the decision near either end of the string
       loses its kick within a nanosecond while HOLD keeps its own.
     - Each reference node stays isolated from its tap for the strobe.
     - The convert inputs at 3.5 and 252.5 LSB.

Review of the corners and the drawn pair
----------------------------------------

The plan for the model, the logic and CI was read against the landed converter and worked
through with short calculations (W1 to W6). W7 and W8 came from inputs that no bench of the
project had tried, run through the landed converter.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 28 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - serious
     - A model with a linear trim and its own search trims out the shift that swapped trim
       weights leave, so DNL does not move and a trim-weight fault passes, while the
       transistor search leaves 1.5 to 8.5 mV.
     - The model's thresholds are the block run's trimmed offsets, measured at the code that
       the transistor search reached, plus the noise that the model's own calibration
       freezes into each trim. The fault aims at a DNL row at tt with two mismatch samples.
     - fault_trim_weights (tests/faults/trim_weights.patch) on row dnl_two_samples, which
       reads 0.47 and 0.51 LSB without it: 1.46 and 1.53 LSB, with trimmed offsets of 6.2 to
       7.0 mV at tap 128, caught in the CI run of 89f9883.
   * - W2
     - moderate
     - ff at 1.62 V and 125 C lies inside the specification's ranges, and there a slice
       trimmed at 1.1 V read 4.08 mV off at 1.5 V, mostly a shift common to all comparators.
     - Project rows dnl, missing_codes, inl and sndr at ff_hot_low_supply with three samples.
     - The project's rows at ff_hot_low_supply in the CI run of 89f9883: no missing codes and
       an SNDR of 45.7 to 46.4 dB, met; a DNL of 0.83 to 1.22 LSB and an INL of 0.88 to
       1.18 LSB, not met, because there the drawn comparators stay within about 1.7 mV at
       1.5 V while the schematic slices sit near -4 mV. Three attempts on the schematic slices
       left it (Design failures, Comparator slice), and both rows are listed.
   * - W3
     - serious
     - Each decision carries comparator noise and two kT/C samples of 92 fF, and calibration
       freezes one decision a bit into every trim, which the noiseless transistor rows cannot
       see.
     - The model carries decision noise at every strobe and the frozen calibration error in
       every threshold, and prints the trimmed offset with that error.
     - Row trimmed_offset_noisy (stretch, 1.2 mV): up to 1.16 mV at tt, 1.28 mV at ss_cold
       and 1.47 mV at ff_hot over three samples in the CI run of 89f9883, listed. One attempt, a majority of three
       strobes on the last trim bit on a scratch copy of the controller, left the worst
       trimmed offset as it was over 40 noise seeds (Design failures, Controller and
       co-simulation).
   * - W4
     - moderate
     - The 23 HIN isolation switches sit in the tracking path, and at ss_cold HOLD tracked a
       100 mV step into 0.948 V with about 230 ns against 125 ns.
     - The convert input at 79.5 LSB follows the 252.5 LSB input, and the model tracks with
       the block run's time constant at 0.7, 0.9, 1.1, 1.3 and 1.5 V.
     - In the CI run of 89f9883 convert reads 79.5 LSB as 79 at every corner and sample. The
       model bench gives 173 to 204 ns at 0.9 V at ss_cold and 24 to 30 ns at tt and ff_hot,
       and the sndr row holds at 47.1 dB or more, so the switches stay as they are and the time constant is listed
       against the plan's 125 ns.
   * - W5
     - moderate
     - Nine model runs, nine fault reruns on dnl and the agreement's block runs take CI to
       about 70 to 85 minutes on 8 cores.
     - The trim-weight fault reruns two model runs, and .ci/run stays under 90 minutes.
     - The trim-weight fault reruns the two model runs of row dnl_two_samples. A model run
       takes 614 to 838 s of CPU, after its slice strobes end at the latch's decision, the
       drawn pair's parallel units are merged and the trim's ends at 0.7 and 1.5 V are taken on
       three slices. Convert runs wait for memory slots while the sign-off run takes twice as
       many jobs, so the last two convert runs no longer wait behind the model runs. A .ci/run
       of 89f9883 on a clean clone took 82 min 19 s; the plan's 40 minutes stays listed as
       ci_time.
   * - W6
     - moderate
     - A -1 dBFS sine never reaches codes 0 to 13 and 242 to 255, so a code-density DNL from
       it counts 28 missing codes or skips the end windows.
     - DNL, INL and missing codes come from a ramp that runs 4 LSB past both references, at
       64 conversions a code; the sine serves SNDR only.
     - tests/test_linearity.py, and the dnl, missing_codes and inl rows.
   * - W7
     - serious
     - At tt and ff_hot without mismatch, inputs near 0.878 V (56.6 and 57.4 LSB) read 55,
       because the drawn comparators 11 and 12 decided about 7 mV off there.
     - Each isolation gate has an inverter of its own from CLKS beside its switch, loaded by
       a 0.84/4.5 um MOS capacitor of about 30 fF, about twice a drawn gate's wiring (8.4 to
       8.7 fF extracted), and strobe_b drives only the tail's late phase, with the same
       load (Design failures, Drawn slice pair).
     - The convert bench with inputs 56.6 and 57.4 LSB at tt and ff_hot without mismatch on
       the netlists and layout of 3a441ab, outside CI: 56 and 57 at both corners. The pair
       bench prints the drawn comparators' trimmed offsets at five levels at every corner,
       and the model takes comparators 11 and 12 from the extracted pair.
   * - W8
     - serious
     - At ff, 1.62 V, 125 C the sampling pfet leaked HOLD towards a VIN that moved after
       sampling, 13.9 mV by the fine decision.
     - A 0.18 um pfet channel, the switch widened, the dummies refitted.
     - Rows droop_moved_input, trimmed_offset_low_supply and convert_low_supply.
