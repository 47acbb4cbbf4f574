# sirocco-subrange

sirocco-subrange is an 8-bit, 250 kS/s two-step subranging ADC on SKY130 for the always-on
housekeeping channel of an automotive body-control microcontroller. It converts a single-ended
input from 0.7 V to 1.5 V (1 LSB = 3.125 mV) through a 10 kOhm source, from a 1.62 V to 1.98 V
supply and -40 C to 125 C, in four cycles of a 1 MHz clock. The analog core is clocked and
dynamic, and it trims the offset of every comparator at power-up.

```
 VIN --10k-- [sampler] ----------HOLD--------------------+
                 ^ TRACK, CAL   (CAL ties HOLD to tap 128)|
                 |                                        v
 VREFP -- [ladder: 256 x res_high_po] -- taps 1..255 --> [bank: 23 slices] --CMP[22:0]--+
 VREFN --                                                  ^ SEL, EN, TRIM, CLK          |
                                 [drivers, tail bias] <----+                             v
 CLK, RST_N, TEST ---------------------------------> [controller, sky130_fd_sc_hd] --> DOUT[7:0], VALID, CAL_DONE
```

## Design

One bank of 23 StrongARM comparators makes every decision. In the coarse step, comparators
4 to 18 sit on taps 16, 32, .., 240 and the count of their ones gives the segment j. The
other eight compare against tap 128 in the same strobe and are ignored, so that every strobe
loads HOLD alike. In the fine step comparator k moves to tap s + k with
s = clamp(16 j - 3, 1, 233), and the count of ones t gives the code s - 1 + t. Code n covers
VIN from tap n to tap n + 1, where tap n lies n LSB above VREFN, so an ideal converter reads
floor((VIN - VREFN) / LSB), clamped to 0 and 255. The fine window reaches 4 LSB beyond its
segment at each side, so a coarse decision that is wrong by up to 4 LSB, for example one taken
before the taps and HOLD have recovered from kickback, is still corrected.

| Block | File | Contents |
|---|---|---|
| sampler | analog/sampler.spice | transmission gate of a 13/0.15 um nfet_01v8_lvt and a 14/0.18 um pfet_01v8 with charge dummies, and a calibration T-switch from tap 128 whose HOLD side is an exact copy of it |
| ladder | analog/ladder.spice | 256 res_high_po units of about 500 Ohm, 2.85 um wide, and an end dummy at each end (generated) |
| slice_core | analog/slice_core.spice | StrongARM with an nfet_01v8_lvt pair and matched neutralisers, a mirrored tail current, a 7-bit MOS-capacitor trim, 18 lvt transmission-gate tap switches, an SR latch, and both inputs isolated for the strobe, each on 92 fF of cap_mim_m3_1 (the input side's 23 capacitors are the 2.1 pF hold capacitor) |
| slice | analog/slice.spice | slice_core with estimated wire loads |
| slice_pair | analog/slice_pair.spice, tools/draw_slice_pair.py | slices 11 and 12 as drawn side by side, input pairs in common centroid with end dummies; the script writes build/gds/slice_pair.gds |
| drivers | analog/drivers.spice | select-line buffers of both polarities, strobe gating, the tail bias VB |
| bank, core | analog/bank.spice, analog/core.spice | the levels above, with top-level wire loads (generated); the bank places slice_pair for slices 11 and 12 |
| controller | rtl/sirocco_ctrl.sv | sequencer, correction and start-up calibration |
| cosim wrapper | rtl/sirocco_cosim.sv | the controller packed into 32-bit words for ngspice d_cosim |

The netlists under analog/ that are marked as generated come from tools/gen_netlists.py, and
benches/controller.inc comes from tools/gen_controller_inc.py.

### Controller ports

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK | in | 1 | 1 MHz clock, outputs change on rising edges only |
| RST_N | in | 1 | asynchronous reset, released through two flops |
| TEST | in | 1 | offset readout after calibration |
| CMP | in | 23 | comparator decisions |
| TRACK, CAL | out | 1 each | sampling and calibration switches |
| SELC, SELK, SEL | out | 1, 1, 16 | coarse taps, tap 128, fine window (one-hot) |
| EN | out | 1 | strobe enable |
| TRIM | out | 161 | seven bits a comparator, larger code raises the threshold |
| TRIM_SAT | out | 1 | a trim code ended at 0 or 127 |
| DOUT, VALID | out | 8, 1 | code, and its one-cycle strobe |
| CAL_DONE | out | 1 | calibration finished |

Reset holds CAL high, TRACK low and every reference on tap 128. Calibration starts at reset
release and takes 18 cycles: two for the synchroniser, one to start, and seven two-cycle steps of
a successive-approximation search run on all 23 trim codes at once, each strobing with HOLD
floating at the sampled tap 128. With TEST high after calibration, the controller repeats the
two-cycle step with TRACK in place of CAL, so that a testbench can step VIN about tap 128 and
read every comparator's trimmed offset.

The logic bench (benches/logic.py, bench `logic`) runs two Icarus testbenches. The
self-checking one, tb/sirocco_logic_tb.sv, drives the controller around the model with
comparator offsets that it sets itself and checks every code against the ideal transfer
function, both clamped windows and both ends of the range, the calibration length, the trim
codes reached, TRIM_SAT at both ends of the trim, the TEST readout and a reset in the middle
of a conversion, and prints the count of failures. tb/sirocco_reset_tb.sv counts the
controller's output bits that are unknown after reset.

## Model

model/sirocco_model.sv is the analog core in real numbers, read by Icarus (`iverilog -g2012`)
with rtl/sirocco_ctrl.sv unchanged inside it, so that calibration and conversion run the
controller itself. HOLD tracks VIN with a time constant that depends on level, takes the
pedestal and the kT/C noise of 2.1 pF when TRACK falls, and droops; each tap is its ideal
level plus the string's error; each of the 23 comparators decides against a threshold that
is its trimmed offset at the level of its input, taken from the block runs at 0.7, 1.1 and
1.5 V (the drawn comparators 11 and 12 from the extracted pair at 0.7, 0.9, 1.1, 1.3 and
1.5 V), with Gaussian decision noise at every strobe. Calibration runs with that noise, and
what it freezes into each trim moves that threshold.

The model bench (benches/slice_blocks.py, bench `model` of signoff/sirocco.toml) runs the
block runs at one corner and sample: every slice's raw and trimmed offsets and trim steps,
the drawn pair at five levels, the string's tap errors at DC, the comparator's noise from
`.noise` (printed as an estimate), and the sampler's time constant, pedestal and droop at
five levels with the 23 slices' load on HOLD. It writes them to a parameters file, then runs
the model on a ramp that runs 4 LSB past both ends at 64 conversions a code and on an 8192
sample, 127 cycle, -1 dBFS coherent sine. sirocco/linearity.py turns the records into
code-density DNL, INL and missing codes (ramp) and SNDR (sine). Without mismatch the convert
bench runs the same block runs and the model on its six inputs beside the transistors, and
prints how far the two codes differ.

Each slice strobe of the block runs ends once the slice's output latch holds its decision. Magic
writes each unit of the drawn pair's multi-unit devices (the trim units above all) as a device
of its own, so the benches simulate the extracted pair with the units that share all four nets
merged into one device of m units and mult = m, as the schematic writes them
(sirocco/netlist.py). The nets and their capacitance stay as extracted, and each group's
mismatch is one draw with the spread of its units' average.

## Results

The figures below come from a run of .ci/run on a clean clone of main at commit 89f9883 (the
CI run), which ended with exit 0 in 82 min 19 s on 8 cores. The source says whether a figure
comes from the real-number model, from the schematic (every block but slices 11 and 12) or from
the extracted pair (slices 11 and 12 as drawn, with their parallel units merged as described
under Model); the convert bench runs the schematic with the extracted pair. The specification's
limits are in signoff/sirocco.limits.toml and signoff/slice_pair.limits.toml, and the project's
own rows in signoff/sirocco.toml. Rows that are not met or not built are listed in
signoff/pending.

| Figure | Limit | Result | Source |
|---|---|---|---|
| Worst code error, six DC inputs, tt without mismatch | 1 LSB | 1 LSB, met (codes 3, 47, 128, 224, 253, 79; 252.5 LSB reads 253) | schematic, convert bench |
| Worst code error, three corners, three samples each | 1 LSB | 1 LSB, met (0 in the three ss_cold runs) | schematic, convert bench |
| Trimmed offset at tap 128, every comparator | 1.2 mV | within 0.6 mV for all 23 comparators in every run, met | schematic, convert bench |
| Calibration cycles from reset release | 24 | 18 at every corner and sample | schematic, convert bench |
| TRIM_SAT | | 0 in every run | schematic, convert bench |
| Analog supply plus reference power, tt | 25 uW (stretch 12 uW) | 16.24 uW, met; stretch not met | schematic, convert bench |
| Model against transistors, six DC inputs without mismatch | 1 LSB | 0 (tt), 1 (ss_cold), 0 (ff_hot), met | model and schematic, convert bench |
| DNL, three corners, three samples each | 0.9 LSB | 0.47 to 0.57 LSB (tt), 0.42 to 0.55 (ss_cold), 0.50 to 0.60 (ff_hot), met | model |
| Missing codes | 0 | 0 in every run, met | model |
| INL | 1 LSB | 0.36 to 0.69 LSB (tt), 0.39 to 0.58 (ss_cold), 0.50 to 0.74 (ff_hot), met | model |
| SNDR, -1 dBFS coherent sine | 45 dB | 47.5 to 47.8 dB (tt), 47.7 to 47.9 (ss_cold), 47.1 to 47.3 (ff_hot), met | model |
| DNL, INL, missing codes and SNDR at ff, 1.62 V, 125 C (project rows, three samples) | 0.9 LSB, 1 LSB, 0, 45 dB | DNL 0.83 to 1.22 LSB and INL 0.88 to 1.18 LSB, not met; no missing codes and 45.7 to 46.4 dB, met | model |
| DNL at tt with two samples (project row of the trim-weight fault) | 0.9 LSB | 0.47 and 0.51 LSB, met; the trim-weight fault was caught | model |
| Trimmed offset at tap 128 with the noise that calibration freezes (project stretch row) | 1.2 mV | up to 1.16 mV (tt), 1.28 (ss_cold), 1.47 (ff_hot), 1.43 (ff, 1.62 V, 125 C), stretch not met | model |
| Hold droop, ff_hot and ff, 1.62 V, 125 C, at 0.7 V and 1.5 V | 0.8 mV | 0.34 and 0.08 mV at ff_hot, 0.32 and 0.13 mV at ff, 1.62 V, 125 C, met | schematic, droop deck |
| Controller logic bench and reset test | 0 failures, 0 unknown outputs | 0 and 0, met; the window-start fault was caught | controller RTL and model, Icarus |
| Raw comparator offset, worst of 23 | reported | 5.9 to 7.5 mV (tt), 6.1 to 7.5 (ss_cold), 6.3 to 7.9 (ff_hot) | schematic and extracted, model bench |
| Trimmed offset at 0.7 / 1.1 / 1.5 V, worst of 23 | reported (plan: 1.0 mV) | 1.41 / 0.43 / 1.71 mV (tt), 1.38 / 0.33 / 1.38 (ss_cold), 2.72 / 1.03 / 1.63 (ff_hot), 0.62 / 0.53 / 4.23 (ff, 1.62 V, 125 C) | schematic and extracted, model bench |
| Trim step at 0.7 / 1.1 / 1.5 V, schematic slices (0.7 and 1.5 V on slices 0, 10 and 22) | 0.7 mV, within 10% over the range | 0.46 / 0.45 / 0.44 (tt), 0.36 / 0.37 / 0.35 (ss_cold), 0.61 / 0.60 / 0.59 (ff_hot) | schematic, model bench |
| Trim range at 1.1 V, smaller half, worst of 23 | 20 mV | 11.9 mV (tt), 9.3 (ss_cold), 15.9 (ff_hot), the drawn pair's, not met | extracted, model bench |
| Comparator noise (estimate from .noise) and decision noise | reported | 0.15 and 0.34 mV (tt), 0.12 and 0.29 (ss_cold), 0.21 and 0.41 (ff_hot), worst of three samples | schematic, model bench |
| Tracking time constant at 0.9 V, 23 HIN switches loading HOLD | plan: 125 ns | 28.8 ns (tt), 173 to 204 ns (ss_cold), 23.9 ns (ff_hot) | schematic, model bench |
| Offset trimmed at 27 C, read at -40 C and 125 C (stretch) | 2 mV | 2.08 to 2.53 mV over three samples, stretch not met | schematic, drift bench, three samples at tt |
| Trimmed offset of the drawn pair at tap 128, worst of two, three samples | 1.2 mV | 0.08 to 0.18 mV (tt), 0.03 to 0.18 (ss_cold), 0.37 to 0.52 (ff_hot), met | extracted, pair bench |
| Trimmed offset of the drawn pair at 0.7 / 1.5 V, worst of two, three samples | reported | 2.75 / -0.85 mV (tt), 0.65 / -0.75 (ss_cold), 4.45 / -1.35 (ff_hot) | extracted, pair bench |
| CPU time of one convert run | 10 minutes at ss_cold | 1,521 to 1,759 s (1,592 to 1,759 s at ss_cold), not met | ngspice accounting in each convert log |
| CPU time of one model bench run | 6 minutes at ss_cold | 653 to 692 s at ss_cold, 614 to 838 s over all corners, not met | each model bench log |
| Wall time of .ci/run | 40 minutes on 8 cores (90 at most) | 82 min 19 s, within 90, not met against 40 | the CI run |

Each comparator isolates its own input from HOLD for the strobe, as it isolates its reference
from the tap, so no comparator sees the others' decisions. Each isolation switch has a driver
and a load of its own, so that the drawn comparators open theirs with the schematic slices';
their trimmed offsets still move with input level more than the schematic's (the drawn pair's
rows in the table). The drawn comparators' drains carry about 41 fF of wiring that the
schematic leaves out, so their trim step is about 0.19 mV at tt against 0.46 mV and their
range is narrower (listed in signoff/pending). At ff, 1.62 V and 125 C the schematic slices'
trimmed offsets bow to about -3.5 mV at 1.5 V while the drawn pair's stay near zero, so the
model's DNL and INL there miss their rows (listed). The flow rows wait for the flow script.

## Tools

The project needs the sign-off command `signoff`, installed on the machine, which runs every
bench at the corners and mismatch samples of the specification, draws nothing itself, runs
DRC, extraction and LVS on the drawn pair, and judges each figure. Only a run whose last line
is SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim, Verilator, Icarus Verilog
(iverilog and vvp, for the model and the logic bench), Python 3 with numpy, pytest and the klayout module, GNU
make and a C++ compiler.

## Running

On a fresh machine, from the repository root:

```
bash .ci/run          # installs what is missing, then runs the test command below
make check            # test command: co-simulation library, pair layout, unit tests, signoff run on each configuration
make convert          # the main job: the whole converter at the typical corner
make layout           # build/gds/slice_pair.gds from tools/draw_slice_pair.py
make crossed          # droop, model and pair benches at the crossed corners of benches/crossed.toml, outside CI
make pair-codes       # the drawn pair's offsets at five fixed trim codes at each corner, outside CI
```

`make convert` runs `signoff sim signoff/sirocco.toml convert --corner tt --samples 0`. A
convert run holds about 2.2 GB, so no more convert runs simulate at once than there are cores
and memory for: each waits for one of these slots, while the sign-off run takes twice as many
jobs, so that the model and drift runs, which the specification's rows list before the last two
convert runs, do not hold those back. The model and drift benches run at a lower priority
than the convert runs, whose length sets the whole run's, and the drawn pair's configuration
runs beside the converter's. Runs land in build/signoff/, and .ci/run prints its wall time.

## Documents

- doc/design_review.rst: the review findings and what covers each.
- doc/failures.rst: design failures met so far, with cause and fix.
- doc/corners.rst: the block benches at the crossed corners.
- doc/slice_pair.png: the drawn pair, generated by `make picture` (tools/plot_slice_pair.py).
