line_termination: reflection of each line end into 50 ohm

* 1.5 to 4.5 GHz
.csparam band_low = 1.5e9
.csparam band_high = 4.5e9
.include $ROOT/benches/line_termination_sweep.spice
.end
