.subckt slice_core HOLD F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 FC FK
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SELC SELK
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 SELCB SELKB
+ CLKS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP VB VDDA VSSA

* INPUT PAIR
XMH1 hold_drain HIN common VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt in weak inversion for headroom at 0.7 V and I/gm near n*UT
XMR1 ref_drain REF common VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ common centroid A B B A, 3.9 mV rms pair offset
XMR2 ref_drain REF common VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH2 hold_drain HIN common VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NEUTRALISERS
* Each input couples equally to both drains, so their differential swing during the decision
* puts no decision-dependent charge on HIN or REF.
XNH1 ref_drain HIN ref_drain VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverts with the pair's triode channel, length set for the least decision-dependent charge
XNR1 hold_drain REF hold_drain VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR2 hold_drain REF hold_drain VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNH2 ref_drain HIN ref_drain VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL
* The mirror gate sits on VB all the time and a series switch strobes the tail.
* Switching the gate instead draws its charge from the shared VB at every strobe.
XMT0 tail VB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six copies of the 0.5 uA bias diode
XMT1 tail VB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 tail VB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 tail VB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 tail VB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5 tail VB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS common strobe_late tail VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closes on the late strobe, after REF is isolated
* The pair's sources are pulled to VDDA during reset. Left floating, they recover slowly after
* each strobe, and through the pair's gate-source capacitance HOLD then drifts by mV between
* the sample and the fine strobe.
XMSR common strobe_late VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ common reset, off before the tail switch closes

* STROBE PHASES
* Each isolation switch has an inverter and a MOS load of its own, and the tail's first phase the
* same load, so that every slice opens its switches together whatever its wiring. The other slices'
* switches kick HOLD as they open, and a slice that opens late follows the kick on HIN alone.
XMCN1 strobe_b CLKS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCP1 strobe_b CLKS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCN2 strobe_late strobe_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCP2 strobe_late strobe_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCN3 isolate_ref_b CLKS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMCP3 isolate_ref_b CLKS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCN4 isolate_hold_b CLKS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMCP4 isolate_hold_b CLKS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLS VSSA strobe_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=4.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeps the tail after the isolation switches
XCLR VSSA isolate_ref_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=4.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about twice the drawn gate's wiring
XCLH VSSA isolate_hold_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=4.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* REGENERATION
XMNH hold_out ref_out hold_drain VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt turns on above the common node at 1.5 V input on ss_cold
XMNR ref_out hold_out ref_drain VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPH hold_out ref_out VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR ref_out hold_out VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PRECHARGE
XPDH hold_drain CLKS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDR ref_drain CLKS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPOH hold_out CLKS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPOR ref_out CLKS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT LATCH
* Inverters isolate the comparator outputs from the latch state, which otherwise adds 1 mV of hysteresis.
XBNH set hold_out VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel limits crowbar on the slow output edge
XBPH set hold_out VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBNR reset ref_out VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBPR reset ref_out VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN1 CMP reset VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN2 CMP cmp_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP1 latch_h reset VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP2 CMP cmp_b latch_h VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN3 cmp_b set VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN4 cmp_b CMP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP3 latch_r set VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP4 cmp_b CMP latch_r VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRIM INVERTERS
XIP1 trim1_b TRIM1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN1 trim1_b TRIM1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 trim2_b TRIM2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN2 trim2_b TRIM2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 trim3_b TRIM3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN3 trim3_b TRIM3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP4 trim4_b TRIM4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN4 trim4_b TRIM4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP5 trim5_b TRIM5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN5 trim5_b TRIM5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP6 trim6_b TRIM6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN6 trim6_b TRIM6 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OFFSET TRIM
* A set bit removes units from ref_drain and adds the same units to hold_drain.
* Bit 0 acts on ref_drain only, so code 64 is balanced. mult matches m so that each device's
* mismatch draw stands for its m units, which the drawn slices draw one by one.
XCR0 TRIM0 ref_drain TRIM0 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit size sets a 0.49 mV step at tt, 0.40 at ss_cold, 0.64 at ff_hot
XCH0 VDDA hold_drain VDDA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 0 dummy, always off
XCR1 TRIM1 ref_drain TRIM1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCH1 trim1_b hold_drain trim1_b VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCR2 TRIM2 ref_drain TRIM2 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
XCH2 trim2_b hold_drain trim2_b VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
XCR3 TRIM3 ref_drain TRIM3 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XCH3 trim3_b hold_drain trim3_b VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XCR4 TRIM4 ref_drain TRIM4 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
XCH4 trim4_b hold_drain trim4_b VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
XCR5 TRIM5 ref_drain TRIM5 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XCH5 trim5_b hold_drain trim5_b VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XCR6 TRIM6 ref_drain TRIM6 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
XCH6 trim6_b hold_drain trim6_b VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32

* TAP SWITCHES
XSN0 F0 SEL0 tap VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, short: 0.43 MOhm worst (0.92 V, ss_cold), off leakage a few pA at ff_hot
XSP0 F0 SELB0 tap VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN1 F1 SEL1 tap VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 
XSP1 F1 SELB1 tap VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN2 F2 SEL2 tap VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 
XSP2 F2 SELB2 tap VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN3 F3 SEL3 tap VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 
XSP3 F3 SELB3 tap VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN4 F4 SEL4 tap VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 
XSP4 F4 SELB4 tap VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN5 F5 SEL5 tap VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 
XSP5 F5 SELB5 tap VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN6 F6 SEL6 tap VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 
XSP6 F6 SELB6 tap VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN7 F7 SEL7 tap VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 
XSP7 F7 SELB7 tap VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN8 F8 SEL8 tap VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 
XSP8 F8 SELB8 tap VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN9 F9 SEL9 tap VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 
XSP9 F9 SELB9 tap VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN10 F10 SEL10 tap VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 
XSP10 F10 SELB10 tap VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN11 F11 SEL11 tap VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 
XSP11 F11 SELB11 tap VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN12 F12 SEL12 tap VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 
XSP12 F12 SELB12 tap VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN13 F13 SEL13 tap VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 
XSP13 F13 SELB13 tap VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN14 F14 SEL14 tap VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 
XSP14 F14 SELB14 tap VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN15 F15 SEL15 tap VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 
XSP15 F15 SELB15 tap VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNC FC SELC tap VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 
XSPC FC SELCB tap VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNK FK SELK tap VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 
XSPK FK SELKB tap VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT ISOLATION
* REF follows its tap and HIN follows the shared HOLD during reset, and both float during the
* strobe. The two switches and the two capacitors are alike, so the pair sees equal injection
* and equal kick on both gates, and a slice that decides late no longer sees the kick of the
* others on HOLD (design review V3).
XSNI tap isolate_ref_b REF VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small channel charge: a 1.5 um lvt nfet left 2.2 mV of trimmed offset at 0.7 V at ff_hot
XSPI tap CLKS REF VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSNH HOLD isolate_hold_b HIN VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the reference switch
XSPH HOLD CLKS HIN VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* INPUT CAPACITORS
* The hold capacitor is split over the 23 slices. HIN carries one slice's share and REF the
* same, so their kT/C and kick are alike. With half as much on each, the common-mode kick of a
* strobe reached 0.6 V and turned any difference between the two nodes into tens of mV.
XCHIN HIN VSSA sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6 $ 92 fF, one slice's share of the 2.1 pF hold capacitor
XCREF REF VSSA sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6 $ equal to HIN's
.ends
