* Weight bank levels after reset, from Icarus

* Each deck sets range_level (0 or 1) with .csparam before including this file.
* The control section leaves bank_bits and bank_unknown_bits, and code_pins
* names the pins in the order of bank_bits. The bank has 8 taps unless the
* variable bank_taps was set to 16 first, as benches/weight_bank_levels16.spice does,
* and is the hb line's when bank_high_band was set to 1.
.control
set num_threads=1

* take the 8-tap bank of the line unless a deck chose another
if $?bank_taps = 0
  set bank_taps = 8
end
if $?bank_high_band = 0
  set bank_high_band = 0
end

* Run the bank RTL out of reset in the run folder. Only the 16-tap bank and the
* hb line's need their wrappers and reset sets, so the 8-tap benches compile
* without them.
if $bank_high_band = 1
  shell iverilog -g2012 -s weight_bank_levels -P weight_bank_levels.HIGH_BAND=1 -I $ROOT/rtl -o weight_bank_levels.vvp $ROOT/benches/weight_bank_levels.sv $ROOT/rtl/weight_bank.sv $ROOT/rtl/weight_bank_hb.sv
else
if $bank_taps = 16
  shell iverilog -g2012 -s weight_bank_levels -P weight_bank_levels.TAPS=16 -I $ROOT/rtl -o weight_bank_levels.vvp $ROOT/benches/weight_bank_levels.sv $ROOT/rtl/weight_bank.sv $ROOT/rtl/weight_bank16.sv
else
  shell iverilog -g2012 -s weight_bank_levels -P weight_bank_levels.TAPS=$bank_taps -I $ROOT/rtl -o weight_bank_levels.vvp $ROOT/benches/weight_bank_levels.sv $ROOT/rtl/weight_bank.sv
end
end
shell vvp -n weight_bank_levels.vvp +range=$&range_level
source bank_levels.cir

* name the pins in the order of bank_bits, magnitude bits first
set code_pins = ( )
let pin_index = 0
while pin_index < 4 * $bank_taps
  set code_pins = ( $code_pins mag$&pin_index )
  let pin_index = pin_index + 1
end
let pin_index = 0
while pin_index < $bank_taps
  set code_pins = ( $code_pins sign$&pin_index )
  let pin_index = pin_index + 1
end
.endc
