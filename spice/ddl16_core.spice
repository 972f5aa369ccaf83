* 16-tap delay line core

* LINE is the base line's near end, INP and INN the collector lines' backward port. Tap k sits in interval k,
* whose half sections meet the next interval's halfway along a section.
.subckt ddl16_core LINE INP INN VCC VSS VDIG VBB IB_TAP0 IB_TAP1 IB_TAP2 IB_TAP3 IB_TAP4 IB_TAP5 IB_TAP6 IB_TAP7
+ IB_TAP8 IB_TAP9 IB_TAP10 IB_TAP11 IB_TAP12 IB_TAP13 IB_TAP14 IB_TAP15 SIGN0 SIGN1 SIGN2 SIGN3 SIGN4 SIGN5 SIGN6
+ SIGN7 SIGN8 SIGN9 SIGN10 SIGN11 SIGN12 SIGN13 SIGN14 SIGN15 MAG0 MAG1 MAG2 MAG3 MAG4 MAG5 MAG6 MAG7 MAG8 MAG9
+ MAG10 MAG11 MAG12 MAG13 MAG14 MAG15 MAG16 MAG17 MAG18 MAG19 MAG20 MAG21 MAG22 MAG23 MAG24 MAG25 MAG26 MAG27 MAG28
+ MAG29 MAG30 MAG31 MAG32 MAG33 MAG34 MAG35 MAG36 MAG37 MAG38 MAG39 MAG40 MAG41 MAG42 MAG43 MAG44 MAG45 MAG46 MAG47
+ MAG48 MAG49 MAG50 MAG51 MAG52 MAG53 MAG54 MAG55 MAG56 MAG57 MAG58 MAG59 MAG60 MAG61 MAG62 MAG63

* tap intervals
xint0 LINE INP INN b1 p1 n1 VBB IB_TAP0 SIGN0 MAG3 MAG2 MAG1 MAG0 VDIG VSS tap_interval
xint1 b1 p1 n1 b2 p2 n2 VBB IB_TAP1 SIGN1 MAG7 MAG6 MAG5 MAG4 VDIG VSS tap_interval
xint2 b2 p2 n2 b3 p3 n3 VBB IB_TAP2 SIGN2 MAG11 MAG10 MAG9 MAG8 VDIG VSS tap_interval
xint3 b3 p3 n3 b4 p4 n4 VBB IB_TAP3 SIGN3 MAG15 MAG14 MAG13 MAG12 VDIG VSS tap_interval
xint4 b4 p4 n4 b5 p5 n5 VBB IB_TAP4 SIGN4 MAG19 MAG18 MAG17 MAG16 VDIG VSS tap_interval
xint5 b5 p5 n5 b6 p6 n6 VBB IB_TAP5 SIGN5 MAG23 MAG22 MAG21 MAG20 VDIG VSS tap_interval
xint6 b6 p6 n6 b7 p7 n7 VBB IB_TAP6 SIGN6 MAG27 MAG26 MAG25 MAG24 VDIG VSS tap_interval
xint7 b7 p7 n7 b8 p8 n8 VBB IB_TAP7 SIGN7 MAG31 MAG30 MAG29 MAG28 VDIG VSS tap_interval
xint8 b8 p8 n8 b9 p9 n9 VBB IB_TAP8 SIGN8 MAG35 MAG34 MAG33 MAG32 VDIG VSS tap_interval
xint9 b9 p9 n9 b10 p10 n10 VBB IB_TAP9 SIGN9 MAG39 MAG38 MAG37 MAG36 VDIG VSS tap_interval
xint10 b10 p10 n10 b11 p11 n11 VBB IB_TAP10 SIGN10 MAG43 MAG42 MAG41 MAG40 VDIG VSS tap_interval
xint11 b11 p11 n11 b12 p12 n12 VBB IB_TAP11 SIGN11 MAG47 MAG46 MAG45 MAG44 VDIG VSS tap_interval
xint12 b12 p12 n12 b13 p13 n13 VBB IB_TAP12 SIGN12 MAG51 MAG50 MAG49 MAG48 VDIG VSS tap_interval
xint13 b13 p13 n13 b14 p14 n14 VBB IB_TAP13 SIGN13 MAG55 MAG54 MAG53 MAG52 VDIG VSS tap_interval
xint14 b14 p14 n14 b15 p15 n15 VBB IB_TAP14 SIGN14 MAG59 MAG58 MAG57 MAG56 VDIG VSS tap_interval
xint15 b15 p15 n15 bend pend nend VBB IB_TAP15 SIGN15 MAG63 MAG62 MAG61 MAG60 VDIG VSS tap_interval

* collector DC feed halfway along the lines, so that each end carries no more than eight taps' share
xchp p8 VCC line_choke
xchn n8 VCC line_choke

* far ends
xend bend pend nend VBB VCC VSS line_termination
.ends ddl16_core
