burst: Range A arrival of 2.0 and 4.0 GHz bursts

.include $ROOT/spice/inductor.spice
.include $ROOT/spice/tap_interval.spice
.include $ROOT/spice/ddl_core.spice
.include $ROOT/spice/ddl.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/weight_bank.spice

* weight bank co-simulated in Icarus, reset from 0 to 1 ns, RANGE = 0
.param range_level = 0
.csparam range_level = {range_level}
.param bank_release = 1n
.param bank_clock = 1.5n
.csparam vdig_level = {vdig}
.include $ROOT/benches/weight_bank_harness.spice
.include $ROOT/benches/weight_bank_levels.spice

* 2 ns raised-cosine bursts, 2.0 GHz from 2.5 ns and 4.0 GHz from 8.0 ns, 60 mV EMF
.param amp=0.06
bburst emf 0 v = amp * (
+ (time > 2.5n && time < 4.5n) * 0.5 * (1 - cos(2*pi*(time - 2.5n)/2n)) * sin(2*pi*2.0g*(time - 2.5n)) +
+ (time > 8.0n && time < 10.0n) * 0.5 * (1 - cos(2*pi*(time - 8.0n)/2n)) * sin(2*pi*4.0g*(time - 8.0n)))

* 30 ps edges, then 50 ohm
rslew emf slewed 1k
cslew slewed 0 13.6f
ebuffer drive 0 slewed 0 1
rsource drive src 50
rload load 0 50

.option method=trap reltol=1e-4

* straight to gmin stepping, as the line sweep does: Newton iteration from zero never converges on the whole line
.option noopiter
.save v(slewed) v(load)
+ v(mag0) v(mag1) v(mag2) v(mag3) v(mag4) v(mag5) v(mag6) v(mag7) v(mag8) v(mag9) v(mag10) v(mag11) v(mag12) v(mag13) v(mag14) v(mag15) v(mag16) v(mag17) v(mag18) v(mag19)
+ v(mag20) v(mag21) v(mag22) v(mag23) v(mag24) v(mag25) v(mag26) v(mag27) v(mag28) v(mag29) v(mag30) v(mag31) v(sign0) v(sign1) v(sign2) v(sign3) v(sign4) v(sign5) v(sign6) v(sign7)

.control
set num_threads=1

* compile the bank for d_cosim
shell iverilog -g2012 -s weight_bank_cosim -I $ROOT/rtl -o weight_bank.vvp $ROOT/benches/weight_bank_cosim.sv $ROOT/rtl/weight_bank.sv

* 3 ps trapezoidal steps read arrival_diff_ps within 0.5 ps of 1 ps gear steps at typical, three times faster
tran 3p 14n 0 3p

* code pins within 10 % of VDIG of the bank's levels before the first burst and at the end
let code_pin_errors = bank_unknown_bits
let before_index = floor(mean(time lt 2.4n) * length(time) + 0.5) - 1
let last_index = length(time) - 1
let pin_index = 0
foreach pin $code_pins
  let level = v($pin)
  if abs(level[before_index] - bank_bits[pin_index] * vdig_level) > 0.1 * vdig_level
    let code_pin_errors = code_pin_errors + 1
  end
  if abs(level[last_index] - bank_bits[pin_index] * vdig_level) > 0.1 * vdig_level
    let code_pin_errors = code_pin_errors + 1
  end
  let pin_index = pin_index + 1
end
echo "code_pin_errors = $&code_pin_errors"

linearize v(slewed) v(load)

* write the waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata burst.dat v(slewed) v(load)

* energy centroids, first window 2 to 7.5 ns, after the codes have settled, second 7.5 to 14 ns
let pin = v(slewed)^2
let pout = v(load)^2
let first = (time ge 2n) * (time lt 7.5n)
let second = time ge 7.5n
let tin1 = mean(time*pin*first)/mean(pin*first)
let tin2 = mean(time*pin*second)/mean(pin*second)
let tout1 = mean(time*pout*first)/mean(pout*first)
let tout2 = mean(time*pout*second)/mean(pout*second)
let delay_2g = (tout1 - tin1)*1e12
let delay_4g = (tout2 - tin2)*1e12
let arrival = delay_4g - delay_2g
let gain_2g = 10*log10(mean(pout*first)/mean(pin*first)*4)
let gain_4g = 10*log10(mean(pout*second)/mean(pin*second)*4)
echo "delay_2g_ps = $&delay_2g"
echo "delay_4g_ps = $&delay_4g"
echo "burst_gain_2g_db = $&gain_2g"
echo "burst_gain_4g_db = $&gain_4g"
echo "arrival_diff_ps = $&arrival"
.endc
.end
