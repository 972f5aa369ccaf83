* Code pins from the weight bank after reset

* Each deck sets vdig_level with .csparam, places weight_bank_pins (or
* weight_bank_pins16) as xcodes, and includes benches/weight_bank_levels.spice
* (or weight_bank_levels16.spice) first, which sets bank_taps.
.control
set num_threads=1

* set the code pins to the bank's outputs
let pin_index = 0
foreach pin $code_pins
  alter @v.xcodes.vcode_{$pin}[dc] = bank_bits[pin_index] * vdig_level
  let pin_index = pin_index + 1
end

* operating point, which must carry the bank's levels
op
let code_pin_errors = bank_unknown_bits
let pin_index = 0
foreach pin $code_pins
  if abs(v($pin) - bank_bits[pin_index] * vdig_level) > 0.05
    let code_pin_errors = code_pin_errors + 1
  end
  let pin_index = pin_index + 1
end
echo "code_pin_errors = $&code_pin_errors"

* decode the bank's codes, tap 0 first
let codes = vector($bank_taps)
let tap = 0
while tap < $bank_taps
  let codes[tap] = bank_bits[4*tap] + 2*bank_bits[4*tap + 1] + 4*bank_bits[4*tap + 2] + 8*bank_bits[4*tap + 3]
  let codes[tap] = codes[tap] * (1 - 2*bank_bits[4*$bank_taps + tap])
  let tap = tap + 1
end
let last_tap = $bank_taps - 1
echo weight bank codes from tap 0 to tap $&last_tap: $&codes
.endc
