Design failures
===============

Each failure met while building the converter, with its cause and its fix.

Sampler
-------

Transmission gate too weak at ss_cold
   At 1.62 V and -40 C both devices of a transmission gate are nearly off around 0.95 V,
   and a 1 um pair measured about 150 kOhm, far above the 15 kOhm that the 50 ns tracking
   budget allows. The sampling and calibration switches became a bootstrapped nfet (about
   2 kOhm at ss_cold).

Bottom plate grounded too early
   Grounding the bootstrap capacitor's bottom plate together with the gate discharge dragged
   VIN and HOLD down and gave a -2.7 mV pedestal at tt. The bottom plate is now released
   only once the gate is low.

Pull-up on the falling edge of TRACK
   Pulling the pass node up on TRACK's edge fought the follower device and lifted VIN by
   59 mV, a 0.39 mV pedestal spread at ff_hot. The pull-up now follows the same late signal
   as the bottom-plate release.

Bootstrap channel charge on VIN
   With only the 10 kOhm source holding VIN, the bootstrap devices' channel charge swung it
   by up to -0.58 V while the switch was still closed (0.7 mV pedestal spread at ff_hot). A
   minimum input device, a faster gate discharge and a 0.2 pF capacitor on the switch input
   brought the spread to 0.03 mV.

Pedestal wrong at default tolerances
   With ngspice's default tolerances the pedestal came out -1.4 mV instead of the converged
   -0.48 mV. The droop deck sets reltol=1e-5, vntol=1e-9, abstol=1e-15 and chgtol=1e-18.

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

Strobe glitch at the rising clock edge
   EN changes about 1.4 ns after the rising clock edge and the clock edge takes 2 ns, so the
   strobe could fire briefly at the edge while TRACK was opening, and the glitch kicked HOLD
   during the sample (a -9.7 mV pedestal at ff_hot). EN now passes a slow inverter chain in
   the drivers before the strobe gate.

Whole converter
---------------

Code errors of 1 to 2 LSB (open)
   The whole converter gave codes 1, 46, 129, 158, 223 and 251 at tt for ideal codes 3, 47,
   128, 159, 224 and 252, before the source-node fix above. After it, ss_cold gave 4, 45,
   129, 158, 223 and 251 (2 LSB, the segment for 47.5 LSB one high and the overlap margin
   1 LSB), and the signoff run at tt gave 4, 48, 129, 158, 223 and 251 (1 LSB, met). We
   suspected the ladder taps, which the reference nodes (91 fF each) disturb when the window
   changes, but a third attempt with a 250 ohm string (about 16 uW in all) gave exactly the
   same codes at tt, so settling of the string is not the cause there. The cause is open, and
   the convert row stays pending.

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

Cells missing from a command bench
   A command bench without a cell list gets an empty netlist from the sign-off tool, and
   ngspice stopped at the first unknown subcircuit. The convert and model benches list the
   leaf cells that they simulate.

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
   all points rejected. We measured each change on the first 8 us at tt and then on a whole
   run at ss_cold (six other runs on the machine):

   - a one-step settle and a four-step bracket at -1.2, -0.6, +0.6 and +1.2 mV in place of
     two and eight steps, 65 us down to 55 us;
   - a 50 ns maximum step in place of 20 ns (13% fewer points in the first 8 us);
   - trapezoidal integration with device bypass in place of gear, 1,208 s down to 968 s at
     ss_cold, with the same codes and offset bounds and HOLD within 0.19 mV of the gear run;
   - trtol=20, itl4=40 and 1 ns logic edges changed nothing; reltol=2e-4 gave 839 s but
     turned the code of the 159.5 LSB input, so reltol stays at 1e-4.

   The run stays over budget at 968 s (listed in signoff/pending). Its cost now follows the
   iterations times the device count, about 64,000 iterations at 11 ms.
