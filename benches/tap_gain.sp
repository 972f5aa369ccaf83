* tap_gain: tap cell differential gain against code at 3 GHz
.param ibias_tap = 100u
.param collector_drop = 0.30
.param load_drop = 0.039
.param gain_frequency = 3e9
xdut base outp outn vbb ibias sign mag3 mag2 mag1 mag0 vdig 0 tap_cell
.include $ROOT/benches/tap_gain_sweep.spice
.end
