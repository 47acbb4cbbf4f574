.subckt slice_pair HOLD A_F0 A_F1 A_F2 A_F3 A_F4 A_F5 A_F6 A_F7 A_F8 A_F9 A_F10 A_F11 A_F12 A_F13
+ A_F14 A_F15 A_FC A_FK B_F0 B_F1 B_F2 B_F3 B_F4 B_F5 B_F6 B_F7 B_F8 B_F9 B_F10 B_F11 B_F12 B_F13
+ B_F14 B_F15 B_FC B_FK SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13
+ SEL14 SEL15 SELC SELK SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11
+ SELB12 SELB13 SELB14 SELB15 SELCB SELKB CLKS A_TRIM6 A_TRIM5 A_TRIM4 A_TRIM3 A_TRIM2 A_TRIM1
+ A_TRIM0 B_TRIM6 B_TRIM5 B_TRIM4 B_TRIM3 B_TRIM2 B_TRIM1 B_TRIM0 A_CMP B_CMP VB VDDA VSSA
XA HOLD A_F0 A_F1 A_F2 A_F3 A_F4 A_F5 A_F6 A_F7 A_F8 A_F9 A_F10 A_F11 A_F12 A_F13 A_F14 A_F15 A_FC
+ A_FK SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SELC
+ SELK SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13
+ SELB14 SELB15 SELCB SELKB CLKS A_TRIM6 A_TRIM5 A_TRIM4 A_TRIM3 A_TRIM2 A_TRIM1 A_TRIM0 A_CMP VB
+ VDDA VSSA slice_core
XB HOLD B_F0 B_F1 B_F2 B_F3 B_F4 B_F5 B_F6 B_F7 B_F8 B_F9 B_F10 B_F11 B_F12 B_F13 B_F14 B_F15 B_FC
+ B_FK SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SELC
+ SELK SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13
+ SELB14 SELB15 SELCB SELKB CLKS B_TRIM6 B_TRIM5 B_TRIM4 B_TRIM3 B_TRIM2 B_TRIM1 B_TRIM0 B_CMP VB
+ VDDA VSSA slice_core
.ends
