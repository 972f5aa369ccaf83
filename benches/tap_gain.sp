* tap_gain: tap cell differential gain against code at 3 GHz
.param ibias_tap = 100u
.param collector_drop = 0.30
.param load_drop = 0.039
.include $ROOT/benches/tap_gain_sweep.spice
.end
