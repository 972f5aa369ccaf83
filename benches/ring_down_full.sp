ring_down_full: ring-down of the hb delay line after a 5 ps kick, full-scale codes

.include $ROOT/spice/inductor.spice
.include $ROOT/spice/hb_tap_interval.spice
.include $ROOT/spice/ddl_hb_core.spice
.include $ROOT/spice/ddl_hb.spice
.include $ROOT/benches/codes_full_scale.spice

xcodes vdig 0 sign0 sign1 sign2 sign3 sign4 sign5 sign6 sign7
+ mag0 mag1 mag2 mag3 mag4 mag5 mag6 mag7 mag8 mag9 mag10 mag11 mag12 mag13 mag14 mag15 mag16 mag17 mag18 mag19 mag20 mag21 mag22 mag23 mag24 mag25 mag26 mag27 mag28 mag29 mag30 mag31 codes_full_scale
.include $ROOT/benches/ring_down_hb.spice
.end
