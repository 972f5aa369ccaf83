line_termination_hb: reflection of each line end into 50 ohm over the band above 10 GHz

* 10 to 20 GHz
.csparam band_low = 10e9
.csparam band_high = 20e9
.include $ROOT/benches/line_termination_sweep.spice
.end
