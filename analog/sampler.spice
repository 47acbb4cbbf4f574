.subckt sampler VIN HOLD CALTAP TRACK CAL VDDA VSSA

* SWITCHES
* The calibration switch is an exact copy of the sampling switch, so a calibration strobe
* sees the same pedestal as a real sample.
XSAMPLE VIN HOLD TRACK VDDA VSSA sampler_switch
XCAL CALTAP HOLD CAL VDDA VSSA sampler_switch

* HOLD CAPACITOR
* Half of the hold capacitance sits here and half in the 23 slices (XCHIN in slice_core),
* behind the switches that isolate each slice's input for the strobe. This half keeps HOLD
* stiff while those switches open and close, so their charge splits alike on HOLD and on the
* taps.
XHOLD HOLD VSSA sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3   ; 1 pF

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
XMAINN IN GATE OUT VSSA sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58   ; 46 kOhm at most with the pfet at ss_cold, near 0.97 V
XMAINP IN GATEB OUT VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; an nfet-heavy pair flattens the pedestal across corners

* CHARGE DUMMIES
XDUMMYN OUT GATEB OUT VSSA sky130_fd_pr__nfet_01v8_lvt w=8.3 l=0.15 ad=2.407 as=2.407 pd=17.18 ps=17.18   ; widths fitted to a flat pedestal from 0.7 V to 1.5 V
XDUMMYP OUT GATEC OUT VDDA sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

.ends sampler_switch
