* hb weight bank levels after reset, from Icarus

* Each hb deck sets range_level (0 or 1) with .csparam and includes this file in
* place of benches/weight_bank_levels.spice.
.control
set bank_high_band = 1
.endc
.include $ROOT/benches/weight_bank_levels.spice
