compression: Range A input 1 dB compression at 3 GHz

.include $ROOT/spice/inductor.spice
.include $ROOT/spice/tap_interval.spice
.include $ROOT/spice/ddl_core.spice
.include $ROOT/spice/ddl.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/weights_range_a.spice

* Range A codes
xcodes vdig 0 sign0 sign1 sign2 sign3 sign4 sign5 sign6 sign7
+ mag0 mag1 mag2 mag3 mag4 mag5 mag6 mag7 mag8 mag9 mag10 mag11 mag12 mag13 mag14 mag15 mag16 mag17 mag18 mag19 mag20 mag21 mag22 mag23 mag24 mag25 mag26 mag27 mag28 mag29 mag30 mag31 weights_range_a

* 3 GHz tone stepped every 8 periods through seven available powers (dBm): -30 -18 -15 -12 -9 -6 -3
* The small-signal level sits 12 dB below the next one, where the gain is within 0.02 dB of linear.
bsource emf 0 v = sin(2*pi*3g*time) * (
+ (time >= 0.0000n && time < 2.6667n) * 0.020000 +
+ (time >= 2.6667n && time < 5.3333n) * 0.079621 +
+ (time >= 5.3333n && time < 8.0000n) * 0.112468 +
+ (time >= 8.0000n && time < 10.6667n) * 0.158866 +
+ (time >= 10.6667n && time < 13.3333n) * 0.224404 +
+ (time >= 13.3333n && time < 16.0000n) * 0.316979 +
+ (time >= 16.0000n && time < 18.6667n) * 0.447744)

* 30 ps edges, then 50 ohm
rslew emf slewed 1k
cslew slewed 0 13.6f
ebuffer drive 0 slewed 0 1
rsource drive src 50
rload load 0 50

* amplitudes to 0.05 dB need no tighter reltol than the default
* 8 ps trapezoidal steps read input_p1db_dbm within 0.05 dB of 4 ps gear steps at typical, in half the time
.option method=trap reltol=1e-3

* straight to gmin stepping, as the line sweep does: Newton iteration from zero never converges on the whole line
.option noopiter
.save v(slewed) v(load)

.control
set num_threads=1
tran 8p 18.6667n 0 8p
linearize v(load)
let levels = vector(7)
let levels[0] = -30
let levels[1] = -18
let levels[2] = -15
let levels[3] = -12
let levels[4] = -9
let levels[5] = -6
let levels[6] = -3
let gains = vector(7)
let period = 1/3e9

* output amplitude over the last 4 periods of each 8-period step
let step = 0
while step < 7
  let window = (time ge (step*8*period + 4*period)) * (time lt (step*8*period + 8*period))
  let inphase = mean(v(load)*cos(2*pi*3e9*time)*window)/mean(window)
  let quadrature = mean(v(load)*sin(2*pi*3e9*time)*window)/mean(window)
  let amplitude = 2*sqrt(inphase^2 + quadrature^2)
  let power = 10*log10(amplitude^2/(2*50)*1000)
  let gains[step] = power - levels[step]
  let step = step + 1
end
print gains

* first step whose gain is 1 dB below the smallest level's
let drop = gains[0] - gains
let p1db = 0
let found = 0
let step = 1
while step < 7
  if found = 0
    if drop[step] ge 1
      let fraction = (1 - drop[step-1])/(drop[step] - drop[step-1])
      let p1db = levels[step-1] + fraction*(levels[step] - levels[step-1])
      let found = 1
    end
  end
  let step = step + 1
end
let small_signal = gains[0]
echo "small_signal_gain_db = $&small_signal"
if found = 1
  echo "input_p1db_dbm = $&p1db"
else
  echo "no 1 dB compression up to the largest level"
end
echo "compression bench run time:"
rusage time
.endc
.end
