* 16-tap weight bank levels after reset, from Icarus

* Each 16-tap deck sets range_level (0 or 1) with .csparam and includes this
* file in place of benches/weight_bank_levels.spice.
.control
set bank_taps = 16
.endc
.include $ROOT/benches/weight_bank_levels.spice
