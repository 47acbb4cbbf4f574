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

Cells missing from a command bench
   A command bench without a cell list gets an empty netlist from the sign-off tool, and
   ngspice stopped at the first unknown subcircuit. The convert and model benches list the
   leaf cells that they simulate.

Slow set-up of the whole converter
   ngspice spends about 150 s expanding the subcircuits of the 2,700 transistors of the
   whole converter, because every SKY130 device instance carries its own copy of the binned
   models, and the expansion time grows faster than the instance count (7 s for 4 slices,
   125 s for 23). With a 5 ns maximum step the analysis then took another 16 minutes. The
   maximum step is now 20 ns, which cut the analysis of the first 6 us from 76 s to 25 s.
