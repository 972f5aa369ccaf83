* hb delay line top

* RFIN and RFOUT are DC-coupled pins; IREF takes 100 uA sourced by the user
.subckt ddl_hb VCC VSS VDIG RFIN RFOUT IREF SIGN0 SIGN1 SIGN2 SIGN3 SIGN4 SIGN5 SIGN6 SIGN7
+ MAG0 MAG1 MAG2 MAG3 MAG4 MAG5 MAG6 MAG7 MAG8 MAG9 MAG10 MAG11 MAG12 MAG13 MAG14 MAG15 MAG16 MAG17 MAG18 MAG19 MAG20 MAG21 MAG22 MAG23 MAG24 MAG25 MAG26 MAG27 MAG28 MAG29 MAG30 MAG31

* bias
xbias VCC VSS IREF IB_TAP0 IB_TAP1 IB_TAP2 IB_TAP3 IB_TAP4 IB_TAP5 IB_TAP6 IB_TAP7 IB_IN IB_OUT VBB VBIN VBO bias_tree

* input follower into the base line
xin VCC VSS RFIN line VBIN IB_IN hb_input_buffer

* lines, taps and far-end terminations
xcore line inp inn VCC VSS VDIG VBB IB_TAP0 IB_TAP1 IB_TAP2 IB_TAP3 IB_TAP4 IB_TAP5 IB_TAP6 IB_TAP7
+ SIGN0 SIGN1 SIGN2 SIGN3 SIGN4 SIGN5 SIGN6 SIGN7
+ MAG0 MAG1 MAG2 MAG3 MAG4 MAG5 MAG6 MAG7 MAG8 MAG9 MAG10 MAG11 MAG12 MAG13 MAG14 MAG15 MAG16 MAG17 MAG18 MAG19 MAG20 MAG21 MAG22 MAG23 MAG24 MAG25 MAG26 MAG27 MAG28 MAG29 MAG30 MAG31 ddl_hb_core

* backward port to single-ended 50 ohm
xout VCC VSS inp inn RFOUT VBO IB_OUT hb_output_buffer
.ends ddl_hb
