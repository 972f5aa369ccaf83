* tap_gain_hb: hb tap cell differential gain against code at 15 GHz
.param ibias_tap = 100u

* The hb taps draw the line's 3.0 mA, so the collector lines drop the same 0.30 V to their ends.
.param collector_drop = 0.30
.param load_drop = 0.039
.param gain_frequency = 15e9
xdut base outp outn vbb ibias sign mag3 mag2 mag1 mag0 vdig 0 hb_tap_cell
.include $ROOT/benches/tap_gain_sweep.spice
.end
