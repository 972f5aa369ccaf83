line_h2: Range H2 S-parameters of the hb delay line

.include $ROOT/spice/inductor.spice
.include $ROOT/spice/hb_tap_interval.spice
.include $ROOT/spice/ddl_hb_core.spice
.include $ROOT/spice/ddl_hb.spice
.include $ROOT/benches/harness_hb.spice
.include $ROOT/benches/weight_bank_pins.spice

* Range H2 codes from the hb weight bank after reset, RANGE = 1
.csparam range_level = 1
.csparam vdig_level = {vdig}
xcodes 0 sign0 sign1 sign2 sign3 sign4 sign5 sign6 sign7
+ mag0 mag1 mag2 mag3 mag4 mag5 mag6 mag7 mag8 mag9 mag10 mag11 mag12 mag13 mag14 mag15 mag16 mag17 mag18 mag19 mag20 mag21 mag22 mag23 mag24 mag25 mag26 mag27 mag28 mag29 mag30 mag31 weight_bank_pins
.include $ROOT/benches/weight_bank_levels_hb.spice
.include $ROOT/benches/weight_bank_codes.spice

.include $ROOT/benches/line_sweep_hb.spice
.end
