Design failures
===============

Each failure met while building the converter, with its cause and its fix.

Sampler
-------

Transmission gate too weak at ss_cold (first landing)
   At 1.62 V and -40 C both devices of a 1 um transmission gate are nearly off around
   0.95 V (about 150 kOhm), against a 50 ns tracking budget, so the first landing used a
   bootstrapped nfet. The budget was wrong: TRACK is high for 1 us, and 125 ns of time
   constant is enough. The sampler is now an 11/8 um transmission gate (46 kOhm at worst).

Pedestal change with half-size dummies
   Dummies of 3.3/6.6 um on a 6.6/13.2 um gate left 0.71 mV (tt) and 1.35 mV (ff_hot) of
   pedestal change at 1.5 V, because the share of channel charge that lands on HOLD differs
   between corners, and no pair of dummy widths balanced all three. An nfet-heavy gate
   (11/8 um), faster local edges and dummies that turn on a stage after their own device
   opens brought the worst change to 0.36 mV. Opening the pfet first made it worse (-1.3 mV
   at ff_hot, 0.7 V).

Whole switch on one slice's share
   Driving one slice's 2 pF / 23 share of HOLD through the whole sampling switch weighed the
   switch's level-dependent capacitance 23 times and moved the block bench's trimmed offsets
   by about -1 mV at 0.7 V and +2.8 mV at 1.5 V. The bench now uses the gate scaled to one
   slice's share.

Bottom plate grounded too early (bootstrapped sampler, replaced)
   Grounding the bootstrap capacitor's bottom plate with the gate discharge dragged VIN and
   HOLD down (-2.7 mV pedestal at tt). The bottom plate was released only once the gate was
   low.

Pedestal wrong at default tolerances
   With ngspice's default tolerances the pedestal came out -1.4 mV instead of the converged
   -0.48 mV. The droop deck sets reltol=1e-4, vntol=1e-9, abstol=1e-15 and chgtol=1e-17.

Calibration switch leaking at the fast corner with the low supply
   At ff, 1.62 V and 125 C, with HOLD at 1.5 V and tap 128 at 1.1 V, the calibration
   switch's pfet had its gate only 0.12 V above its source and leaked about 3 nA, a droop of
   3.8 mV. The calibration switch is now a T-switch. Its HOLD side is still the exact copy of
   the sampling switch, a 12/0.25 um pfet stopper joins tap 128 to the middle node, and a tie
   holds the middle node at HOLD through every conversion, so the copy never has a voltage
   across it. The droop deck then gave 0.47 and 0.65 mV at that corner and 0.50 and 0.61 mV
   at ff_hot (helper block runs with a 1 pF central capacitor, before the return to 92 fF
   inputs).

Stopper too weak or too narrow
   A 1/1 um pfet stopper measured 1.8 MOhm at 1.1 V at ss_cold, so calibration could not
   settle, and a 0.15 um channel leaks 1.2 nA per um at ff, 1.62 V, 125 C. At 0.25 um the
   channel leakage is negligible. A 3/0.25 um stopper measured 85 kOhm, not the 35 kOhm
   scaled from a wider one, and left 0.24 mV at ss_cold in the calibration pedestal; at
   12 um it leaves 0.015 mV.

The exact copy never matched a sample
   The old calibration switch sat between HOLD and tap 128, which carries about 1 pF of
   reference nodes, while the sampling switch sees VIN behind 10 kOhm and about 45 fF, and
   their pedestals differed by 0.67 mV at tt. The T-switch's small middle node, with the tie
   pfet's width set by a pedestal block run, brings the difference to 0.061 mV or less at tt,
   ss_cold and ff_hot.

Sampling switch leaking towards a moved input
   At ff, 1.62 V and 125 C the sampling switch's 8/0.15 um pfet, off with its gate only
   0.12 V above a 1.5 V input, leaked about 7.5 mV/us into the hold capacitor whenever VIN
   and HOLD differed. The droop deck's conversion with VIN moving to the other end of the
   range 0.2 us after the sample moved HOLD by 13.9 mV (from 0.7 V) and 12.4 mV (from 1.5 V)
   to the fine decision, and with VIN at 1.5 V through calibration every trim code rose by 2
   (schematic slices) or 5 (drawn pair) against a run with VIN at 0.71 V. No bench had
   moved VIN at the low supply and 125 C: the droop deck held VIN at the sampled level, and
   the convert bench calibrates with VIN near 0.7 V and runs at 1.62 V only at ss_cold.

   The pfet's channel is now 0.18 um, the next bin of the kit's model, which cuts the leakage
   by more than an order of magnitude, and the switch is widened (14 um pfet, 13 um lvt nfet)
   to stay near its old resistance near 1 V at ss_cold. The droop deck's moved-input
   conversion then gives 0.17 and 0.20 mV at that corner. Two sizings were left out:

   - a 10/0.18 um pfet with the 11 um nfet and a 3/0.18 um pfet dummy: the pedestal stayed as
     flat as before, but the switch reached 66 kOhm near 0.97 V at ss_cold (46 kOhm before),
     and a step from 0.71 V to 1.0 V was 3.4 mV short after 1 us of tracking (0.44 mV
     before);
   - the 14/0.18 um pfet with a 9/0.15 um nfet dummy and a 5.5/0.18 um pfet dummy: at ff,
     1.62 V, 125 C the held level at the fine strobe bowed 0.41 mV below the line between
     0.7 V and 1.5 V at 1.1 V (0.21 mV before), and the model bench's INL there rose from
     1.175 to 1.287 LSB on sample 1. Over six noise seeds of that sample the model averaged
     1.27 LSB against 1.11, so the rise is not the noise of one seed.

   The pfet dummy is now 2.6/0.5 um. Its long channel takes its charge near the top of the
   range, which brings that bow back to 0.21 mV and the model's DNL and INL there to 0.79 to
   1.23 and 0.84 to 1.21 LSB (1.215 and 1.175 at worst before). The held level now bows
   upwards by up to 0.47 mV at 0.9 V at tt (0.22 mV before), and the model's SNDR at ff_hot
   fell from 47.1 to 46.0 dB at worst, still within its row. The tracking error of the step
   to 1.0 V is 1.4 mV. Resistances, steps and bows come from sampler decks with the 23
   slices' load (scratch, not committed), and the model figures from `signoff sim` of the
   model bench on commit 84df3a4.

Drivers
-------

Slow strobe edge
   CLKS rose in 1.9 ns at tt with a 1.5/3 um output stage into 0.45 pF. The stage is now
   2/4.5 um.

Comparator slice
----------------

Tail gate switched from VB
   Switching the tail devices' gates between VSSA and VB drew their gate charge from the
   shared VB at every strobe. With 23 slices VB fell 58 mV and decisions took 88 ns. The
   tail gates now sit on VB all the time and a series switch on a delayed strobe closes
   the tail.

Reference node driven during the decision
   With REF held by the tap while HOLD floats, REF recovered from the kick through the
   ladder and HOLD did not, which gave an offset near -10 mV that moved with input level
   and tap impedance. REF is now isolated from the tap during the strobe, with an injection
   dummy on HOLD, leaving a 0.4 mV bowl over the range at tt.

NAND latch on the comparator outputs
   The NAND inputs loaded the outputs differently in each latch state and gave 1.1 mV of
   hysteresis. Inverters now isolate the outputs from a NOR latch (0.02 mV).

One-sided trim array
   A switched array on the reference side against a fixed array on the HOLD side could not
   reach -20 mV at ss_cold within the energy budget, and a switched MSB left a gap of 2.4 to
   5.3 mV that changed with corner. The trim now moves identical units from one side to
   the other.

Trim unit length
   A unit 0.15 um long gave too small a step for the range at ss_cold, and 0.25 um too large
   a step at ff_hot. The unit is 0.42/0.2 um.

Multi-finger tail device
   A single tail device with nf=6 failed the BSIM4 parameter check (negative Dsub and
   Pclm). The tail is six separate 1 um devices.

Slow regeneration at 1.5 V on ss_cold
   With regular nfets in the cross-coupled pair, decisions at 1.5 V input on ss_cold took 110
   to 135 ns and the offsets moved by up to 17 mV. The regeneration nfets are lvt and the
   tail has six fingers (about 60 ns).

Crowbar in the output inverters
   The slow, current-limited output edge let the output inverters waste 39 fC a decision.
   Long-channel inverters brought the energy at 1.1 V from 0.46 to about 0.41 pJ.

Floating source node of the pair
   In the whole converter HOLD moved 6 to 11 mV between the sample and the fine strobe at
   ff_hot, against a leakage droop of 0.03 mV. The pair's common source floated during reset
   and recovered slowly after each strobe, so its voltage at the fine strobe differed from
   that at the sample, and 23 pairs coupled the difference into HOLD through their
   gate-source capacitance. A pfet now pulls the common source to VDDA during reset, and the
   droop deck gives 0.06 mV.

Neutralisers leave most of the kick against the number of ones
   With HOLD held and the reference moved, each slice drew a charge from HOLD in proportion
   to the difference of its inputs, about 11 fF before neutralising and 4.5 fF after. It
   comes from the pair's gate charge following the common source node, not from the drains.
   The 23 slices pulled the floating HOLD towards the mean of their references while each
   isolated reference followed only its own pair, which spread the fine thresholds about
   the window centre by 3.1 mV between t = 2 and t = 21 at tt. Each slice now isolates its
   own input (HIN) from HOLD for the strobe, as it isolates REF from its tap, and carries
   its share of the hold capacitor on HIN. A convert run at tt with 23 schematic slices
   (scratch configuration, commit ee8038f) then read all six inputs exactly, with every
   comparator at trim code 69.

Half the input capacitance with a central hold capacitor
   To keep HOLD stiff while the 23 input switches open, one trial put 1 pF on HOLD with 46 fF on
   each HIN and REF. The pair's common node falls from VDDA to ground in every strobe, and
   on 46 fF that kicked HIN and REF down by about 0.6 V in common mode, so any difference
   between the two nodes became tens of mV: the drawn pair trimmed to code 127 in the pair
   bench (10.2 mV left at tt). Each input node carries 92 fF again and HOLD has no
   capacitor of its own.

Delayed closing of the input switches
   A switch that closes on a node still carrying the decision's kick draws a different
   channel charge from the one it gave at opening. One trial gated the input switches with
   NOR(CLKS, late strobe) so that they would close after the common node had recovered, with
   the tail moved two stages later. At ff_hot the switches were still conducting when the
   tail turned on, within the slow CLKS edge, and the droop at 0.7 V was 8.4 to 8.9 mV, so
   the gating was dropped. The droop that led to the trial came from the layout (below).

Junction leakage of the input switches
   The 23 lvt input switches put about 20 um2 more nfet junction on HOLD, and the droop at
   ff_hot rose from 0.42 to 0.84 mV (junction leakage of about 44 pA/um2 at 125 C, fitted
   from the two runs). Narrowing the nfets to 0.84 um was tried and dropped with the 46 fF
   inputs. The sampler now carries a leakage-return pfet whose well junctions return part of
   the current (below).

Reference settling in window 4 at ss_cold
   The reference isolation switch (0.84/0.15 um nfet_01v8 with a pfet) reaches 1.2 MOhm near
   0.88 V at ss_cold, so each reference node lagged its tap by 130 to 190 ns and window 4
   ended 0.27 mV off. An lvt nfet of the same size gave 0.11 mV. The string itself also
   settles about twice as slowly as its Thevenin resistance times the 23 reference nodes,
   because the wire and off-switch capacitance of all 255 taps settles with it. Open.

Wide lvt input switches
   With 1.5/0.15 um lvt nfets in both input switches (HIN and REF), a model-bench run of two
   slices without mismatch at ff_hot gave 2.2 mV of trimmed offset at 0.7 V, against 1.3 mV
   with 0.84/0.15 um nfet_01v8, and convert at ff_hot with schematic slices read 3.5 LSB as
   2 and 47.5 LSB as 46. The wide switch's channel charge splits unevenly between the
   floating input node and the far side (HOLD or the tap), and the split moves with the
   level. Both switches are 0.84/0.15 um nfet_01v8 again.

Strobe glitch at the rising clock edge
   EN changes about 1.4 ns after the rising clock edge and the clock edge takes 2 ns, so the
   strobe could fire briefly at the edge while TRACK was opening, and the glitch kicked HOLD
   during the sample (a -9.7 mV pedestal at ff_hot). EN now passes a slow inverter chain in
   the drivers before the strobe gate.

Offset bow at the fast corner with the low supply (W2)
   At ff, 1.62 V and 125 C the schematic slices' trimmed offsets at 1.5 V sit at -2.9 to
   -4.1 mV over three mismatch samples, while the drawn comparators 11 and 12 sit within
   0.6 mV of zero there. The model then makes the codes beside the drawn pair near the top
   of the range wide or narrow, with a DNL of 0.84 to 1.26 LSB and an INL of 1.03 to 1.25 LSB
   against 0.9 and 1 LSB. The bow is common to the schematic slices, with a spread of about
   0.4 mV, so it is a gain error of about 1 LSB at the top for them alone. Three attempts on
   scratch copies of the third sample's netlist, each a model-bench run at that corner:

   - twelve tail mirror copies in place of six: DNL 1.21, INL 1.22 LSB, and the bow of the
     schematic slices unchanged (-2.8 to -4.8 mV);
   - an input pair of 8/1 um in place of 4/0.5 um: DNL 1.21, INL 1.10 LSB, bow -2.7 to
     -4.3 mV;
   - the drawn slice's extracted wiring on the schematic slice's drains, outputs, latch
     inputs and common node: DNL 1.26, INL 0.99 LSB, bow -2.9 to -4.0 mV.

   Without them that sample reads 1.26 and 1.03 LSB. None moved the schematic slices toward
   the drawn pair, so the difference lies elsewhere, in the drawn input and isolation wiring
   or in the two benches that measure them (the slice bench and the pair's own deck). The
   rows stay listed in signoff/pending.

Drawn slice pair
----------------

HOLD coupled to the strobe clock
   The first routed pair ran long HOLD, CLKS and VB tracks side by side (HOLD to CLKS
   23.8 fF). Its bench saturated both trims. HOLD, REF and the comparator's inner nodes got
   their own tracks between grounded shields.

Reading the drawn pair too early
   Each drain carried 52 to 57 fF of wiring, and the drawn comparators separated their
   outputs only 80 to 120 ns after the strobe near threshold, so the pair bench read CMP
   mid-swing 120 ns after the strobe. It now reads at the end of the strobe's half period.

Reference node coupled to the strobe and the drains
   REF picked up 4 to 5 fF of wiring coupling from CLKS, strobe_b, common and ref_drain.
   REF floats on about 95 fF during the decision, so this was worth tens of mV. REF now runs
   on its own li band and met1 spine under grounded covers, and its devices' contacts sit
   further from the gate (0.3 fF left).

HOLD coupled unequally to the two drains
   HOLD's wiring coupled 1.6 fF more to ref_drain than to hold_drain, because each XNH
   neutraliser gate has ref_drain on both sides and the HOLD gate wiring ran beside its
   drain wires. That is a decision-dependent kick of about 1.1 mV a drawn slice. HOLD now
   has its own shielded band and the neutraliser contacts are set back, which leaves
   0.01 fF.

Unequal wiring on the two sides of each comparator
   The REF side's drains and outputs carried 4 to 5 fF more wiring than the HOLD side's,
   mostly because its tracks sat higher and its vertical wires were longer. Both wires of
   each pair now share rows, spines and column heights, which leaves -0.67 and -1.37 fF on
   the drains and 0.3 fF on the outputs.

Whole switches on the pair bench's share of HOLD
   With the transmission-gate sampler, the pair bench's copies of the whole sampling and
   calibration switches on two slices' share of HOLD weighed their charge and
   level-dependent capacitance 11.5 times, and both trims ended at code 127 with the drawn
   and the schematic pair alike (up to 12.8 mV after trim). The bench now uses the sampler's
   gate scaled to two slices' share, and the pair reads 0.28 mV or less at tt.

Drawn pair far off in the whole converter
   In convert at tt and ss_cold both drawn comparators ended calibration at trim code 0 while
   the 21 schematic comparators ended at 81 to 85, so the inputs near taps 128 and 144
   converted up to 28 LSB off. The drawn comparators carry 50 to 70 fF of wiring on each
   drain and 35 to 40 fF on each output, so they decided later than the 21 schematic ones and
   were still deciding when those had kicked the shared HOLD. A convert run at tt with
   schematic slices 11 and 12 given 60 fF on each drain, 35 fF on each output and 25 fF on
   each latch input reproduced it. With each slice's input isolated for the strobe and the
   pair redrawn (below), the drawn comparators trim to codes 48 to 110 at every corner and
   sample and read within 0.6 mV after trim, and every input converts within 1 LSB (CI run
   of b42d95e).

Capacitors of the redrawn pair overlapping
   With two banded nets in each slice, the script placed each capacitor to the left of its
   own spine, and the HIN and REF capacitors overlapped. Each capacitor now extends away
   from the slice's other spine, and the two of a slice share one bottom plate (capm.11).

HOLD coupled to HIN through the switch's own contacts
   HOLD coupled 0.066 fF to each slice's HIN through the input switch's contacts. Setting the
   contacts 2.9 um farther apart brought it to 0.046 fF, but made each switch diffusion about
   ten times the schematic's (4.425 against 0.435 um2 for the 1.5 um lvt switches of the
   time), and at ff_hot the extra junction on HOLD raised the converter's droop at 0.7 V from
   0.50 mV with the schematic pair to 0.92 mV with the drawn one. The switches now have the schematic's diffusion, and a single licon with narrow
   li carries each contact out to the old metal positions. HOLD couples 0.063 fF to each
   HIN, above the coupling report's 0.05 fF, where full contact columns gave 0.110 fF.

HOLD left unshielded in the redrawn pair
   Once HIN took HOLD's band, HOLD ran as an ordinary track beside CLKS (8.57 fF) and SELB0
   (9.23 fF). HOLD holds the sample on 2.1 pF for 2.5 us, and SELB0 falls at the window
   change for inputs near 0.7 V, so the droop deck with the drawn pair gave 7.5 to 8.4 mV at
   0.7 V and ff_hot against 0.50 mV with the schematic pair, and the 3.5 LSB input read 1 in
   convert at tt. Each HOLD contact now rises on its own shielded riser to a met3 join above
   the channels, between VSSA met3 wires, and HOLD couples at most 0.008 fF to any moving net
   and 0.023 fF in all (extraction of commit 4021ee5).

Bare risers on HOLD
   The first HOLD risers ran bare met2 beside the switch's gate column, 0.195 fF to CLKS and
   0.086 fF to each strobe_b, and the HIN and REF spine pads 0.8 um above the join added
   0.022 fF each. Grounded met2 strips on both sides of each riser and a VSSA met3 wire
   between the join and the pads brought these to 0.009, 0.004 and nearly zero.

HIN and REF wired unequally
   The redrawn pair gave each HIN 45 fF of wiring against 38 to 39 fF on REF. A strobe kicks
   both by about 0.3 V in common mode, so the difference left the drawn comparators about
   15 mV off before trim (codes 95 to 111 against about 70). HIN's shielded bands started
   farther from the spines than REF's, because of the neutralisers left of the input pair and
   HOLD's switches left of REF's. HOLD's switches now have a row of their own that ends as
   REF's switch row does, and every band of a row starts at the farthest stub of either net,
   which leaves 0.30 and 0.33 fF between HIN and REF.

Drawn slices beyond the trim range in the pair bench
   In the CI run of b42d95e the pair bench's fixed-seed sample 3 left slice B at trim code
   127, 1.77 mV off after trim at tt and 3.82 mV at ss_cold, and the drawn slices took trim
   codes 21 to 127 against 49 to 86 for the schematic ones. The spread in codes came from a
   short trim step, not from a wider offset. A bench that reads both slices' offsets at
   fixed codes (0, 32, 64, 96 and 127, tt, no mismatch) gave -7.5 to +8.7 mV for the drawn
   slice A and -27.1 to +29.1 mV for the schematic pair, and -11.1 to +13.4 mV for the
   schematic pair with 60 fF added to each drain. Each drawn drain carried 66 to 72 fF of
   wiring (58 fF to ground on slice A), which the trim capacitors' charge must share. The
   redrawn pair has 41 to 42 fF on each drain, within 0.4 fF between the two drains of a
   slice: the trim rows' gate contacts sit at the spine end, the trim units are drawn one
   column a finger, the drain devices sit next to the input pair, and the two drains of a
   comparator share one shielded slot in each channel and one pair of spines. The fixed-code
   bench (make pair-codes) now gives -12.0 to +12.6 mV at tt (0.19 mV a code), -9.0 to +10.0
   mV at ss_cold and -15.3 to +17.5 mV at ff_hot, and the pair bench trims every sample at
   every corner within 0.38 mV, with codes 26 to 104. What remains on each drain is the trim
   row's poly bar, the columns through the bands, the tracks and about 24 um2 of junction
   against 5 in the schematic. That still leaves the drawn trim short
   of the plan's 20 mV on either side at tt and ss_cold (listed in signoff/pending).

   The same search found that the schematic's trim devices with m = 2 to 32 each drew one
   mismatch for all their units, while the drawn slices draw every unit on its own. Each
   such device now has mult equal to m, which the kit's models use to scale the draw to the
   device's whole area.

Trim gate contact on the far finger of the drawn pair
   The layout script put a run's gate contact on the first finger of the run's contacting
   device, which in slice A was the 32-finger XCH6 or XCR6, so slice A's trim tracks ran
   30 um farther than slice B's and its drains carried about 12 fF more. The contact now
   sits on the end finger nearest the spine.

set and reset split by the drains' open slot
   In the first layout where the two drains shared one wide slot of each channel, slice A's
   set took the drains' level while reset went three levels higher, so the two differed by
   1.2 fF (A) and 2.1 fF (B). The two sides of each pair are now placed together on
   consecutive ordinary levels, and no ordinary net may use a level that holds an open slot.

Drains unbalanced by the drawn bands
   With the input pair mirrored to face the drains, hold_drain carried about 2 fF more than
   ref_drain, because the neutralisers left of the pair lay partly outside the HIN and REF
   bands and their columns crossed fewer grounded roofs. Both neutraliser groups now sit
   beyond the pair, which leaves 0.3 fF. Moving their contacts next to the gate then coupled
   HIN 0.149 fF to ref_drain against 0.103 fF to hold_drain, so their contacts sit 1.4 um out.

Drawn isolation switches opening late (W7)
   At tt and ff_hot without mismatch, inputs near 0.878 V (56.6 and 57.4 LSB) read one or two
   codes low, because the drawn comparators 11 and 12 decided about 7 mV off there while they
   trimmed within 0.6 mV at tap 128. One inverter of 0.42/0.15 um devices drove strobe_b, the
   gate of both nfet isolation switches and of the tail's late phase, and in the drawn slices
   that net carried 62 to 67 fF of wiring against a few fF in the schematic. The drawn switches
   therefore opened after the schematic slices', while the 21 other slices' switches opening
   moved HOLD down by about 30 mV in 2 ns, and a drawn HIN still on HOLD followed part of that
   step while its REF did not. In a single-conversion deck with fixed trims at tt, the drawn
   HIN - REF stepped by -3.7 mV in the first 2 ns of the fine strobe even with a strobe_b nfet
   three times wider, against +0.5 mV on schematic slice 10. Deleting the extracted
   capacitors on the common node, strobe_b, strobe_late and CLKS cured it; deleting those on
   the drains, the tap nodes or the regeneration nodes did not.

   Each isolation gate (isolate_ref_b, isolate_hold_b) now has an inverter of its own from
   CLKS beside its switch, a 1.26/0.15 um nfet that pulls it down and a 0.42/0.15 um pfet,
   loaded by a 0.84/4.5 um MOS capacitor of about 30 fF, about twice the drawn gate's
   wiring, so that the drawn gates and the schematic gates open their switches alike.
   strobe_b now drives only the tail's late phase and carries the same load, so the tail still
   closes after both switches open. The isolation gates are shielded nets in the layout, clear
   of CLKS. Trials with the decisions of the converter at 56.6 and 57.4 LSB, at tt and
   ff_hot without mismatch, each on the redrawn and re-extracted pair:

   - one minimum inverter a switch, no load: tt correct, 57.4 LSB read 56 at ff_hot;
   - the same with 0.84/0.15 um nfets and 0.84/2.4 um loads (about 17 fF): the same;
   - the late phase from two inverters on the two isolation gates, with the same loads: the
     same, and the two inverters fight while the gates differ;
   - 0.84/0.15 um nfets with 1/1 um loads, strobe_b's nfet 0.84 um: both correct;
   - the fix above: both correct, 56.6 LSB read 56 and 57.4 LSB read 57 at tt and at ff_hot
     (convert bench with those two inputs, on the layout committed with the fix).

   With the fix the drawn HIN - REF steps by +0.23 to +0.35 mV in the first 3 ns at tt and
   ff_hot against +0.42 to +0.58 mV on slice 10, in the same deck. Power rose by about
   1.5 uW at tt.

Whole converter
---------------

Code errors of 1 to 2 LSB
   The first landing converted every input half an LSB from a threshold one code off at tt,
   and 47.5 LSB as 45 at ss_cold. A 250 ohm string at tt gave the same codes, so we first
   ruled out settling. Two causes were found in the waveforms: the decision-dependent kick
   of the comparators that decide first moved the shared HOLD (V3), and at ss_cold the
   0.42/0.35 um tap gates left the reference nodes 8 to 18 mV off their taps (V2), which the
   stiffer string alone could not cure. Neutralisers and lvt tap gates with a 500 ohm string
   fixed both. The 47.5 LSB input now reads 47 at tt and at ss_cold.

First readout step after the window change
   The offset readout read every comparator as 1 at -2 mV and 0 at -1.2 mV, because its first
   step sampled VIN while tap 128 was still recovering from the references that had just
   moved onto it. The convert bench now runs two readout steps that it does not read before
   the bracket.

Controller and co-simulation
----------------------------

Unnamed co-simulation library
   Given only .sv files, ngspice vlnggen wrote its library as a hidden file named .so. The
   build passes the wrapper through a link ending in .v, which fixes the name.

Reset before the first clock edge
   With RST_N low from time zero, Verilator saw no edge and left every output at 0 (CAL low,
   trims 0) until the first clock edge. The co-simulation build adds --x-initial-edge.

Bench nets clashing with the include
   Bench nets named d_cmp<k> met the include's d_CMP<k>, because SPICE ignores case, and two
   drivers on one node left the comparator inputs unknown. Every net local to the include
   starts with ctrl_, and the port check enforces it.

Icarus constructs
   Icarus refused a ?: of enum values assigned to the state register and a constant
   part-select inside always_comb. Both were rewritten as if/else and a separate assign.

Calibration noise frozen into the trims (W3)
   The transistor rows calibrate without noise, but in a part each of the seven strobes of
   the search decides with the comparator's noise and two kT/C samples of 92 fF, about
   0.34 mV rms at tt against a trim step of 0.45 mV, and the search freezes what the
   decisions near the threshold got wrong into the trim. The model adds it to every
   threshold and prints the worst trimmed offset at tap 128 with it
   (model.trimmed_offset_noisy_mv, the project's stretch row trimmed_offset_noisy at 1.2 mV).
   One attempt within the 24 cycles, on a scratch copy of the controller and never
   committed: the last trim bit decided by a majority of three strobes, 22 cycles in all.
   Over 40 noise seeds on each of the two tt mismatch samples' parameter files of the model
   bench, the rms frozen error went from 0.349 to 0.316 mV and from 0.341 to 0.324 mV, and
   the parts with a comparator over 1.2 mV from 10 to 8 and from 4 to 4 of 40. The worst
   trimmed offset is the search's own residual, up to one trim step, plus the frozen error,
   and a wrong decision on an earlier bit leaves as much as one on the last, so a vote on
   the last bit takes off little. The controller stays as it is, and the figure is listed
   in signoff/pending.

Benches
-------

Time step of the slice bench
   A 5 ns step at tt, or 2.5 ns at ff_hot, moved comparator thresholds by 1 to 1.5 mV and
   gave wrong trim codes, and a 0.2 ns step with the default reltol was 0.8 mV off at ff_hot.
   The slice bench uses a 1 ns step with reltol=1e-4, checked against a 0.25 ns reference.

Twenty-three slices in one circuit
   One circuit holding all 23 slices took 150 s to expand and about 17 s a strobe. The slice
   bench sources 23 single-slice circuits in one ngspice run instead, each with its own copy
   of the header and its own mismatch seed, because a second seed option after the header
   does not reseed.

Slice bench reading CMP too early
   In the first model-bench run after the fix of W7, slice 15 of the first ss_cold mismatch
   sample read a trimmed offset of +9.7 mV at 0.7 V, with its trim span at that level
   shifted by 13 mV, while every other slice read within 0.8 mV. The bench read CMP 115 ns
   after the strobe. In a sweep on the same seeded deck, that slice set CMP 104 to 122 ns after
   the strobe for some inputs 4 to 20 mV above its threshold at 0.7 V and at 1.1 V, and about
   8 ns after it for others, and the slice_core from before the fix of W7 on the same deck
   gave the same times, so the slow ones read as zeros.
   The controller reads CMP 500 ns after the strobe. The bench now reads at 245 ns after it,
   and slice 15 reads -0.30 mV at 0.7 V; the slice's CPU time stayed within the spread
   between runs (27 to 32 s against 39 s for a read at 475 ns).

Model runs starving the convert runs
   With the slice runs of each model and drift run split over three ngspice runs beside the
   drawn pair's, a .ci/run of 6c02a7d on a clean clone put up to 24 ngspice runs on 8 cores.
   The convert runs, whose length sets the whole run's, got about 40% of a core each, took up
   to 52 minutes and 2,100 s of CPU, and the run was stopped at 91 minutes before its end. The
   model and drift benches now run at nice 10, so they take only the cores that the convert
   runs leave, and the convert bench's own model child runs its block runs in turn on one core.

Whole run over 90 minutes
   The landing CI run of 86a89fa took 106 min 22 s and failed: the drawn pair's
   configuration, at nice 10 beside the converter's, got no core while the convert runs and
   the niced model runs shared the machine, and four of its nine pair runs did not finish
   within 20 minutes. A model bench run took 1,343 to 1,456 s of CPU, and a convert run 1,730
   to 2,102 s, of which the device equations take two thirds (2,980 BSIM4 instances, about
   15 ms a Newton iteration). Four changes, each checked on its own:

   - a slice strobe's transient stops once the output latch holds its decision (CMP past
     three quarters of the supply or below a quarter, with set and reset split), where it ran
     to 255 ns: the slice tables of six slices at tt and at ss_cold (sample 1) came out
     byte-identical, at 118 and 126 s of CPU against 178 and 183 s; the model bench's
     figures at tt (two samples) and the drift bench's (three samples) are unchanged;
   - without mismatch the 21 schematic slices are one circuit, so the model child of the
     convert bench simulates one of them (three slices at tt gave equal tables);
   - Magic writes each unit of the drawn pair's multi-unit devices as a device of its own,
     466 in all, 264 of them trim units; the benches merge the units that share all four nets
     into one device of m units with mult = m, as the schematic writes them (sirocco.netlist),
     214 devices. Without mismatch the pair's thresholds, codes and trim ends agree to 0.1 uV
     with the unmerged netlist at 137 s of CPU against 246 s; the first 10 us of a convert run
     took 144 s against 163 s. With mismatch every unit's draw becomes one draw for its group
     with the same spread, so the pair's samples differ from the unmerged ones: the pair
     bench gave trimmed offsets of 0.03 to 0.52 mV over its nine runs;
   - the trim's ends at 0.7 V and 1.5 V, which feed only the plan's check of the trim step
     over the range, are taken on slices 0, 10 and 22, 12 strobes fewer on each other slice;
     the other slices' offsets at 1.5 V then move within the search's 0.05 mV resolution,
     because each search starts from the last strobe's pedestal.

   The drawn pair's configuration runs at the normal priority again.

   A clean-clone run of f60793a with these changes took 620 to 705 s of CPU a model run and
   1,509 to 1,761 s a convert run, but it was stopped at 60 minutes because of the order of
   its jobs. The sign-off tool starts the runs in the order of the specification's rows, one a
   job, and with one job a memory slot (eight) the two convert runs without mismatch at
   ss_cold and ff_hot, which only the row model_agreement asks for, came after the nine model
   and three drift runs and started at 60 minutes, so the whole run would have ended near
   100 minutes. The sign-off run now takes twice as many jobs as there are memory slots, and
   each convert run waits for one of the slots (benches/convert.py), so those two start as
   soon as the first eight convert runs end. The droop deck holds 2.1 GB as well, and with
   both droop runs beside the eight convert runs the machine kept about 0.7 GB free. A
   clean-clone run of 89f9883 then ended with exit 0 in 82 min 19 s: the first eight convert
   runs took 40 to 45 minutes beside the droop runs and the drawn pair's configuration, the
   last two started at 45 minutes, and the faults took the last 8 minutes.

Flow bench behind the niced model runs
   The stock-flow bench was first entered at nice 10 with a 30-minute time-out. The sign-off
   run starts it after the specification's earlier rows, at about 45 minutes, among the niced
   model and drift runs, where it would get about a tenth of a core for its 389 s of CPU and
   could pass the time-out. It was taken out before it landed, and goes in at the normal
   priority with a longer time-out.

Cells missing from a command bench
   A command bench without a cell list gets an empty netlist from the sign-off tool, and
   ngspice stopped at the first unknown subcircuit. The convert and model benches list the
   leaf cells that they simulate.

Offset bracket passing at its outer step
   The readout bracket reported a threshold beyond its outermost step as that step. With
   the four-step bracket at +-1.2 mV, a comparator far off would have printed 1.2 mV and met
   its limit. A threshold beyond the bracket is now an error, and the comparator is printed
   as beyond.

Droop deck silent on a broken switch
   Where HOLD missed VIN by 2 mV before sampling, the droop deck printed no number, which
   the sign-off tool takes as a void run rather than a miss, so the calibration-switch fault
   could not be caught. The deck now takes the droop from VIN itself in that case, which
   fails the row (400 mV with the fault).

Slow set-up of the whole converter
   ngspice spent 217 s expanding the subcircuits of the 2,700 transistors of the whole
   converter and 53 s parsing them. The convert bench wrote its own .spiceinit with only the
   thread count, so ngspice checked every binned model of every SKY130 device instance. With
   ngbehavior=hsa and ng_nomodcheck, as in the sign-off tool's own runs, the same deck
   expands in 12 s and parses in 4 s, with the same time points.

Convert run over its CPU budget
   One convert run took 1,479 s of ngspice CPU at ss_cold against 600 s. Besides the set-up
   above, most of the time goes to the strobes: about 60 time points at each rising edge and
   40 at each falling edge, many at 10 ps while 23 comparators regenerate, with a quarter of
   all points rejected. Each change was measured on the first 8 us at tt and then on a whole
   run at ss_cold (six other runs on the machine):

   - a one-step settle and a four-step bracket at -1.2, -0.6, +0.6 and +1.2 mV in place of
     two and eight steps, 65 us down to 55 us;
   - a 50 ns maximum step in place of 20 ns (13% fewer points in the first 8 us);
   - trapezoidal integration with device bypass in place of gear, 1,208 s down to 968 s at
     ss_cold, with the same codes and offset bounds and HOLD within 0.19 mV of the gear run;
   - trtol=20, itl4=40 and 1 ns logic edges changed nothing;
   - reltol=2e-4 gave 839 s but turned the code of the 159.5 LSB input, so reltol stays at
     1e-4.

   The run stayed over budget at 968 s. Its cost follows the iterations times the device
   count, about 64,000 iterations at 11 ms. With the repaired slices (neutralisers, wider
   tap gates) and the extracted pair, one run takes 23 to 27 CPU minutes in the CI run of
   a4d6528.

   The trtol trial above changed nothing because ngspice sets trtol to 1 for the whole
   circuit as soon as it holds an XSPICE device, and the controller is one ("Reducing trtol
   to 1 for xspice 'A' devices" in every log). The control variable xtrtol sets it instead.
   Runs without mismatch on the netlists of b42d95e, against its CI run (trtol 1, 1,335 to
   1,439 s, with eight runs at once):

   - xtrtol=7: 737 to 769 s, but at ff_hot the schematic slices trimmed one code lower
     and none of them turned within the 1.2 mV bracket;
   - xtrtol=2: 953 s at ff_hot, with the same trim codes, codes and bounds;
   - xtrtol=3: 817 s (ss_cold), 854 s (tt) and 856 s (ff_hot), with the same trim codes,
     codes and bounds at all three corners (about 18,000 time points and 70,000
     iterations, against 25,000 and 87,000);
   - xtrtol=3 with reltol=2e-4: 709 s at ss_cold and 749 s at ff_hot, but at ss_cold the
     252.5 LSB input read 253 where reltol=1e-4 reads 252 (layout of d02afb2), so reltol
     stays at 1e-4.

   The bench uses xtrtol=3. The same ff_hot sample run with trtol 1 on the layout of d02afb2
   gave the same codes and bounds and trim codes within one code. One run takes 907 to
   1,086 s with eight runs at once in the CI run of 8fbbeb4, against 600, so the row stays
   listed in signoff/pending.
