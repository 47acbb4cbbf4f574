.subckt sampler VIN HOLD CALTAP TRACK CAL VDDA VSSA

* SWITCHES
* The calibration switch is an exact copy of the sampling switch, so a calibration strobe
* sees the same pedestal as a real sample.
XSAMPLE VIN HOLD TRACK VDDA VSSA sampler_switch
XCAL CALTAP HOLD CAL VDDA VSSA sampler_switch

* HOLD CAPACITOR
XHOLD1 HOLD VSSA sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3   ; 1 pF each, 2 pF total
XHOLD2 HOLD VSSA sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

.ends sampler

* Bootstrapped nfet switch from IN to OUT, closed while ON is high.
* A transmission gate cannot be used here: at ss_cold both of its devices are nearly off
* around 0.95 V, where a 1 um pair measures over 100 kOhm.
.subckt sampler_switch IN OUT ON VDDA VSSA

* LOCAL INVERTER
XINVN OFF ON VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP OFF ON VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* MAIN SWITCH
XMAIN OUT GATE IN VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   ; about 2 kOhm at ss_cold, small channel charge

* CAPACITORS
XBOOT TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=7 l=7   ; 100 fF, ten times the gate node
* The input capacitor keeps IN steady while the gate falls. Without it the channel charge of
* the bootstrap devices swings IN by hundreds of mV through the 10 kOhm source, and the
* still-closed switch carries part of that into HOLD.
XINCAP IN VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; 0.2 pF

* PRECHARGE WHILE OPEN
* XTOP and XPASS sit in their own n-well, tied to TOP.
XTOP TOP GATE VDDA TOP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBOTTOM BOTTOM LATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLUP PASS LATEB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GATE DISCHARGE
XCASCODE GATE VDDA KNEE VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; keeps KNEE below VDDA while GATE is above it
XDISCHARGE KNEE OFF VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; fast turn-off

* LATE RELEASE
* BOTTOM is grounded and PASS pulled up only once GATE is low. Doing either while the switch
* is still closed drags IN, and the sample with it, through the bootstrap devices.
XSENSE GATE VDDA SENSE VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; GATE clipped to the VDDA domain
XNORN1 LATE ON VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNORN2 LATE SENSE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNORP1 NORMID ON VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNORP2 LATE SENSE NORMID VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak, so LATE rises only when SENSE is well low
XLATEN LATEB LATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLATEP LATEB LATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BOOTSTRAP WHILE CLOSED
XPASS GATE PASS TOP TOP sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTART PASS ON BOTTOM VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFOLLOW PASS GATE BOTTOM VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINPUT BOTTOM GATE IN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, its channel charge lands on IN

.ends sampler_switch
