* tap_gain16: tap cell differential gain against code at 3 GHz, at the 16-tap line's tail current
.param ibias_tap = 62.5u

* The 16-tap lines sit about 0.25 V below VCC, fed from both ends and the choke in the middle.
.param collector_drop = 0.25
.param load_drop = 0.025
.param gain_frequency = 3e9
xdut base outp outn vbb ibias sign mag3 mag2 mag1 mag0 vdig 0 tap_cell
.include $ROOT/benches/tap_gain_sweep.spice
.end
