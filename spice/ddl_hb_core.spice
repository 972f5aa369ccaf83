* hb delay line core

* LINE is the base line's near end, INP and INN the collector lines' backward port. Tap k sits in interval k,
* whose half sections meet the next interval's halfway along a section.
.subckt ddl_hb_core LINE INP INN VCC VSS VDIG VBB IB_TAP0 IB_TAP1 IB_TAP2 IB_TAP3 IB_TAP4 IB_TAP5 IB_TAP6 IB_TAP7
+ SIGN0 SIGN1 SIGN2 SIGN3 SIGN4 SIGN5 SIGN6 SIGN7 MAG0 MAG1 MAG2 MAG3 MAG4 MAG5 MAG6 MAG7 MAG8 MAG9 MAG10 MAG11
+ MAG12 MAG13 MAG14 MAG15 MAG16 MAG17 MAG18 MAG19 MAG20 MAG21 MAG22 MAG23 MAG24 MAG25 MAG26 MAG27 MAG28 MAG29 MAG30
+ MAG31

* tap intervals
xint0 LINE INP INN b1 p1 n1 VBB IB_TAP0 SIGN0 MAG3 MAG2 MAG1 MAG0 VDIG VSS hb_tap_interval
xint1 b1 p1 n1 b2 p2 n2 VBB IB_TAP1 SIGN1 MAG7 MAG6 MAG5 MAG4 VDIG VSS hb_tap_interval
xint2 b2 p2 n2 b3 p3 n3 VBB IB_TAP2 SIGN2 MAG11 MAG10 MAG9 MAG8 VDIG VSS hb_tap_interval
xint3 b3 p3 n3 b4 p4 n4 VBB IB_TAP3 SIGN3 MAG15 MAG14 MAG13 MAG12 VDIG VSS hb_tap_interval
xint4 b4 p4 n4 b5 p5 n5 VBB IB_TAP4 SIGN4 MAG19 MAG18 MAG17 MAG16 VDIG VSS hb_tap_interval
xint5 b5 p5 n5 b6 p6 n6 VBB IB_TAP5 SIGN5 MAG23 MAG22 MAG21 MAG20 VDIG VSS hb_tap_interval
xint6 b6 p6 n6 b7 p7 n7 VBB IB_TAP6 SIGN6 MAG27 MAG26 MAG25 MAG24 VDIG VSS hb_tap_interval
xint7 b7 p7 n7 bend pend nend VBB IB_TAP7 SIGN7 MAG31 MAG30 MAG29 MAG28 VDIG VSS hb_tap_interval

* far ends
xend bend pend nend VBB VCC VSS line_termination
.ends ddl_hb_core
