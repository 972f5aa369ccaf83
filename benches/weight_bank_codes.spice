* Code pins from the weight bank after reset

* Each deck sets range_level (0 or 1) and vdig_level with .csparam, and places
* weight_bank_pins as xcodes.
.control
set num_threads=1

* weight bank out of reset in Icarus, its outputs onto the code pins
shell iverilog -g2012 -s weight_bank_levels -I $ROOT/rtl -o weight_bank_levels.vvp $ROOT/benches/weight_bank_levels.sv $ROOT/rtl/weight_bank.sv
shell vvp -n weight_bank_levels.vvp +range=$&range_level
source bank_levels.cir
let pin_index = 0
foreach pin mag0 mag1 mag2 mag3 mag4 mag5 mag6 mag7 mag8 mag9 mag10 mag11 mag12 mag13 mag14 mag15 mag16 mag17 mag18 mag19 mag20 mag21 mag22 mag23 mag24 mag25 mag26 mag27 mag28 mag29 mag30 mag31 sign0 sign1 sign2 sign3 sign4 sign5 sign6 sign7
  alter @v.xcodes.vcode_{$pin}[dc] = bank_bits[pin_index] * vdig_level
  let pin_index = pin_index + 1
end

* operating point, which must carry the bank's levels
op
let code_pin_errors = bank_unknown_bits
let pin_index = 0
foreach pin mag0 mag1 mag2 mag3 mag4 mag5 mag6 mag7 mag8 mag9 mag10 mag11 mag12 mag13 mag14 mag15 mag16 mag17 mag18 mag19 mag20 mag21 mag22 mag23 mag24 mag25 mag26 mag27 mag28 mag29 mag30 mag31 sign0 sign1 sign2 sign3 sign4 sign5 sign6 sign7
  if abs(v($pin) - bank_bits[pin_index] * vdig_level) > 0.05
    let code_pin_errors = code_pin_errors + 1
  end
  let pin_index = pin_index + 1
end
echo "code_pin_errors = $&code_pin_errors"

* decode the bank's codes, tap 0 first
let codes = vector(8)
let tap = 0
while tap < 8
  let codes[tap] = bank_bits[4*tap] + 2*bank_bits[4*tap + 1] + 4*bank_bits[4*tap + 2] + 8*bank_bits[4*tap + 3]
  let codes[tap] = codes[tap] * (1 - 2*bank_bits[32 + tap])
  let tap = tap + 1
end
echo weight bank codes from tap 0 to tap 7: $&codes
.endc
