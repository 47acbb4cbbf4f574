.subckt slice HOLD F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 FC FK
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SELC SELK
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 SELCB SELKB
+ CLKS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP VB VDDA VSSA
Xcore HOLD F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 FC FK
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SELC SELK
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 SELCB SELKB
+ CLKS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP VB VDDA VSSA slice_core

* WIRE LOAD ESTIMATES
CHOLD HOLD VSSA 3f
CF0 F0 VSSA 5f
CF1 F1 VSSA 5f
CF2 F2 VSSA 5f
CF3 F3 VSSA 5f
CF4 F4 VSSA 5f
CF5 F5 VSSA 5f
CF6 F6 VSSA 5f
CF7 F7 VSSA 5f
CF8 F8 VSSA 5f
CF9 F9 VSSA 5f
CF10 F10 VSSA 5f
CF11 F11 VSSA 5f
CF12 F12 VSSA 5f
CF13 F13 VSSA 5f
CF14 F14 VSSA 5f
CF15 F15 VSSA 5f
CFC FC VSSA 5f
CFK FK VSSA 5f
CSEL0 SEL0 VSSA 2f
CSEL1 SEL1 VSSA 2f
CSEL2 SEL2 VSSA 2f
CSEL3 SEL3 VSSA 2f
CSEL4 SEL4 VSSA 2f
CSEL5 SEL5 VSSA 2f
CSEL6 SEL6 VSSA 2f
CSEL7 SEL7 VSSA 2f
CSEL8 SEL8 VSSA 2f
CSEL9 SEL9 VSSA 2f
CSEL10 SEL10 VSSA 2f
CSEL11 SEL11 VSSA 2f
CSEL12 SEL12 VSSA 2f
CSEL13 SEL13 VSSA 2f
CSEL14 SEL14 VSSA 2f
CSEL15 SEL15 VSSA 2f
CSELC SELC VSSA 2f
CSELK SELK VSSA 2f
CSELB0 SELB0 VSSA 2f
CSELB1 SELB1 VSSA 2f
CSELB2 SELB2 VSSA 2f
CSELB3 SELB3 VSSA 2f
CSELB4 SELB4 VSSA 2f
CSELB5 SELB5 VSSA 2f
CSELB6 SELB6 VSSA 2f
CSELB7 SELB7 VSSA 2f
CSELB8 SELB8 VSSA 2f
CSELB9 SELB9 VSSA 2f
CSELB10 SELB10 VSSA 2f
CSELB11 SELB11 VSSA 2f
CSELB12 SELB12 VSSA 2f
CSELB13 SELB13 VSSA 2f
CSELB14 SELB14 VSSA 2f
CSELB15 SELB15 VSSA 2f
CSELCB SELCB VSSA 2f
CSELKB SELKB VSSA 2f
CCLKS CLKS VSSA 3f
CVB VB VSSA 3f
.ends
