* Weight bank levels after reset, from Icarus

* Each deck sets range_level (0 or 1) with .csparam before including this file.
* The control section leaves bank_bits and bank_unknown_bits, and code_pins
* names the pins in the order of bank_bits.
.control
set num_threads=1

* run the bank RTL out of reset in the run folder
shell iverilog -g2012 -s weight_bank_levels -I $ROOT/rtl -o weight_bank_levels.vvp $ROOT/benches/weight_bank_levels.sv $ROOT/rtl/weight_bank.sv
shell vvp -n weight_bank_levels.vvp +range=$&range_level
source bank_levels.cir
set code_pins = ( mag0 mag1 mag2 mag3 mag4 mag5 mag6 mag7 mag8 mag9 mag10 mag11 mag12 mag13 mag14 mag15 mag16 mag17 mag18 mag19 mag20 mag21 mag22 mag23 mag24 mag25 mag26 mag27 mag28 mag29 mag30 mag31 sign0 sign1 sign2 sign3 sign4 sign5 sign6 sign7 )
.endc
