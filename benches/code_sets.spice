* Range A, Range B and full-scale code sets, each on a line of its own

.include $ROOT/spice/inductor.spice
.include $ROOT/spice/tap_interval.spice
.include $ROOT/spice/ddl_core.spice
.include $ROOT/spice/ddl.spice
.include $ROOT/benches/weights_range_a.spice
.include $ROOT/benches/weights_range_b.spice
.include $ROOT/benches/codes_full_scale.spice

* supplies
vcc vcc 0 {vdd}
vdig vdig 0 {vdig}

* weights_range_a, DC blocks to a_src and a_load
ia_ref vcc a_iref 100u
xa_dut vcc 0 vdig a_rfin a_rfout a_iref a_sign0 a_sign1 a_sign2 a_sign3 a_sign4 a_sign5 a_sign6 a_sign7
+ a_mag0 a_mag1 a_mag2 a_mag3 a_mag4 a_mag5 a_mag6 a_mag7 a_mag8 a_mag9 a_mag10 a_mag11 a_mag12 a_mag13 a_mag14 a_mag15 a_mag16 a_mag17 a_mag18 a_mag19 a_mag20 a_mag21 a_mag22 a_mag23 a_mag24 a_mag25 a_mag26 a_mag27 a_mag28 a_mag29 a_mag30 a_mag31 ddl
xa_codes vdig 0 a_sign0 a_sign1 a_sign2 a_sign3 a_sign4 a_sign5 a_sign6 a_sign7
+ a_mag0 a_mag1 a_mag2 a_mag3 a_mag4 a_mag5 a_mag6 a_mag7 a_mag8 a_mag9 a_mag10 a_mag11 a_mag12 a_mag13 a_mag14 a_mag15 a_mag16 a_mag17 a_mag18 a_mag19 a_mag20 a_mag21 a_mag22 a_mag23 a_mag24 a_mag25 a_mag26 a_mag27 a_mag28 a_mag29 a_mag30 a_mag31 weights_range_a
ca_in a_src a_rfin 1n
ca_out a_rfout a_load 1n

* weights_range_b, DC blocks to b_src and b_load
ib_ref vcc b_iref 100u
xb_dut vcc 0 vdig b_rfin b_rfout b_iref b_sign0 b_sign1 b_sign2 b_sign3 b_sign4 b_sign5 b_sign6 b_sign7
+ b_mag0 b_mag1 b_mag2 b_mag3 b_mag4 b_mag5 b_mag6 b_mag7 b_mag8 b_mag9 b_mag10 b_mag11 b_mag12 b_mag13 b_mag14 b_mag15 b_mag16 b_mag17 b_mag18 b_mag19 b_mag20 b_mag21 b_mag22 b_mag23 b_mag24 b_mag25 b_mag26 b_mag27 b_mag28 b_mag29 b_mag30 b_mag31 ddl
xb_codes vdig 0 b_sign0 b_sign1 b_sign2 b_sign3 b_sign4 b_sign5 b_sign6 b_sign7
+ b_mag0 b_mag1 b_mag2 b_mag3 b_mag4 b_mag5 b_mag6 b_mag7 b_mag8 b_mag9 b_mag10 b_mag11 b_mag12 b_mag13 b_mag14 b_mag15 b_mag16 b_mag17 b_mag18 b_mag19 b_mag20 b_mag21 b_mag22 b_mag23 b_mag24 b_mag25 b_mag26 b_mag27 b_mag28 b_mag29 b_mag30 b_mag31 weights_range_b
cb_in b_src b_rfin 1n
cb_out b_rfout b_load 1n

* codes_full_scale, DC blocks to f_src and f_load
if_ref vcc f_iref 100u
xf_dut vcc 0 vdig f_rfin f_rfout f_iref f_sign0 f_sign1 f_sign2 f_sign3 f_sign4 f_sign5 f_sign6 f_sign7
+ f_mag0 f_mag1 f_mag2 f_mag3 f_mag4 f_mag5 f_mag6 f_mag7 f_mag8 f_mag9 f_mag10 f_mag11 f_mag12 f_mag13 f_mag14 f_mag15 f_mag16 f_mag17 f_mag18 f_mag19 f_mag20 f_mag21 f_mag22 f_mag23 f_mag24 f_mag25 f_mag26 f_mag27 f_mag28 f_mag29 f_mag30 f_mag31 ddl
xf_codes vdig 0 f_sign0 f_sign1 f_sign2 f_sign3 f_sign4 f_sign5 f_sign6 f_sign7
+ f_mag0 f_mag1 f_mag2 f_mag3 f_mag4 f_mag5 f_mag6 f_mag7 f_mag8 f_mag9 f_mag10 f_mag11 f_mag12 f_mag13 f_mag14 f_mag15 f_mag16 f_mag17 f_mag18 f_mag19 f_mag20 f_mag21 f_mag22 f_mag23 f_mag24 f_mag25 f_mag26 f_mag27 f_mag28 f_mag29 f_mag30 f_mag31 codes_full_scale
cf_in f_src f_rfin 1n
cf_out f_rfout f_load 1n
