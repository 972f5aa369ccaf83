* 16-tap delay line top

* RFIN and RFOUT are DC-coupled pins; IREF takes 100 uA sourced by the user
.subckt ddl16 VCC VSS VDIG RFIN RFOUT IREF SIGN0 SIGN1 SIGN2 SIGN3 SIGN4 SIGN5 SIGN6 SIGN7 SIGN8 SIGN9 SIGN10
+ SIGN11 SIGN12 SIGN13 SIGN14 SIGN15 MAG0 MAG1 MAG2 MAG3 MAG4 MAG5 MAG6 MAG7 MAG8 MAG9 MAG10 MAG11 MAG12 MAG13
+ MAG14 MAG15 MAG16 MAG17 MAG18 MAG19 MAG20 MAG21 MAG22 MAG23 MAG24 MAG25 MAG26 MAG27 MAG28 MAG29 MAG30 MAG31 MAG32
+ MAG33 MAG34 MAG35 MAG36 MAG37 MAG38 MAG39 MAG40 MAG41 MAG42 MAG43 MAG44 MAG45 MAG46 MAG47 MAG48 MAG49 MAG50 MAG51
+ MAG52 MAG53 MAG54 MAG55 MAG56 MAG57 MAG58 MAG59 MAG60 MAG61 MAG62 MAG63

* bias; the tree's tap and buffer outputs stay open and carry no current, because bias16 sets those
* currents for sixteen taps within 130 mW
xbias VCC VSS IREF OPEN_TAP0 OPEN_TAP1 OPEN_TAP2 OPEN_TAP3 OPEN_TAP4 OPEN_TAP5 OPEN_TAP6 OPEN_TAP7 OPEN_IN OPEN_OUT
+ VBB VBIN VBO bias_tree
xbias16 VCC VSS IREF IB_TAP0 IB_TAP1 IB_TAP2 IB_TAP3 IB_TAP4 IB_TAP5 IB_TAP6 IB_TAP7 IB_TAP8 IB_TAP9 IB_TAP10 IB_TAP11 IB_TAP12 IB_TAP13 IB_TAP14 IB_TAP15
+ IB_IN IB_OUT bias16

* input follower into the base line
xin VCC VSS RFIN line VBIN IB_IN input_buffer

* lines, taps, collector feed and far-end terminations
xcore line inp inn VCC VSS VDIG VBB IB_TAP0 IB_TAP1 IB_TAP2 IB_TAP3 IB_TAP4 IB_TAP5 IB_TAP6 IB_TAP7 IB_TAP8 IB_TAP9
+ IB_TAP10 IB_TAP11 IB_TAP12 IB_TAP13 IB_TAP14 IB_TAP15 SIGN0 SIGN1 SIGN2 SIGN3 SIGN4 SIGN5 SIGN6 SIGN7 SIGN8 SIGN9
+ SIGN10 SIGN11 SIGN12 SIGN13 SIGN14 SIGN15 MAG0 MAG1 MAG2 MAG3 MAG4 MAG5 MAG6 MAG7 MAG8 MAG9 MAG10 MAG11 MAG12
+ MAG13 MAG14 MAG15 MAG16 MAG17 MAG18 MAG19 MAG20 MAG21 MAG22 MAG23 MAG24 MAG25 MAG26 MAG27 MAG28 MAG29 MAG30 MAG31
+ MAG32 MAG33 MAG34 MAG35 MAG36 MAG37 MAG38 MAG39 MAG40 MAG41 MAG42 MAG43 MAG44 MAG45 MAG46 MAG47 MAG48 MAG49 MAG50
+ MAG51 MAG52 MAG53 MAG54 MAG55 MAG56 MAG57 MAG58 MAG59 MAG60 MAG61 MAG62 MAG63 ddl16_core

* backward port to single-ended 50 ohm
xout VCC VSS inp inn RFOUT VBO IB_OUT output_buffer
.ends ddl16
