.subckt drivers SELI0 SELI1 SELI2 SELI3 SELI4 SELI5 SELI6 SELI7 SELI8 SELI9 SELI10 SELI11 SELI12 SELI13 SELI14 SELI15 SELCI SELKI
+ ENI CLK TRACKI CALI
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SELC SELK
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 SELCB SELKB
+ CLKS TRACK CAL VB VDDA VSSA

* SELECT LINES
XSELECT0 SELI0 SEL0 SELB0 VDDA VSSA drivers_select
XSELECT1 SELI1 SEL1 SELB1 VDDA VSSA drivers_select
XSELECT2 SELI2 SEL2 SELB2 VDDA VSSA drivers_select
XSELECT3 SELI3 SEL3 SELB3 VDDA VSSA drivers_select
XSELECT4 SELI4 SEL4 SELB4 VDDA VSSA drivers_select
XSELECT5 SELI5 SEL5 SELB5 VDDA VSSA drivers_select
XSELECT6 SELI6 SEL6 SELB6 VDDA VSSA drivers_select
XSELECT7 SELI7 SEL7 SELB7 VDDA VSSA drivers_select
XSELECT8 SELI8 SEL8 SELB8 VDDA VSSA drivers_select
XSELECT9 SELI9 SEL9 SELB9 VDDA VSSA drivers_select
XSELECT10 SELI10 SEL10 SELB10 VDDA VSSA drivers_select
XSELECT11 SELI11 SEL11 SELB11 VDDA VSSA drivers_select
XSELECT12 SELI12 SEL12 SELB12 VDDA VSSA drivers_select
XSELECT13 SELI13 SEL13 SELB13 VDDA VSSA drivers_select
XSELECT14 SELI14 SEL14 SELB14 VDDA VSSA drivers_select
XSELECT15 SELI15 SEL15 SELB15 VDDA VSSA drivers_select
XSELECTC SELCI SELC SELCB VDDA VSSA drivers_select
XSELECTK SELKI SELK SELKB VDDA VSSA drivers_select

* STROBE
* EN changes about 1.4 ns after the rising clock edge, while the clock edge itself takes 2 ns,
* so EN is delayed by a slow inverter chain before the NOR. Without it the strobe can glitch
* at the edge and kick HOLD while it is being sampled.
XENN1 END1 ENI VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long channel, a few ns each
XENP1 END1 ENI VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENN2 END2 END1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENP2 END2 END1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENN ENB END2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENP ENB END2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; minimum, one gate load
XNORN1 STROBE ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNORN2 STROBE CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNORP1 NORMID ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; series pair, wider than the nfets
XNORP2 STROBE CLK NORMID VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTROBEN STROBEB STROBE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSTROBEP STROBEB STROBE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; taper into the output stage
XCLKSN CLKS STROBEB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 0.45 pF with edges near 1 ns
XCLKSP CLKS STROBEB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

* TRACK AND CAL
XTRACK TRACKI TRACK VDDA VSSA drivers_buffer
XCAL CALI CAL VDDA VSSA drivers_buffer

* TAIL BIAS
* About 2.3 MOhm from VDDA sets 0.5 uA at tt. The string is split into equal legs for layout.
XBIAS1 VDDA BIAS1 VSSA sky130_fd_pr__res_high_po w=0.35 l=290
XBIAS2 BIAS1 BIAS2 VSSA sky130_fd_pr__res_high_po w=0.35 l=290
XBIAS3 BIAS2 BIAS3 VSSA sky130_fd_pr__res_high_po w=0.35 l=290
XBIAS4 BIAS3 BIAS4 VSSA sky130_fd_pr__res_high_po w=0.35 l=290
XBIAS5 BIAS4 BIAS5 VSSA sky130_fd_pr__res_high_po w=0.35 l=290
XBIAS6 BIAS5 BIAS6 VSSA sky130_fd_pr__res_high_po w=0.35 l=290
XBIAS7 BIAS6 BIAS7 VSSA sky130_fd_pr__res_high_po w=0.35 l=290
XBIAS8 BIAS7 VB VSSA sky130_fd_pr__res_high_po w=0.35 l=290
XDIODE VB VB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; the slices' tails mirror this device
XDECAP1 VB VSSA sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3   ; 1 pF each, 2 pF holds VB through the strobe
XDECAP2 VB VSSA sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

.ends drivers

* True and complement of one select, each for 23 switch gates and 50 fF of wire.
.subckt drivers_select IN TRUE COMPLEMENT VDDA VSSA
XCOMPN COMPLEMENT IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, about 1 ns edges into 0.1 pF
XCOMPP COMPLEMENT IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRUEN TRUE COMPLEMENT VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRUEP TRUE COMPLEMENT VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends drivers_select

.subckt drivers_buffer IN OUT VDDA VSSA
XFIRSTN MID IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFIRSTP MID IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSECONDN OUT MID VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; sampler input and wire, some 30 fF
XSECONDP OUT MID VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends drivers_buffer
