.subckt sampler VIN HOLD CALTAP TRACK CAL VDDA VSSA

* SAMPLING SWITCH
XSAMPLE VIN HOLD TRACK VDDA VSSA sampler_switch

* CALIBRATION SWITCH
* A T-switch. Its HOLD side is an exact copy of the sampling switch, so a calibration strobe
* sees the pedestal of a real sample. The stopper joins tap 128 to the middle node, and the tie
* holds the middle node at HOLD through every conversion, so the copy never has a voltage across
* it and only the stopper's long channel is left to leak.
XCOPY MIDDLE HOLD CAL VDDA VSSA sampler_switch
XSTOPPER CALTAP STOPB MIDDLE VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; 31 kOhm at 1.1 V at ss_cold; at 0.25 um the channel leaks 0.5 pA at ff, 1.62 V, 125 C, where 0.15 um leaks 8 nA
XTIEN MIDDLE TIE HOLD VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; only the middle node to move in 1 us of tracking
XTIEP MIDDLE TIEB HOLD VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; middle-node capacitance, width set by a pedestal block run so that the calibration pedestal matches a sample's

* LEAKAGE RETURN
* Always off. Its well junctions return part of the current that the nfet junctions on HOLD
* draw at 125 C, about 170 pA at both ends of the range.
XRETURN HOLD VDDA HOLD VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* STOPPER DELAY
* The stopper opens about 4 ns after the copy, so the copy opens against a driven middle
* node as the sampling switch does against VIN.
XDELAY1N DELAY1 CAL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, light load on CAL
XDELAY1P DELAY1 CAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDELAY2N DELAY2 DELAY1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long channels, some nanoseconds at ff_hot
XDELAY2P DELAY2 DELAY1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDELAY3N DELAY3 DELAY2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDELAY3P DELAY3 DELAY2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDELAY4N DELAY4 DELAY3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDELAY4P DELAY4 DELAY3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSTOPBN STOPB DELAY4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; edge timing is not critical here
XSTOPBP STOPB DELAY4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TIE LATCH
* NOR latch set by TRACK and reset by CAL. The tie opens one gate after CAL rises and closes
* only when TRACK next rises. Closing it at the fall of CAL would share the middle node's
* charge with HOLD before the calibration strobe.
XRESETNA TIE CAL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum gates throughout
XRESETNB TIE TIEB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRESETPA RESETSTACK CAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRESETPB TIE TIEB RESETSTACK VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSETNA TIEB TRACK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSETNB TIEB TIE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSETPA SETSTACK TRACK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSETPB TIEB TIE SETSTACK VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* HOLD CAPACITOR
* None here. The 2.1 pF hold capacitor is split over the 23 comparator slices (XCHIN in
* slice_core), each behind the switch that isolates its input for the strobe.

.ends sampler

* Transmission gate from IN to OUT, closed while ON is high, with charge dummies on OUT.
.subckt sampler_switch IN OUT ON VDDA VSSA

* LOCAL COMPLEMENTS
* The nfet opens on GATE and the pfet one stage later on GATEB. Each dummy turns on a stage
* after its own device has opened, so it draws its channel charge from OUT alone.
XOFFN OFF ON VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; light load on the TRACK buffer
XOFFP OFF ON VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGATEN GATE OFF VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; fast edges keep the charge split alike at every corner
XGATEP GATE OFF VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGATEBN GATEB GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; pfet gate and nfet dummy
XGATEBP GATEB GATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XGATECN GATEC GATEB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; pfet dummy only
XGATECP GATEC GATEB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRANSMISSION GATE
* Off at 1.62 V, the pfet's gate is only 0.12 V above a 1.5 V input. A 0.15 um channel then leaks
* HOLD towards a VIN that has moved on, about 7 mV/us at ff and 125 C, so the channel is 0.18 um
* long and wider for the band near 1 V at ss_cold.
XMAINN IN GATE OUT VSSA sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58   ; 51 kOhm at most with the pfet at ss_cold, near 0.97 V
XMAINP IN GATEB OUT VDDA sky130_fd_pr__pfet_01v8 w=14 l=0.18 ad=4.06 as=4.06 pd=28.58 ps=28.58

* CHARGE DUMMIES
XDUMMYN OUT GATEB OUT VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58   ; sizes fitted to a flat pedestal from 0.7 V to 1.5 V
XDUMMYP OUT GATEC OUT VDDA sky130_fd_pr__pfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78   ; long channel, so it takes its charge near the top of the range, where the pfet leaves most on HOLD at 1.62 V

.ends sampler_switch
